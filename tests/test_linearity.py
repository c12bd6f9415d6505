import math
import subprocess
import sys
from pathlib import Path

import pytest

from coilpa.linearity import amplitudes_by_code, dnl, figures, inl, worst
from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def line(offset=0.02, slope=0.1):
    return [offset + slope * code for code in range(33)]


def test_straight_line_has_no_error():
    values = figures(line())
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_known_bow_gives_its_inl():
    # a parabola through both endpoints, 0.8 LSB above the line at code 16
    bow = 0.8
    lsb = 0.1
    amplitudes = [0.02 + lsb * code + bow * lsb * code * (32 - code) / 256 for code in range(33)]
    values = figures(amplitudes)
    assert values["inl_lsb"] == pytest.approx(bow, rel=0.01)
    assert values["inl_worst_code"] == 16
    assert values["dnl_lsb"] == pytest.approx(bow * 31 / 256, rel=0.01)


def test_compression_reads_negative_before_the_endpoint():
    amplitudes = [math.sin(code / 32) for code in range(33)]
    errors = inl(amplitudes)
    assert errors[0] == pytest.approx(0, abs=1e-12)
    assert errors[32] == pytest.approx(0, abs=1e-12)
    assert all(error > 0 for error in errors[1:32])


def test_large_step_reads_in_dnl_at_its_code():
    amplitudes = line()
    for code in range(17, 33):
        amplitudes[code] += 0.1
    steps = dnl(amplitudes)
    lsb = (amplitudes[32] - amplitudes[0]) / 32
    assert steps[16] == pytest.approx(0.2 / lsb - 1, rel=1e-9)
    assert figures(amplitudes)["dnl_worst_code"] == 16


@pytest.mark.parametrize("errors, code", [
    ([0.7, 0.1, -0.3, 0.2], 0),
    ([0.1, -0.3, 0.2, 0.7], 3),
    ([-0.7, 0.1, 0.3, -0.2], 0),
    ([0.1, 0.3, -0.2, -0.7], 3),
    ([0.3, -0.5, 0.4], 1),
    ([-0.3, 0.5, -0.4], 1),
])
def test_worst_is_the_largest_magnitude(errors, code):
    assert worst(errors) == (code, errors[code])


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_reads_either_sign_at_either_end(sign):
    first = line()
    first[1] += sign * 0.05
    first[30] += sign * 0.02
    last = line()
    last[1] += sign * 0.02
    last[30] += sign * 0.05
    assert figures(first)["inl_worst_code"] == 1
    assert figures(last)["inl_worst_code"] == 30
    assert figures(first)["inl_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert figures(last)["inl_lsb"] == pytest.approx(0.5, rel=1e-9)


def test_rows_are_put_in_code_order():
    rows = [(code, 0.1 * code) for code in reversed(range(33))]
    assert amplitudes_by_code(rows) == pytest.approx(line(0, 0.1))


def test_missing_code_fails():
    rows = [(code, 0.1 * code) for code in range(33) if code != 12]
    with pytest.raises(BadInput, match="12"):
        amplitudes_by_code(rows)


@pytest.mark.parametrize("rows", [
    [(code, 0.1 * code) for code in range(33)] + [(5, 0.5)],
    [(code, 0.1 * code) for code in range(33)] + [(33, 3.3)],
    [(code, 0.1 * code) for code in range(32)] + [(32.5, 3.2)],
    [(code, 0.1 * code) for code in range(32)] + [(32, "3.2 V")],
    [(code, 0.1 * code) for code in range(32)] + [("thirty-two", 3.2)],
    [(code, 0.1 * code) for code in range(32)] + [(32, float("nan"))],
    [(code, 0.1 * code) for code in range(32)] + [(32, float("inf"))],
    [(code, 0.1 * code) for code in range(32)] + [(32, None)],
])
def test_garbled_rows_fail(rows):
    with pytest.raises(BadInput):
        amplitudes_by_code(rows)


@pytest.mark.parametrize("amplitudes", [
    [0.1] * 33,
    [3.2 - 0.1 * code for code in range(33)],
    line()[:32],
    line() + [3.4],
    [],
    line()[:16] + [float("nan")] + line()[17:],
    line()[:16] + [None] + line()[17:],
    line()[:16] + ["0.8 V"] + line()[17:],
])
def test_unusable_amplitudes_fail(amplitudes):
    with pytest.raises(BadInput):
        figures(amplitudes)
    with pytest.raises(BadInput):
        dnl(amplitudes)


def test_empty_errors_fail():
    with pytest.raises(BadInput):
        worst([])


def run_command(path):
    return subprocess.run([sys.executable, "-m", "coilpa.linearity", str(path)], cwd=ROOT, capture_output=True,
                          text=True)


def test_command_prints_the_worst_errors():
    result = run_command(CASES / "amam_bow.csv")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["inl_lsb"]) == pytest.approx(0.8, rel=0.01)
    assert int(printed["inl_worst_code"]) == 16


@pytest.mark.parametrize("name", ["amam_missing_code.csv", "amam_garbled.csv", "amam_absent.csv"])
def test_command_fails_on_a_bad_table(name):
    result = run_command(CASES / name)
    assert result.returncode == 1
    assert "dnl_lsb" not in result.stdout
