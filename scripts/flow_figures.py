#!/usr/bin/env python3
"""Print the violations and per-corner slacks of a finished OpenROAD flow run."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
GLOBAL_ROUTE_KEYS = ("globalroute__antenna__violating__nets",)
CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"(?P<check>\w+)_slack_(?P<corner>\w+)\s+(?P<value>\S+)")

# OpenSTA reports about 1e30 s where no path is timed
UNTIMED_S = 1e-3


class FlowError(Exception):
    pass


def read_counts(path, keys):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"report {path} not found")
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot parse {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    counts = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def read_slacks(path):
    """Worst slack of each check and corner, in ns, from lines 'CHECK_slack_CORNER SECONDS'."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"slack report {path} not found")
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match["check"] not in CHECKS or match["corner"] not in CORNERS:
            raise FlowError(f"{path} line {number}: cannot parse '{line.strip()}'")
        name = f"{match['check']}_slack_{match['corner']}_ns"
        if name in slacks:
            raise FlowError(f"{path} line {number}: second {name}")
        try:
            seconds = float(match["value"])
        except ValueError:
            raise FlowError(f"{path} line {number}: '{match['value']}' is not a number")
        if not math.isfinite(seconds) or abs(seconds) >= UNTIMED_S:
            raise FlowError(f"{path} line {number}: {match['value']} s means no path was timed")
        slacks[name] = seconds * 1e9
    missing = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS
               if f"{check}_slack_{corner}_ns" not in slacks]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    return slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, type=Path, help="5_2_route.json")
    parser.add_argument("--global-route", required=True, type=Path, help="5_1_grt.json")
    parser.add_argument("--slack", required=True, type=Path, help="slack report of scripts/flow/slack.tcl")
    arguments = parser.parse_args(argv)

    try:
        counts = read_counts(arguments.route, ROUTE_KEYS)
        counts.update(read_counts(arguments.global_route, GLOBAL_ROUTE_KEYS))
        slacks = read_slacks(arguments.slack)
    except FlowError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1

    for key, value in counts.items():
        if value:
            print(f"flow_figures: {key} = {value}", file=sys.stderr)
    print(f"violations = {sum(counts.values())}")
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {slacks[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
