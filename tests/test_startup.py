import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coilpa.startup import (COLUMNS, PERIOD, NeverSettles, figures, line_figures, phase_shift, register_lead,
                            startup_time)
from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
STEP = 10e-12
EDGE = 30e-12
OFFSET = 100e-12
CYCLES = 60
VDD = 1.8


def pulses(time, highs, low=0.0, high=VDD, offset=OFFSET):
    """A pulse train with one pulse a period, cycle k high for highs[k] seconds from offset + k * PERIOD.

    A cycle whose width is zero stays low. low and high may be one value or one per cycle, and cycle k
    sits at its own low level from its falling edge to the next rising edge.
    """
    count = len(highs)
    lows = np.broadcast_to(low, count)
    tops = np.broadcast_to(high, count)
    points, levels = [0.0], [lows[0]]
    for k, width in enumerate(highs):
        start = offset + k * PERIOD
        if width > 0:
            points += [start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2, start + width + EDGE / 2]
            levels += [levels[-1], tops[k], tops[k], lows[k]]
    return np.interp(time, points, levels)


def run(duty=None, swing=None, stuck=None, cycles=CYCLES):
    """Supply, clk and phase lines with the faults given, as cycle -> value maps."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    vdd = np.full_like(time, VDD)
    duties = np.full(cycles, 0.5)
    for k, value in (duty or {}).items():
        duties[k] = value
    lows = np.zeros(cycles)
    for k, value in (swing or {}).items():
        lows[k] = value
    clk = pulses(time, duties * PERIOD, low=lows)
    lines = []
    for number in range(4):
        widths = np.full(cycles, 0.36 * PERIOD)
        for k in (stuck or {}).get(number, []):
            widths[k] = 0.0
        shift = OFFSET + 0.12 * PERIOD + (0.5 * PERIOD if number >= 2 else 0.0)
        line = pulses(time, widths, offset=shift)
        lines.append(VDD - line if number % 2 else line)
    return time, vdd, clk, lines


def start_of(cycle):
    return OFFSET + cycle * PERIOD


def test_clean_run_starts_at_first_edge():
    time, vdd, clk, lines = run()
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(0), abs=5e-12)


def test_duty_out_of_window_until_cycle_12():
    time, vdd, clk, lines = run(duty={k: 0.58 for k in range(12)})
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(12), abs=5e-12)


@pytest.mark.parametrize("duty, settles", [(0.54, True), (0.46, True), (0.56, False), (0.44, False)])
def test_duty_window_edges(duty, settles):
    time, vdd, clk, lines = run(duty={k: duty for k in range(CYCLES)})
    if settles:
        assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(0), abs=5e-12)
    else:
        with pytest.raises(NeverSettles):
            startup_time(time, vdd, clk, lines)


@pytest.mark.parametrize("low, cycle", [(0.25, 15), (0.2, 15), (0.15, 0)])
def test_rail_to_rail_within_ten_percent(low, cycle):
    time, vdd, clk, lines = run(swing={k: low for k in range(15)})
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(cycle), abs=5e-12)


def test_swing_judged_against_on_chip_supply():
    time, vdd, clk, lines = run()
    vdd = vdd.copy()
    vdd[time < start_of(20) - PERIOD / 4] = 2.1
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(20), abs=5e-12)


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0), (1, 2), (2, 1)])
def test_latest_quiet_line_sets_the_start(first, second):
    time, vdd, clk, lines = run(stuck={first: range(25), second: range(18)})
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(25), abs=5e-12)


def test_late_glitch_restarts_the_count():
    time, vdd, clk, lines = run(duty={5: 0.7, 30: 0.3})
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(31), abs=5e-12)


def test_missing_clk_pulse_fails_its_cycle():
    time, vdd, clk, lines = run(duty={33: 0.0})
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(34), abs=5e-12)


def test_stuck_line_never_settles():
    time, vdd, clk, lines = run(stuck={2: range(CYCLES)})
    with pytest.raises(NeverSettles):
        startup_time(time, vdd, clk, lines)


def test_too_few_good_cycles_at_the_end():
    time, vdd, clk, lines = run(duty={CYCLES - 10: 0.2})
    with pytest.raises(NeverSettles):
        startup_time(time, vdd, clk, lines)


def test_clk_stopping_before_the_end():
    time, vdd, clk, lines = run(duty={k: 0.0 for k in range(CYCLES - 5, CYCLES)})
    with pytest.raises(NeverSettles):
        startup_time(time, vdd, clk, lines)


def test_short_run_is_bad_input():
    time, vdd, clk, lines = run(cycles=15)
    with pytest.raises(BadInput):
        startup_time(time, vdd, clk, lines)


def write_table(path, time, vdd, clk, lines):
    rows = np.column_stack([time, vdd, clk] + lines)
    np.savetxt(path, rows, header=" ".join(["time"] + COLUMNS), comments="")


def run_post(folder):
    result = subprocess.run([sys.executable, "-m", "coilpa.startup"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_post_prints_nanoseconds(tmp_path):
    time, vdd, clk, lines = run(duty={k: 0.6 for k in range(30)})
    write_table(tmp_path / "startup.txt", time, vdd, clk, lines)
    code, out, _ = run_post(tmp_path)
    assert code == 0
    printed = dict(line.split(" = ") for line in out.strip().splitlines())
    assert list(printed) == ["startup_ns", "phase_a_t", "phase_b_t", "phase_shift_t", "line_low_pct", "line_high_pct",
                             "register_lead_ps"]
    assert float(printed["startup_ns"]) == pytest.approx(start_of(30) * 1e9, abs=5e-3)
    assert float(printed["phase_a_t"]) == pytest.approx(0.36, abs=2e-3)
    assert float(printed["phase_shift_t"]) == pytest.approx(0.5, abs=2e-3)
    assert float(printed["line_high_pct"]) == pytest.approx(100, abs=0.1)
    assert float(printed["register_lead_ps"]) == pytest.approx(0, abs=0.5)


def garble(path, how):
    time, vdd, clk, lines = run()
    if how == "empty":
        path.write_text("")
    elif how == "nan":
        clk = clk.copy()
        clk[500] = np.nan
        write_table(path, time, vdd, clk, lines)
    elif how == "column":
        rows = np.column_stack([time, vdd, clk] + lines[:3])
        np.savetxt(path, rows, header="time v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b)", comments="")
    elif how == "text":
        write_table(path, time, vdd, clk, lines)
        text = path.read_text().splitlines()
        text[40] = text[40].replace(text[40].split()[2], "1.0x")
        path.write_text("\n".join(text) + "\n")
    elif how == "short":
        keep = time < 8 * PERIOD
        write_table(path, time[keep], vdd[keep], clk[keep], [line[keep] for line in lines])


@pytest.mark.parametrize("how", ["missing", "empty", "nan", "column", "text", "short"])
def test_post_rejects_bad_input(tmp_path, how):
    if how != "missing":
        garble(tmp_path / "startup.txt", how)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "startup_ns" not in out
    assert "startup:" in err


def test_post_rejects_run_that_never_settles(tmp_path):
    time, vdd, clk, lines = run(stuck={0: range(CYCLES)})
    write_table(tmp_path / "startup.txt", time, vdd, clk, lines)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert out == ""
    assert "startup: run rejected: only 0 passing cycles at the end of the run, 20 needed" in err


def test_half_rate_line_never_settles():
    time, vdd, clk, lines = run(stuck={1: range(0, CYCLES, 2)})
    with pytest.raises(NeverSettles):
        startup_time(time, vdd, clk, lines)


def test_line_edge_on_clk_edge_counts_once():
    time, vdd, clk, lines = run()
    jitter = np.where(np.arange(CYCLES) % 2, 1e-12, -1e-12)
    edge = pulses(time, np.full(CYCLES, 0.36 * PERIOD) + jitter, offset=OFFSET - 0.36 * PERIOD)
    lines[1] = VDD - edge
    assert startup_time(time, vdd, clk, lines) == pytest.approx(start_of(0), abs=5e-12)


def active_low(time, width, offset, low=0.0, high=VDD, cycles=CYCLES):
    """A phase line that is low for width seconds a period from offset on, between the levels given."""
    unit = pulses(time, np.full(cycles, width), low=0.0, high=1.0, offset=offset)
    return high - (high - low) * unit


def active_high(time, width, offset, cycles=CYCLES):
    """A pulse line that is high for width seconds a period from offset on, rail to rail."""
    return VDD - active_low(time, width, offset, cycles=cycles)


def table_with(ph_a_n, ph_b_n, ph_a=None, ph_b=None):
    """The clean run with the lines given replaced; each is a function of time."""
    time, vdd, clk, lines = run()
    columns = dict(zip(COLUMNS, [vdd, clk] + lines))
    for name, line in (("v(ph_a_n)", ph_a_n), ("v(ph_b_n)", ph_b_n), ("v(ph_a)", ph_a), ("v(ph_b)", ph_b)):
        if line is not None:
            columns[name] = line(time)
    columns["time"] = time
    return columns


def test_line_figures_of_a_clean_line():
    time, vdd, _, lines = run()
    width, low, high = line_figures(time, vdd, lines[1])
    assert width == pytest.approx(0.36, abs=2e-3)
    assert low == pytest.approx(0.0, abs=1e-3)
    assert high == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("width_a, width_b", [(0.42, 0.50), (0.50, 0.42)])
def test_each_side_keeps_its_own_width(width_a, width_b):
    table = table_with(lambda time: active_low(time, width_a * PERIOD, OFFSET),
                       lambda time: active_low(time, width_b * PERIOD, OFFSET + PERIOD / 2),
                       lambda time: active_high(time, width_a * PERIOD, OFFSET),
                       lambda time: active_high(time, width_b * PERIOD, OFFSET + PERIOD / 2))
    values = figures(table)
    assert values["phase_a_t"] == pytest.approx(width_a, abs=2e-3)
    assert values["phase_b_t"] == pytest.approx(width_b, abs=2e-3)


@pytest.mark.parametrize("shift", [0.3, 0.5, 0.7])
def test_shift_runs_from_a_to_b(shift):
    time, vdd, _, _ = run()
    first = active_low(time, 0.45 * PERIOD, OFFSET)
    second = active_low(time, 0.45 * PERIOD, OFFSET + shift * PERIOD)
    assert phase_shift(time, vdd, first, second) == pytest.approx(shift, abs=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_levels_of_either_line(swap):
    poor_low = lambda time: active_low(time, 0.45 * PERIOD, OFFSET, low=0.06 * VDD)
    poor_high = lambda time: active_low(time, 0.45 * PERIOD, OFFSET + PERIOD / 2, high=0.93 * VDD)
    table = table_with(poor_high, poor_low) if swap else table_with(poor_low, poor_high)
    values = figures(table)
    assert values["line_low_pct"] == pytest.approx(6.0, abs=0.05)
    assert values["line_high_pct"] == pytest.approx(93.0, abs=0.05)


@pytest.mark.parametrize("level, worst", [(-0.04, 4.0), (0.03, 3.0)])
def test_low_level_below_ground_counts_by_its_distance(level, worst):
    table = table_with(lambda time: active_low(time, 0.45 * PERIOD, OFFSET, low=level * VDD),
                       lambda time: active_low(time, 0.45 * PERIOD, OFFSET + PERIOD / 2, low=0.01 * VDD))
    assert figures(table)["line_low_pct"] == pytest.approx(worst, abs=0.05)


def test_levels_are_read_against_the_local_supply():
    time, vdd, _, _ = run()
    vdd = np.full_like(time, 1.6)
    line = active_low(time, 0.45 * PERIOD, OFFSET, high=1.52)
    _, low, high = line_figures(time, vdd, line)
    assert high == pytest.approx(0.95, abs=1e-3)
    assert low == pytest.approx(0.0, abs=1e-3)


def test_ringing_at_the_edges_is_not_a_level():
    time, vdd, _, _ = run()
    line = active_low(time, 0.45 * PERIOD, OFFSET)
    line = line + 0.3 * np.exp(-((time - OFFSET) % PERIOD) / 10e-12) * (((time - OFFSET) % PERIOD) < 40e-12)
    _, low, _ = line_figures(time, vdd, line)
    assert low == pytest.approx(0.0, abs=1e-3)


def test_line_quiet_at_the_end_is_bad_input():
    time, vdd, _, lines = run()
    line = np.where(time > time[-1] - 10 * PERIOD, VDD, lines[1])
    with pytest.raises(BadInput):
        line_figures(time, vdd, line)


def test_phase_is_the_pulse_line_high_time():
    table = table_with(lambda time: active_low(time, 0.40 * PERIOD, OFFSET),
                       lambda time: active_low(time, 0.40 * PERIOD, OFFSET + PERIOD / 2),
                       lambda time: active_high(time, 0.48 * PERIOD, OFFSET),
                       lambda time: active_high(time, 0.48 * PERIOD, OFFSET + PERIOD / 2))
    values = figures(table)
    assert values["phase_a_t"] == pytest.approx(0.48, abs=2e-3)
    assert values["phase_b_t"] == pytest.approx(0.48, abs=2e-3)


@pytest.mark.parametrize("which", ["v(ph_a)", "v(ph_b)"])
def test_levels_include_the_pulse_lines(which):
    time, _, _, _ = run()
    offset = OFFSET if which == "v(ph_a)" else OFFSET + PERIOD / 2
    table = table_with(lambda time: active_low(time, 0.45 * PERIOD, OFFSET),
                       lambda time: active_low(time, 0.45 * PERIOD, OFFSET + PERIOD / 2))
    table[which] = 0.88 * active_high(time, 0.45 * PERIOD, offset)
    assert figures(table)["line_high_pct"] == pytest.approx(88.0, abs=0.05)


@pytest.mark.parametrize("delay", [25e-12, 0.0, -10e-12])
def test_register_lead_from_pulse_fall_to_register_rise(delay):
    time, vdd, _, _ = run()
    pulse = active_high(time, 0.5 * PERIOD, OFFSET)
    register = active_low(time, 0.5 * PERIOD, OFFSET + delay)
    assert register_lead(time, vdd, pulse, register) == pytest.approx(delay, abs=0.5e-12)


def test_register_lead_takes_the_worse_side():
    table = table_with(lambda time: active_low(time, 0.45 * PERIOD, OFFSET + 30e-12),
                       lambda time: active_low(time, 0.45 * PERIOD, OFFSET + PERIOD / 2 + 12e-12),
                       lambda time: active_high(time, 0.45 * PERIOD, OFFSET),
                       lambda time: active_high(time, 0.45 * PERIOD, OFFSET + PERIOD / 2))
    assert figures(table)["register_lead_ps"] == pytest.approx(12.0, abs=0.5)


def test_pulse_line_quiet_at_the_end_is_bad_input():
    time, vdd, _, lines = run()
    pulse = np.where(time > time[-1] - 10 * PERIOD, 0.0, lines[0])
    with pytest.raises(BadInput):
        register_lead(time, vdd, pulse, lines[1])
