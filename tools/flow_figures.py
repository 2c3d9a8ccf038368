#!/usr/bin/env python3
"""Worst slack and the detailed router's violation count from the reports of flow/run_flow.sh."""

import argparse
import re
import sys
from pathlib import Path

CHECKS = ("setup", "hold")
MARKER = re.compile(r"^== (\S+) (\S+)$")
ROW = re.compile(r"^(\S+)\s+([+-]?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class ReportError(ValueError):
    """A report that cannot be read to the end."""


def parse_slack(lines):
    """Slack of every path group, by (corner, check), from the sections that flow/slack.tcl writes."""
    sections = {}
    current = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"line {number}"
        if not line:
            continue
        marker = MARKER.match(line)
        if marker:
            corner, check = marker.groups()
            if check not in CHECKS:
                raise ReportError(f"{where}: unknown check '{check}'")
            if (corner, check) in sections:
                raise ReportError(f"{where}: {corner} {check} is given twice")
            current = sections[(corner, check)] = []
            continue
        if current is None:
            raise ReportError(f"{where}: '{line}' comes before the first section")
        if line.split() == ["Group", "Slack"] or set(line) == {"-"}:
            continue
        row = ROW.match(line)
        if not row:
            raise ReportError(f"{where}: '{line}' is not a path group and its slack")
        current.append(float(row.group(2)))
    for (corner, check), slacks in sections.items():
        if not slacks:
            raise ReportError(f"{corner} {check}: no path group")
    return sections


def worst_slack(sections, check, corners):
    """Lowest slack of one check over the given corners; each corner must be in the report."""
    missing = [corner for corner in corners if (corner, check) not in sections]
    if missing:
        raise ReportError(f"no {check} section for corner {', '.join(missing)}")
    return min(min(sections[(corner, check)]) for corner in corners)


def route_violations(lines):
    """The detailed router's count after its last iteration."""
    count = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.match(line)
        if not match:
            raise ReportError(f"line {number}: '{line}' gives no violation count")
        count = int(match.group(1))
    if count is None:
        raise ReportError("no violation count from the detailed router (DRT-0199)")
    return count


def read_lines(path):
    try:
        return Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot be read ({error})") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print setup_slack_ns and hold_slack_ns, the worst over the "
                                                 "corners, and drc_violations from the detailed router's log.")
    parser.add_argument("--slack", required=True, help="slack report written by flow/slack.tcl")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--corners", default="slow,fast", help="corners that must all be in the slack report")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")

    try:
        current = args.slack
        sections = parse_slack(read_lines(args.slack))
        setup = worst_slack(sections, "setup", corners)
        hold = worst_slack(sections, "hold", corners)
        current = args.route_log
        violations = route_violations(read_lines(args.route_log))
    except ReportError as error:
        print(f"flow_figures.py: {current}: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
