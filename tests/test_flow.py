import json
import shutil
from pathlib import Path

import pytest

from coilpa import flow
from coilpa.wave import BadInput

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, slack="flow_corner_slack.rpt", drc="flow_route_drc.rpt", route=None, report=None):
    """A finished flow's folder, with the named cases as its reports."""
    reports = tmp_path / "reports" / "sky130hd" / "decoder" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "decoder" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    (logs / "5_2_route.json").write_text(json.dumps(route or json.loads((CASES / "flow_route.json").read_text())))
    (logs / "6_report.json").write_text(json.dumps(report or json.loads((CASES / "flow_report.json").read_text())))
    return tmp_path


def report_with(**changes):
    values = json.loads((CASES / "flow_report.json").read_text())
    values.update(changes)
    return values


# corner slack

def test_slack_of_each_corner():
    assert flow.corner_slack((CASES / "flow_corner_slack.rpt").read_text()) == {
        "setup_slack_slow_ns": 41.25, "hold_slack_slow_ns": 0.31,
        "setup_slack_fast_ns": 52.5, "hold_slack_fast_ns": 0.12}


def test_negative_slack_is_kept():
    assert flow.corner_slack((CASES / "flow_corner_slack_hold_miss.rpt").read_text())["hold_slack_fast_ns"] == -0.04


@pytest.mark.parametrize("name", ["flow_corner_slack_missing.rpt", "flow_corner_slack_garbled.rpt",
                                  "flow_corner_slack_unconstrained.rpt", "flow_corner_slack_other_corner.rpt"])
def test_garbled_slack_report_fails(name):
    with pytest.raises(BadInput):
        flow.corner_slack((CASES / name).read_text())


def test_repeated_corner_fails():
    text = (CASES / "flow_corner_slack.rpt").read_text()
    with pytest.raises(BadInput, match="twice"):
        flow.corner_slack(text + "slow hold 0.5000\n")


def test_empty_slack_report_fails():
    with pytest.raises(BadInput):
        flow.corner_slack("")


# route report

def test_route_violations_are_counted():
    assert flow.route_violations((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.route_violations("") == 0


# figures of a finished flow

def test_figures_of_a_finished_flow(tmp_path):
    values = flow.report_figures(run_folder(tmp_path))
    assert values == {"route_violations": 2, "setup_slack_slow_ns": 41.25, "hold_slack_slow_ns": 0.31,
                      "setup_slack_fast_ns": 52.5, "hold_slack_fast_ns": 0.12, "cell_count": 180,
                      "core_area_um2": 3200.5}


def test_worst_corner_in_the_other_order(tmp_path):
    folder = run_folder(tmp_path, slack="flow_corner_slack_swapped.rpt",
                        report=report_with(finish__timing__setup__ws=40.0, finish__timing__hold__ws=0.1))
    values = flow.report_figures(folder)
    assert values["setup_slack_fast_ns"] == 40.0
    assert values["hold_slack_slow_ns"] == 0.1


def test_corners_that_disagree_with_the_flow_fail(tmp_path):
    # the flow's worst setup slack is 41.25 ns at the slow corner, not the swapped report's 40 ns
    with pytest.raises(BadInput, match="worst setup slack"):
        flow.report_figures(run_folder(tmp_path, slack="flow_corner_slack_swapped.rpt"))


def test_route_count_that_disagrees_with_the_router_fails(tmp_path):
    with pytest.raises(BadInput, match="router counted 0"):
        flow.report_figures(run_folder(tmp_path, route={"detailedroute__route__drc_errors": 0}))


@pytest.mark.parametrize("missing", ["slack", "drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(BadInput, match="No such file"):
        flow.report_figures(run_folder(tmp_path, **{missing: None}))


def test_missing_metric_fails(tmp_path):
    report = report_with()
    del report["finish__design__core__area"]
    with pytest.raises(BadInput, match="finish__design__core__area"):
        flow.report_figures(run_folder(tmp_path, report=report))


def test_garbled_metric_fails(tmp_path):
    with pytest.raises(BadInput, match="instance__count"):
        flow.report_figures(run_folder(tmp_path, report=report_with(finish__design__instance__count__stdcell="N/A")))


def test_garbled_metrics_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "logs" / "sky130hd" / "decoder" / "base" / "6_report.json").write_text("{\"finish__")
    with pytest.raises(BadInput, match="6_report.json"):
        flow.report_figures(folder)


# the flow itself

def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    with pytest.raises(BadInput, match="no OpenROAD flow"):
        flow.run_flow(tmp_path)
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(BadInput, match="unset"):
        flow.run_flow(tmp_path)


def test_failing_flow_fails(tmp_path, monkeypatch, capsys):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo yosys stopped\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    run = tmp_path / "run"
    assert flow.main([str(run)]) == 1
    err = capsys.readouterr().err
    assert "status 2" in err and "yosys stopped" in err


def test_flow_that_leaves_no_reports_fails(tmp_path, monkeypatch):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo done\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(BadInput, match="No such file"):
        flow.figures(tmp_path / "run")


def test_command_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2
