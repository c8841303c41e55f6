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


# ANTENNAS
def antennas(case):
    folder = CASES / case
    return flow.antenna_violations(folder / "5_2_route.log", folder / "drt_antennas.log")


def test_clean_antenna_check_counts_zero():
    assert antennas("flow_antenna_clean") == 0


def test_antenna_report_counts_nets_after_the_last_route():
    assert antennas("flow_antenna_two") == 2


def test_antenna_report_counts_each_violating_pin():
    nets = flow.antenna_report(CASES / "flow_antenna_two" / "drt_antennas.log")
    assert [sum(pins) for pins in nets] == [2, 1]
    assert [len(pins) for pins in nets] == [3, 1]


def test_garbled_antenna_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        antennas("flow_antenna_garbled")


def test_missing_antenna_report_fails():
    folder = CASES / "flow_antenna_clean"
    with pytest.raises(flow.FlowError, match="missing"):
        flow.antenna_violations(folder / "5_2_route.log", folder / "absent.log")


@pytest.mark.parametrize("counts", [(2, 4), (3, 3), (3, 2), (0, 0)])
def test_antenna_report_and_log_disagreeing_fails(tmp_path, counts):
    log = (CASES / "flow_antenna_two" / "5_2_route.log").read_text()
    log = log.replace("Found 2 net", f"Found {counts[0]} net").replace("Found 3 pin", f"Found {counts[1]} pin")
    (tmp_path / "5_2_route.log").write_text(log)
    with pytest.raises(flow.FlowError, match="lists 2 nets and 3 pins"):
        flow.antenna_violations(tmp_path / "5_2_route.log", CASES / "flow_antenna_two" / "drt_antennas.log")


def test_violations_left_off_an_empty_report_fail(tmp_path):
    (tmp_path / "5_2_route.log").write_text((CASES / "flow_antenna_two" / "5_2_route.log").read_text())
    with pytest.raises(flow.FlowError, match="lists 0 nets and 0 pins"):
        flow.antenna_violations(tmp_path / "5_2_route.log", CASES / "flow_antenna_clean" / "drt_antennas.log")


def test_antenna_check_before_the_last_route_only_fails(tmp_path):
    log = (CASES / "flow_antenna_clean" / "5_2_route.log").read_text()
    route_end = "[INFO DRT-0198] Complete detail routing.\n"
    (tmp_path / "5_2_route.log").write_text(log.replace(route_end, "") + route_end)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(tmp_path / "5_2_route.log", CASES / "flow_antenna_clean" / "drt_antennas.log")


@pytest.mark.parametrize("line", ["[INFO ANT-0002] Found 0 net violations.\n",
                                  "[INFO ANT-0001] Found 0 pin violations.\n"])
def test_antenna_log_without_one_count_fails(tmp_path, line):
    log = (CASES / "flow_antenna_clean" / "5_2_route.log").read_text()
    (tmp_path / "5_2_route.log").write_text(log.replace(line, ""))
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(tmp_path / "5_2_route.log", CASES / "flow_antenna_clean" / "drt_antennas.log")


def test_unfinished_route_has_no_antenna_figure():
    folder = CASES / "flow_route_unfinished"
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.antenna_violations(folder / "5_2_route.log", CASES / "flow_antenna_clean" / "drt_antennas.log")


@pytest.mark.parametrize("text", [
    "  Pin:   _0977_/A (sky130_fd_sc_hd__nand2_1)\n",
    "Net: _0412_\n    Layer: met1\n",
    "Net: _0412_\n  Pin:   _0977_/A (sky130_fd_sc_hd__nand2_1)\n    Layer: met1\n"
    "      Partial area ratio:  120.50\n      Required ratio:  400.00 (Gate area) \n",
    "Net: _0412_\n  Pin:   _0977_/A (sky130_fd_sc_hd__nand2_1)\n    Layer: met1\n"
    "      Partial area ratio:     inf\n      Required ratio:  400.00 (Gate area) (VIOLATED)\n",
    "[ERROR ANT-0008] No detailed or global routing found.\n",
])
def test_unreadable_antenna_reports_fail(tmp_path, text):
    (tmp_path / "drt_antennas.log").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.antenna_report(tmp_path / "drt_antennas.log")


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
