import json
from pathlib import Path

import pytest

import flow_figures

CASES = Path(__file__).parent / "cases"
CHECKS = CASES / "flow_checks.rpt"
DRC = CASES / "flow_drc.rpt"
ROUTE = CASES / "flow_route.json"
CORNERS = ["slow", "fast"]


def variant(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(capsys, checks=CHECKS, drc=DRC, metrics=ROUTE):
    status = flow_figures.main(["--checks", str(checks), "--drc", str(drc), "--metrics", str(metrics), "--corners", *CORNERS])
    return status, capsys.readouterr()


# TIMING

def test_worst_path_of_each_corner_and_check():
    slacks = flow_figures.worst_slacks(CHECKS, CORNERS)
    assert slacks == {
        ("slow", "setup"): pytest.approx(10.0529, abs=1e-6),
        ("slow", "hold"): pytest.approx(0.2856, abs=1e-6),
        ("fast", "setup"): pytest.approx(9.9934, abs=1e-6),
        ("fast", "hold"): pytest.approx(0.1154, abs=1e-6),
    }


def test_figure_is_the_fast_hold_slack(capsys):
    status, output = run(capsys)
    assert status == 0
    assert output.out.splitlines() == ["slack_ns = 0.1154", "violations = 3"]


def test_figure_is_a_violated_slow_setup_slack(tmp_path, capsys):
    text = CHECKS.read_text().replace("10.0529   slack (MET)", "-0.8120   slack (VIOLATED)")
    status, output = run(capsys, checks=variant(tmp_path, "checks.rpt", text))
    assert status == 0
    assert output.out.splitlines()[0] == "slack_ns = -0.8120"


def test_violation_that_rounds_to_zero_stays_negative(tmp_path):
    text = CHECKS.read_text().replace("0.1154   slack (MET)", "-0.0000   slack (VIOLATED)")
    slacks = flow_figures.worst_slacks(variant(tmp_path, "checks.rpt", text), CORNERS)
    assert slacks[("fast", "hold")] == pytest.approx(-1e-4)


def test_missing_corner_fails(tmp_path):
    blocks = CHECKS.read_text().split("\n\n\n")
    slow = "\n\n\n".join(block for block in blocks if "Corner: slow" in block)
    with pytest.raises(flow_figures.FlowError, match="no path for fast setup, fast hold"):
        flow_figures.worst_slacks(variant(tmp_path, "checks.rpt", slow), CORNERS)


def test_unexpected_corner_fails():
    with pytest.raises(flow_figures.FlowError, match="corner fast"):
        flow_figures.worst_slacks(CHECKS, ["slow"])


def test_garbled_slack_fails(tmp_path):
    text = CHECKS.read_text().replace("0.2856   slack", "0.2B56   slack")
    with pytest.raises(flow_figures.FlowError, match="not a number"):
        flow_figures.worst_slacks(variant(tmp_path, "checks.rpt", text), CORNERS)


def test_slack_against_its_verdict_fails(tmp_path):
    text = CHECKS.read_text().replace("9.9934   slack (MET)", "-9.9934   slack (MET)")
    with pytest.raises(flow_figures.FlowError, match="does not match"):
        flow_figures.worst_slacks(variant(tmp_path, "checks.rpt", text), CORNERS)


def test_slack_without_its_path_type_fails(tmp_path):
    text = CHECKS.read_text().replace("Path Type: min\nCorner: fast", "Corner: fast", 1)
    with pytest.raises(flow_figures.FlowError, match="without a path type"):
        flow_figures.worst_slacks(variant(tmp_path, "checks.rpt", text), CORNERS)


# ROUTING

def test_violations_of_the_drc_report():
    assert flow_figures.drc_violations(DRC) == 3
    assert flow_figures.violations(DRC, ROUTE) == 3


def test_clean_route_has_an_empty_report(tmp_path):
    metrics = variant(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow_figures.violations(variant(tmp_path, "drc.rpt", ""), metrics) == 0


def test_report_and_metrics_that_disagree_fail(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="lists 0 violations"):
        flow_figures.violations(variant(tmp_path, "drc.rpt", ""), ROUTE)


def test_garbled_drc_report_fails(tmp_path):
    text = DRC.read_text().replace("violation type: Short", "violaton type: Short")
    with pytest.raises(flow_figures.FlowError, match="unexpected line"):
        flow_figures.drc_violations(variant(tmp_path, "drc.rpt", text))


def test_metrics_without_the_count_fail(tmp_path):
    metrics = variant(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors__iter:0": 52}))
    with pytest.raises(flow_figures.FlowError, match="no count"):
        flow_figures.route_metric(metrics)
    with pytest.raises(flow_figures.FlowError, match="not JSON"):
        flow_figures.route_metric(variant(tmp_path, "cut.json", '{"detailedroute__route__drc_errors": '))


# COMMAND

def test_missing_report_exits_non_zero(tmp_path, capsys):
    status, output = run(capsys, drc=tmp_path / "absent.rpt")
    assert status == 1
    assert output.out == ""
    assert "no such file" in output.err


def test_garbled_report_exits_non_zero(capsys):
    status, output = run(capsys, checks=CASES / "garbled.dat")
    assert status == 1
    assert output.out == ""
    assert "no path for" in output.err
