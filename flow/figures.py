#!/usr/bin/env python3
"""Worst slacks and routing violations of the sar_cal flow"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
UNCONSTRAINED_NS = 1e3
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def corner_slacks(text, source):
    """The corner's name and its setup and hold slacks, each printed once."""
    slacks = {}
    corners = set()
    for check in ("setup", "hold"):
        found = re.findall(rf"(?m)^corner (\S+) {check}_slack_ns = (.*)$", text)
        if len(found) != 1:
            raise ReportError(f"{source}: {check} slack printed {len(found)} times, expected once")
        corner, value = found[0]
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{source}: {check} slack reads '{value.strip()}'") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"{source}: {check} slack of {value.strip()} ns, so no path is timed")
        corners.add(corner)
        slacks[check] = slack
    if len(corners) != 1:
        raise ReportError(f"{source}: the slacks name corners {sorted(corners)}")
    return corners.pop(), slacks


def worst_slacks(paths):
    by_corner = {}
    for path in paths:
        corner, slacks = corner_slacks(read_text(path), path)
        if corner in by_corner:
            raise ReportError(f"{path}: corner {corner} timed twice")
        by_corner[corner] = slacks
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ReportError(f"no timing of corner {', '.join(missing)}")
    for corner, slacks in by_corner.items():
        print(f"{corner}: setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns")
    return {check: min(slacks[check] for slacks in by_corner.values()) for check in ("setup", "hold")}


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{path} has no count {ROUTE_KEY}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/figures.py")
    parser.add_argument("timing", nargs="+", help="log of flow/timing.tcl, one for each corner")
    parser.add_argument("--route", required=True, help="metrics of the detailed routing step (5_2_route.json)")
    args = parser.parse_args(argv)
    try:
        slacks = worst_slacks(args.timing)
        violations = route_violations(args.route)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
