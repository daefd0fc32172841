# ---------------------------------------------------------------------------
# flowreport.py : figures from the OpenROAD flow's reports
# ---------------------------------------------------------------------------
"""Route violations and worst slack from the stock flow's reports.

Every function raises FlowReportError instead of returning when a report
is missing a section, a corner or a value, or holds a line it cannot read.
"""

import json
import math
import re

CORNERS = ("slow", "fast")
SECTION = re.compile(r"^corner\s+(\S+)\s+(max|min)$")
GROUP = re.compile(r"^(\S.*?)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
TABLE_HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowReportError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowReportError(f"{where}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: '{text}' is not finite")
    return value


# ---------------------------------------------------------------------------
# Slack of each corner
# ---------------------------------------------------------------------------
def corner_slacks(text):
    """Worst slack over the path groups, keyed by (corner, 'max' or 'min')."""
    slacks = {}
    section = None
    for number_of_line, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        where = f"line {number_of_line}"
        if not line or TABLE_HEADER.match(line) or RULE.match(line):
            continue
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section in slacks:
                raise FlowReportError(f"{where}: corner {section[0]} {section[1]} appears twice")
            slacks[section] = []
            continue
        match = GROUP.match(line)
        if section is None or not match:
            raise FlowReportError(f"{where}: unread line '{line}'")
        slacks[section].append(number(match.group(2), where))
    empty = [f"{corner} {delay}" for (corner, delay), values in slacks.items() if not values]
    if empty:
        raise FlowReportError(f"no path group under {', '.join(empty)}")
    return {key: min(values) for key, values in slacks.items()}


def worst_slack(slacks, delay, corners=CORNERS):
    """Least slack of one kind ('max' for setup, 'min' for hold) over the corners."""
    missing = [corner for corner in corners if (corner, delay) not in slacks]
    if missing:
        raise FlowReportError(f"no {delay} slack at corner {', '.join(missing)}")
    return min(slacks[(corner, delay)] for corner in corners)


def metrics(text, what):
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{what} are not JSON: {error}") from error
    if not isinstance(table, dict):
        raise FlowReportError(f"{what} are not a table")
    return table


def finish_slacks(text):
    """The flow's own worst setup ('max') and hold ('min') slack over all corners."""
    table = metrics(text, "final metrics")
    found = {}
    for delay, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        if key not in table:
            raise FlowReportError(f"final metrics lack {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowReportError(f"{key} is {value!r}, not a slack")
        found[delay] = number(str(value), key)
    return found


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def route_violations(text):
    """DRC errors and antenna-violating nets left by the detailed router."""
    table = metrics(text, "route metrics")
    total = 0
    for key in ROUTE_KEYS:
        if key not in table:
            raise FlowReportError(f"route metrics lack {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{key} is {value!r}, not a count")
        total += value
    return total
