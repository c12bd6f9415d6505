import math

import numpy as np
import pytest

from coilpa import cellmeas
from coilpa.wave import BadInput

PERIOD = cellmeas.PERIOD
VDD = 1.8
STEP = 0.5e-12


def ramp_pulse(time, low_at, high_at, edge, period=PERIOD):
    """Unit pulse that rises at low_at and falls at high_at in every period, with linear edges."""
    phase = np.mod(time, period)
    rise = np.clip((phase - low_at) / edge + 0.5, 0, 1)
    fall = np.clip((phase - high_at) / edge + 0.5, 0, 1)
    return rise - fall


def waveform(nmos_off=80e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=245e-12, edge=30e-12, periods=20, overlap_current=0.0,
             phase=0.36, swing=1.0, period=PERIOD):
    """A cell with ph rising at 30 ps, gates at exact half-supply crossings and optional crowbar."""
    time = np.arange(0, periods * PERIOD, STEP)
    ph = VDD * (0.5 + swing * (ramp_pulse(time, 30e-12, 30e-12 + phase * PERIOD, 40e-12, period) - 0.5))
    gp = VDD * (1 - ramp_pulse(time, pmos_on, pmos_off, edge, period))
    gn = VDD * (1 - ramp_pulse(time, nmos_off, nmos_on, edge, period))
    pmos = ramp_pulse(time, pmos_on, pmos_off, 1e-12, period) * 1e-3
    nmos = (1 - ramp_pulse(time, nmos_off, nmos_on, 1e-12, period)) * 1e-3
    both = np.minimum(pmos, nmos)
    return {
        "time": time,
        "ph": ph,
        "gp": gp,
        "gn": gn,
        "vdd_cell": np.full_like(time, VDD),
        "i_pmos": pmos - both + both * overlap_current,
        "i_nmos": nmos - both + both * overlap_current,
    }


def write(folder, wave, columns=None, log="steps = 9965\nTotal analysis time (seconds) = 20.746\n"):
    columns = columns or ["time"] + cellmeas.TRANSIENT_COLUMNS
    lines = [" ".join(columns)]
    for row in zip(*(wave[name] for name in columns)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    (folder / "cell.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def splice(wave, other, names, late_first):
    """wave with other's columns names in either the last two or the two before them of four measured periods."""
    time = wave["time"]
    last = time >= time[-1] - 2 * PERIOD
    early = (time >= time[-1] - 4 * PERIOD) & ~last
    chosen = last if late_first else early
    for name in names:
        wave[name] = np.where(chosen, other[name], wave[name])
    return wave


def figures(folder):
    values = {}
    for line in cellmeas.figures(folder):
        name, number = line.split(" = ")
        values.setdefault(name, []).append(float(number))
    return values


def test_dead_times_and_width(tmp_path):
    write(tmp_path, waveform())
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([10.0, 10.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([15.0, 15.0], abs=0.05)
    assert values["phase_width_t"] == pytest.approx([0.36, 0.36], abs=1e-4)
    assert values["line_swing"] == pytest.approx([1.0], abs=1e-3)
    assert values["crowbar_fc"] == pytest.approx([0.0], abs=1e-3)
    assert values["gate_edge_ps"] == pytest.approx([24.0], abs=0.1)
    assert values["cpu_s"] == pytest.approx([20.75], abs=0.01)


def test_gate_edge_in_a_longer_period(tmp_path):
    # the supply's start-up ringing stretches the period by up to a few percent; with a
    # period 4% long the late nmos turn-on (10% at 345 ps, 90% at 369 ps of each period)
    # drifts across a quarter period before the next phase rise
    write(tmp_path, waveform(pmos_off=342e-12, nmos_on=357e-12, phase=0.7, period=1.04 * PERIOD))
    values = figures(tmp_path)
    assert values["dead_fall_ps"] == pytest.approx([15.0, 15.0], abs=0.05)
    assert values["gate_edge_ps"] == pytest.approx([24.0], abs=0.1)


def test_overlap_is_negative(tmp_path):
    write(tmp_path, waveform(nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12))
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([-10.0, -10.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([-10.0, -10.0], abs=0.05)


def test_crowbar_charge(tmp_path):
    # both switches carry 1 mA for 10 ps at each edge, so 20 fC a period
    write(tmp_path, waveform(nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12, overlap_current=1.0))
    values = figures(tmp_path)
    assert values["crowbar_fc"] == pytest.approx([20.0], rel=0.02)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_periods_in_either_order(tmp_path, late_first):
    wave = splice(waveform(), waveform(pmos_on=95e-12, pmos_off=240e-12), ["gp", "i_pmos", "i_nmos"], late_first)
    write(tmp_path, wave)
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([10.0, 15.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([5.0, 15.0], abs=0.05)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_crowbar_in_either_order(tmp_path, late_first):
    # 10 ps of 1 mA overlap at each edge (20 fC) against 5 ps at each edge (10 fC)
    wide = waveform(nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12, overlap_current=1.0)
    narrow = waveform(nmos_off=95e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=225e-12, overlap_current=1.0)
    wave = splice(narrow, wide, ["gp", "gn", "i_pmos", "i_nmos"], late_first)
    write(tmp_path, wave)
    assert figures(tmp_path)["crowbar_fc"] == pytest.approx([20.0], rel=0.02)


@pytest.mark.parametrize("late_first", [True, False])
def test_slowest_gate_edge_in_either_order(tmp_path, late_first):
    # 10-90% of a linear edge is 0.8 of its 0-100% time
    wave = splice(waveform(edge=30e-12), waveform(edge=60e-12), ["gn"], late_first)
    write(tmp_path, wave)
    assert figures(tmp_path)["gate_edge_ps"] == pytest.approx([48.0], abs=0.2)


@pytest.mark.parametrize("late_first", [True, False])
def test_phase_width_in_either_order(tmp_path, late_first):
    wave = splice(waveform(phase=0.45), waveform(phase=0.5), ["ph"], late_first)
    write(tmp_path, wave)
    assert figures(tmp_path)["phase_width_t"] == pytest.approx([0.45, 0.5], abs=1e-4)


def test_short_line_swing(tmp_path):
    write(tmp_path, waveform(swing=0.8))
    values = figures(tmp_path)
    assert values["line_swing"] == pytest.approx([0.8], abs=1e-3)
    assert values["phase_width_t"] == pytest.approx([0.36, 0.36], abs=1e-4)


def test_missing_run_log(tmp_path):
    write(tmp_path, waveform(), log=None)
    with pytest.raises(BadInput, match="run.log"):
        cellmeas.figures(tmp_path)


def test_garbled_run_log(tmp_path):
    write(tmp_path, waveform(), log="Total analysis time (seconds) = fast\n")
    with pytest.raises(BadInput, match="not a number"):
        cellmeas.figures(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, waveform())
    assert cellmeas.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dead_rise_ps = 10" in out
    assert out.count("phase_width_t = ") == 2


def test_main_fails_without_figures(tmp_path, capsys):
    assert cellmeas.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_empty_file(tmp_path):
    (tmp_path / "cell.txt").write_text("")
    with pytest.raises(BadInput):
        cellmeas.figures(tmp_path)


def test_nan_value(tmp_path):
    wave = waveform()
    wave["gp"][100] = math.nan
    write(tmp_path, wave)
    with pytest.raises(BadInput):
        cellmeas.figures(tmp_path)


def test_wrong_columns(tmp_path):
    wave = waveform()
    write(tmp_path, wave, ["time", "ph", "gp", "gn", "vdd_cell", "i_pmos"])
    with pytest.raises(BadInput, match="i_nmos"):
        cellmeas.figures(tmp_path)


def test_too_few_periods(tmp_path):
    write(tmp_path, waveform(periods=6))
    with pytest.raises(BadInput, match="periods"):
        cellmeas.figures(tmp_path)


def test_gate_that_never_switches(tmp_path):
    wave = waveform()
    wave["gn"] = np.full_like(wave["time"], VDD)
    write(tmp_path, wave)
    with pytest.raises(BadInput, match="NMOS"):
        cellmeas.figures(tmp_path)


def test_no_figures_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cellmeas.main([]) == 2
    assert capsys.readouterr().out == ""
