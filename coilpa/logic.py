"""Icarus runs of the amplitude decoder: the self-checking bench against the model, and the reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from coilpa.wave import BadInput, print_values

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "decoder.sv"
MODEL = ROOT / "model" / "coilpa_model.sv"
BENCH = ROOT / "tb" / "decoder_tb.sv"
RESET = ROOT / "tb" / "decoder_reset_tb.sv"

COUNT = re.compile(r"^(\w+) = (\S+)$")


def counts(text, names, where):
    """The value of each "name = N" line for the given names; a missing, repeated or unknown count fails."""
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BadInput(f"{where}: {name} is printed twice")
        if not value.isdigit():
            raise BadInput(f"{where}: {name} is {value}, not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BadInput(f"{where}: no {', '.join(missing)} in the summary")
    return found


def reported(text, tag):
    return [line for line in text.splitlines() if line.startswith(tag + " ")]


def simulator_errors(text, where):
    # $error and $fatal, from the model as well as the benches
    for line in text.splitlines():
        if line.startswith(("ERROR:", "FATAL:")):
            raise BadInput(f"{where}: {line.strip()}")


def bench_figures(text, where="decoder bench"):
    """failures and checks of the self-checking bench; each FAIL line must be in the printed total."""
    simulator_errors(text, where)
    found = counts(text, ["checks", "failures"], where)
    if found["checks"] == 0:
        raise BadInput(f"{where}: the bench made no checks")
    lines = len(reported(text, "FAIL"))
    if lines != found["failures"]:
        raise BadInput(f"{where}: {lines} FAIL lines against failures = {found['failures']}")
    return found


def reset_figures(text, where="reset test"):
    """reset_unknowns (enable bits that are X or Z), reset_enabled (bits at 1) and the samples taken."""
    simulator_errors(text, where)
    found = counts(text, ["reset_samples", "reset_unknowns", "reset_enabled"], where)
    if found["reset_samples"] == 0:
        raise BadInput(f"{where}: the test took no samples")
    for tag, name in (("UNKNOWN", "reset_unknowns"), ("ENABLED", "reset_enabled")):
        if bool(reported(text, tag)) != bool(found[name]):
            raise BadInput(f"{where}: {name} = {found[name]} disagrees with the {tag} lines")
    return found


def run(command, folder, log):
    try:
        with open(folder / log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BadInput(f"{command[0]}: {error}") from None
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BadInput(f"{command[0]} exited with status {result.returncode} in {folder / log}:\n{tail}")
    return text


def simulate(folder, name, sources):
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BadInput(f"no such file: {', '.join(missing)}")
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], folder, f"{name}_compile.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def figures(folder):
    """Both runs in folder. failures also counts enables found set during the reset test."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = bench_figures(simulate(folder, "decoder_tb", [DESIGN, MODEL, BENCH]), str(folder / "decoder_tb.log"))
    reset = reset_figures(simulate(folder, "decoder_reset_tb", [DESIGN, RESET]),
                          str(folder / "decoder_reset_tb.log"))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "failures": bench["failures"] + reset["reset_enabled"],
        "reset_unknowns": reset["reset_unknowns"],
        "checks": bench["checks"],
        "reset_samples": reset["reset_samples"],
        "cpu_s": children.ru_utime + children.ru_stime,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decoder: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return print_values("decoder", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
