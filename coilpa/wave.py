"""Reading waveform tables that ngspice writes with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class BadInput(ValueError):
    """A waveform file or argument that can't be measured."""


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name (and "time") to a float array.
    A missing file, a missing column, a short or ragged row, text or NaN fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise BadInput(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BadInput(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise BadInput(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in wanted}


def uniform(time, values, start, stop, points):
    """values resampled by linear interpolation on points equal steps in [start, stop)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BadInput(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def crossings(time, values, level, rising):
    """Times at which values crosses level (a scalar or one level a sample) upwards or downwards, interpolated.

    A sample exactly on the level counts as below it, so rising and falling crossings alternate, and a
    waveform that touches the level and turns back does not cross it.
    """
    level = np.broadcast_to(np.asarray(level, dtype=float), np.shape(values))
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    before = values[index] - level[index]
    after = values[index + 1] - level[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def low_pulses(time, values, supply, start=-math.inf, leave=0.8, reach=0.1):
    """Time below half supply of each pulse in which values drops from the supply, over the whole run.

    A pulse starts where values falls through leave of the supply, after start, and ends where it rises back
    through it; one still open at the end of the run is left out. A pulse that never reaches reach of the
    supply is partial and counts as 0. A pulse that never leaves the supply is skipped and not counted.
    The time below half supply runs from the first fall through half to the last rise through it.
    """
    ratio = values / supply
    leaves = crossings(time, ratio, leave, rising=False)
    returns = crossings(time, ratio, leave, rising=True)
    falls = crossings(time, ratio, 0.5, rising=False)
    rises = crossings(time, ratio, 0.5, rising=True)
    widths = []
    for down in leaves[leaves >= start]:
        back = returns[returns > down]
        if len(back) == 0:
            continue
        inside = (time >= down) & (time <= back[0])
        if np.min(ratio[inside]) > reach:
            widths.append(0.0)
            continue
        first = falls[(falls > down) & (falls < back[0])]
        last = rises[(rises > down) & (rises < back[0])]
        widths.append(last[-1] - first[0] if len(first) and len(last) else 0.0)
    return np.array(widths)


def command_environment():
    """The run folder, header and netlist paths and the supply that signoff gives a command bench.

    Raises KeyError for a missing variable and ValueError for a supply that is not a number.
    """
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]))


def print_values(tool, compute, errors=(BadInput,)):
    """Print each figure that compute() returns as "name = value", or the error with exit status 1."""
    try:
        values = compute()
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def folder_main(tool, figures, argv=None):
    """Command-line entry of a measurement that prints figures(folder), a list of lines, for one run folder.

    The folder is the first argument or $SIGNOFF_DIR; with neither the exit status is 2.
    """
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = figures(folder)
    except BadInput as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
