#!/usr/bin/env python3
"""Wide-line spacing of Metal1 to Metal5 (layout rules M1.e, M1.f, Mn.e and Mn.f), on drawn GDS.

The rules: two lines of one metal, at least one of them wider than W, that run side by side for more
than L keep at least S apart. W, L and S come from the kit's KLayout rule values at run time.

The kit's deck tests these rules as a separation between the metal and its own wide part, which
reports nothing where both lines are wide (two wide rectangles 0.21 um apart on Metal1 pass it).
This check takes every space or notch under S on the merged metal whose sides project onto each
other over more than L, and keeps those where one side borders the wide part of the metal (the
metal opened by W/2, as the deck opens it) for more than L.

    wide_space.py GDS [GDS ...]      prints one line per rule and cell; exit 1 on any violation

A line reads 'CELL/RULE: N at (x, y), ...' with the centre of each edge pair in the cell's um, or
'CELL/RULE: 0'. A file that is missing or unreadable, a GDS with no single top cell, or a kit
without the rule values exits 2.
"""
import json
import os
import sys

import klayout.db as db

# layer and data type of each metal's drawing, as in the kit's layer definitions
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def fail(message):
    print(f"wide_space: {message}", file=sys.stderr)
    sys.exit(2)


def rule_values(path=None):
    """The rules as (name, metal, space, width, run) in um, from the kit's rule values."""
    path = path or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULE_FILE)
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
        rules = []
        for metal in METALS:
            key = "M1" if metal == "Metal1" else "Mn"
            for letter in "ef":
                name = f"M{metal[-1]}.{letter}"
                base = f"{key}_{letter}"
                rules.append((name, metal, float(values[base]), float(values[base + "_w"]),
                              float(values[base + "_cr"])))
        return rules
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"cannot read the kit's rule values from {path}: {error!r}")


def border_length(edge, border):
    """Length in dbu of the part of edge inside border, the wide region grown by one dbu."""
    parts = db.Edges([edge]) & border
    return sum(part.length() for part in parts.each())


def violations(merged, space, width, run, dbu):
    """Edge pairs on the merged metal breaking one wide-line spacing rule."""
    half = round(width / 2 / dbu)
    wide = merged.sized(-half).sized(half)
    if wide.is_empty():
        return []
    border = wide.sized(1)
    limit = round(run / dbu)
    pairs = merged.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, limit + 1, None)
    found = []
    for pair in pairs.each():
        if max(border_length(pair.first, border), border_length(pair.second, border)) > limit:
            found.append(pair)
    return found


def centre(pair, dbu):
    points = [pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2]
    return (sum(p.x for p in points) * dbu / 4, sum(p.y for p in points) * dbu / 4)


def check(path, rules):
    """Lines of the report and the number of violations in one GDS."""
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    merged = {}
    for metal, (layer, datatype) in METALS.items():
        index = layout.find_layer(layer, datatype)
        merged[metal] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    lines, count = [], 0
    for name, metal, space, width, run in rules:
        found = violations(merged[metal], space, width, run, layout.dbu)
        count += len(found)
        where = ", ".join("(%g, %g)" % tuple(round(v, 4) for v in centre(p, layout.dbu)) for p in found)
        lines.append(f"{top.name}/{name}: {len(found)}" + (f" at {where}" if found else ""))
    return lines, count


def main(argv):
    if not argv or any(arg.startswith("-") for arg in argv):
        fail("usage: wide_space.py GDS [GDS ...]")
    rules = rule_values()
    total = 0
    for path in argv:
        lines, count = check(path, rules)
        print("\n".join(lines))
        total += count
    print(f"wide_space: {total} violation(s) in {len(argv)} file(s)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
