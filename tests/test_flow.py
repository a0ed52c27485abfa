"""Calibration logic flow script"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read_case(name):
    return (CASES / name).read_text()


def timing_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


# routing violations

def test_route_violations_known_answer():
    # The last router iteration's 2 and the antenna check's 1 net, not the first iteration's 13
    assert flow.route_violations(read_case("flow_route.log")) == 3


def test_route_log_without_router_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# slack

def test_slacks_known_answer():
    slacks = flow.read_slacks(read_case("flow_timing.log"))
    assert slacks[("slow", "setup")] == pytest.approx(95.999)
    assert slacks[("fast", "hold")] == pytest.approx(0.2162)
    assert flow.worst_slack(slacks) == pytest.approx(0.2162)


def test_worst_slack_in_either_order():
    first = flow.read_slacks(timing_report(95.9, -0.05, 99.0, 0.3))
    second = flow.read_slacks(timing_report(95.9, 0.3, 99.0, -0.05))
    assert flow.worst_slack(first) == pytest.approx(-0.05)
    assert flow.worst_slack(second) == pytest.approx(-0.05)


def test_negative_setup_slack_is_kept():
    assert flow.worst_slack(flow.read_slacks(timing_report(-1.5, 0.2, 3.0, 0.1))) == pytest.approx(-1.5)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks("slack slow setup 95.9\nslack slow hold 1.1\n")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(timing_report(95.9, "nan", 99.0, 0.3))


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(timing_report(95.9, 1.1, 1e30, 0.2))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slacks("")


# slew and capacitance limits

def test_limit_violations_known_answer():
    assert flow.limit_violations(read_case("flow_timing.log")) == 3


def test_missing_limits_fail():
    with pytest.raises(flow.FlowError):
        flow.limit_violations(timing_report(95.9, 1.1, 99.0, 0.2))


# environment

def test_missing_flow_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1
