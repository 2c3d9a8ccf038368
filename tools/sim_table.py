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


def read_runs(outs):
    """(row, corner) to value over several runs' folders, each value from one run only."""
    values = {}
    for out in outs:
        for key, value in read_values(out).items():
            if key in values:
                raise TableError(f"{out}: {key[0]} at {key[1]} is in another run as well")
            values[key] = value
    return values


def worst(config, outs, corners, figure):
    """Table line of a figure's worst value over its rows, the corners and their mismatch samples.

    The worst is the highest value where the rows set an upper limit and the lowest where they set a
    lower one. The runs' folders may split the corners between them, and every corner must have a
    value, nominal or from a sample."""
    rows = {name: row for name, row in read_rows(config).items() if row[0] == figure}
    if not rows:
        raise TableError(f"{config}: no row has the figure {figure}")
    lows = [low for _, low, _, _ in rows.values() if low is not None]
    highs = [high for _, _, high, _ in rows.values() if high is not None]
    if bool(lows) == bool(highs):
        raise TableError(f"{figure}: its rows must all set a lower limit or all an upper one to have a worst")
    found = []
    for (name, where), value in read_runs(outs).items():
        corner = next((corner for corner in corners if where == corner or where.startswith(f"{corner} sample ")), None)
        if name in rows and corner is not None:
            found.append((value, where, corner))
    for corner in corners:
        if not any(seen == corner for _, _, seen in found):
            raise TableError(f"{', '.join(outs)}: no value of {figure} at {corner}")
    value, where, _ = max(found) if highs else min(found)
    low, high = (max(lows), None) if lows else (None, min(highs))
    limit = f"at least {low:g}" if low is not None else f"at most {high:g}"
    unit = next(iter(rows.values()))[3]
    return f"| {figure} | {f'{value:.4g} {unit}'.strip()} | {where} | {len(found)} | {limit} | {judge(value, low, high)} |"


def worst_table(config, outs, corners, figures):
    lines = ["| figure | worst | where | values | limit | status |", "|---|---|---|---|---|---|"]
    return lines + [worst(config, outs, corners, figure) for figure in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate one signoff sim run: every row of CONFIG whose bench "
                                                 "ran, at each corner, judged against the row's limits, then the "
                                                 "chosen figures that the benches printed.")
    parser.add_argument("config", help="the configuration the run used")
    parser.add_argument("out", nargs="+", help="the run's --out folder; with --worst, one or more runs' folders")
    parser.add_argument("--benches", help="benches that ran, with commas between them")
    parser.add_argument("--corners", required=True, help="corners that ran, with commas between them")
    parser.add_argument("--figure", action="append", default=[], help="a printed figure to list as well")
    parser.add_argument("--worst", action="append", default=[],
                        help="in place of the table, a row's figure (codes.inl_lsb) at its worst over the rows "
                             "that judge it, the corners and their samples; may be given again")
    args = parser.parse_args(argv)
    if not args.worst and (not args.benches or len(args.out) > 1):
        parser.error("the table needs --benches and one run's folder; only --worst reads several")
    try:
        if args.worst:
            lines = worst_table(args.config, args.out, args.corners.split(","), args.worst)
        else:
            lines = table(args.config, args.out[0], args.benches.split(","), args.corners.split(","), args.figure)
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
