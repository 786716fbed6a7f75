"""Parsing of the OpenROAD flow's metrics and of flow/timing.tcl.

tests/cases/flow_* come from one run of benches/flow.py: the flow's route and finish
metrics, and the timing script's output at the slow and fast corners.
"""

import json
import pathlib

import pytest

from measure.flow_report import FlowReportError, size, timing, violations, worst_slacks

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slow_corner():
    assert timing(text("flow_timing_slow.log"), "slow") == (6.4308, 1.1754)


def test_fast_corner():
    assert timing(text("flow_timing_fast.log"), "fast") == (8.0783, 0.2398)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    reports = {corner: text(f"flow_timing_{corner}.log") for corner in order}
    assert worst_slacks(reports) == (6.4308, 0.2398)


@pytest.mark.parametrize("setups", [(-0.5, 2.0), (2.0, -0.5)])
def test_worst_negative_slack(setups):
    reports = {}
    for corner, setup in zip(("slow", "fast"), setups):
        reports[corner] = text(f"flow_timing_{corner}.log").replace(
            "worst slack max 6.4308" if corner == "slow" else "worst slack max 8.0783",
            f"worst slack max {setup}")
    assert worst_slacks(reports)[0] == -0.5


def test_wrong_corner():
    with pytest.raises(FlowReportError, match="is for slow"):
        timing(text("flow_timing_slow.log"), "fast")


@pytest.mark.parametrize("line", ["lugmix section hold", "worst slack min 1.1754",
                                  "lugmix section setup", "worst slack max 6.4308",
                                  "lugmix corner slow", "lugmix endpoints 44"])
def test_missing_section(line):
    cut = text("flow_timing_slow.log").replace(line + "\n", "")
    with pytest.raises(FlowReportError):
        timing(cut, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 6.4308", "worst slack max 6.43.08"),
    ("worst slack min 1.1754", "worst slack min INF"),
    ("worst slack min 1.1754", "worst slack max 1.1754"),
    ("lugmix endpoints 44", "lugmix endpoints many"),
    ("worst slack max 6.4308", "worst slack max 1e30"),
])
def test_garbled_line(old, new):
    garbled = text("flow_timing_slow.log").replace(old, new)
    with pytest.raises(FlowReportError):
        timing(garbled, "slow")


def test_no_endpoints():
    cut = text("flow_timing_slow.log").replace("lugmix endpoints 44", "lugmix endpoints 0")
    with pytest.raises(FlowReportError, match="no timing endpoints"):
        timing(cut, "slow")


def test_violations_clean_run():
    count, parts = violations(text("flow_route.json"), text("flow_finish.json"))
    assert count == 0
    assert len(parts) == 8


def test_violations_add_up():
    route = json.loads(text("flow_route.json"))
    finish = json.loads(text("flow_finish.json"))
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 1
    finish["finish__timing__drv__max_slew"] = 2
    finish["finish__timing__drv__hold_violation_count"] = 4
    assert violations(json.dumps(route), json.dumps(finish))[0] == 10


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__pins"])
def test_missing_route_metric(key):
    route = json.loads(text("flow_route.json"))
    del route[key]
    with pytest.raises(FlowReportError, match="has no"):
        violations(json.dumps(route), text("flow_finish.json"))


@pytest.mark.parametrize("value", ["0", None, 1.5, -1])
def test_garbled_metric(value):
    finish = json.loads(text("flow_finish.json"))
    finish["finish__timing__drv__max_cap"] = value
    with pytest.raises(FlowReportError):
        violations(text("flow_route.json"), json.dumps(finish))


def test_truncated_metrics():
    with pytest.raises(FlowReportError, match="not JSON"):
        violations(text("flow_route.json")[:200], text("flow_finish.json"))


def test_size():
    cells, area = size(text("flow_finish.json"))
    assert cells == 88
    assert area == pytest.approx(1139.84 - 37.536)
