"""Runs a bench deck whose switch-current probes must follow the array's netlist, then its post script.

A command bench: python3 -m coilpa.probed DECK POST_MODULE. The deck names the array's switches and nets as in
the schematic, for example @m.xarray_p.xcell0.xmps.msky130_fd_pr__pfet_01v8[id] and v(xarray_p.xcell0.gp).
Where array_side is extracted, its netlist is flat and its devices are renumbered and split into fingers, so
each switch becomes the sum of the magnitudes of the fingers on the cell's plate, and each inner net takes its
flat name. ngspice gives a finger's [id] in the direction that it conducts, whichever terminal the netlist calls
its drain, so fingers drawn the other way round would cancel in a signed sum.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
SWITCH = re.compile(r"@m\.((?:\w+\.)*?)xcell(\d+)\.(xmps|xmns)\.m(sky130_fd_pr__\w+)\[id\]", re.I)
NET = re.compile(r"v\(((?:\w+\.)*?)xcell(\d+)\.(\w+)\)", re.I)
KIND = {"xmps": "pfet", "xmns": "nfet"}


def netlist_lines(path, seen=None):
    """Lines of a netlist with its continuations joined and its .include files read in place."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", raw, re.I)
        if match:
            target = Path(match.group(1))
            lines += netlist_lines(target if target.is_absolute() else path.parent / target, seen)
            continue
        lines.append(raw)
    return lines


def subcircuit(lines, name):
    """Body lines of the last definition of subcircuit name, or None."""
    body, inside, found = [], False, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, body = True, []
        elif head == ".ends" and inside:
            inside, found = False, body
        elif inside:
            body.append(words)
    return found


def fingers(lines, cell, kind):
    """(device name, model) of every finger of one cell's switch in array_side."""
    array = subcircuit(lines, "array_side")
    if array is None:
        raise BadInput("the netlist has no subcircuit array_side")
    hierarchical = any(words[-1].lower() == "array_side_unit" for words in array if words[0][0] in "xX")
    if hierarchical:
        unit = subcircuit(lines, "array_side_unit")
        plate, body, prefix = "plate", unit or [], f"xcell{cell}."
    else:
        plate, body, prefix = f"xcell{cell}_plate", array, ""
    found = []
    for words in body:
        if words[0][0] not in "xX" or len(words) < 6:
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
        if kind not in model or "cap" in model:
            continue
        if plate in (words[1].lower(), words[3].lower()):
            found.append((prefix + words[0].lower(), model))
    if not found:
        raise BadInput(f"no {kind} switch on the plate of cell {cell} in array_side")
    return found


def magnitude_sum(names):
    """An ngspice expression of the sum of the magnitudes of the named currents."""
    terms = [f"abs({name})" for name in names]
    return terms[0] if len(terms) == 1 else "(" + " + ".join(terms) + ")"


def expand(deck, lines):
    """The deck with its switch probes and inner nets written for the netlist in lines."""
    array = subcircuit(lines, "array_side") or []
    flat = not any(words[-1].lower() == "array_side_unit" for words in array if words[0][0] in "xX")

    def names(match):
        path, cell, device = match.group(1).lower(), int(match.group(2)), match.group(3).lower()
        return [f"@m.{path}{name}.m{model}[id]" for name, model in fingers(lines, cell, KIND[device])]

    output = []
    for line in deck.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith("save"):
            line = SWITCH.sub(lambda match: " ".join(names(match)), line)
        elif SWITCH.search(line):
            line = SWITCH.sub(lambda match: magnitude_sum(names(match)), line)
        if flat:
            line = NET.sub(lambda match: f"v({match.group(1)}xcell{match.group(2)}_{match.group(3)})", line)
        output.append(line)
    return "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m coilpa.probed DECK POST_MODULE", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"probed: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        deck = (ROOT / argv[1]).read_text()
        title, _, body = deck.partition("\n")
        text = expand(body, netlist_lines(netlist))
    except (BadInput, OSError) as error:
        print(f"probed: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{text}")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", text, re.M):
        print(f"probed: ngspice failed in {folder}, see run.log", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if re.match(r"^\w+ = \S+$", line):
            print(line)
    sys.stdout.flush()
    post = subprocess.run([sys.executable, "-m", argv[2]], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          stdin=subprocess.DEVNULL)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
