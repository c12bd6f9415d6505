import numpy as np
import pytest
from postrun import run_module

PERIOD = 1 / 2.44e9


def write_run(path, amplitude, current, hd3=0.0, settle=0.0):
    time = np.linspace(22 * PERIOD, 30 * PERIOD, 3645)
    phase = 2 * np.pi * time / PERIOD
    envelope = 1 - settle * np.exp(-(time - 22 * PERIOD) / (2 * PERIOD))
    differential = envelope * (amplitude * np.sin(phase) + hd3 * np.sin(3 * phase))
    supply = -current + 0.01 * np.cos(phase)
    rows = np.column_stack([time, 0.9 + differential / 2, 0.9 - differential / 2, supply])
    np.savetxt(path, rows, header="time v(rf_p) v(rf_n) i(vsup)", comments="")


def write_blocks(folder, lo=0.001, phase=0.002, gate=0.003, array_p=0.010, array_n=0.020):
    time = np.linspace(22 * PERIOD, 30 * PERIOD, 3645)
    ripple = 0.004 * np.sin(2 * np.pi * time / PERIOD)
    rows = np.column_stack([time] + [value + ripple for value in (lo, phase, gate, array_p, array_n)])
    header = "time i(v.xpa.vmon_lo) i(v.xpa.vmon_phase) i(v.xpa.vmon_gate) i(v.xpa.vmon_array_p) i(v.xpa.vmon_array_n)"
    np.savetxt(folder / "blocks32.txt", rows, header=header, comments="")


def run_post(folder, vdd="1.8"):
    return run_module("coilpa.top_post", folder, SIGNOFF_VDD=vdd)


def write_log(folder):
    write_blocks(folder)
    (folder / "run.log").write_text("Transient timepoints = 15000\nTotal analysis time (seconds) = 80.5\n"
                                    "Transient timepoints = 31000\nTotal analysis time (seconds) = 170.25\n")


def test_figures_of_a_known_pair(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05, hd3=0.1)
    write_run(tmp_path / "code16.txt", 1.0, 0.03)
    write_log(tmp_path)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(4 / 200 / 1e-3), abs=0.01)
    assert figures["step_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-26.02, abs=0.05)
    assert figures["supply_mw"] == pytest.approx(90.0, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.02 / 0.09, rel=1e-3)
    assert figures["efficiency_half_pct"] == pytest.approx(100 * 0.005 / 0.054, rel=1e-3)
    assert figures["steps"] == 31000
    assert figures["cpu_s"] == pytest.approx(170.25)


def test_step_has_its_sign(tmp_path):
    write_run(tmp_path / "code32.txt", 1.0, 0.05)
    write_run(tmp_path / "code16.txt", 2.0, 0.05)
    write_log(tmp_path)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["step_db"] == pytest.approx(-6.0206, abs=0.01)


def test_unsettled_run_is_rejected_without_figures(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05, settle=0.5)
    write_run(tmp_path / "code16.txt", 1.0, 0.03)
    write_log(tmp_path)
    code, figures, message = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "rejected" in message


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05)
    write_log(tmp_path)
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and figures == {}


def test_missing_log_lines_fail(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05)
    write_run(tmp_path / "code16.txt", 1.0, 0.03)
    (tmp_path / "run.log").write_text("Transient timepoints = 15000\n")
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and figures == {}


def test_missing_supply_voltage_fails(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05)
    write_run(tmp_path / "code16.txt", 1.0, 0.03)
    write_log(tmp_path)
    code, figures, _ = run_post(tmp_path, vdd="")
    assert code != 0 and figures == {}


def test_block_powers_take_each_monitor(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05)
    write_run(tmp_path / "code16.txt", 1.0, 0.03)
    write_log(tmp_path)
    write_blocks(tmp_path, lo=0.002, phase=0.001, gate=0.004, array_p=0.020, array_n=0.010)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["lo_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["phase_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["gate_mw"] == pytest.approx(7.2, rel=1e-3)
    assert figures["array_mw"] == pytest.approx(54.0, rel=1e-3)


def test_missing_block_monitors_fail(tmp_path):
    write_run(tmp_path / "code32.txt", 2.0, 0.05)
    write_run(tmp_path / "code16.txt", 1.0, 0.03)
    write_log(tmp_path)
    (tmp_path / "blocks32.txt").unlink()
    code, figures, message = run_post(tmp_path)
    assert code != 0 and figures == {}
    assert "blocks32.txt" in message
