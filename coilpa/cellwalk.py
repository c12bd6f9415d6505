"""Shortest switch pulse and largest crowbar charge while the enables of four cells walk across the LO period.

The walk testbench writes walk.txt into its run folder, a wrdata table with the columns time,
ph (the pulse line at the cells), vdd_cell, and for each walked cell K gp_K (the PMOS switch
gate), plate_K (the cell's bottom plate), i_pmos_K and i_nmos_K (the two switch currents, as in
the cell testbench).

| Figure | Definition |
|---|---|
| shortest_pulse_t | shortest time a walked cell's PMOS gate spends below half of vdd_cell in one pulse, over the LO period; a partial pulse counts as 0 |
| crowbar_fc | largest charge of any LO period carried by both switches of a walked cell at once |
| plate_pulse_t | shortest time a walked plate spends above half of vdd_cell, a runt counting as 0 (printed, not judged) |
| pulses | number of gate pulses measured, all walked cells together |
| cpu_s | analysis CPU seconds of the run |

A gate pulse starts where the gate falls below GATE_LEAVE of vdd_cell; one that does not then
reach GATE_REACH of vdd_cell is partial. A gate that stays high, a skipped pulse, is not counted.
A plate runt rises above PLATE_RUNT of vdd_cell and falls back without reaching half of it.
The plate's time above half supply also holds the loaded switch's drop, so it is printed beside
the gate pulse and not judged. Pulses are taken after SETTLE_PERIODS, and a pulse still open at
the end of the run is left out. The run must last WALK_PERIODS beyond SETTLE_PERIODS, and each
walked cell must give MIN_PULSES gate pulses. A line "worst cells: ..." names the cell of each
worst value (on a tie the lower cell number); it holds no "name = value" pair.
"""

import sys
from pathlib import Path

import numpy as np

from coilpa.cellmeas import PERIOD, analysis_seconds
from coilpa.wave import BadInput, folder_main, low_pulses, read_table

SETTLE_PERIODS = 10
WALK_PERIODS = 22
GATE_LEAVE = 0.8
GATE_REACH = 0.1
PLATE_RUNT = 0.2
MIN_PULSES = 8

CELLS = [0, 8, 16, 24]
COLUMNS = ["ph", "vdd_cell"] + [f"{name}_{cell}" for cell in CELLS for name in ("gp", "plate", "i_pmos", "i_nmos")]


def gate_pulses(time, gate, supply, start):
    """Time below half supply of each PMOS-gate pulse after start, 0 for a partial one."""
    return low_pulses(time, gate, supply, start, leave=GATE_LEAVE, reach=GATE_REACH)


def plate_pulses(time, plate, supply, start):
    """Time above half supply of each plate pulse after start, 0 for a runt."""
    return low_pulses(time, supply - plate, supply, start, leave=1 - PLATE_RUNT, reach=0.5)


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

    shortest, plate, crowbar, pulses = {}, {}, {}, 0
    for cell in CELLS:
        widths = gate_pulses(time, wave[f"gp_{cell}"], supply, start)
        if len(widths) < MIN_PULSES:
            raise BadInput(f"cell {cell}: {len(widths)} gate pulses after settling, needs at least {MIN_PULSES}")
        plates = plate_pulses(time, wave[f"plate_{cell}"], supply, start)
        charges = crowbar_per_period(time, wave[f"i_pmos_{cell}"], wave[f"i_nmos_{cell}"], start)
        shortest[cell], crowbar[cell] = np.min(widths), np.max(charges)
        plate[cell] = np.min(plates) if len(plates) else 0.0
        pulses += len(widths)

    shortest_cell = min(CELLS, key=lambda cell: shortest[cell])
    plate_cell = min(CELLS, key=lambda cell: plate[cell])
    crowbar_cell = max(CELLS, key=lambda cell: crowbar[cell])
    return [
        f"shortest_pulse_t = {shortest[shortest_cell] / PERIOD:.4g}",
        f"crowbar_fc = {crowbar[crowbar_cell] * 1e15:.4g}",
        f"plate_pulse_t = {plate[plate_cell] / PERIOD:.4g}",
        f"pulses = {pulses}",
        f"cpu_s = {seconds:.4g}",
        f"worst cells: shortest_pulse {shortest_cell}, crowbar {crowbar_cell}, plate_pulse {plate_cell}",
    ]


def main(argv=None):
    return folder_main("cellwalk", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
