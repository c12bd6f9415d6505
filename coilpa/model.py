"""Parameter files and evaluation of the real-number model, model/coilpa_model.sv, under Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "coilpa_model.sv", ROOT / "model" / "coilpa_model_eval.sv"]
CELLS = 32

# every name the model reads, in SI units
NAMES = (
    [f"cunit_p{k}" for k in range(CELLS)]
    + [f"cunit_n{k}" for k in range(CELLS)]
    + [
        "frequency",     # Hz
        "r_on_idle",     # on-resistance of an idle cell's nmos, which carries only the top node's current, ohm
        "c_top",         # parasitic capacitance of a top node to every net but the plates, F
        "c_plate",       # parasitic capacitance that each enabled plate charges a period, F
        "l_shunt",       # L1, H
        "r_shunt",       # R1, ohm
        "l_series",      # L2, H
        "r_series",      # R2, ohm
        "c_trap",        # C3, F
        "c_match",       # Cm, F
        "r_load",        # differential load, ohm
        "vdd_ref",       # supply of the block runs, V
        "i_driver",      # final drivers of one enabled cell of one side, A
        "i_gating_on",   # gating and enable register of one enabled cell of one side, A
        "i_gating_off",  # the same of an idle cell, A
        "i_lo",          # lo buffer and phase generator with their lines, A
    ]
    # each side's own: an enabled plate's carrier phasor with a still top at vdd_ref (V, cosine phasor against
    # the lo's rising crossing), the share of its top that it follows, and the top's share in its pmos charge,
    # C (vdd + Re(charge * v_top)) + c_plate vdd a period
    + [f"{name}_{side}_{part}" for side in "pn" for name in ("plate", "follow", "charge") for part in ("re", "im")]
)

# phasor parts, the only parameters that may be negative
SIGNED = {f"{name}_{side}_{part}" for side in "pn" for name in ("plate", "follow", "charge") for part in ("re", "im")}

LINE = re.compile(r"^code (\d+) amplitude (\S+) phase (\S+) supply_current (\S+)$")


def write_params(path, values):
    """Writes the model's parameter file: every name of NAMES once, each a finite number."""
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise BadInput(f"unknown model parameter {', '.join(unknown)}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BadInput(f"missing model parameter {', '.join(missing)}")
    lines = []
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BadInput(f"model parameter {name} = {value!r} is not a finite number")
        if value < 0 and name not in SIGNED:
            raise BadInput(f"model parameter {name} = {value!r} is negative")
        lines.append(f"{name} {float(value):.10g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Name and value of each line of a parameter file, as the model reads it (comments after #)."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such parameter file")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BadInput(f"{path}:{number}: expected a name and a number")
        name, text = fields
        if name not in NAMES:
            raise BadInput(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise BadInput(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise BadInput(f"{path}:{number}: {text} is not a number") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BadInput(f"{path}: missing parameter {', '.join(missing)}")
    return values


def pout_dbm(amplitude, load=100.0):
    """Power of a differential amplitude (V peak) into load, in dBm; minus infinity for no output."""
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise BadInput(f"amplitude of {amplitude!r} V")
    power = amplitude**2 / (2 * load)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def parse_output(text, codes):
    """The load (ohm) and the model's figures for each code, from the evaluation bench's output."""
    found, load = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line == "done" or re.search(r"\$finish called at", line):
            continue
        if line.startswith("load "):
            try:
                load = float(line.split()[1])
            except (IndexError, ValueError):
                raise BadInput(f"model evaluation: unparsed line '{line}'") from None
            continue
        match = LINE.match(line)
        if not match:
            raise BadInput(f"model evaluation: unparsed line '{line}'")
        try:
            figures = [float(value) for value in match.group(2, 3, 4)]
        except ValueError:
            raise BadInput(f"model evaluation: unparsed figure in '{line}'") from None
        if not all(math.isfinite(value) for value in figures):
            raise BadInput(f"model evaluation: a figure is not finite in '{line}'")
        found[int(match.group(1))] = figures
    if "done" not in text.split():
        raise BadInput("model evaluation: the bench did not finish")
    missing = [code for code in codes if code not in found]
    if missing:
        raise BadInput(f"model evaluation: no figures for code {', '.join(map(str, missing))}")
    if load is None or not load > 0:
        raise BadInput("model evaluation: no load resistance")
    return load, found


def evaluate(folder, params_path, codes, vdd):
    """Amplitude (V), phase (degrees), supply current (A) and pout_dbm of the model at each code and vdd.

    params_path None runs the model on its own design defaults. Raises BadInput when Icarus is missing, the
    model stops on a $fatal, or its output can't be read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 63 for code in codes):
        raise BadInput(f"codes {codes} are not all within 0 to 63")
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise BadInput(f"supply of {vdd!r} V")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BadInput(f"{tool} is not installed")
    arguments = []
    if params_path is not None:
        if not Path(params_path).is_file():
            raise BadInput(f"{params_path}: no such parameter file")
        arguments.append(f"+coilpa_params={Path(params_path).resolve()}")

    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    binary = folder / "coilpa_model_eval.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if compiled.returncode != 0:
        raise BadInput(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+coilpa_vdd={vdd:.9g}",
                          f"+coilpa_codes={(folder / 'codes.txt').resolve()}"] + arguments,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        message = (run.stdout + run.stderr).strip().splitlines()
        raise BadInput(f"model evaluation failed: {message[0] if message else 'no output'}")
    load, found = parse_output(run.stdout, codes)
    return [{"code": code, "amplitude": found[code][0], "phase": found[code][1], "supply_current": found[code][2],
             "pout_dbm": pout_dbm(found[code][0], load)} for code in codes]
