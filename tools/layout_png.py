#!/usr/bin/env python3
"""Render the drawn leaves from build/gds into one small PNG, side by side at one scale."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["env_dac", "fb_pair", "lvl_shift", "pa_cascode", "preamp", "out_match", "decap"]
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
GAP_UM = 10.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the leaves' GDS side by side into a PNG.")
    parser.add_argument("--gds", default="build/gds", help="folder of LEAF.gds, build/gds by default")
    parser.add_argument("--out", default="doc/layout.png", help="PNG to write, doc/layout.png by default")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels, 1400 by default")
    args = parser.parse_args(argv)

    # One layout holds every leaf as an instance, placed left to right with their bottoms aligned
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("polar_pa_leaves")
    x = 0.0
    for name in LEAVES:
        path = os.path.join(args.gds, f"{name}.gds")
        if not os.path.isfile(path):
            print(f"layout_png.py: {path}: no such file (run make gds)", file=sys.stderr)
            return 1
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            print(f"layout_png.py: {path}: no top cell {name}", file=sys.stderr)
            return 1
        target = combined.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(combined, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px, {box.width():.0f} x {box.height():.0f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
