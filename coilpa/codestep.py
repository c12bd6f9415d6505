"""Figures of the code-step bench: switch pulses and crowbar charge of the changing cells, and settling.

Runs in the bench's folder (SIGNOFF_DIR) after benches/codestep.sp, which writes codestep.txt.
shortest_pulse_t is the shortest time a changing cell's PMOS gate spends below half supply in one
pulse, a partial pulse (one that never reaches 10% of vdd) counting as 0 and a skipped one not
counted, as in the enable walk. plate_pulse_t, the shortest time a changing plate spends above
half supply with a runt as 0, holds the loaded switch's drop too, and is printed, not judged.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from coilpa import measure
from coilpa.cellwalk import gate_pulses, plate_pulses
from coilpa.wave import BadInput, print_values, read_table

PERIOD = 409.836e-12
STEP_UP = 16.37 * PERIOD
STEP_DOWN = 32.71 * PERIOD
CELLS = ["p16", "p31", "n16", "n31"]
FINAL_PERIODS = 4
SETTLE_DB = 0.1
SILENT = 0.01
CHANGE_PERIODS = (-1, 3)


def crowbar(time, i_pmos, i_nmos, start, stop):
    """Charge that flows through both switches at once in [start, stop): the smaller of the two currents."""
    shared = np.minimum(np.clip(i_pmos, 0, None), np.clip(i_nmos, 0, None))
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BadInput(f"no samples between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(np.trapezoid(shared[inside], time[inside]))


def amplitudes(time, output, start, count):
    """Carrier amplitude of each whole period from start on."""
    return np.array([abs(measure.harmonics(time, output, PERIOD, 1, end=start + (k + 1) * PERIOD, count=1)[1])
                     for k in range(count)])


def settle_periods(levels, final, within):
    """Periods until every later level passes within(level, final)."""
    good = np.array([within(level, final) for level in levels])
    if not good[-1]:
        raise BadInput("the output has not settled by the end of the step")
    bad = np.nonzero(~good)[0]
    return 0 if len(bad) == 0 else int(bad[-1]) + 1


def figures(folder):
    columns = ["v(rf_p)", "v(rf_n)", "vdd_cell"]
    for cell in CELLS:
        columns += [f"gp_{cell}", f"plate_{cell}", f"ip_{cell}", f"in_{cell}"]
    wave = read_table(Path(folder) / "codestep.txt", columns)
    time = wave["time"]
    if time[-1] < STEP_DOWN + 8 * PERIOD:
        raise BadInput(f"the run ends at {time[-1] * 1e9:.3f} ns, before 8 periods at code 0")
    supply = wave["vdd_cell"]
    output = wave["v(rf_p)"] - wave["v(rf_n)"]

    widths, plates = [], []
    for cell in CELLS:
        widths += list(gate_pulses(time, wave[f"gp_{cell}"], supply, time[0]))
        plates += list(plate_pulses(time, wave[f"plate_{cell}"], supply, time[0]))
    if not widths or not plates:
        raise BadInput("no gate or plate pulse in the changing cells")

    charges = []
    for step in (STEP_UP, STEP_DOWN):
        for k in range(*CHANGE_PERIODS):
            start = step + k * PERIOD
            for cell in CELLS:
                charges.append(crowbar(time, wave[f"ip_{cell}"], wave[f"in_{cell}"], start, start + PERIOD))

    up_count = int((STEP_DOWN - STEP_UP) / PERIOD)
    up = amplitudes(time, output, STEP_UP, up_count)
    final = abs(measure.harmonics(time, output, PERIOD, FINAL_PERIODS, end=STEP_DOWN, count=1)[1])
    settle_up = settle_periods(up, final, lambda level, goal: abs(measure.dbc(level, goal)) <= SETTLE_DB)
    down_count = int((time[-1] - STEP_DOWN) / PERIOD)
    down = amplitudes(time, output, STEP_DOWN, down_count)
    settle_down = settle_periods(down, final, lambda level, goal: level <= SILENT * goal)

    return {
        "shortest_pulse_t": min(widths) / PERIOD,
        "plate_pulse_t": min(plates) / PERIOD,
        "crowbar_fc": 1e15 * max(charges),
        "settle_up_periods": settle_up,
        "settle_down_periods": settle_down,
    }


def run_cost(log):
    text = log.read_text(errors="replace") if log.is_file() else ""
    points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", text, re.M)
    seconds = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.M)
    if len(points) != 1 or len(seconds) != 1:
        raise BadInput(f"{log}: expected one run's time points and analysis time")
    return int(points[0]), float(seconds[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        values = figures(folder)
        values["steps"], values["cpu_s"] = run_cost(folder / "run.log")
        return values

    return print_values("codestep", compute, (BadInput, ValueError))


if __name__ == "__main__":
    sys.exit(main())
