"""Shortest plate pulse and largest crowbar charge while the enables of four cells walk across the LO period.

The walk testbench writes walk.txt into its run folder, a wrdata table with the columns time,
ph (vdd_cell minus the ph_n line at the cell), vdd_cell, and for each walked cell K plate_K (the
cell's bottom plate), i_pmos_K and i_nmos_K (the two switch currents, as in the cell testbench).

| Figure | Definition |
|---|---|
| shortest_pulse_t | shortest time a walked plate spends above half of vdd_cell, over the LO period; a runt counts as 0 |
| shortest_pulse_cell | the walked cell with that pulse |
| crowbar_fc | largest charge of any LO period carried by both switches of a walked cell at once |
| crowbar_cell | the walked cell with that charge |
| pulses | number of plate pulses measured, all walked cells together |
| cpu_s | analysis CPU seconds of the run |

A runt is an excursion of the plate above RUNT_LEVEL of vdd_cell that never reaches half of it.
Pulses are taken after SETTLE_PERIODS, and a pulse still open at the end of the run is left out.
The run must last WALK_PERIODS beyond SETTLE_PERIODS, and each walked cell must give MIN_PULSES pulses.
On a tie the lower cell number is printed.
"""

import sys
from pathlib import Path

import numpy as np

from coilpa.cellmeas import PERIOD, analysis_seconds, crossings
from coilpa.wave import BadInput, folder_main, read_table

SETTLE_PERIODS = 10
WALK_PERIODS = 22
RUNT_LEVEL = 0.2
MIN_PULSES = 8

CELLS = [0, 8, 16, 24]
COLUMNS = ["ph", "vdd_cell"] + [f"{name}_{cell}" for cell in CELLS for name in ("plate", "i_pmos", "i_nmos")]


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
    if time[-1] < start + WALK_PERIODS * PERIOD:
        raise BadInput(f"run covers {(time[-1] - time[0]) / PERIOD:.1f} periods, too short for the walk")

    shortest, crowbar, pulses = {}, {}, 0
    for cell in CELLS:
        widths = plate_pulses(time, wave[f"plate_{cell}"], supply, start)
        if len(widths) < MIN_PULSES:
            raise BadInput(f"cell {cell}: {len(widths)} plate pulses after settling, needs at least {MIN_PULSES}")
        charges = crowbar_per_period(time, wave[f"i_pmos_{cell}"], wave[f"i_nmos_{cell}"], start)
        shortest[cell], crowbar[cell] = np.min(widths), np.max(charges)
        pulses += len(widths)

    shortest_cell = min(CELLS, key=lambda cell: shortest[cell])
    crowbar_cell = max(CELLS, key=lambda cell: crowbar[cell])
    return [
        f"shortest_pulse_t = {shortest[shortest_cell] / PERIOD:.4g}",
        f"shortest_pulse_cell = {shortest_cell}",
        f"crowbar_fc = {crowbar[crowbar_cell] * 1e15:.4g}",
        f"crowbar_cell = {crowbar_cell}",
        f"pulses = {pulses}",
        f"cpu_s = {seconds:.4g}",
    ]


def main(argv=None):
    return folder_main("cellwalk", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
