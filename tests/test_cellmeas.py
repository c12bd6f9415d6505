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


def waveform(nmos_off=80e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=245e-12, edge=30e-12, periods=24, overlap_current=0.0,
             phase=0.36, swing=1.0, register_swing=1.0, gate_low=0.0, period=PERIOD, delay=0.0):
    """A cell with ph rising at 30 ps after delay, its complement on the register line 20 ps later, gates at exact
    half-supply crossings with gp falling to gate_low of vdd, and optional crowbar."""
    run = np.arange(0, periods * PERIOD, STEP)
    time = run - delay
    ph = VDD * (0.5 + swing * (ramp_pulse(time, 30e-12, 30e-12 + phase * PERIOD, 40e-12, period) - 0.5))
    phn = VDD * (0.5 - register_swing * (ramp_pulse(time, 50e-12, 50e-12 + phase * PERIOD, 40e-12, period) - 0.5))
    gp = VDD * (1 - (1 - gate_low) * ramp_pulse(time, pmos_on, pmos_off, edge, period))
    gn = VDD * (1 - ramp_pulse(time, nmos_off, nmos_on, edge, period))
    pmos = ramp_pulse(time, pmos_on, pmos_off, 1e-12, period) * 1e-3
    nmos = (1 - ramp_pulse(time, nmos_off, nmos_on, 1e-12, period)) * 1e-3
    both = np.minimum(pmos, nmos)
    return {
        "time": run,
        "ph": ph,
        "phn": phn,
        "gp": gp,
        "gn": gn,
        "vdd_cell": np.full_like(time, VDD),
        "i_pmos": pmos - both + both * overlap_current,
        "i_nmos": nmos - both + both * overlap_current,
    }


def cell_waveform(cell, **options):
    """waveform() for one measured cell, the negative side half a period late."""
    return waveform(delay=PERIOD / 2 if cell.startswith("n") else 0.0, **options)


def step(time, at, rising, edge=20e-12):
    """Unit step with a linear edge centred at at."""
    level = np.clip((time - at) / edge + 0.5, 0, 1)
    return level if rising else 1 - level


def hold_waveform(cell, margin=40e-12, periods=24):
    """A hold cell's pulse line, and its registered enable falling margin after the pulse line's fall in period
    20 and rising margin after it in period 22 (half a period later on the negative side)."""
    wave = cell_waveform(cell, periods=periods)
    delay = PERIOD / 2 if cell.startswith("n") else 0.0
    fall = 30e-12 + 0.36 * PERIOD + delay
    time = wave["time"]
    enq = VDD * (step(time, 20 * PERIOD + fall + margin, False) + step(time, 22 * PERIOD + fall + margin, True))
    return {"hold_ph": wave["ph"], "hold_enq": enq}


def cells(hold=None, **changed):
    """The four measured cells and the two hold cells as one table, each a nominal waveform unless given."""
    table = {}
    for cell in cellmeas.CELLS:
        wave = changed[cell] if cell in changed else cell_waveform(cell)
        table["time"], table["vdd_cell"] = wave["time"], wave["vdd_cell"]
        for signal in cellmeas.SIGNALS:
            table[f"{signal}_{cell}"] = wave[signal]
    for cell in cellmeas.HOLD_CELLS:
        wave = (hold or {}).get(cell) or hold_waveform(cell)
        for signal in cellmeas.HOLD_SIGNALS:
            table[f"{signal}_{cell}"] = wave[signal]
    return table


def everywhere(**options):
    """The four cells with the same waveform."""
    return cells(**{cell: cell_waveform(cell, **options) for cell in cellmeas.CELLS})


def write(folder, wave, columns=None, log="steps = 9965\nTotal analysis time (seconds) = 20.746\n"):
    columns = columns or ["time"] + cellmeas.TRANSIENT_COLUMNS
    lines = [" ".join(columns)]
    for row in zip(*(wave[name] for name in columns)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    (folder / "cell.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


MEASURED_END = 19.75 * PERIOD + 30e-12


def splice(wave, other, names, late_first):
    """wave with other's columns names in either the last two or the two before them of four measured periods."""
    time = wave["time"]
    last = (time >= MEASURED_END - 2 * PERIOD) & (time < MEASURED_END)
    early = (time >= MEASURED_END - 4 * PERIOD) & (time < MEASURED_END - 2 * PERIOD)
    chosen = last if late_first else early
    for name in names:
        wave[name] = np.where(chosen, other[name], wave[name])
    return wave


def figures(folder):
    values = {}
    for line in cellmeas.figures(folder):
        if line.startswith("worst cells: "):
            for item in line.removeprefix("worst cells: ").split(", "):
                name, cell = item.split(" ")
                values[f"{name}_cell"] = cell
            continue
        if line.startswith("note: "):
            continue
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def test_dead_times_and_width(tmp_path):
    write(tmp_path, cells())
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([10.0, 10.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([15.0, 15.0], abs=0.05)
    assert values["phase_width_t"] == pytest.approx([0.36, 0.36], abs=1e-4)
    assert values["line_swing"] == pytest.approx([1.0], abs=1e-3)
    assert values["crowbar_fc"] == pytest.approx([0.0], abs=1e-3)
    assert values["gate_edge_ps"] == pytest.approx([24.0], abs=0.1)
    assert values["on_time_t"] == pytest.approx([140e-12 / PERIOD] * 2, abs=1e-4)
    assert values["gate_rail_gap"] == pytest.approx([0.0], abs=1e-3)
    assert values["hold_margin_ps"] == pytest.approx([40.0], abs=0.1)
    assert values["cpu_s"] == pytest.approx([20.75], abs=0.01)


def test_gate_edge_in_a_longer_period(tmp_path):
    # the supply's start-up ringing stretches the period by up to a few percent; with a
    # period 4% long the late nmos turn-on (10% at 345 ps, 90% at 369 ps of each period)
    # drifts across a quarter period before the next phase rise
    write(tmp_path, everywhere(pmos_off=342e-12, nmos_on=357e-12, phase=0.7, period=1.04 * PERIOD))
    values = figures(tmp_path)
    assert values["dead_fall_ps"] == pytest.approx([15.0, 15.0], abs=0.05)
    assert values["gate_edge_ps"] == pytest.approx([24.0], abs=0.1)


def test_overlap_is_negative(tmp_path):
    write(tmp_path, everywhere(nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12))
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([-10.0, -10.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([-10.0, -10.0], abs=0.05)


def test_crowbar_charge(tmp_path):
    # both switches carry 1 mA for 10 ps at each edge, so 20 fC a period
    write(tmp_path, everywhere(nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12, overlap_current=1.0))
    values = figures(tmp_path)
    assert values["crowbar_fc"] == pytest.approx([20.0], rel=0.02)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_periods_in_either_order(tmp_path, late_first):
    wave = splice(waveform(), waveform(pmos_on=95e-12, pmos_off=240e-12), ["gp", "i_pmos", "i_nmos"], late_first)
    write(tmp_path, cells(p0=wave))
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([10.0, 15.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([5.0, 15.0], abs=0.05)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_crowbar_in_either_order(tmp_path, late_first):
    # 10 ps of 1 mA overlap at each edge (20 fC) against 5 ps at each edge (10 fC)
    wide = waveform(nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12, overlap_current=1.0)
    narrow = waveform(nmos_off=95e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=225e-12, overlap_current=1.0)
    wave = splice(narrow, wide, ["gp", "gn", "i_pmos", "i_nmos"], late_first)
    write(tmp_path, cells(p0=wave))
    assert figures(tmp_path)["crowbar_fc"] == pytest.approx([20.0], rel=0.02)


@pytest.mark.parametrize("late_first", [True, False])
def test_slowest_gate_edge_in_either_order(tmp_path, late_first):
    # 10-90% of a linear edge is 0.8 of its 0-100% time
    wave = splice(waveform(edge=30e-12), waveform(edge=60e-12), ["gn"], late_first)
    write(tmp_path, cells(p0=wave))
    assert figures(tmp_path)["gate_edge_ps"] == pytest.approx([48.0], abs=0.2)


@pytest.mark.parametrize("late_first", [True, False])
def test_phase_width_in_either_order(tmp_path, late_first):
    wave = splice(waveform(phase=0.45), waveform(phase=0.5), ["ph"], late_first)
    others = {cell: cell_waveform(cell, phase=0.45) for cell in ["p16", "n0", "n16"]}
    write(tmp_path, cells(p0=wave, **others))
    assert figures(tmp_path)["phase_width_t"] == pytest.approx([0.45, 0.5], abs=1e-4)


def test_short_line_swing(tmp_path):
    write(tmp_path, everywhere(swing=0.8))
    values = figures(tmp_path)
    assert values["line_swing"] == pytest.approx([0.8], abs=1e-3)
    assert values["phase_width_t"] == pytest.approx([0.36, 0.36], abs=1e-4)


ORDERS = [("p0", "n16"), ("n16", "p0")]


@pytest.mark.parametrize("first, second", ORDERS)
def test_dead_times_across_cells(tmp_path, first, second):
    # rising 5 ps and falling 10 ps in the first cell, 22 and 25 ps in the second, 10 and 15 ps elsewhere
    short = cell_waveform(first, pmos_on=85e-12, nmos_on=240e-12)
    long = cell_waveform(second, pmos_on=102e-12, nmos_on=255e-12)
    write(tmp_path, cells(**{first: short, second: long}))
    values = figures(tmp_path)
    assert values["dead_rise_ps"] == pytest.approx([5.0, 22.0], abs=0.05)
    assert values["dead_fall_ps"] == pytest.approx([10.0, 25.0], abs=0.05)
    assert (values["dead_rise_min_cell"], values["dead_rise_max_cell"]) == (first, second)
    assert (values["dead_fall_min_cell"], values["dead_fall_max_cell"]) == (first, second)


@pytest.mark.parametrize("first, second", ORDERS)
def test_crowbar_across_cells(tmp_path, first, second):
    # 20 fC a period in the first cell against 10 fC in the second
    wide = cell_waveform(first, nmos_off=100e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=220e-12, overlap_current=1.0)
    narrow = cell_waveform(second, nmos_off=95e-12, pmos_on=90e-12, pmos_off=230e-12, nmos_on=225e-12, overlap_current=1.0)
    write(tmp_path, cells(**{first: wide, second: narrow}))
    values = figures(tmp_path)
    assert values["crowbar_fc"] == pytest.approx([20.0], rel=0.02)
    assert values["crowbar_cell"] == first


@pytest.mark.parametrize("first, second", ORDERS)
def test_gate_edge_across_cells(tmp_path, first, second):
    write(tmp_path, cells(**{first: cell_waveform(first, edge=60e-12), second: cell_waveform(second, edge=45e-12)}))
    values = figures(tmp_path)
    assert values["gate_edge_ps"] == pytest.approx([48.0], abs=0.2)
    assert values["gate_edge_cell"] == first


@pytest.mark.parametrize("first, second", ORDERS)
def test_phase_width_across_cells(tmp_path, first, second):
    write(tmp_path, cells(**{first: cell_waveform(first, phase=0.3), second: cell_waveform(second, phase=0.5)}))
    values = figures(tmp_path)
    assert values["phase_width_t"] == pytest.approx([0.3, 0.5], abs=1e-4)
    assert (values["phase_width_min_cell"], values["phase_width_max_cell"]) == (first, second)


@pytest.mark.parametrize("first, second", ORDERS)
def test_line_swing_across_cells(tmp_path, first, second):
    write(tmp_path, cells(**{first: cell_waveform(first, swing=0.8), second: cell_waveform(second, swing=0.9)}))
    values = figures(tmp_path)
    assert values["line_swing"] == pytest.approx([0.8], abs=1e-3)
    assert values["line_swing_cell"] == first


def test_cell_names_are_not_figures(tmp_path):
    write(tmp_path, cells())
    lines = cellmeas.figures(tmp_path)
    assert not [line for line in lines if line.startswith("note: ")]
    named = [line for line in lines if line.startswith("worst cells: ")]
    assert len(named) == 1 and " = " not in named[0]
    for line in lines:
        if line not in named:
            float(line.split(" = ")[1])
    values = figures(tmp_path)
    names = [name for name in values if name.endswith("_cell")]
    assert sorted(names) == sorted(["dead_rise_min_cell", "dead_rise_max_cell", "dead_fall_min_cell",
                                    "dead_fall_max_cell", "phase_width_min_cell", "phase_width_max_cell",
                                    "on_time_min_cell", "on_time_max_cell", "line_swing_cell", "rail_gap_cell",
                                    "crowbar_cell", "gate_edge_cell", "hold_margin_cell"])
    assert all(values[name] in cellmeas.CELLS + cellmeas.HOLD_CELLS for name in names)


def test_missing_run_log(tmp_path):
    write(tmp_path, cells(), log=None)
    with pytest.raises(BadInput, match="run.log"):
        cellmeas.figures(tmp_path)


def test_garbled_run_log(tmp_path):
    write(tmp_path, cells(), log="Total analysis time (seconds) = fast\n")
    with pytest.raises(BadInput, match="not a number"):
        cellmeas.figures(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, cells())
    assert cellmeas.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dead_rise_ps = 10" in out
    assert out.count("phase_width_t = ") == 2
    assert out.count("cpu_s = ") == 1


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
    wave = cells()
    wave["gp_n0"][100] = math.nan
    write(tmp_path, wave)
    with pytest.raises(BadInput):
        cellmeas.figures(tmp_path)


def test_missing_column_of_one_cell(tmp_path):
    columns = ["time"] + [name for name in cellmeas.TRANSIENT_COLUMNS if name != "i_nmos_n16"]
    write(tmp_path, cells(), columns)
    with pytest.raises(BadInput, match="i_nmos_n16"):
        cellmeas.figures(tmp_path)


def test_too_few_periods(tmp_path):
    write(tmp_path, everywhere(periods=6))
    with pytest.raises(BadInput, match="periods"):
        cellmeas.figures(tmp_path)


@pytest.mark.parametrize("cell", ["p16", "n0"])
def test_one_gate_that_never_switches(tmp_path, cell):
    wave = cells()
    wave[f"gn_{cell}"] = np.full_like(wave["time"], VDD)
    write(tmp_path, wave)
    with pytest.raises(BadInput, match=f"cell {cell}: .*NMOS"):
        cellmeas.figures(tmp_path)


def test_no_figures_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cellmeas.main([]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("first, second", ORDERS)
def test_on_time_across_cells(tmp_path, first, second):
    # 120 ps in the first cell, 180 ps in the second, 140 ps elsewhere
    short = cell_waveform(first, pmos_off=210e-12, nmos_on=225e-12)
    long = cell_waveform(second, pmos_off=270e-12, nmos_on=285e-12)
    write(tmp_path, cells(**{first: short, second: long}))
    values = figures(tmp_path)
    assert values["on_time_t"] == pytest.approx([120e-12 / PERIOD, 180e-12 / PERIOD], abs=1e-4)
    assert (values["on_time_min_cell"], values["on_time_max_cell"]) == (first, second)


@pytest.mark.parametrize("late_first", [True, False])
def test_register_line_swing_in_either_order(tmp_path, late_first):
    wave = splice(waveform(), waveform(register_swing=0.7), ["phn"], late_first)
    write(tmp_path, cells(p0=wave))
    assert figures(tmp_path)["line_swing"] == pytest.approx([0.7], abs=1e-3)


@pytest.mark.parametrize("first, second", ORDERS)
def test_gate_short_of_its_rail_gives_figures(tmp_path, first, second):
    # gp stops at 12% of vdd in the first cell and 4% in the second: its falling edge never passes 10%
    write(tmp_path, cells(**{first: cell_waveform(first, gate_low=0.12), second: cell_waveform(second, gate_low=0.04)}))
    lines = cellmeas.figures(tmp_path)
    values = figures(tmp_path)
    assert values["gate_rail_gap"] == pytest.approx([0.12], abs=1e-3)
    assert values["rail_gap_cell"] == first
    assert values["gate_edge_ps"] == pytest.approx([PERIOD / 2 * 1e12], abs=0.1)
    assert values["gate_edge_cell"] == first
    assert [line for line in lines if line.startswith("note: ") and first in line]


@pytest.mark.parametrize("first, second", [("p31", "n31"), ("n31", "p31")])
def test_hold_margin_in_either_order(tmp_path, first, second):
    hold = {first: hold_waveform(first, margin=25e-12), second: hold_waveform(second, margin=60e-12)}
    write(tmp_path, cells(hold=hold))
    values = figures(tmp_path)
    assert values["hold_margin_ps"] == pytest.approx([25.0], abs=0.1)
    assert values["hold_margin_cell"] == first


def test_enable_that_changes_with_the_pulse_high_is_negative(tmp_path):
    write(tmp_path, cells(hold={"p31": hold_waveform("p31", margin=-30e-12)}))
    assert figures(tmp_path)["hold_margin_ps"] == pytest.approx([-30.0], abs=0.1)


def test_enable_that_changes_in_the_next_pulse_is_negative(tmp_path):
    # 0.7 T after the fall is 0.06 T into the next pulse, which ends 0.3 T later
    write(tmp_path, cells(hold={"n31": hold_waveform("n31", margin=0.7 * PERIOD)}))
    assert figures(tmp_path)["hold_margin_ps"] == pytest.approx([-0.3 * PERIOD * 1e12], abs=0.1)


def test_enable_that_never_changes_fails(tmp_path):
    wave = cells()
    wave["hold_enq_n31"] = np.full_like(wave["time"], VDD)
    write(tmp_path, wave)
    with pytest.raises(BadInput, match="cell n31: the registered enable changes 0 times"):
        cellmeas.figures(tmp_path)


def test_missing_hold_column(tmp_path):
    columns = ["time"] + [name for name in cellmeas.TRANSIENT_COLUMNS if name != "hold_enq_p31"]
    write(tmp_path, cells(), columns)
    with pytest.raises(BadInput, match="hold_enq_p31"):
        cellmeas.figures(tmp_path)
