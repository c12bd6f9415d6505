"""Effective unit capacitance of the array against the budget's unit at the same corner.

Runs in the bench's folder (SIGNOFF_DIR) after benches/array_side_unitcap.sp, or on a folder given as the
first argument, with the corner from SIGNOFF_CORNER. Reads cunit_ff from the run's log and cunit of
[corner.NAME] from budget/coilpa.toml, and prints cunit_ratio. A missing, repeated or garbled value, or a
corner that the budget lacks, prints nothing under that name and exits non-zero.
"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

BUDGET = Path("budget/coilpa.toml")
FIGURE = re.compile(r"^\s*cunit_ff\s*=\s*(\S+)\s*$")


class BadInput(ValueError):
    """A log, budget or corner that gives no ratio."""


def measured_ff(log):
    log = Path(log)
    if not log.is_file():
        raise BadInput(f"{log}: no such file")
    values = [match.group(1) for line in log.read_text().splitlines() if (match := FIGURE.match(line))]
    if len(values) != 1:
        raise BadInput(f"{log}: {len(values)} lines of cunit_ff, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise BadInput(f"{log}: cunit_ff is not a number ({values[0]})") from None
    if not math.isfinite(value) or value <= 0:
        raise BadInput(f"{log}: cunit_ff is {value}")
    return value


def budget_ff(budget, corner):
    budget = Path(budget)
    if not budget.is_file():
        raise BadInput(f"{budget}: no such file")
    try:
        table = tomllib.loads(budget.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{budget}: {error}") from None
    try:
        value = float(table["corner"][corner]["cunit"])
    except (KeyError, TypeError, ValueError):
        raise BadInput(f"{budget}: no cunit for corner {corner!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BadInput(f"{budget}: cunit of {corner} is {value}")
    return value * 1e15


def ratio(log, budget, corner):
    if not corner:
        raise BadInput("no corner given (SIGNOFF_CORNER)")
    return measured_ff(log) / budget_ff(budget, corner)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        value = ratio(folder / "run.log", BUDGET, corner)
    except BadInput as error:
        print(f"unitcap: {error}", file=sys.stderr)
        return 1
    print(f"cunit_ratio = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
