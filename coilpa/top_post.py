"""Figures of the whole-circuit bench from the two runs that benches/top.sp writes.

Runs in the bench's folder (SIGNOFF_DIR) after the deck. Prints nothing under a figure's name for a run that
is missing, garbled or not in steady state, and exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

from coilpa import measure
from coilpa.wave import BadInput, read_table

PERIOD = 1 / 2.44e9
PERIODS = 8
LOAD = 100.0
COLUMNS = ["v(rf_p)", "v(rf_n)", "i(vsup)"]
BLOCKS = {
    "lo_mw": ["i(v.xpa.vmon_lo)"],
    "phase_mw": ["i(v.xpa.vmon_phase)"],
    "gate_mw": ["i(v.xpa.vmon_gate)"],
    "array_mw": ["i(v.xpa.vmon_array_p)", "i(v.xpa.vmon_array_n)"],
}


def code_figures(path, vdd):
    """Output power (dBm), HD3 (dBc), supply power (W) and efficiency (%) of one code's run."""
    table = read_table(path, COLUMNS)
    time = table["time"]
    output = table["v(rf_p)"] - table["v(rf_n)"]
    current = table["i(vsup)"]
    measure.steady_state(time, output, current, PERIOD)
    amplitudes = measure.harmonics(time, output, PERIOD, PERIODS, count=5)
    pout = measure.power_dbm(amplitudes[1], LOAD)
    supply = measure.supply_power(time, current, vdd, *measure.window(time, PERIOD, PERIODS))
    watts = abs(amplitudes[1]) ** 2 / (2 * LOAD)
    return {
        "pout_dbm": pout,
        "hd3_dbc": measure.dbc(amplitudes[3], amplitudes[1]),
        "supply_mw": 1e3 * supply,
        "efficiency_pct": measure.efficiency(watts, supply),
    }


def block_powers(path, vdd):
    """Supply power of each block (mW) over the FFT window, from the zero-volt monitors in its supply branch.

    A monitor's current flows from the supply into the block, so a block that draws power reads positive.
    """
    names = [name for columns in BLOCKS.values() for name in columns]
    table = read_table(path, names)
    time = table["time"]
    start, stop = measure.window(time, PERIOD, PERIODS)
    return {figure: 1e3 * vdd * sum(measure.mean(time, table[name], start, stop) for name in columns)
            for figure, columns in BLOCKS.items()}


def run_cost(log):
    """Time points and analysis CPU seconds of both runs, from the running totals that rusage prints."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    points = [int(value) for value in re.findall(r"^Transient timepoints\s*=\s*(\d+)", text, re.M)]
    seconds = [float(value) for value in re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.M)]
    if len(points) != 2 or len(seconds) != 2:
        raise BadInput(f"{log}: expected two runs' time points and analysis times")
    return points[-1], seconds[-1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("top: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        full = code_figures(folder / "code32.txt", vdd)
        half = code_figures(folder / "code16.txt", vdd)
        blocks = block_powers(folder / "blocks32.txt", vdd)
        steps, seconds = run_cost(folder / "run.log")
    except (BadInput, measure.NotSteady) as error:
        print(f"top: run rejected: {error}", file=sys.stderr)
        return 1
    figures = {
        "pout_dbm": full["pout_dbm"],
        "hd3_dbc": full["hd3_dbc"],
        "efficiency_pct": full["efficiency_pct"],
        "supply_mw": full["supply_mw"],
        "step_db": full["pout_dbm"] - half["pout_dbm"],
        "pout_half_dbm": half["pout_dbm"],
        "hd3_half_dbc": half["hd3_dbc"],
        "supply_half_mw": half["supply_mw"],
        "efficiency_half_pct": half["efficiency_pct"],
        **blocks,
        "steps": steps,
        "cpu_s": seconds,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
