"""Rewrites the results table of README.md from the last whole `signoff run signoff/coilpa.toml`.

Usage: python3 -m coilpa.results [RUN_FOLDER]   (default build/signoff/coilpa)
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def printed(folder, bench, corner):
    """{figure: [values]} that one run of a bench printed, from its deck, post script or command log."""
    found = {}
    for name in ["run.log", "post.log", "command.log"]:
        log = folder / "spec" / bench / corner / name
        if log.is_file():
            for figure, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.M):
                try:
                    found.setdefault(figure, []).append(float(value))
                except ValueError:
                    pass
    return found


def rows():
    """(name, bench, figure, limit, unit, stretch) of every row, locked and own, in file order."""
    import tomllib

    found = []
    for name in ["signoff/coilpa.limits.toml", "signoff/coilpa.toml"]:
        data = tomllib.loads((ROOT / name).read_text())
        for row in data.get("spec", []):
            bound = []
            if "min" in row:
                bound.append(f"≥ {row['min']:g}")
            if "max" in row:
                bound.append(f"≤ {row['max']:g}")
            bench, figure = row["figure"].split(".", 1)
            found.append((row["name"], bench, figure, " and ".join(bound), row.get("unit", ""),
                          row.get("stretch", False), row.get("corners", CORNERS)))
    return found


def cpu_seconds(folder):
    """{bench: {corner: CPU seconds}} from each run's printed cpu_s or ngspice's analysis time."""
    found = {}
    for log in sorted((folder / "spec").glob("*/*/*.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        printed = re.findall(r"^cpu_s\s*=\s*(\S+)", text, re.M)
        analysis = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.M)
        if printed or analysis:
            found.setdefault(bench, {})[corner] = float((printed or analysis)[-1])
    return found


def table(folder):
    report = json.loads((folder / "report.json").read_text()) if (folder / "report.json").is_file() else {}
    verdict = report.get("verdict", "unknown")
    lines = [
        "## Results",
        "",
        f"From the last whole `signoff run signoff/coilpa.toml` (verdict {verdict}), written by "
        "`python3 -m coilpa.results`. Every figure is from the schematic: transistors with junction areas and "
        "estimated wire loads, with no extracted layout yet. A blank cell is a run that gave no figure (see "
        "signoff/pending), and a dash a corner that the row does not name.",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for name, bench, figure, bound, unit, stretch, corners in rows():
        if not (folder / "spec" / bench).is_dir():
            continue
        cells = []
        for corner in CORNERS:
            values = printed(folder, bench, corner).get(figure)
            if corner not in corners:
                cells.append("–")
            elif not values:
                cells.append("")
            elif min(values) == max(values):
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g}")
        label = f"{name} (stretch)" if stretch else name
        lines.append(f"| {label} | {bound} | {unit} | " + " | ".join(cells) + " |")
    lines += ["", "CPU seconds of each bench run in that sign-off run (the top bench runs two whole-circuit "
              "transients, so one 30-period transient takes about half its figure):", "",
              "| Bench | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench, by_corner in cpu_seconds(folder).items():
        lines.append(f"| {bench} | " + " | ".join(f"{by_corner[c]:.0f}" if c in by_corner else "" for c in CORNERS) + " |")
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "coilpa"
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(folder) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
