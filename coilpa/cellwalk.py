"""Shortest plate pulse and largest crowbar charge while the enable of one cell walks across the LO period.

The walk testbench writes walk.txt into its run folder, a wrdata table with the columns time,
ph (vdd_cell minus the ph_n line at the cell), plate (the cell's bottom plate), vdd_cell,
i_pmos and i_nmos (the two switch currents, as in the cell testbench).

| Figure | Definition |
|---|---|
| shortest_pulse_t | shortest time the plate spends above half of vdd_cell, over the LO period; a runt counts as 0 |
| crowbar_fc | largest charge of any LO period carried by both switches at once |
| pulses | number of plate pulses measured |
| cpu_s | analysis CPU seconds of the run |

A runt is an excursion of the plate above RUNT_LEVEL of vdd_cell that never reaches half of it.
Pulses are taken after SETTLE_PERIODS, and a pulse still open at the end of the run is left out.
"""

import sys
from pathlib import Path

import numpy as np

from coilpa.cellmeas import PERIOD, analysis_seconds, crossings
from coilpa.wave import BadInput, folder_main, read_table

SETTLE_PERIODS = 10
RUNT_LEVEL = 0.2
MIN_PULSES = 20

COLUMNS = ["ph", "plate", "vdd_cell", "i_pmos", "i_nmos"]


def plate_pulses(time, plate, supply, start):
    """Widths of the plate pulses that rise after start, with 0 for each runt."""
    ratio = plate / supply
    rises = crossings(time, ratio, 0.5, rising=True)
    falls = crossings(time, ratio, 0.5, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)

    # a runt leaves the low level and returns without crossing half supply
    low_up = crossings(time, ratio, RUNT_LEVEL, rising=True)
    low_down = crossings(time, ratio, RUNT_LEVEL, rising=False)
    for up in low_up[low_up >= start]:
        down = low_down[low_down > up]
        if not len(down):
            continue
        inside = (time > up) & (time < down[0])
        if not np.any(ratio[inside] >= 0.5):
            widths.append(0.0)
    return np.array(widths)


def crowbar_per_period(time, i_pmos, i_nmos, start):
    """Charge that both switches carry at once, in each whole LO period after start."""
    shared = np.minimum(np.clip(i_pmos, 0, None), np.clip(i_nmos, 0, None))
    charges = []
    begin = start
    while begin + PERIOD <= time[-1]:
        window = (time >= begin) & (time <= begin + PERIOD)
        charges.append(np.trapezoid(shared[window], time[window]))
        begin += PERIOD
    return np.array(charges)


def figures(folder):
    """Printed lines of the walk testbench figures for one run folder."""
    folder = Path(folder)
    wave = read_table(folder / "walk.txt", COLUMNS)
    seconds = analysis_seconds(folder / "run.log")
    time, supply = wave["time"], wave["vdd_cell"]
    if np.min(supply) < 1.0:
        raise BadInput(f"supply at the cell drops to {np.min(supply):.3f} V")
    start = time[0] + SETTLE_PERIODS * PERIOD
    if time[-1] < start + MIN_PULSES * PERIOD:
        raise BadInput(f"run covers {(time[-1] - time[0]) / PERIOD:.1f} periods, too short for the walk")

    widths = plate_pulses(time, wave["plate"], supply, start)
    if len(widths) < MIN_PULSES:
        raise BadInput(f"{len(widths)} plate pulses after settling, needs at least {MIN_PULSES}")
    charges = crowbar_per_period(time, wave["i_pmos"], wave["i_nmos"], start)
    return [
        f"shortest_pulse_t = {np.min(widths) / PERIOD:.4g}",
        f"crowbar_fc = {np.max(charges) * 1e15:.4g}",
        f"pulses = {len(widths)}",
        f"cpu_s = {seconds:.4g}",
    ]


def main(argv=None):
    return folder_main("cellwalk", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
