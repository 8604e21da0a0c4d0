# ============================================================================
# test_flow_report.py routing and slack figures from flow reports
# ============================================================================

import sys

import pytest

from measure import flow_report
from measure.flow_report import FlowReportError, route_violations, worst_slacks

ROUTE_LOG = """\
    Completing 100% with 98 violations.
[INFO DRT-0199]   Number of violations = 98.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO ANT-0002] Found 0 net violations.
"""

VIOLATION = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.4 ) - ( 20.3, 30.6 ) on Layer met1
"""

STA_LOG = """\
Found 0 partially unannotated drivers.
Startpoint: start_sync[0]$_DFF_PN0_
                                 0.1072   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""


def test_clean_route_after_a_dirty_pass():
    assert route_violations("", ROUTE_LOG.format(last=0)) == 0


def test_violations_are_counted():
    assert route_violations(VIOLATION * 3, ROUTE_LOG.format(last=3)) == 3


def test_report_and_log_must_agree():
    with pytest.raises(FlowReportError):
        route_violations("", ROUTE_LOG.format(last=2))
    with pytest.raises(FlowReportError):
        route_violations(VIOLATION, ROUTE_LOG.format(last=0))


def test_garbled_route_reports_fail():
    with pytest.raises(FlowReportError):
        route_violations("", "detailed_route finished\n")
    with pytest.raises(FlowReportError):
        route_violations("Short on met1 somewhere\n", ROUTE_LOG.format(last=0))


def test_setup_and_hold_are_told_apart():
    assert worst_slacks(STA_LOG.format(setup="72.1938", hold="0.5594")) == (72.1938, 0.5594)
    swapped = "worst slack min 0.5594\nworst slack max 72.1938\n"
    assert worst_slacks(swapped) == (72.1938, 0.5594)


def test_negative_slack_keeps_its_sign():
    assert worst_slacks(STA_LOG.format(setup="-1.25", hold="-0.0300")) == (-1.25, -0.03)


def test_unconstrained_or_missing_slack_fails():
    with pytest.raises(FlowReportError):
        worst_slacks(STA_LOG.format(setup="INF", hold="0.5"))
    with pytest.raises(FlowReportError):
        worst_slacks("worst slack max 72.1\n")
    with pytest.raises(FlowReportError):
        worst_slacks(STA_LOG.format(setup="1.0", hold="0.5") + "worst slack max 9.0\n")


def test_timer_warnings_and_errors_fail():
    with pytest.raises(FlowReportError):
        worst_slacks("Warning: There are 4 input ports missing set_input_delay.\n"
                     + STA_LOG.format(setup="1.0", hold="0.5"))
    with pytest.raises(FlowReportError):
        worst_slacks("Error 340: constraints.sdc line 1, cannot open.\n")


def test_missing_report_exits_non_zero(tmp_path, monkeypatch, capsys):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text(ROUTE_LOG.format(last=0))
    (tmp_path / "slow.log").write_text(STA_LOG.format(setup="72.1938", hold="0.5594"))
    arguments = ["flow_report.py", "--drc", str(tmp_path / "drc.rpt"),
                 "--route-log", str(tmp_path / "route.log"),
                 "--slow", str(tmp_path / "slow.log"), "--fast", str(tmp_path / "fast.log")]
    monkeypatch.setattr(sys, "argv", arguments)
    with pytest.raises(SystemExit) as stop:
        flow_report.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""

    (tmp_path / "fast.log").write_text(STA_LOG.format(setup="73.8330", hold="0.1072"))
    flow_report.main()
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 72.1938",
        "hold_slack_slow_ns = 0.5594",
        "setup_slack_fast_ns = 73.8330",
        "hold_slack_fast_ns = 0.1072",
    ]
