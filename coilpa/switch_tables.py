"""Drop-against-current tables of the array's switches at each corner, for budget/coilpa.toml.

Runs budget/switch.sp, which holds the switches of the array's unit cell, at each corner of
signoff/coilpa.limits.toml with the kit's combined models, and prints the tables as TOML arrays. A note on
standard error names any difference between the deck's switches and those on the plate node of
circuits/array_side.spice.

Usage: python3 -m coilpa.switch_tables [FOLDER]   (default build/switch)
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\S*)([^;\n]*)", re.M | re.I)


def header(corner):
    """Model includes of one corner, as signoff writes them."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    process = corner["process"]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {MODELS / name}" for name in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def _size(parameters, name, default=None):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", parameters)
    if match is None:
        if default is None:
            raise BadInput(f"no {name} in {parameters.strip()!r}")
        return default
    return float(match.group(1))


def switches(text, nodes):
    """Model, width and finger count of every MOSFET whose drain or source is one of nodes, sorted."""
    found = []
    for match in DEVICE.finditer(text):
        _, drain, source, model, parameters = match.groups()
        if drain.lower() in nodes or source.lower() in nodes:
            found.append((model.lower(), _size(parameters, "w"), int(_size(parameters, "nf", 1))))
    return sorted(found)


def schematic_switches(schematic):
    """Switches on the plate node of the array's unit cell."""
    text = Path(schematic).read_text()
    unit = re.search(r"^\.subckt\s+array_side_unit\b.*?^\.ends", text, re.M | re.S | re.I)
    if unit is None:
        raise BadInput(f"{schematic}: no subcircuit array_side_unit")
    found = switches(unit.group(0), {"plate"})
    if not found:
        raise BadInput(f"{schematic}: no switch on the plate node")
    return found


def deck_switches(deck):
    found = switches(Path(deck).read_text(), {"pdrain", "ndrain"})
    kinds = {model.split("__")[-1][:4] for model, _, _ in found}
    if kinds != {"pfet", "nfet"}:
        raise BadInput(f"{deck}: expected both a pfet and an nfet switch")
    return found


def table(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise BadInput(f"{path}: not a two-column sweep")
    return data[:, 0], data[:, 1]


def run(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "corner.spice").write_text(header(corner))
    (folder / "switch.sp").write_text((ROOT / "budget" / "switch.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise BadInput(f"ngspice failed in {folder}")
    drop, pmos = table(folder / "pmos.txt")
    _, nmos = table(folder / "nmos.txt")

    # the pmos current returns through its drop source from - to +, so ngspice gives it negative
    pmos, nmos = np.abs(pmos), np.abs(nmos)
    return drop, np.where(pmos < 1e-12, 0, pmos), np.where(nmos < 1e-12, 0, nmos)


def toml_array(name, values, fmt, per_line):
    rows = [", ".join(fmt.format(value) for value in values[k:k + per_line]) for k in range(0, len(values), per_line)]
    return f"{name} = [\n" + "".join(f"    {row},\n" for row in rows) + "]"


def describe(devices):
    return ", ".join(f"{model.split('__')[-1]} w={width:g} nf={fingers}" for model, width, fingers in devices)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "switch"
    limits = tomllib.loads((ROOT / "signoff" / "coilpa.limits.toml").read_text())
    try:
        deck = deck_switches(ROOT / "budget" / "switch.sp")
        drawn = schematic_switches(ROOT / "circuits" / "array_side.spice")
        if drawn != deck:
            print(f"switch_tables: note: budget/switch.sp has {describe(deck)}, "
                  f"circuits/array_side.spice has {describe(drawn)}", file=sys.stderr)
        print("# generated by python3 -m coilpa.switch_tables from budget/switch.sp")
        print(f"# {describe(deck)}")
        for corner in limits["corner"]:
            drop, pmos, nmos = run(folder / corner["name"], corner)
            print(f"\n[corner.{corner['name']}]")
            print(toml_array("switch_drop", np.round(drop, 4), "{:g}", 12))
            print(toml_array("pmos_current", pmos, "{:.4e}", 9))
            print(toml_array("nmos_current", nmos, "{:.4e}", 9))
    except (BadInput, OSError) as error:
        print(f"switch_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
