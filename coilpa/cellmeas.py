"""Dead times, switch-gate on-time and swing, phase lines, crowbar charge and register hold margin of the
unit cells, from the cell testbench.

The testbench writes cell.txt into its run folder, a wrdata table with the columns time,
vdd_cell (supply at the cells), and for each measured cell K in CELLS (p0 and p16 are cells
0 and 16 of the positive side, n0 and n16 those of the negative side) ph_K (the pulse line at
the cell, ph_a on the positive side and ph_b on the negative, high during the cell's pulse),
phn_K (the register line at the cell, ph_a_n or ph_b_n), gp_K and gn_K (PMOS and NMOS switch
gates), and i_pmos_K and i_nmos_K (magnitudes of the PMOS and NMOS switch currents). For each
hold cell H in HOLD_CELLS (cell 31 of each side, whose enable the testbench toggles after
HOLD_START) it writes hold_ph_H (the pulse line at that cell) and hold_enq_H (its registered
enable). The analysis time comes from the run's own log, run.log.

Every level is taken at half of vdd_cell at the same instant. Each cell is measured on its
own phase line. Each measured period runs from a quarter period before one rise of ph to a
quarter period before the next, so that a gate edge a little ahead of its phase line still
falls inside it, and a period that the supply's start-up ringing makes a little longer or
shorter still holds each edge once. The last PERIODS whole periods before HOLD_START are
measured in every cell, at full code, and the run must be long enough to settle first. A cell
whose gate crossings can't be found fails the run.

| Figure | Definition in each period of each cell |
|---|---|
| dead_rise_ps | gp falls (PMOS on) minus gn falls (NMOS off) |
| dead_fall_ps | gn rises (NMOS on) minus gp rises (PMOS off) |
| on_time_t | time gp spends below half supply, over the LO period |
| phase_width_t | time the pulse line spends high, over the LO period |
| line_swing | highest minus lowest level of the pulse line and of the register line, over the mean of vdd_cell |
| gate_rail_gap | distance of the lowest and highest level of gp and of gn from their rails, over vdd_cell |
| crowbar_fc | integral of the smaller of the two switch currents while both flow towards vss |
| gate_edge_ps | slowest 10-90% edge of gp and gn |
| hold_margin_ps | change of a hold cell's registered enable minus the last fall of its pulse line before it |
| cpu_s | analysis CPU seconds of the run (once) |

The dead times, the on-time and the phase width are printed twice, smallest then largest over
the four cells and their measured periods, because their limits bound both ends. The line
swing and the hold margin are printed as the smallest, and the crowbar charge, the rail gap
and the gate edge as the largest. A gate edge that does not pass both 10% and 90% of vdd within
half a period of its middle is printed as half a period, a bound that fails its limit, with a
note line, so that a gate short of a rail still gives figures; gate_rail_gap says by how much.
Gate crossings at half supply do not show a short overlap of the two switches near their
thresholds, which crowbar_fc measures directly. A hold margin is negative when the enable
changes while the pulse line is high, by the time left until that pulse ends.

One more line, "worst cells: ...", names the cell of each worst value, such as
dead_rise_min p16 or crowbar n0; it holds no "name = value" pair, so it is not read as a
figure. On a tie the first cell of CELLS is named.
"""

import re
import sys
from pathlib import Path

import numpy as np

from coilpa.wave import BadInput, crossings, folder_main, read_table

PERIOD = 409.836e-12
PERIODS = 4
SETTLE_PERIODS = 16
LEAD = 0.25
HOLD_START = 20.3 * PERIOD
HOLD_CHANGES = 2

CELLS = ["p0", "p16", "n0", "n16"]
SIGNALS = ["ph", "phn", "gp", "gn", "i_pmos", "i_nmos"]
HOLD_CELLS = ["p31", "n31"]
HOLD_SIGNALS = ["hold_ph", "hold_enq"]
TRANSIENT_COLUMNS = (["vdd_cell"] + [f"{signal}_{cell}" for cell in CELLS for signal in SIGNALS]
                     + [f"{signal}_{cell}" for cell in HOLD_CELLS for signal in HOLD_SIGNALS])


def first_after(times, start, stop, what):
    """The first of times inside [start, stop)."""
    inside = times[(times >= start) & (times < stop)]
    if len(inside) == 0:
        raise BadInput(f"no {what} between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return inside[0]


def edge_time(time, values, supply, half, rising):
    """10-90% time of the edge of values whose half-supply crossing is at half.

    The edge is taken from the last 10% (rising) or 90% (falling) crossing before half to
    the first crossing of the other level after it, so it does not depend on where a
    measured period starts. An edge that does not reach the other level within half a
    period of its middle is an error.
    """
    low, high = crossings(time, values, 0.1 * supply, rising), crossings(time, values, 0.9 * supply, rising)
    first, last = (low, high) if rising else (high, low)
    before = first[(first <= half) & (first > half - PERIOD / 2)]
    after = last[(last >= half) & (last < half + PERIOD / 2)]
    if len(before) == 0 or len(after) == 0:
        return None
    return after[0] - before[-1]


def measure(wave, periods=PERIODS, until=None):
    """Per-period figures of the last periods whole LO periods that end before until, as a dict of arrays.

    gate_edge is NaN in a period where an edge misses 10% or 90% of vdd.
    """
    time = wave["time"]
    until = time[-1] if until is None else until
    if time[-1] - time[0] < (SETTLE_PERIODS + periods) * PERIOD * 0.999:
        raise BadInput(
            f"run covers {(time[-1] - time[0]) / PERIOD:.1f} periods, "
            f"needs {SETTLE_PERIODS + periods} to settle and measure"
        )
    supply = wave["vdd_cell"]
    if np.min(supply) < 1.0:
        raise BadInput(f"supply at the cell drops to {np.min(supply):.3f} V")

    rises = crossings(time, wave["ph"], supply / 2, rising=True)
    rises = rises[(rises - LEAD * PERIOD >= time[0]) & (rises - LEAD * PERIOD <= until)]
    if len(rises) < periods + 1:
        raise BadInput(f"{max(len(rises) - 1, 0)} whole periods in the run, needs {periods}")
    starts, ends = rises[-periods - 1:-1], rises[-periods:]
    if starts[0] < time[0] + (SETTLE_PERIODS - 1) * PERIOD:
        raise BadInput(f"measured periods start at {starts[0] * 1e9:.3f} ns, before the cell settles")
    if np.any(np.abs(ends - starts - PERIOD) > 0.05 * PERIOD):
        raise BadInput("phase edges are not one LO period apart")

    gp, gn = wave["gp"], wave["gn"]
    nmos_off = crossings(time, gn, supply / 2, rising=False)
    nmos_on = crossings(time, gn, supply / 2, rising=True)
    pmos_on = crossings(time, gp, supply / 2, rising=False)
    pmos_off = crossings(time, gp, supply / 2, rising=True)
    shared = np.minimum(np.clip(wave["i_pmos"], 0, None), np.clip(wave["i_nmos"], 0, None))

    phase_off = crossings(time, wave["ph"], supply / 2, rising=False)

    names = ["dead_rise", "dead_fall", "on_time", "phase_width", "line_swing", "rail_gap", "crowbar", "gate_edge"]
    result = {name: [] for name in names}
    for start, end in zip(starts, ends):
        begin = start - LEAD * PERIOD
        stop = end - LEAD * PERIOD
        off = first_after(nmos_off, begin, stop, "NMOS turn-off")
        on = first_after(pmos_on, begin, stop, "PMOS turn-on")
        release = first_after(pmos_off, on, on + PERIOD, "PMOS turn-off")
        close = first_after(nmos_on, off, off + PERIOD, "NMOS turn-on")
        result["dead_rise"].append(on - off)
        result["dead_fall"].append(close - release)
        result["on_time"].append((release - on) / PERIOD)

        result["phase_width"].append((first_after(phase_off, start, start + PERIOD, "end of phase") - start) / PERIOD)

        window = (time >= begin) & (time <= stop)
        level = np.mean(supply[window])
        swings = [np.max(wave[line][window]) - np.min(wave[line][window]) for line in ("ph", "phn")]
        result["line_swing"].append(min(swings) / level)
        gaps = [gap for gate in (gp, gn) for gap in (np.min(gate[window]), np.min(supply[window] - gate[window]))]
        result["rail_gap"].append(max(gaps) / level)
        result["crowbar"].append(np.trapezoid(shared[window], time[window]))

        edges = [edge_time(time, gate, supply, half, rising)
                 for gate, half, rising in ((gp, on, False), (gp, release, True), (gn, off, False), (gn, close, True))]
        result["gate_edge"].append(np.nan if None in edges else max(edges))
    return {name: np.array(values) for name, values in result.items()}


def analysis_seconds(log):
    """Analysis CPU seconds that ngspice's rusage printed in a run log."""
    log = Path(log)
    if not log.is_file():
        raise BadInput(f"{log}: no such file")
    found = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise BadInput(f"{log}: expected one analysis time, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BadInput(f"{log}: analysis time {found[0]} is not a number") from None


def hold_margins(time, supply, ph, enq, start=HOLD_START, changes=HOLD_CHANGES):
    """Each change of the registered enable after start, less the last fall of the pulse line before it.

    A change while the pulse line is high is negative: the time by which it comes ahead of that pulse's fall.
    """
    changed = np.sort(np.concatenate([crossings(time, enq, supply / 2, rising=True),
                                      crossings(time, enq, supply / 2, rising=False)]))
    changed = changed[changed >= start]
    if len(changed) != changes:
        raise BadInput(f"the registered enable changes {len(changed)} times after {start * 1e9:.4f} ns, "
                       f"expected {changes}")
    falls = crossings(time, ph, supply / 2, rising=False)
    margins = []
    for moment in changed:
        high = np.interp(moment, time, ph) > np.interp(moment, time, supply) / 2
        near = falls[falls > moment] if high else falls[falls <= moment]
        if len(near) == 0 or abs(near[0 if high else -1] - moment) > PERIOD:
            raise BadInput(f"no fall of the pulse line within a period of {moment * 1e9:.4f} ns")
        margins.append(moment - near[0 if high else -1])
    return np.array(margins)


def cell_wave(wave, cell):
    """The columns of one measured cell under the names that measure() reads."""
    columns = {signal: wave[f"{signal}_{cell}"] for signal in SIGNALS}
    return {"time": wave["time"], "vdd_cell": wave["vdd_cell"], **columns}


def figures(folder, periods=PERIODS):
    """Printed lines of the cell testbench figures for one run folder."""
    wave = read_table(Path(folder) / "cell.txt", TRANSIENT_COLUMNS)
    per_cell = {}
    for cell in CELLS:
        try:
            per_cell[cell] = measure(cell_wave(wave, cell), periods, until=HOLD_START)
        except BadInput as error:
            raise BadInput(f"cell {cell}: {error}") from None
    for cell in HOLD_CELLS:
        try:
            per_cell[cell] = {"hold_margin": hold_margins(wave["time"], wave["vdd_cell"], wave[f"hold_ph_{cell}"],
                                                          wave[f"hold_enq_{cell}"])}
        except BadInput as error:
            raise BadInput(f"cell {cell}: {error}") from None
    seconds = analysis_seconds(Path(folder) / "run.log")

    def smallest(key, cells=CELLS):
        cell = min(cells, key=lambda cell: np.nanmin(per_cell[cell][key]))
        return np.nanmin(per_cell[cell][key]), cell

    def largest(key, cells=CELLS):
        cell = max(cells, key=lambda cell: np.nanmax(per_cell[cell][key]))
        return np.nanmax(per_cell[cell][key]), cell

    lines, worst = [], []
    for name, key, scale in [("dead_rise_ps", "dead_rise", 1e12), ("dead_fall_ps", "dead_fall", 1e12),
                             ("on_time_t", "on_time", 1), ("phase_width_t", "phase_width", 1)]:
        low, low_cell = smallest(key)
        high, high_cell = largest(key)
        lines.append(f"{name} = {low * scale:.4g}")
        lines.append(f"{name} = {high * scale:.4g}")
        worst += [f"{key}_min {low_cell}", f"{key}_max {high_cell}"]

    swing, swing_cell = smallest("line_swing")
    gap, gap_cell = largest("rail_gap")
    crowbar, crowbar_cell = largest("crowbar")
    short = [cell for cell in CELLS if np.any(np.isnan(per_cell[cell]["gate_edge"]))]
    if short:
        edge, edge_cell = PERIOD / 2, short[0]
    else:
        edge, edge_cell = largest("gate_edge")
    hold, hold_cell = smallest("hold_margin", HOLD_CELLS)
    lines.append(f"line_swing = {swing:.4g}")
    lines.append(f"gate_rail_gap = {gap:.4g}")
    lines.append(f"crowbar_fc = {crowbar * 1e15:.4g}")
    lines.append(f"gate_edge_ps = {edge * 1e12:.4g}")
    lines.append(f"hold_margin_ps = {hold * 1e12:.4g}")
    lines.append(f"cpu_s = {seconds:.4g}")
    worst += [f"line_swing {swing_cell}", f"rail_gap {gap_cell}", f"crowbar {crowbar_cell}",
              f"gate_edge {edge_cell}", f"hold_margin {hold_cell}"]
    lines.append("worst cells: " + ", ".join(worst))
    if short:
        lines.append("note: a switch-gate edge of " + " and ".join(short) + " does not pass both 10% and 90% of vdd "
                     "within half a period, so gate_edge_ps is the bound of half a period")
    return lines


def main(argv=None):
    return folder_main("cellmeas", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
