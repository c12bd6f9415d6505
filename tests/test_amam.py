import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coilpa import amam, linearity
from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SWING = 1.8


def unit_values(scale=1.0):
    return 64e-15 * scale * (1 + 0.002 * np.sin(np.arange(amam.CELLS)))


def staircase(time, capacitances, swing=SWING):
    """Top-node charge of cells stepped one a slot: a delayed, ringing rise to C times the swing."""
    charge = np.zeros_like(time)
    for start, capacitance in zip(amam.step_times(), capacitances):
        after = np.clip(time - start - 80e-12, 0, None)
        rise = 1 - np.exp(-after / 20e-12) * np.cos(after / 15e-12)
        charge += np.where(time > start + 80e-12, capacitance * swing * rise, 0.0)
    return charge


def run_time():
    return np.linspace(0, amam.step_times()[-1] + amam.SLOT, 20000)


def test_capacitances_from_a_known_waveform():
    time = run_time()
    expected = unit_values()
    found = amam.cell_capacitances(time, staircase(time, expected), amam.read_times(), SWING)
    assert found == pytest.approx(list(expected), rel=1e-6)


def test_capacitances_scale_with_the_swing():
    time = run_time()
    expected = unit_values()
    found = amam.cell_capacitances(time, staircase(time, expected, swing=1.62), amam.read_times(), 1.62)
    doubled = amam.cell_capacitances(time, staircase(time, expected, swing=1.62), amam.read_times(), 0.81)
    assert found == pytest.approx(list(expected), rel=1e-6)
    assert doubled == pytest.approx(list(2 * expected), rel=1e-6)


def test_one_large_cell_is_found_at_its_slot():
    time = run_time()
    expected = unit_values()
    expected[16] *= 2
    found = amam.cell_capacitances(time, staircase(time, expected), amam.read_times(), SWING)
    assert int(np.argmax(found)) == 16
    assert found[16] / found[15] == pytest.approx(expected[16] / expected[15], rel=1e-6)
    assert found[16] / found[15] > 1.9


def test_reads_fall_between_steps():
    reads = amam.read_times()
    steps = amam.step_times()
    assert len(reads) == amam.CELLS + 1
    assert reads[0] < steps[0]
    for cell in range(amam.CELLS):
        assert steps[cell] < reads[cell + 1]
        if cell + 1 < amam.CELLS:
            assert reads[cell + 1] < steps[cell + 1]


def write_table(path, time, positive, negative):
    rows = [f"{t:.12e} {p:.12e} {n:.12e}" for t, p, n in zip(time, positive, negative)]
    path.write_text("time v(charge_p) v(charge_n)\n" + "\n".join(rows) + "\n")


def test_table_gives_each_side_its_own_cells(tmp_path):
    time = run_time()[::10]
    positive = unit_values()
    negative = unit_values(1.05)[::-1]
    write_table(tmp_path / "charge.txt", time, staircase(time, positive) / amam.CHARGE_SCALE,
                staircase(time, negative) / amam.CHARGE_SCALE)
    found_p, found_n = amam.read_capacitances(tmp_path / "charge.txt", SWING)
    assert found_p == pytest.approx(list(positive), rel=1e-6)
    assert found_n == pytest.approx(list(negative), rel=1e-6)


@pytest.mark.parametrize("name", ["amam_charge_garbled.txt", "amam_charge_one_side.txt", "amam_charge_short.txt",
                                  "amam_charge_dead_cell.txt", "amam_charge_absent.txt"])
def test_bad_charge_table_fails(name):
    with pytest.raises(BadInput):
        amam.read_capacitances(CASES / name, SWING)


@pytest.mark.parametrize("swing", [0.0, -1.8, float("nan")])
def test_bad_swing_fails(swing):
    time = run_time()
    with pytest.raises(BadInput):
        amam.cell_capacitances(time, staircase(time, unit_values()), amam.read_times(), swing)


def test_falling_charge_fails():
    time = run_time()
    with pytest.raises(BadInput, match="cell 0"):
        amam.cell_capacitances(time, -staircase(time, unit_values()), amam.read_times(), SWING)


def test_spread_of_known_values():
    assert amam.spread([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert amam.spread([3.0, 1.0, 2.0]) == pytest.approx(0.5)
    with pytest.raises(BadInput):
        amam.spread([1.0])


def model_results(amplitudes):
    return [{"code": code, "amplitude": value, "phase": 10.0, "supply_current": 1e-3 * (5 + code),
             "pout_dbm": 10 * math.log10(value * value / 200 / 1e-3) if value > 0 else float("-inf")}
            for code, value in enumerate(amplitudes)]


def test_csv_round_trip(tmp_path):
    amplitudes = [0.004 + 0.05 * code + 0.001 * math.sin(code) for code in range(33)]
    rows = amam.table_rows(list(reversed(model_results(amplitudes))))
    linearity.write_csv(tmp_path / "amam.csv", rows)
    assert linearity.read_csv(tmp_path / "amam.csv") == pytest.approx(amplitudes, rel=1e-8)
    lines = (tmp_path / "amam.csv").read_text().splitlines()
    assert lines[0] == "code,amplitude_v,pout_dbm,supply_ma,endpoint_v"
    assert len(lines) == 34


def test_csv_columns_hold_the_model_and_the_endpoint_line(tmp_path):
    amplitudes = [0.004 + 0.05 * code + 0.002 * code * (32 - code) / 256 for code in range(33)]
    rows = amam.table_rows(model_results(amplitudes))
    assert [row["code"] for row in rows] == list(range(33))
    assert rows[16]["endpoint_v"] == pytest.approx(0.004 + 0.05 * 16)
    assert rows[0]["endpoint_v"] == pytest.approx(amplitudes[0])
    assert rows[32]["endpoint_v"] == pytest.approx(amplitudes[32])
    assert rows[10]["supply_ma"] == pytest.approx(15.0)
    assert rows[32]["pout_dbm"] == pytest.approx(10 * math.log10(amplitudes[32] ** 2 / 0.2))


def test_csv_of_the_bow_case():
    amplitudes = linearity.read_csv(CASES / "amam_bow.csv")
    assert amplitudes[16] - (amplitudes[0] + amplitudes[32]) / 2 == pytest.approx(0.8 * 0.05, rel=1e-6)


@pytest.mark.parametrize("name", ["amam_missing_code.csv", "amam_garbled.csv", "amam_short_row.csv",
                                  "amam_wrong_header.csv", "amam_absent.csv"])
def test_bad_csv_fails(name):
    with pytest.raises(BadInput):
        linearity.read_csv(CASES / name)


def test_model_results_missing_a_code_fail():
    results = model_results([0.05 * code for code in range(33)])
    del results[5]
    with pytest.raises(BadInput):
        amam.table_rows(results)


def test_parameters_put_each_side_in_its_names():
    values = amam.parameters({"frequency": 2.44e9, "cunit_p3": 1e-15}, list(unit_values()), list(unit_values(1.1)))
    assert values["cunit_p3"] == pytest.approx(unit_values()[3])
    assert values["cunit_n31"] == pytest.approx(unit_values(1.1)[31])
    assert values["frequency"] == pytest.approx(2.44e9)
    with pytest.raises(BadInput):
        amam.parameters({}, list(unit_values())[:31], list(unit_values()))


def test_command_fails_when_ngspice_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "coilpa.amam"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "dnl_lsb" not in result.stdout


def test_command_needs_its_environment():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "coilpa.amam"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert "dnl_lsb" not in result.stdout
