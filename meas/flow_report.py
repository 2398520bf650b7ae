# ------------------------------------------------------------
# flow_report.py : slack and route figures from the seq flow
# ------------------------------------------------------------
"""Prints the routed slack at each Liberty corner in ns and the violations
left by detailed routing, from the slack script's log and the route step's
JSON metrics. Exits non-zero when either is missing or unreadable."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives about 1e30 s where no path is constrained; a real slack of
# this block is tens of ns at most.
LARGEST_SLACK_S = 1e-3

LINE = re.compile(r"^slack (\w+) (\w+) = (\S+)\s*$")


class ReportError(Exception):
    pass


def read_slacks(text):
    """Slack in ns by (corner, check), every pair exactly once."""
    slacks = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        corner, check, value = match.groups()
        key = (corner, check)
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"unknown slack line: {line!r}")
        if key in slacks:
            raise ReportError(f"slack printed twice: {corner} {check}")
        try:
            seconds = float(value)
        except ValueError:
            raise ReportError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(seconds) or abs(seconds) > LARGEST_SLACK_S:
            raise ReportError(f"slack out of range, no constrained path: {line!r}")
        slacks[key] = seconds * 1e9
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return slacks


def read_route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"route metrics hold no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_KEY} is not a count: {count!r}")
    return count


def figures(slack_text, route_text):
    slacks = read_slacks(slack_text)
    lines = [
        f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}"
        for corner in CORNERS
        for check in CHECKS
    ]
    lines.append(f"route_violations = {read_route_violations(route_text)}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: flow_report SLACK_LOG ROUTE_JSON", file=sys.stderr)
        return 2
    try:
        texts = [Path(name).read_text() for name in argv]
        lines = figures(*texts)
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
