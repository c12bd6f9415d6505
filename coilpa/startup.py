"""Start-up time of the LO buffer and phase generator, and the settled phase lines, from the table that
benches/startup.sp writes.

Runs in the bench's folder (SIGNOFF_DIR) after the deck, or on a folder given as the first argument.
Prints startup_ns and the line figures, or none of them and a non-zero exit when the run is missing,
garbled or never settles.
"""

import os
import sys
from pathlib import Path

import numpy as np

from coilpa.wave import BadInput, crossings, print_values, read_table

PERIOD = 1 / 2.44e9
LINES = ["v(ph_a)", "v(ph_a_n)", "v(ph_b)", "v(ph_b_n)"]
COLUMNS = ["v(vdd)", "v(clk)"] + LINES
TABLE = "startup.txt"
SETTLED_PERIODS = 16


class NeverSettles(Exception):
    """The outputs never reach their steady state and stay there to the end of the run."""



def toggles(edges, start, stop, period):
    """Whether a line has edges of one direction at the full LO rate around the cycle from start to stop.

    At least one edge must lie within a quarter period of the cycle, and the edges within 1.25 periods of
    it must follow each other within 1.5 periods. The margins keep an edge that coincides with a clk edge
    from being counted in the wrong cycle.
    """
    near = edges[(edges >= start - 1.25 * period) & (edges < stop + 1.25 * period)]
    inside = np.any((edges >= start - period / 4) & (edges < stop + period / 4))
    return bool(inside and len(near) >= 2 and np.max(np.diff(near)) <= 1.5 * period)


def cycle_checks(time, vdd, clk, lines, period=PERIOD):
    """Start time, end time and pass flag of every clk cycle, from one rising edge of clk to the next.

    A cycle passes when all of these hold:
    - it lasts 0.9 to 1.1 LO periods and holds exactly one falling edge of clk;
    - clk is rail to rail: within the cycle it falls to 10% of the on-chip supply or lower and rises to
      90% of it or higher, the supply being v(vdd) averaged over the cycle;
    - the high time of clk is 45% to 55% of the cycle;
    - each phase line toggles, rising and falling once a period around the cycle (see toggles).
    Edges are taken where a signal crosses half the local on-chip supply.
    """
    half = vdd / 2
    rises = crossings(time, clk, half, True)
    falls = crossings(time, clk, half, False)
    line_edges = [edges for line in lines for edges in (crossings(time, line, half, True),
                                                        crossings(time, line, half, False))]
    passes = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time <= stop)
        cycle_falls = falls[(falls > start) & (falls < stop)]
        ok = 0.9 * period <= stop - start <= 1.1 * period and len(cycle_falls) == 1
        ok = ok and np.count_nonzero(inside) >= 2
        if ok:
            supply = vdd[inside].mean()
            ok = clk[inside].min() <= 0.1 * supply and clk[inside].max() >= 0.9 * supply
            duty = (cycle_falls[0] - start) / (stop - start)
            ok = ok and 0.45 <= duty <= 0.55
        ok = ok and all(toggles(edges, start, stop, period) for edges in line_edges)
        passes.append(bool(ok))
    return rises[:-1], rises[1:], np.array(passes, dtype=bool)


def startup_time(time, vdd, clk, lines, period=PERIOD, settled_cycles=20):
    """Time in seconds from t = 0 (start of the supply ramp) to the first cycle of the passing stretch
    that lasts to the end of the run (see cycle_checks for what passes).

    The run must end with at least settled_cycles passing cycles, the last of them ending within two
    periods of the end of the run, or NeverSettles is raised.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[-1] - time[0] < (settled_cycles + 2) * period:
        raise BadInput(f"run of {(time[-1] - time[0]) * 1e9 if len(time) else 0:.3g} ns is shorter than "
                       f"{settled_cycles + 2} LO periods")
    starts, stops, passes = cycle_checks(time, np.asarray(vdd), np.asarray(clk), [np.asarray(line) for line in lines],
                                  period)
    if len(starts) == 0 or time[-1] - stops[-1] > 2 * period:
        raise NeverSettles("clk stops toggling before the end of the run")
    failing = np.nonzero(~passes)[0]
    first = failing[-1] + 1 if len(failing) else 0
    if len(passes) - first < settled_cycles:
        raise NeverSettles(f"only {len(passes) - first} passing cycles at the end of the run, "
                           f"{settled_cycles} needed")
    return starts[first]


def line_figures(time, vdd, line, periods=SETTLED_PERIODS, period=PERIOD):
    """Low time of a phase line as a share of the period, and its low and high levels as shares of the
    on-chip supply, over the last periods of the run.

    Edges are taken at half the local supply. The levels are read halfway through each low and each high
    interval, so ringing at the edges does not count, and the worst of each is returned: the low level
    farthest from ground on either side, and the lowest high level. Fewer than periods - 2 whole low and
    high intervals raise BadInput.
    """
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    line = np.asarray(line, dtype=float)
    start = time[-1] - periods * period
    if start < time[0]:
        raise BadInput(f"run shorter than the {periods} settled periods")
    falls = crossings(time, line, vdd / 2, False)
    rises = crossings(time, line, vdd / 2, True)
    falls = falls[falls >= start]
    rises = rises[rises >= start]
    lows = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    highs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if min(len(lows), len(highs)) < periods - 2:
        raise BadInput(f"only {len(lows)} low and {len(highs)} high intervals in the last {periods} periods")

    def level(begin, end):
        middle = (begin + end) / 2
        return np.interp(middle, time, line) / np.interp(middle, time, vdd)

    width = np.mean([end - begin for begin, end in lows]) / period
    low = max(abs(level(begin, end)) for begin, end in lows)
    high = min(level(begin, end) for begin, end in highs)
    return width, low, high


def phase_shift(time, vdd, first, second, periods=SETTLED_PERIODS, period=PERIOD):
    """Mean delay from each rising edge of first to the next rising edge of second, as a share of the
    period, over the last periods of the run."""
    time = np.asarray(time, dtype=float)
    half = np.asarray(vdd, dtype=float) / 2
    start = time[-1] - periods * period
    first_rises = crossings(time, np.asarray(first, dtype=float), half, True)
    second_rises = crossings(time, np.asarray(second, dtype=float), half, True)
    delays = [second_rises[second_rises > edge][0] - edge for edge in first_rises[first_rises >= start]
              if np.any(second_rises > edge)]
    if len(delays) < periods - 2:
        raise BadInput(f"only {len(delays)} edge pairs in the last {periods} periods")
    return np.mean(delays) / period


def register_lead(time, vdd, pulse, register, periods=SETTLED_PERIODS, period=PERIOD):
    """Shortest delay in seconds from a falling edge of the pulse line to the nearest rising edge of its
    register line, over the last periods of the run.

    The nearest rise is taken whether it comes before or after the fall, so a register line that rises
    ahead of the pulse line's fall gives a negative lead.
    """
    time = np.asarray(time, dtype=float)
    half = np.asarray(vdd, dtype=float) / 2
    start = time[-1] - periods * period
    falls = crossings(time, np.asarray(pulse, dtype=float), half, False)
    rises = crossings(time, np.asarray(register, dtype=float), half, True)
    falls = falls[(falls >= start) & (falls <= time[-1] - period / 2)]
    if len(falls) < periods - 2 or len(rises) == 0:
        raise BadInput(f"only {len(falls)} pulse-line falls in the last {periods} periods")
    leads = [rises[np.argmin(np.abs(rises - edge))] - edge for edge in falls]
    return min(leads)


def figures(table):
    """Every figure that the bench prints, by name.

    The phase of a side is the high time of its pulse line, and the levels are the worst of all four lines.
    """
    time, vdd = table["time"], table["v(vdd)"]
    seconds = startup_time(time, vdd, table["v(clk)"], [table[name] for name in LINES])
    width_a, _, _ = line_figures(time, vdd, vdd - table["v(ph_a)"])
    width_b, _, _ = line_figures(time, vdd, vdd - table["v(ph_b)"])
    levels = [line_figures(time, vdd, table[name])[1:] for name in LINES]
    lead = min(register_lead(time, vdd, table["v(ph_a)"], table["v(ph_a_n)"]),
               register_lead(time, vdd, table["v(ph_b)"], table["v(ph_b_n)"]))
    return {
        "startup_ns": seconds * 1e9,
        "phase_a_t": width_a,
        "phase_b_t": width_b,
        "phase_shift_t": phase_shift(time, vdd, table["v(ph_a)"], table["v(ph_b)"]),
        "line_low_pct": 100 * max(low for low, _ in levels),
        "line_high_pct": 100 * min(high for _, high in levels),
        "register_lead_ps": lead * 1e12,
    }


def main(argv):
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    return print_values("startup: run rejected", lambda: figures(read_table(folder / TABLE, COLUMNS)),
                        (BadInput, NeverSettles))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
