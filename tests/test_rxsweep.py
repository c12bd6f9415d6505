import math
from pathlib import Path

import pytest

from coilpa import rxsweep
from coilpa.wave import BadInput

CASES = Path(__file__).parent / "cases"


# closed form

def test_closed_form_of_a_hand_computed_case():
    # g = 1/200 S, C = 64 fF: L1 = 2.0775 nH, R1 = 3.1849 ohm, N g R1 = 0.5096
    a, b, optimum = rxsweep.closed_form(150.0, 250.0, 64e-15)
    assert a == pytest.approx(109.623, rel=1e-4)
    assert b == pytest.approx(10.3467, rel=1e-4)
    assert optimum == pytest.approx(112.599, rel=1e-4)
    assert rxsweep.closed_form(250.0, 150.0, 64e-15) == pytest.approx((a, b, optimum), rel=1e-12)


def test_closed_form_follows_the_switch_conductance():
    # twice g: (3.1849 + 324.61) / (1 + 1.0192) ohm
    stronger, _, _ = rxsweep.closed_form(75.0, 125.0, 64e-15)
    assert stronger == pytest.approx(162.34, rel=1e-4)


# block runs

def test_cell_impedance_from_canned_logs():
    r_on_n, c_low = rxsweep.cell_impedance((CASES / "rxsweep_nmos.log").read_text(), "nmos")
    r_on_p, c_high = rxsweep.cell_impedance((CASES / "rxsweep_pmos.log").read_text(), "pmos")
    # 32 cells in parallel: 32 times the array's impedance is one cell's
    assert r_on_n == pytest.approx(149.13, abs=0.01)
    assert c_low == pytest.approx(100.78e-15, rel=1e-3)
    assert r_on_p == pytest.approx(317.28, abs=0.01)
    assert c_high == pytest.approx(96.92e-15, rel=1e-3)
    omega = 2 * math.pi * rxsweep.FREQUENCY
    assert 1 / (omega * c_low) == pytest.approx(32 * 20.22494013, rel=1e-9)


@pytest.mark.parametrize("name", ["rxsweep_no_impedance.log", "rxsweep_inductive.log"])
def test_garbled_block_logs_fail(name):
    with pytest.raises(BadInput):
        rxsweep.cell_impedance((CASES / name).read_text(), name)


def test_empty_block_log_fails():
    with pytest.raises(BadInput, match="no impedance"):
        rxsweep.cell_impedance("", "empty")


# peak and its error

def test_interior_peak_from_the_parabola():
    efficiency = [30.0 - 0.02 * (rx - 30.0) ** 2 for rx in rxsweep.RX_POINTS]
    peak, error, at_end = rxsweep.peak_error(rxsweep.RX_POINTS, efficiency, 40.0)
    assert peak == pytest.approx(30.0, abs=1e-9)
    assert error == pytest.approx(25.0, abs=1e-9)
    assert not at_end


def test_rising_sweep_gives_a_bound_at_the_top_end():
    efficiency = [10.0 + 0.3 * rx for rx in rxsweep.RX_POINTS]
    peak, error, at_end = rxsweep.peak_error(rxsweep.RX_POINTS, efficiency, 120.0)
    assert at_end
    assert peak == 49.0
    assert error == pytest.approx(100 * 71 / 120, rel=1e-12)


def test_falling_sweep_gives_a_bound_at_the_bottom_end():
    efficiency = [30.0 - 0.3 * rx for rx in rxsweep.RX_POINTS]
    peak, error, at_end = rxsweep.peak_error(rxsweep.RX_POINTS[::-1], efficiency[::-1], 10.0)
    assert at_end
    assert peak == 8.0
    assert error == pytest.approx(20.0, rel=1e-12)


def test_bad_optimum_or_sweep_fails():
    with pytest.raises(BadInput):
        rxsweep.peak_error(rxsweep.RX_POINTS, [1.0] * 8, 0.0)
    with pytest.raises(BadInput):
        rxsweep.peak_error(rxsweep.RX_POINTS, [1.0] * 7, 30.0)
    with pytest.raises(BadInput):
        rxsweep.peak_error(rxsweep.RX_POINTS, [1.0, float("nan")] + [1.0] * 6, 30.0)


def fake_bench(monkeypatch, tmp_path, efficiencies):
    impedances = {0: (150.0, 64e-15), "{vdd}": (250.0, 64e-15)}
    monkeypatch.setattr(rxsweep, "switch_impedance", lambda folder, header, netlist, gate: impedances[gate])
    table = dict(zip(rxsweep.RX_POINTS, efficiencies))
    monkeypatch.setattr(rxsweep, "efficiency_at", lambda folder, rx, *rest: (table[rx], 1000))
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(name, str(value))


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_bench_prints_a_bound_for_a_rising_sweep(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, [10.0 + 0.3 * rx for rx in rxsweep.RX_POINTS])
    assert rxsweep.main() == 0
    out, err = capsys.readouterr()
    values = figures(out)
    assert float(values["rx_opt_ohm"]) == pytest.approx(112.599, rel=1e-4)
    assert float(values["rx_peak_ohm"]) == 49.0
    assert float(values["peak_error_pct"]) == pytest.approx(100 * (112.599 - 49) / 112.599, rel=1e-4)
    assert "end of the range" in err and "bound" in err


def test_bench_prints_the_parabola_for_an_interior_peak(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, [30.0 - 0.02 * (rx - 30.0) ** 2 for rx in rxsweep.RX_POINTS])
    assert rxsweep.main() == 0
    out, err = capsys.readouterr()
    values = figures(out)
    assert float(values["rx_peak_ohm"]) == pytest.approx(30.0, abs=1e-6)
    assert float(values["peak_error_pct"]) == pytest.approx(100 * (112.599 - 30) / 112.599, rel=1e-4)
    assert "bound" not in err


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rxsweep.main() != 0


# deck

def test_deck_takes_rx_and_cunit_as_parameters():
    text = rxsweep.whole_deck(36.0, 64e-15, Path("/models/header.spice"), Path("/run/cells.spice"))
    lines = text.splitlines()
    bench = rxsweep.DECK.read_text()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1:4] == [".include /models/header.spice", ".include /run/cells.spice", ".param rx=36 cunit=6.4e-14"]
    assert "\n".join(lines[4:]) == bench.partition("\n")[2].rstrip("\n")
    assert "rx={rx} cunit={cunit}" in bench
    assert ".param rx" not in bench


def test_sweep_points_and_threads():
    assert len(rxsweep.RX_POINTS) == 8
    assert max(rxsweep.RX_POINTS) == 49.0
    assert rxsweep.PARALLEL <= 4
    assert "set num_threads=1" in rxsweep.spicerun.SPICEINIT
