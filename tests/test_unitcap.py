import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from coilpa.unitcap import BadInput, ratio

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUDGET = CASES / "unitcap_budget.toml"
LOG = CASES / "unitcap_run.log"


def test_ratio_at_typical():
    assert ratio(LOG, BUDGET, "tt") == pytest.approx(70 / 64, rel=1e-9)


def test_ratio_takes_the_corner_unit():
    assert ratio(LOG, BUDGET, "ss_hot") == pytest.approx(70 / 80, rel=1e-9)


@pytest.mark.parametrize("log", ["unitcap_no_figure.log", "unitcap_twice.log", "unitcap_garbled.log",
                                 "unitcap_negative.log", "unitcap_absent.log"])
def test_bad_log_fails(log):
    with pytest.raises(BadInput):
        ratio(CASES / log, BUDGET, "tt")


@pytest.mark.parametrize("budget, corner", [("unitcap_budget.toml", "ff_cold"), ("unitcap_budget.toml", ""),
                                            ("unitcap_budget_garbled.toml", "tt"), ("unitcap_absent.toml", "tt")])
def test_bad_budget_or_corner_fails(budget, corner):
    with pytest.raises(BadInput):
        ratio(LOG, CASES / budget, corner)


def test_command_prints_nothing_on_a_bad_run(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "unitcap_garbled.log").read_text())
    env = dict(os.environ, SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "coilpa.unitcap", str(tmp_path)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cunit_ratio" not in result.stdout


def test_command_prints_the_ratio(tmp_path):
    (tmp_path / "run.log").write_text(LOG.read_text())
    env = dict(os.environ, SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "coilpa.unitcap", str(tmp_path)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    budget = tomllib.loads((ROOT / "budget" / "coilpa.toml").read_text())["corner"]["tt"]["cunit"] * 1e15
    assert result.returncode == 0
    assert result.stdout.strip() == f"cunit_ratio = {70 / budget:.4f}"
