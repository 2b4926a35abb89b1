"""Tests of the flow script's readings (flow/run.py): the detailed router's violation count and
the sign-off slack. The report and log cases in tests/cases/ are written for these tests in the
tools' formats."""
import os

import pytest

from flow import run as flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_route_violations_counted():
    drc = read("flow_route_drc_two.rpt")
    assert flow.count_route_violations(drc, {"detailedroute__route__drc_errors": 2}) == 2


def test_route_clean_report_is_zero():
    assert flow.count_route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_route_report_and_metrics_must_agree():
    drc = read("flow_route_drc_two.rpt")
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(drc, {"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("", {"detailedroute__route__drc_errors": 2})
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(drc, {})


def test_route_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(read("flow_route_drc_garbled.rpt"),
                                    {"detailedroute__route__drc_errors": 2})
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("no violation here\n", {"detailedroute__route__drc_errors": 0})


def test_sta_slack_read_with_sign():
    setup, hold = flow.parse_sta(read("flow_sta_ok.log"))
    assert setup == pytest.approx(1945.2031)
    assert hold == pytest.approx(-0.0412)      # a negative hold slack stays negative


def test_sta_setup_and_hold_not_swapped():
    log = read("flow_sta_ok.log").replace("max 1945.2031", "max 0.5000")
    assert flow.parse_sta(log) == (pytest.approx(0.5), pytest.approx(-0.0412))


def test_sta_unannotated_or_unconstrained_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_sta(read("flow_sta_unannotated.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_sta(read("flow_sta_inf.log"))


def test_sta_check_setup_warning_fails():
    log = read("flow_sta_ok.log") + "Warning: There are 39 unconstrained endpoints.\n"
    with pytest.raises(flow.FlowError):
        flow.parse_sta(log)
    log = read("flow_sta_ok.log") + "Warning: There is 1 unclocked register/latch pin.\n"
    with pytest.raises(flow.FlowError):
        flow.parse_sta(log)


def test_sta_missing_or_doubled_line_fails():
    log = read("flow_sta_ok.log")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(log.replace("worst slack min -0.0412\n", ""))
    with pytest.raises(flow.FlowError):
        flow.parse_sta(log + "worst slack max 3.0\n")
    with pytest.raises(flow.FlowError):
        flow.parse_sta("")
