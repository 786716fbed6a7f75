"""Figures from the stock OpenROAD flow's metrics and the routed design's timing."""

import json
import math
import re

from measure.worst import worst

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Counted as violations: routing DRC, antennas, and the finished design's slew,
# capacitance and fanout limits and its own setup and hold misses.
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
FINISH_KEYS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)


class FlowReportError(ValueError):
    pass


def _metrics(text, keys, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{what} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{what} holds no metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"{what} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"{what}: {key} is {value!r}")
        values[key] = value
    return values


def violations(route_json, finish_json):
    counts = _metrics(route_json, ROUTE_KEYS, "route metrics")
    counts.update(_metrics(finish_json, FINISH_KEYS, "finish metrics"))
    for key, value in counts.items():
        if value < 0 or value != int(value):
            raise FlowReportError(f"{key} is {value}, not a count")
    return int(sum(counts.values())), counts


def size(finish_json):
    keys = (
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
        "finish__design__instance__count__class:tap_cell",
        "finish__design__instance__area__class:tap_cell",
    )
    values = _metrics(finish_json, keys, "finish metrics")
    cells = values[keys[0]] - values[keys[2]]
    area = values[keys[1]] - values[keys[3]]
    if cells <= 0 or area <= 0:
        raise FlowReportError(f"no logic cells left after the taps ({cells} cells, {area} um2)")
    return int(cells), float(area)


def timing(text, corner):
    """Setup and hold slack (ns) from one corner's run of flow/timing.tcl."""
    lines = [line.strip() for line in text.splitlines()]
    found = {}
    section = None
    for line in lines:
        if line.startswith("lugmix corner "):
            found["corner"] = line.split(None, 2)[2]
        elif line.startswith("lugmix endpoints "):
            match = re.fullmatch(r"lugmix endpoints (\d+)", line)
            if not match:
                raise FlowReportError(f"garbled endpoint line: {line!r}")
            found["endpoints"] = int(match.group(1))
        elif line.startswith("lugmix section "):
            section = line.split(None, 2)[2]
        elif line.startswith("worst slack"):
            match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
            if not match:
                raise FlowReportError(f"garbled slack line: {line!r}")
            expected = {"setup": "max", "hold": "min"}.get(section)
            if match.group(1) != expected:
                raise FlowReportError(f"{line!r} under section {section!r}")
            if section in found:
                raise FlowReportError(f"two {section} slacks")
            found[section] = float(match.group(2))
    for key in ("corner", "endpoints", "setup", "hold"):
        if key not in found:
            raise FlowReportError(f"timing report for {corner} has no {key}")
    if found["corner"] != corner:
        raise FlowReportError(f"timing report is for {found['corner']}, not {corner}")
    if found["endpoints"] == 0:
        raise FlowReportError("no timing endpoints")
    # OpenSTA reports an unconstrained design as a huge slack
    for key in ("setup", "hold"):
        if not math.isfinite(found[key]) or abs(found[key]) > 1e6:
            raise FlowReportError(f"{key} slack {found[key]} at {corner} is not a timed path")
    return found["setup"], found["hold"]


def worst_slacks(reports):
    """Worst setup and hold slack over {corner: report text}."""
    if not reports:
        raise FlowReportError("no timing reports")
    setups, holds = zip(*(timing(text, corner) for corner, text in reports.items()))
    return worst(setups, "min"), worst(holds, "min")
