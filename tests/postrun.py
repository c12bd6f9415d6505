"""Running a post script or command measurement as signoff does, in a fresh Python, for the tests."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_module(module, folder, **env):
    """Exit status, the printed "name = value" figures as floats, and stderr of python3 -m module."""
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin", **env}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
