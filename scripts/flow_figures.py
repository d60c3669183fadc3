"""The five figures of the flow bench: final slack at the slow and the fast corner, and detailed-route violations.

Reads the two reports that flow/kremono_correct/corner_timing.tcl writes (one Liberty corner in each session) and the
metrics json of ORFS's detailed-route step (5_2_route.json). Anything missing or unreadable is an error, never a default.
"""

import json
import math
import re
import sys

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    """A report that is missing, garbled or from the wrong corner."""


def corner_slacks(text, corner, source="report"):
    """(setup, hold) worst slack in ns from one corner's report: its 'worst slack max/min X' lines, once each."""
    named = CORNER.findall(text)
    if named != [corner]:
        raise FlowError(f"{source}: names corner {named or 'none'}, expected [{corner!r}]")
    if "[ERROR" in text:
        raise FlowError(f"{source}: the timing session reported an error")
    found = {}
    for kind, word in WORST.findall(text):
        if kind in found:
            raise FlowError(f"{source}: 'worst slack {kind}' appears twice")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{source}: 'worst slack {kind}' is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: 'worst slack {kind}' is {word!r}: no constrained path")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{source}: no 'worst slack {kind}' line")
    return found["max"], found["min"]


def route_violations(text, source="metrics"):
    """Violations left after detailed routing, from the route step's metrics json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not json ({error})") from None
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{source}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def figures(slow_report, fast_report, route_metrics):
    """The five figures, by name, from the files' paths."""
    slow = corner_slacks(read(slow_report), "slow", slow_report)
    fast = corner_slacks(read(fast_report), "fast", fast_report)
    return {
        "setup_slack_slow_ns": slow[0],
        "hold_slack_slow_ns": slow[1],
        "setup_slack_fast_ns": fast[0],
        "hold_slack_fast_ns": fast[1],
        "route_violations": route_violations(read(route_metrics), route_metrics),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py SLOW_REPORT FAST_REPORT ROUTE_METRICS_JSON", file=sys.stderr)
        return 2
    try:
        found = figures(*argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
