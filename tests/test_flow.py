# ----------------------------------------------------------------------
# test_flow.py   flow report readers on known reports
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from dacite.flow import (FlowError, drc_violations, figures, path_slacks, read,
                         unrouted_nets, worst_slacks)

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()
DRC = (CASES / "flow_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
NETS = (CASES / "flow_nets.rpt").read_text()


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def test_known_slacks():
    slacks = path_slacks(TIMING)
    assert slacks["max"] == pytest.approx(36.7)
    assert slacks["min"] == pytest.approx(0.12)


def test_violated_slack_is_negative():
    text = TIMING.replace("0.1700   slack (MET)", "-0.0500   slack (VIOLATED)")
    assert path_slacks(text)["min"] == pytest.approx(-0.05)
    text = TIMING.replace("36.7000   slack (MET)", "-1.2500   slack (VIOLATED)")
    assert path_slacks(text)["max"] == pytest.approx(-1.25)
    assert path_slacks(text)["min"] == pytest.approx(0.12)


def test_slack_against_its_verdict_fails():
    with pytest.raises(FlowError):
        path_slacks(TIMING.replace("0.1700   slack (MET)", "-0.1700   slack (MET)"))
    with pytest.raises(FlowError):
        path_slacks(TIMING.replace("0.1700   slack (MET)", "0.1700   slack (VIOLATED)"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_both_orders(order):
    slow = TIMING.replace("36.7000   slack (MET)", "30.1000   slack (MET)")
    fast = TIMING.replace("0.1200   slack (MET)", "0.0800   slack (MET)")
    texts = {"slow": slow, "fast": fast}
    setup, hold = worst_slacks({corner: texts[corner] for corner in order})
    assert setup == pytest.approx(30.1)
    assert hold == pytest.approx(0.08)


def test_missing_path_type_fails():
    only_max = TIMING[:TIMING.index("Startpoint: rst_n (input port clocked by clk)\nEndpoint: rise_q[0]$_DFF_PN0_ (removal")]
    assert "Path Type: min" not in only_max
    with pytest.raises(FlowError):
        path_slacks(only_max)


def test_garbled_timing_report_fails():
    with pytest.raises(FlowError):
        path_slacks(TIMING.replace("36.7000   slack (MET)", "36.7O00   slack (MET)"))
    with pytest.raises(FlowError):
        path_slacks(TIMING.replace("Path Type: max", "Path Type: maximum"))
    with pytest.raises(FlowError):
        path_slacks("No paths found.\n")
    with pytest.raises(FlowError):
        worst_slacks({})


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def test_known_drc_count():
    assert drc_violations(DRC, ROUTE_LOG) == 2


def test_clean_route_counts_zero():
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert drc_violations("", log) == 0


def test_drc_report_against_log_fails():
    with pytest.raises(FlowError):
        drc_violations("", ROUTE_LOG)
    with pytest.raises(FlowError):
        drc_violations(DRC, ROUTE_LOG.replace("= 2.", "= 3."))
    with pytest.raises(FlowError):
        drc_violations(DRC, "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        drc_violations(DRC.replace("violation type: Short", "violation: Short"), ROUTE_LOG)
    no_bbox = "\n".join(line for line in DRC.splitlines() if "(99.0600" not in line)
    with pytest.raises(FlowError):
        drc_violations(no_bbox, ROUTE_LOG)


def test_known_unrouted_count():
    assert unrouted_nets(NETS) == 1
    assert unrouted_nets("nets 648 unrouted 0\n") == 0


def test_garbled_net_report_fails():
    with pytest.raises(FlowError):
        unrouted_nets("unrouted net102\n")
    with pytest.raises(FlowError):
        unrouted_nets(NETS.replace("unrouted 1", "unrouted 2"))
    with pytest.raises(FlowError):
        unrouted_nets("nets 0 unrouted 0\n")
    with pytest.raises(FlowError):
        unrouted_nets(NETS.replace("unrouted net102", "open net102"))
    with pytest.raises(FlowError):
        unrouted_nets("")


# ----------------------------------------------------------------------
# Missing results
# ----------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "5_route_drc.rpt")


def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(FlowError):
        figures(tmp_path)
