"""The ngspice runner of the command benches: one thread a run, spaced by the core gate, with its cost read
from the log. A failed run raises Failed, and stop_runs ends the others.
"""

import math
import re
import subprocess
from pathlib import Path

from coilpa import cores
from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class Failed(BadInput):
    """A simulation that failed or gave no figure."""


# running ngspice

# simulations under way, so that a failure elsewhere can stop them, and the gate that spaces them
RUNNING = set()
GATE = cores.Gate(4)


def ngspice(folder, deck, init=SPICEINIT):
    """Runs deck in folder on one thread; returns the log, its step count and analysis CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.format(root=ROOT))
    (folder / "run.sp").write_text(deck)
    with GATE, open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        RUNNING.add(process)
        try:
            process.wait()
        finally:
            RUNNING.discard(process)
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.M):
        raise Failed(f"ngspice failed in {folder}, see run.log")
    transient = re.search(r"^\s*tran\s", deck, re.M | re.I) is not None
    steps, seconds = run_cost(text, f"{folder}/run.log", transient)
    return text, steps, seconds


def stop_runs():
    """Stops the simulations under way, and turns away those still waiting for a core."""
    GATE.stop()
    for process in list(RUNNING):
        process.terminate()


def run_cost(text, where, transient=False):
    """Time points (0 for an AC run) and analysis CPU seconds that rusage printed last in a log."""
    seconds = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.M)
    if not seconds:
        raise Failed(f"{where}: no analysis time")
    points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", text, re.M)
    if transient and not points:
        raise Failed(f"{where}: no time-point count")
    try:
        return (int(points[-1]) if points else 0), float(seconds[-1])
    except ValueError:
        raise Failed(f"{where}: unreadable analysis time {seconds[-1]}") from None


def printed(text, name, where):
    """The one value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise Failed(f"{where}: expected one value of {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise Failed(f"{where}: unreadable {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise Failed(f"{where}: {name} is not finite")
    return value
