#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

SECTION = re.compile(r"^corner (\w+) (setup|hold)$")
HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
ROW = re.compile(r"^(\S+)\s+(\S+)$")


class FigureError(Exception):
    pass


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise FigureError(f"{path}: no count of detailed-route violations")
    return count


def corner_slacks(path):
    """Worst slack over the path groups, keyed by (corner, check)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from error
    slacks = {}
    section = None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or HEADER.match(line) or RULE.match(line):
            continue
        match = SECTION.match(line)
        if match:
            section = match.groups()
            if section in slacks:
                raise FigureError(f"{path}:{number}: corner {section[0]} {section[1]} given twice")
            slacks[section] = []
            continue
        match = ROW.match(line)
        if not match or section is None:
            raise FigureError(f"{path}:{number}: unexpected line '{line}'")
        try:
            slack = float(match.group(2))
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FigureError(f"{path}:{number}: slack '{match.group(2)}' is not a number")
        slacks[section].append(slack)
    for (corner, check), values in slacks.items():
        if not values:
            raise FigureError(f"{path}: no {check} path at corner {corner}")
    return {key: min(values) for key, values in slacks.items()}


def figures(route_metrics, slack_report):
    slacks = corner_slacks(slack_report)
    for key in ((SETUP_CORNER, "setup"), (HOLD_CORNER, "hold")):
        if key not in slacks:
            raise FigureError(f"{slack_report}: no {key[1]} slack at corner {key[0]}")
    return {
        "route_violations": route_violations(route_metrics),
        "setup_slack_ns": slacks[(SETUP_CORNER, "setup")],
        "hold_slack_ns": slacks[(HOLD_CORNER, "hold")],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route and timing figures of one flow run.")
    parser.add_argument("--route-metrics", required=True, help="the detailed route's metrics (5_2_route.json)")
    parser.add_argument("--slack-report", required=True, help="the finish stage's slack of each corner")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.route_metrics, arguments.slack_report)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
