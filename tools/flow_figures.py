#!/usr/bin/env python3
"""Figures of the routed cunis_cal from the reports of the OpenROAD flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CHECKS = {"max": "setup", "min": "hold"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
LABEL = re.compile(r"^(Path Type|Corner|Scene):\s*(\S+)\s*$")


class FlowError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


# TIMING

def worst_slacks(path, corners):
    """Worst slack of each corner and check, {(corner, "setup" or "hold"): ns}, from report_checks paths."""
    worst = {}
    path_type = corner = None
    for number, line in enumerate(_text(path).splitlines(), 1):
        if line.startswith("Startpoint:"):
            path_type = corner = None
        elif label := LABEL.match(line):
            if label.group(1) == "Path Type":
                path_type = label.group(2)
            else:
                corner = label.group(2)
        elif "slack (" in line:
            found = SLACK.match(line)
            if not found:
                raise FlowError(f"{path}:{number}: unreadable slack line '{line.strip()}'")
            if path_type not in CHECKS or corner is None:
                raise FlowError(f"{path}:{number}: slack without a path type and corner before it")
            if corner not in corners:
                raise FlowError(f"{path}:{number}: corner {corner} is not one of {', '.join(corners)}")
            try:
                slack = float(found.group(1))
            except ValueError:
                raise FlowError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            violated = found.group(2) == "VIOLATED"
            if not math.isfinite(slack) or (slack > 0 and violated) or (slack < 0 and not violated):
                raise FlowError(f"{path}:{number}: slack {found.group(1)} does not match its verdict")
            # A violation that rounds to zero counts as one unit of the last printed digit below it.
            if violated and slack == 0:
                slack = -(10.0 ** -len(found.group(1).partition(".")[2]))
            key = (corner, CHECKS[path_type])
            worst[key] = min(slack, worst.get(key, math.inf))
            path_type = corner = None
    if missing := [f"{corner} {check}" for corner in corners for check in CHECKS.values() if (corner, check) not in worst]:
        raise FlowError(f"{path}: no path for {', '.join(missing)}")
    return worst


# ROUTING

def drc_violations(path):
    """Violations listed in the detailed router's DRC report; a clean route leaves it empty."""
    count = 0
    for number, line in enumerate(_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line.startswith("\t") and count):
            raise FlowError(f"{path}:{number}: unexpected line '{line.strip()}'")
    return count


def route_metric(path):
    """The detailed router's final violation count from the stage's metrics."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count under {ROUTE_METRIC}")
    return value


def violations(drc_path, metrics_path):
    listed, counted = drc_violations(drc_path), route_metric(metrics_path)
    if listed != counted:
        raise FlowError(f"{drc_path} lists {listed} violations, but {metrics_path} counts {counted}")
    return listed


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--checks", required=True, help="report_checks paths of each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--metrics", required=True, help="metrics of the detailed routing stage")
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        slacks = worst_slacks(arguments.checks, arguments.corners)
        count = violations(arguments.drc, arguments.metrics)
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for (corner, check), slack in slacks.items():
        print(f"worst {check} slack at {corner}: {slack:.4f} ns", file=sys.stderr)
    print(f"slack_ns = {min(slacks.values()):.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
