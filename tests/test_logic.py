from pathlib import Path

import pytest

from coilpa import logic
from coilpa.wave import BadInput

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# bench log

def test_clean_bench():
    assert logic.bench_figures(case("decoder_bench_clean.log")) == {"checks": 410, "failures": 0}


def test_each_failure_line_is_counted():
    assert logic.bench_figures(case("decoder_bench_two_failures.log"))["failures"] == 2


def test_failure_line_missing_from_the_total_fails():
    with pytest.raises(BadInput, match="1 FAIL lines against failures = 0"):
        logic.bench_figures(case("decoder_bench_uncounted.log"))


@pytest.mark.parametrize("name, message", [
    ("decoder_bench_no_summary.log", "no checks, failures"),
    ("decoder_bench_unknown_count.log", "failures is x"),
    ("decoder_bench_no_checks.log", "no checks"),
    ("decoder_bench_twice.log", "printed twice"),
    ("decoder_bench_model_fatal.log", "unknown parameter"),
])
def test_garbled_bench_log_fails(name, message):
    with pytest.raises(BadInput, match=message):
        logic.bench_figures(case(name))


def test_empty_bench_log_fails():
    with pytest.raises(BadInput):
        logic.bench_figures("")


# reset log

def test_clean_reset():
    assert logic.reset_figures(case("decoder_reset_clean.log")) == {
        "reset_samples": 20, "reset_unknowns": 0, "reset_enabled": 0}


def test_unknown_and_enabled_bits_are_counted():
    found = logic.reset_figures(case("decoder_reset_unknowns.log"))
    assert found["reset_unknowns"] == 64
    assert found["reset_enabled"] == 1


@pytest.mark.parametrize("name", ["decoder_reset_unknown_count.log", "decoder_reset_unlisted.log"])
def test_garbled_reset_log_fails(name):
    with pytest.raises(BadInput):
        logic.reset_figures(case(name))


def test_missing_reset_summary_fails():
    with pytest.raises(BadInput, match="no reset_samples"):
        logic.reset_figures(case("decoder_bench_clean.log"))


# simulator runs

def test_reset_test_of_the_decoder(tmp_path):
    text = logic.simulate(tmp_path, "reset", [logic.DESIGN, logic.RESET])
    assert logic.reset_figures(text) == {"reset_samples": 20, "reset_unknowns": 0, "reset_enabled": 0}


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial missing = 1;\nendmodule\n")
    with pytest.raises(BadInput, match="iverilog exited"):
        logic.simulate(tmp_path, "broken", [source])


def test_fatal_in_simulation_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text('module fatal;\n  initial $fatal(1, "stop");\nendmodule\n')
    with pytest.raises(BadInput, match="vvp exited"):
        logic.simulate(tmp_path, "fatal", [source])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BadInput, match="no such file"):
        logic.simulate(tmp_path, "bench", [tmp_path / "absent.sv"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    source = tmp_path / "empty.sv"
    source.write_text("module empty;\nendmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadInput, match="iverilog"):
        logic.simulate(tmp_path, "empty", [source])


def test_command_exits_non_zero_when_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "absent.sv")
    assert logic.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2


def test_reset_enables_count_as_failures(tmp_path, monkeypatch, capsys):
    logs = {"decoder_tb": case("decoder_bench_two_failures.log"), "decoder_reset_tb": case("decoder_reset_unknowns.log")}
    monkeypatch.setattr(logic, "simulate", lambda folder, name, sources: logs[name])
    assert logic.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["failures"] == "3"
    assert printed["reset_unknowns"] == "64"
