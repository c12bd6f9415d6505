"""Rewrites the results table of README.md from the last whole `signoff run` of each configuration.

Usage: python3 -m coilpa.results [BUILD_FOLDER]   (default build/signoff)
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the lock's corners, for a configuration that names none
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CONFIGURATIONS = {"coilpa": ["signoff/coilpa.limits.toml", "signoff/coilpa.toml"],
                  "array_side": ["signoff/array_side.toml"]}
NETLIST = {"schematic": "S", "extracted": "E", "layout": "E", "configured": "S"}
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
SHEET_BEGIN, SHEET_END = ".. figures begin", ".. figures end"
PENDING_BEGIN, PENDING_END = ".. pending begin", ".. pending end"

# rows whose figure is not a transistor simulation: the model's, and the logic's (Icarus, the OpenROAD flow)
SOURCE = {"dnl": "M", "inl": "M", "model_agreement": "M/E", "decoder_bench": "RTL", "decoder_reset": "RTL",
          "flow_routing": "flow", "flow_setup_slow": "flow", "flow_hold_slow": "flow", "flow_setup_fast": "flow",
          "flow_hold_fast": "flow"}


def corners_of(files):
    """Every corner of a configuration, in file order: the included files add theirs up, as signoff does."""
    names = []
    for name in files:
        data = tomllib.loads((ROOT / name).read_text())
        names += [corner["name"] for corner in data.get("corner", []) if corner["name"] not in names]
    return names or list(CORNERS)


def rows(files):
    """(name, limit, unit, stretch, corners) of every row of a configuration, in file order."""
    found = []
    corners = corners_of(files)
    for name in files:
        data = tomllib.loads((ROOT / name).read_text())
        for row in data.get("spec", []):
            bound = []
            if "min" in row:
                bound.append(f"≥ {row['min']:g}")
            if "max" in row:
                bound.append(f"≤ {row['max']:g}")
            found.append((row["name"], " and ".join(bound), row.get("unit", ""), row.get("stretch", False),
                          row.get("corners", corners), row["figure"]))
    return found


def values(folder):
    """{row: {corner: [(value, netlist)]}} from the run's values.csv."""
    found = {}
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return found
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                continue
            found.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return found


def drawn(files):
    """Whether the configuration simulates array_side from its layout."""
    for name in files:
        data = tomllib.loads((ROOT / name).read_text())
        if data.get("library", {}).get("layout") or any(cell.get("name") == "array_side" and cell.get("layout")
                                                         for cell in data.get("cell", [])):
            return True
    return False


def cell(entries, extracted, source=None):
    numbers = [value for value, _ in entries]
    marks = source or "".join(sorted({"E" if extracted and netlist == "schematic" else NETLIST.get(netlist, "?")
                                      for _, netlist in entries}))
    text = f"{numbers[0]:.4g}" if min(numbers) == max(numbers) else f"{min(numbers):.4g} to {max(numbers):.4g}"
    return f"{text} {marks}"


def row_cells(name, corners, found, extracted, columns, missing=lambda corner: ""):
    """One cell a column: a dash where the row names no such corner, else the figures or what missing gives."""
    cells = []
    for corner in columns:
        if corner not in corners:
            cells.append("–")
        elif corner in found.get(name, {}):
            cells.append(cell(found[name][corner], extracted, SOURCE.get(name)))
        else:
            cells.append(missing(corner))
    return cells


def cpu_seconds(folder):
    """{bench: {corner: CPU seconds}} of each run folder, summed over mismatch samples.

    A run's figure is the cpu_s that its post script or command printed, else ngspice's analysis time.
    """
    found = {}
    for run in sorted(path for path in (folder / "spec").glob("*/*") if path.is_dir()):
        bench, corner = run.parent.name, run.name.split("_sample_")[0]
        seconds = None
        for name in ("post.log", "command.log", "run.log"):
            log = run / name
            if seconds is None and log.is_file():
                text = log.read_text(errors="replace")
                printed = re.findall(r"^cpu_s\s*=\s*(\S+)", text, re.M)
                analysis = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.M)
                if printed or analysis:
                    seconds = float((printed or analysis)[-1])
        if seconds is not None:
            by_corner = found.setdefault(bench, {})
            by_corner[corner] = by_corner.get(corner, 0.0) + seconds
    return found


def table(build):
    lines = ["## Results", "",
             "Written by `python3 -m coilpa.results` from the last whole `signoff run` of each configuration. E marks "
             "a figure simulated with array_side extracted from its layout in the same run (the other blocks are "
             "schematics), S one simulated on schematics alone, M a figure of the real-number model (M/E: the model "
             "against the transistors with the array extracted), RTL one of the decoder's Icarus bench and flow "
             "one of the OpenROAD flow. A blank cell is a "
             "run that gave no figure (see signoff/pending), a dash a corner that the row does not name, and a range "
             "the spread over mismatch samples, periods or the crossings that a row names (its `at` points).", ""]
    for configuration, files in CONFIGURATIONS.items():
        folder = build / configuration
        report = json.loads((folder / "report.json").read_text()) if (folder / "report.json").is_file() else {}
        columns = corners_of(files)
        lines += [f"`signoff run signoff/{configuration}.toml`, verdict {report.get('verdict', 'unknown')}:", "",
                  "| Row | Limit | Unit | " + " | ".join(columns) + " |",
                  "|---|---|---|" + "---|" * len(columns)]
        found = values(folder)
        extracted = drawn(files)
        for name, bound, unit, stretch, corners, figure in rows(files):
            cells = row_cells(name, corners, found, extracted, columns)
            label = f"{name} (stretch)" if stretch else name
            lines.append(f"| {label} | {bound} | {unit} | " + " | ".join(cells) + " |")
        lines.append("")
    columns = corners_of(CONFIGURATIONS["coilpa"])
    lines += ["CPU seconds of each bench in the coilpa run, summed over its mismatch samples (the top bench runs two "
              "whole-circuit transients):", "",
              "| Bench | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for bench, by_corner in cpu_seconds(build / "coilpa").items():
        lines.append(f"| {bench} | " + " | ".join(f"{by_corner[c]:.0f}" if c in by_corner else "" for c in columns) + " |")
    return "\n".join(lines)


def sheet_table(build):
    """The datasheet's table of figures, an RST csv-table of the coilpa run."""
    files = CONFIGURATIONS["coilpa"]
    found = values(build / "coilpa")
    extracted = drawn(files)
    columns = corners_of(files)
    lines = [".. csv-table:: Figures of the whole sign-off run (written by ``python3 -m coilpa.results``)",
             "   :header: Row, Limit, Unit, " + ", ".join(columns), ""]
    for name, bound, unit, stretch, corners, figure in rows(files):
        cells = row_cells(name, corners, found, extracted, columns,
                          lambda corner: partial(build / "coilpa", figure, corner, extracted))
        label = f"{name} (stretch)" if stretch else name
        lines.append("   " + ", ".join(f'"{text}"' for text in [label, bound, unit] + cells))
    return "\n".join(lines)


def pending_table(path):
    """The open rows of signoff/pending as an RST list table."""
    lines = [".. list-table:: Open rows (from signoff/pending, written by ``python3 -m coilpa.results``)",
             "   :header-rows: 1", "   :widths: 25 75", "", "   * - Row", "     - Best figure and attempts"]
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#") or ":" not in line.split()[0]:
            continue
        key, text = line.split(None, 1)
        lines += [f"   * - {key.split(':')[-1]}", f"     - {text.strip()}"]
    return "\n".join(lines)


def partial(folder, figure, corner, extracted):
    """The spread of a figure over the runs of a corner that printed it, where some runs gave none."""
    bench, name = figure.split(".", 1)
    # a run folder is the corner's name alone or followed by a sample or a crossing; ss_cold must not take
    # the runs of ss_cold_lowrc
    runs = [run for run in sorted((folder / "spec" / bench).glob(f"{corner}*"))
            if run.is_dir() and re.fullmatch(rf"{re.escape(corner)}(_(sample|temp|vdd)_.*)?", run.name)]
    numbers = []
    for run in runs:
        for log in ("post.log", "command.log"):
            if (run / log).is_file():
                printed = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", (run / log).read_text(errors="replace"), re.M)
                if printed:
                    numbers.append(float(printed[-1]))
                    break
    if not numbers:
        return "open"
    mark = "E" if extracted else "S"
    text = f"{numbers[0]:.4g}" if min(numbers) == max(numbers) else f"{min(numbers):.4g} to {max(numbers):.4g}"
    return f"{text} {mark}, {len(numbers)} of {len(runs)} runs"


def replace_between(path, begin, end, body):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"results: {path.name} has no markers {begin!r} and {end!r}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n\n" + body + "\n\n" + end + tail)


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    replace_between(ROOT / "README.md", BEGIN, END, table(build))
    sheet = ROOT / "doc" / "datasheet.rst"
    if sheet.is_file():
        replace_between(sheet, SHEET_BEGIN, SHEET_END, sheet_table(build))
        replace_between(sheet, PENDING_BEGIN, PENDING_END, pending_table(ROOT / "signoff" / "pending"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
