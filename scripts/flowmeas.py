#!/usr/bin/env python3
"""Figures of the logic's flow from its OpenSTA logs and the router's violation report."""

import argparse
import math
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
# the router writes each violation as three lines: its type, its sources, its box
VIOLATION_LINES = (re.compile(r"^\s*violation type: \S"), re.compile(r"^\s*srcs:"),
                   re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S"))
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")
POWER_GROUP = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
# report_power's groups, printed under the names the project uses
GROUPS = {"Sequential": "flops", "Clock": "clock", "Combinational": "logic"}
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$")


class MeasureError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")


def number(path, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: '{text}' is not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise MeasureError(f"{path}: {text} is no slack of a constrained path")
    return value


# TIMING

def read_slacks(path):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for line in read_lines(path):
        match = SLACK.match(line)
        if match:
            kind = match.group(1)
            if kind in found:
                raise MeasureError(f"{path}: worst {kind} slack printed twice")
            found[kind] = number(path, match.group(2))
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"{path}: no worst {kind} slack")
    return found["max"], found["min"]


def worst_slacks(corners):
    """Worst setup and hold slack over corners given as {name: (setup, hold)}."""
    if not corners:
        raise MeasureError("no corner")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


# ROUTING

def count_violations(path):
    """Violations in the detailed router's report; an empty report means none."""
    lines = [line for line in read_lines(path) if line.strip()]
    for index, line in enumerate(lines):
        if not VIOLATION_LINES[index % 3].match(line):
            raise MeasureError(f"{path}: line '{line.strip()}' is not part of a violation")
    if len(lines) % 3:
        raise MeasureError(f"{path}: the last violation is cut short")
    return len(lines) // 3


# POWER

def read_power(path):
    """Total power in uW, the groups' powers in uW and the share of pins annotated from the VCD,
    from report_power and report_activity_annotation."""
    total = None
    groups = {}
    pins = {}
    for line in read_lines(path):
        match = POWER_TOTAL.match(line)
        if match:
            if total is not None:
                raise MeasureError(f"{path}: two power totals")
            total = power_number(path, match.group(4))
        match = POWER_GROUP.match(line)
        if match:
            if match.group(1) in groups:
                raise MeasureError(f"{path}: group {match.group(1)} printed twice")
            groups[match.group(1)] = power_number(path, match.group(5))
        match = ANNOTATION.match(line)
        if match:
            pins[match.group(1)] = int(match.group(2))
    if total is None:
        raise MeasureError(f"{path}: no power total")
    if total <= 0:
        raise MeasureError(f"{path}: power total is not positive")
    for name in GROUPS:
        if name not in groups:
            raise MeasureError(f"{path}: no {name} power")
    if abs(sum(groups.values()) - total) > 1e-3 * total:
        raise MeasureError(f"{path}: the groups do not add up to the total")
    if pins.get("vcd", 0) == 0 or "unannotated" not in pins:
        raise MeasureError(f"{path}: no pin annotated from the VCD")
    share = 100.0 * pins["vcd"] / (pins["vcd"] + pins["unannotated"])
    split = {GROUPS[name]: groups[name] for name in GROUPS}
    return total, split, share


def power_number(path, text):
    try:
        value = float(text) * 1e6
    except ValueError:
        raise MeasureError(f"{path}: '{text}' is not a power")
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{path}: {text} is not a power")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=LOG",
                        help="OpenSTA log of one corner; give each corner")
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--power", required=True, help="OpenSTA log with the power report")
    args = parser.parse_args(argv)
    try:
        corners = {}
        for item in args.corner:
            name, _, path = item.partition("=")
            if not name or not path:
                raise MeasureError(f"corner '{item}' is not NAME=LOG")
            corners[name] = read_slacks(path)
        setup, hold = worst_slacks(corners)
        violations = count_violations(args.drc)
        power, split, share = read_power(args.power)
    except MeasureError as error:
        print(f"flowmeas: {error}", file=sys.stderr)
        return 1
    for name, (corner_setup, corner_hold) in corners.items():
        print(f"setup_{name}_ns = {corner_setup:.4f}")
        print(f"hold_{name}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    print(f"power_uw = {power:.3f}")
    for name, value in split.items():
        print(f"power_{name}_uw = {value:.3f}")
    print(f"activity_annotated_pct = {share:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
