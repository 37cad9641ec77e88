import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# slack

def test_worst_slack_read():
    timing = case("flow_timing.log")
    assert flow.worst_slack(timing, "max") == pytest.approx(4.0839)
    assert flow.worst_slack(timing, "min") == pytest.approx(0.1084)


def test_negative_slack_read():
    timing = case("flow_timing.log").replace("worst slack min 0.1084", "worst slack min -0.0520")
    assert flow.worst_slack(timing, "min") == pytest.approx(-0.052)


def test_slack_missing_fails():
    timing = case("flow_timing.log").replace("worst slack min 0.1084\n", "")
    with pytest.raises(FlowError):
        flow.worst_slack(timing, "min")


def test_slack_garbled_fails():
    for value in ("0.1o84", "", "INF", "-INF", "nan"):
        timing = case("flow_timing.log").replace("worst slack max 4.0839", f"worst slack max {value}")
        with pytest.raises(FlowError):
            flow.worst_slack(timing, "max")


def test_slack_twice_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(case("flow_timing.log") + "worst slack max 9.0\n", "max")


# parasitics and constraints

def test_annotated_design_passes():
    timing = case("flow_timing.log")
    assert flow.unannotated(timing) == []
    assert flow.unconstrained(timing) == []


def test_unannotated_tree_and_missing_delay_found():
    timing = case("flow_timing_unannotated.log")
    assert flow.unannotated(timing) == ["4 partially annotated"]
    assert flow.unconstrained(timing) == ["Warning: There is 1 input port missing set_input_delay."]


def test_unannotated_driver_with_a_net_found():
    timing = case("flow_timing.log").replace("floating output clkload0/Y\n", "")
    assert flow.unannotated(timing) == ["clkload0/Y"]


def test_annotation_report_missing_fails():
    timing = case("flow_timing.log").replace("Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(FlowError):
        flow.unannotated(timing)


def test_annotation_list_cut_short_fails():
    timing = case("flow_timing.log").replace(" clkload0/Y\n", "")
    with pytest.raises(FlowError):
        flow.unannotated(timing)


# routing

def test_clean_route():
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0


def test_violations_left():
    assert flow.route_violations(case("flow_route_left.log"), case("flow_route_left_drc.rpt")) == 3


def test_log_and_report_disagree_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_left_drc.rpt"))
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_left.log"), "")


def test_unfinished_route_fails():
    log = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        flow.route_violations(log, "")


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError):
        flow.route_violations(log, "")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_clean.log"), "ERROR: report truncated\n")
