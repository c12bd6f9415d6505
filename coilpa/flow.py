"""The amplitude decoder through the stock OpenROAD flow, and the figures of its reports."""

import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from coilpa.wave import BadInput, print_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "decoder"
CORES = 2
CORNERS = ("slow", "fast")
PERIOD_NS = 62.5


def corner_slack(text, where="corner slack report"):
    """Setup and hold slack of each corner, in ns, from lines "CORNER setup|hold SLACK"."""
    slack = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise BadInput(f"{where}:{number}: unexpected line '{line.strip()}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise BadInput(f"{where}:{number}: {fields[2]} is not a number") from None
        # an unconstrained check reads as a huge slack
        if not math.isfinite(value) or abs(value) > PERIOD_NS:
            raise BadInput(f"{where}:{number}: {fields[0]} {fields[1]} slack {fields[2]} ns, no constrained path")
        key = f"{fields[1]}_slack_{fields[0]}_ns"
        if key in slack:
            raise BadInput(f"{where}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value
    missing = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")
               if f"{check}_slack_{corner}_ns" not in slack]
    if missing:
        raise BadInput(f"{where}: no {', '.join(missing)}")
    return slack


def route_violations(text):
    """Violations listed in a detailed-routing DRC report (empty when clean)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def metric(metrics, name, where):
    if name not in metrics:
        raise BadInput(f"{where}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadInput(f"{where}: metric {name} is {value!r}")
    return value


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BadInput(f"{path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BadInput(f"{path}: {error}") from None


def report_figures(folder):
    """Figures of a finished flow in folder, each checked against the flow's own metrics."""
    folder = Path(folder)
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    route = read_json(logs / "5_2_route.json")
    final = read_json(logs / "6_report.json")

    violations = route_violations(read_text(reports / "5_route_drc.rpt"))
    counted = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    if counted != violations:
        raise BadInput(f"5_route_drc.rpt lists {violations} violations, the router counted {counted}")

    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"), "6_corner_slack.rpt")
    for check in ("setup", "hold"):
        worst = metric(final, f"finish__timing__{check}__ws", "6_report.json")
        least = min(slack[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(worst - least) > 1e-3:
            raise BadInput(f"worst {check} slack {least} ns over the corners, the flow reports {worst} ns")

    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    area = metric(final, "finish__design__core__area", "6_report.json")
    if cells <= 0 or area <= 0:
        raise BadInput(f"6_report.json: {cells} cells in {area} um2")
    return {"route_violations": violations, **slack, "cell_count": cells, "core_area_um2": area}


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BadInput(f"no OpenROAD flow under FLOW_HOME ({flow_home or 'unset'})")
    if not CONFIG.is_file():
        raise BadInput(f"no such file: {CONFIG}")

    # yosys-abc writes its temporary files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    log = folder / "flow.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BadInput(f"make: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(read_text(log).splitlines()[-10:])
        raise BadInput(f"the flow exited with status {result.returncode}, see {log}:\n{tail}")


def figures(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(folder)
    values = report_figures(folder)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = children.ru_utime + children.ru_stime
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return print_values("flow", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
