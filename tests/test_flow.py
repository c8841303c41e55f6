import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402


def route(case):
    folder = CASES / case
    return flow.route_violations(folder / "5_2_route.log", folder / "5_route_drc.rpt")


# ROUTE VIOLATIONS
def test_clean_route_counts_zero():
    assert route("flow_route_clean") == 0


def test_route_with_violations_counts_each():
    assert route("flow_route_twelve") == 12


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        route("flow_route_unfinished")


def test_truncated_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        route("flow_route_garbled")


def test_report_and_log_disagreeing_fails(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    log = (CASES / "flow_route_twelve" / "5_2_route.log").read_text()
    (tmp_path / "5_2_route.log").write_text(log)
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(tmp_path / "5_2_route.log", tmp_path / "5_route_drc.rpt")


def test_missing_drc_report_fails():
    folder = CASES / "flow_route_clean"
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(folder / "5_2_route.log", folder / "absent.rpt")


def test_log_without_count_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(tmp_path / "5_2_route.log", CASES / "flow_route_clean" / "5_route_drc.rpt")


# SLACK
def test_corner_reports_give_setup_and_hold():
    assert flow.corner_slacks(CASES / "flow_slack" / "slow.rpt") == (13.0275, 0.5083)
    assert flow.corner_slacks(CASES / "flow_slack" / "fast.rpt") == (15.1307, 0.2080)


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_of_each_figure_over_corners(order):
    slacks = {corner: flow.corner_slacks(CASES / "flow_slack" / f"{corner}.rpt") for corner in order}
    assert flow.worst_slacks(slacks) == (13.0275, 0.2080)


@pytest.mark.parametrize("order", [[(2.5, 0.4), (-1.25, -0.3)], [(-1.25, -0.3), (2.5, 0.4)]])
def test_negative_corner_wins_in_either_order(order):
    assert flow.worst_slacks(dict(zip(["first", "second"], order))) == (-1.25, -0.3)


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(CASES / "flow_slack" / "unconstrained.rpt")


def test_report_without_hold_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slacks(CASES / "flow_slack" / "no_hold.rpt")


def test_missing_slack_report_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slacks(CASES / "flow_slack" / "typical.rpt")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# COMMAND
def test_missing_tool_fails_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make is not on PATH" in result.stderr


def test_clean_timing_log_passes():
    flow.check_sta_log(CASES / "flow_slack" / "sta_clean.log")


def test_unconstrained_endpoints_fail():
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.check_sta_log(CASES / "flow_slack" / "sta_unconstrained.log")
