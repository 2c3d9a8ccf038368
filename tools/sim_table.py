#!/usr/bin/env python3
"""Tabulate a `signoff sim` run a row and a corner at a time, with chosen printed figures."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)\s*$")


class TableError(ValueError):
    """A run or configuration that cannot be read."""


def read_rows(config):
    """Row name to (figure, min, max, unit) from a configuration and the files it includes."""
    rows = {}
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: cannot be read ({error})") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(Path(name))
        for row in data.get("spec", []):
            rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"), row.get("unit", ""))

    load(Path(config))
    return rows


def read_values(out):
    """(row, corner) to value from the run's spec/values.csv."""
    path = Path(out) / "spec" / "values.csv"
    try:
        with path.open(newline="", encoding="utf-8") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    values = {}
    for number, record in enumerate(records, 2):
        try:
            values[(record["row"], record["where"])] = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}:{number}: expected row, where and a numeric value") from None
    return values


def read_figures(out, bench, corner, names):
    """Named figures that the bench's deck or post script printed at a corner."""
    found = {}
    folder = Path(out) / "spec" / bench / corner
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                found[match.group(1)] = match.group(2)
    return found


def judge(value, low, high):
    if value is None:
        return "not measured"
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "met" if inside else "missed"


def table(config, out, benches, corners, names):
    rows = read_rows(config)
    values = read_values(out)
    lines = ["| corner | row or figure | value | limit | status |", "|---|---|---|---|---|"]
    for corner in corners:
        for name, (figure, low, high, unit) in rows.items():
            bench = figure.split(".")[0]
            if bench not in benches:
                continue
            value = values.get((name, corner))
            limit = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                                    f"at most {high:g}" if high is not None else "") if part)
            shown = f"{value:.4g} {unit}".strip() if value is not None else ""
            lines.append(f"| {corner} | {name} | {shown} | {limit} | {judge(value, low, high)} |")
        for bench in benches:
            figures = read_figures(out, bench, corner, names)
            for name in names:
                if name in figures:
                    lines.append(f"| {corner} | {bench}.{name} | {figures[name]} | | printed |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate one signoff sim run: every row of CONFIG whose bench "
                                                 "ran, at each corner, judged against the row's limits, then the "
                                                 "chosen figures that the benches printed.")
    parser.add_argument("config", help="the configuration the run used")
    parser.add_argument("out", help="the run's --out folder")
    parser.add_argument("--benches", required=True, help="benches that ran, with commas between them")
    parser.add_argument("--corners", required=True, help="corners that ran, with commas between them")
    parser.add_argument("--figure", action="append", default=[], help="a printed figure to list as well")
    args = parser.parse_args(argv)
    try:
        lines = table(args.config, args.out, args.benches.split(","), args.corners.split(","), args.figure)
    except TableError as error:
        print(f"sim_table.py: {error}", file=sys.stderr)
        return 1
    if len(lines) == 2:
        print("sim_table.py: no row of the configuration belongs to the benches named", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
