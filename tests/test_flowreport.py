# ---------------------------------------------------------------------------
# test_flowreport.py : known answers for the flow report figures
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from tobkick import flowreport
from tobkick.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases"


def section(corner, delay, *groups):
    lines = [f"corner {corner} {delay}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{name:<36}{value:>10.4f}" for name, value in groups]
    return "\n".join(lines) + "\n\n"


def report(slow_max, slow_min, fast_max, fast_min, fast_first=False):
    slow = section("slow", "max", ("chirp", slow_max), ("slicer", 9.0)) \
        + section("slow", "min", ("chirp", 1.0), ("slicer", slow_min))
    fast = section("fast", "max", ("path delay", fast_max), ("chirp", 8.0)) \
        + section("fast", "min", ("asynchronous", fast_min), ("chirp", 2.0))
    return fast + slow if fast_first else slow + fast


# ---------------------------------------------------------------------------
# Slack of each corner
# ---------------------------------------------------------------------------
def test_flow_report_known_answer():
    slacks = flowreport.corner_slacks((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks[("slow", "max")] == pytest.approx(1.7421)
    assert slacks[("slow", "min")] == pytest.approx(0.7349)
    assert slacks[("fast", "max")] == pytest.approx(4.0832)
    assert slacks[("fast", "min")] == pytest.approx(0.1024)
    assert flowreport.worst_slack(slacks, "max") == pytest.approx(1.7421)
    assert flowreport.worst_slack(slacks, "min") == pytest.approx(0.1024)


@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_setup_in_both_orders(fast_first):
    slow_worse = flowreport.corner_slacks(report(0.3, 0.5, 0.7, 0.6, fast_first))
    fast_worse = flowreport.corner_slacks(report(0.7, 0.5, 0.3, 0.6, fast_first))
    assert flowreport.worst_slack(slow_worse, "max") == pytest.approx(0.3)
    assert flowreport.worst_slack(fast_worse, "max") == pytest.approx(0.3)


@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_hold_in_both_orders(fast_first):
    slow_worse = flowreport.corner_slacks(report(4.0, 0.05, 4.0, 0.2, fast_first))
    fast_worse = flowreport.corner_slacks(report(4.0, 0.2, 4.0, 0.05, fast_first))
    assert flowreport.worst_slack(slow_worse, "min") == pytest.approx(0.05)
    assert flowreport.worst_slack(fast_worse, "min") == pytest.approx(0.05)


def test_negative_slack_keeps_its_sign():
    slacks = flowreport.corner_slacks(report(-0.125, 0.5, 0.25, -0.0625))
    assert flowreport.worst_slack(slacks, "max") == pytest.approx(-0.125)
    assert flowreport.worst_slack(slacks, "min") == pytest.approx(-0.0625)


def test_missing_corner_fails():
    text = section("slow", "max", ("chirp", 1.0)) + section("slow", "min", ("chirp", 0.2))
    slacks = flowreport.corner_slacks(text)
    with pytest.raises(FlowReportError):
        flowreport.worst_slack(slacks, "max")


@pytest.mark.parametrize("text", [
    "",
    "Group Slack\n------\nchirp 1.0\n",
    report(1.0, 0.2, 1.0, 0.2).replace("0.2000", "n/a"),
    report(1.0, 0.2, 1.0, 0.2) + "No paths found.\n",
    report(1.0, 0.2, 1.0, 0.2) + "corner slow max\n",
    report(1.0, 0.2, 1.0, 0.2) + section("fast", "min", ("chirp", 0.3)),
    report(1.0, 0.2, 1.0, 0.2).replace("1.0000", "nan"),
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(FlowReportError):
        slacks = flowreport.corner_slacks(text)
        flowreport.worst_slack(slacks, "max")
        flowreport.worst_slack(slacks, "min")


# ---------------------------------------------------------------------------
# Final metrics and routing
# ---------------------------------------------------------------------------
def test_final_metrics_known_answer():
    found = flowreport.finish_slacks((CASES / "flow_final_metrics.json").read_text())
    assert found["max"] == pytest.approx(1.74207)
    assert found["min"] == pytest.approx(0.102425)


def test_route_known_answer_reads_the_last_iteration():
    text = (CASES / "flow_route_metrics.json").read_text()
    assert json.loads(text)["detailedroute__route__drc_errors__iter:0"] == 19
    assert flowreport.route_violations(text) == 0


def test_route_adds_drc_errors_and_antenna_nets():
    text = json.dumps({"detailedroute__route__drc_errors": 3,
                       "detailedroute__antenna__violating__nets": 2})
    assert flowreport.route_violations(text) == 5


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}),
    json.dumps([0, 0]),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowReportError):
        flowreport.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    json.dumps({"finish__timing__setup__ws": 1.0}),
    json.dumps({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "fast"}),
])
def test_garbled_final_metrics_fail(text):
    with pytest.raises(FlowReportError):
        flowreport.finish_slacks(text)
