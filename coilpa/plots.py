"""Plots of the datasheet, drawn from the run folders of a whole `signoff run signoff/coilpa.toml`.

Usage: python3 -m coilpa.plots [BUILD_FOLDER]   (default build/signoff/coilpa)

Writes doc/amam.png, doc/rxsweep.png and doc/corners.png. The layout picture, doc/array_side.png, comes from
layout/picture.py.
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from coilpa import linearity, results
from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
# the full-code bars take every corner of the configuration, the lock's and the project's own
BAR_CORNERS = results.corners_of(results.CONFIGURATIONS["coilpa"])
VDD = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_cold": 1.98}
FIGURE_SIZE = (6.0, 3.6)
DPI = 110


def read_amam(path):
    """Columns of an amam.csv as arrays, rows in code order."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    needed = linearity.CSV_COLUMNS
    if not records or any(name not in records[0] for name in needed):
        raise BadInput(f"{path} lacks one of the columns {', '.join(needed)}")
    try:
        table = {name: np.array([float(record[name]) for record in records]) for name in needed}
    except (TypeError, ValueError) as error:
        raise BadInput(f"{path}: {error}") from error
    order = np.argsort(table["code"])
    table = {name: column[order] for name, column in table.items()}
    if list(table["code"]) != list(range(33)):
        raise BadInput(f"{path} does not hold codes 0 to 32 once each")
    return table


def efficiency_pct(pout_dbm, supply_ma, vdd):
    """Output power over supply power, in percent."""
    pout_w = 1e-3 * 10.0 ** (np.asarray(pout_dbm) / 10.0)
    return 100.0 * pout_w / (vdd * np.asarray(supply_ma) * 1e-3)


def printed(path, pattern):
    """{key: value} of every printed line 'name = number' whose name matches pattern (one group, the key)."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*{pattern}\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def row_values(folder, row):
    """{corner: value} of one row from the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row:
                found[record["where"].split()[0]] = float(record["value"])
    return found


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_amam(folder, out):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(FIGURE_SIZE[0] * 1.5, FIGURE_SIZE[1]))
    for index, corner in enumerate(CORNERS):
        path = Path(folder) / "spec" / "amam" / f"{corner}_sample_1" / "amam.csv"
        table = read_amam(path)
        codes = table["code"]
        color = f"C{index}"
        left.plot(codes, table["amplitude_v"], ".", color=color, label=corner)
        left.plot(codes, table["endpoint_v"], "-", linewidth=0.6, color="0.5")
        efficiency = efficiency_pct(table["pout_dbm"][1:], table["supply_ma"][1:], VDD[corner])
        right.plot(codes[1:], table["pout_dbm"][1:], "-", color=color, label=f"pout, {corner}")
        right.plot(codes[1:], efficiency, "--", color=color, label=f"efficiency, {corner}")
    left.set_xlabel("code")
    left.set_ylabel("output amplitude (V peak)")
    left.set_title("AM-AM with endpoint line (model, sample 1)", fontsize=9)
    left.legend(fontsize=7)
    right.set_xlabel("code")
    right.set_ylabel("pout (dBm), efficiency (%)")
    right.set_title("output power and efficiency (model)", fontsize=9)
    right.legend(fontsize=6, ncol=2)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_rxsweep(folder, out):
    plt = pyplot()
    log = Path(folder) / "spec" / "rxsweep" / "tt" / "command.log"
    if not log.is_file():
        raise BadInput(f"{log} is missing")
    points = printed(log, r"efficiency_rx([0-9.]+)_pct")
    optimum = printed(log, r"(rx_opt)_ohm").get("rx_opt")
    if len(points) < 3 or optimum is None:
        raise BadInput(f"{log} holds too few sweep points or no rx_opt_ohm")
    rx = sorted(points, key=float)
    plt_figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot([float(value) for value in rx], [points[value] for value in rx], "o-")
    axis.axvline(optimum, color="0.4", linestyle="--", linewidth=0.8)
    axis.text(optimum, axis.get_ylim()[0], f" rx,opt = {optimum:.0f} ohm", fontsize=7, va="bottom", ha="right")
    axis.set_xlabel("rx (ohm)")
    axis.set_ylabel("total efficiency (%)")
    axis.set_title("efficiency over rx at tt, full code (transistors, array extracted)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    plt_figure.tight_layout()
    plt_figure.savefig(out, dpi=DPI)
    plt.close(plt_figure)


def plot_corners(folder, out):
    plt = pyplot()
    pout = row_values(folder, "pout_full")
    hd3 = row_values(folder, "hd3_full")
    efficiency = row_values(folder, "efficiency_full")
    missing = [corner for corner in BAR_CORNERS if corner not in pout or corner not in hd3 or corner not in efficiency]
    if missing:
        raise BadInput(f"no top figures at {', '.join(missing)}")
    figure, axes = plt.subplots(1, 3, figsize=(FIGURE_SIZE[0] * 1.5, FIGURE_SIZE[1]))
    places = np.arange(len(BAR_CORNERS))
    for axis, values, limit, label in ((axes[0], pout, 8.0, "pout (dBm)"), (axes[1], hd3, -25.0, "HD3 (dBc)"),
                                       (axes[2], efficiency, 20.0, "efficiency (%)")):
        axis.bar(places, [values[corner] for corner in BAR_CORNERS], color="0.55")
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_xticks(places, BAR_CORNERS, fontsize=6, rotation=30)
        axis.set_ylabel(label)
        axis.grid(True, axis="y", linewidth=0.3)
    figure.suptitle("full code over the corners (transistors, array extracted); dashed: limit", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "coilpa"
    try:
        plot_amam(folder, ROOT / "doc" / "amam.png")
        plot_rxsweep(folder, ROOT / "doc" / "rxsweep.png")
        plot_corners(folder, ROOT / "doc" / "corners.png")
    except BadInput as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
