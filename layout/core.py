#!/usr/bin/env python3
"""Draws the polar_pa leaves from the kit's PCells into build/gds/LEAF.gds."""

import argparse
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "NWell": (31, 0),
    "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0),
    "TopMetal1": (126, 0), "TopVia1": (125, 0), "TopMetal2": (134, 0), "TopVia2": (133, 0),
}
PIN = 2
TEXT = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(value):
    return int(round(value * 1000))


class Leaf:
    """One leaf's layout: its top cell and the helpers that draw into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self._pcells = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def pcell(self, kind, **params):
        """A kit device cell, made once for each set of parameters.

        Sizes go in as strings ('2u'); counts such as the via_stack's rows stay integers."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind} with {params}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Instance of cell with its origin at (x, y) um, turned by a multiple of 90 degrees."""
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        return self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def via(self, bottom, top, x1, y1, x2, y2):
        """Via stack between two layers filling the box, drawn by the kit's via_stack PCell."""
        width, height = abs(x2 - x1), abs(y2 - y1)
        pitch = {"Metal1": 0.36, "Activ": 0.34, "GatPoly": 0.34}.get(bottom, 0.41)
        columns = max(1, int((width - 0.1) / pitch) + 1)
        rows = max(1, int((height - 0.1) / pitch) + 1)
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                          vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
        box = cell.bbox()
        self.place(cell, (x1 + x2) / 2 - (box.left + box.right) / 2000, (y1 + y2) / 2 - (box.bottom + box.top) / 2000)
        return cell

    def label(self, net, layer, x1, y1, x2, y2):
        """Port label: a pin shape and its text on a drawn metal shape of the top cell."""
        self.rect(layer, x1, y1, x2, y2)
        number, _ = LAYERS[layer]
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layout.layer(number, PIN)).insert(box)
        self.top.shapes(self.layout.layer(number, TEXT)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path


def draw_env_dac(leaf):
    raise NotImplementedError("env_dac is not drawn yet")


def draw_fb_pair(leaf):
    raise NotImplementedError("fb_pair is not drawn yet")


def draw_lvl_shift(leaf):
    raise NotImplementedError("lvl_shift is not drawn yet")


def draw_pa_cascode(leaf):
    raise NotImplementedError("pa_cascode is not drawn yet")


DRAWERS = {"env_dac": draw_env_dac, "fb_pair": draw_fb_pair, "lvl_shift": draw_lvl_shift,
           "pa_cascode": draw_pa_cascode}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw polar_pa leaves into GDS files.")
    parser.add_argument("leaves", nargs="*", default=sorted(DRAWERS), help="leaves to draw, all by default")
    parser.add_argument("--out", default="build/gds", help="output folder, build/gds by default")
    args = parser.parse_args(argv)
    unknown = [name for name in args.leaves if name not in DRAWERS]
    if unknown:
        parser.error(f"unknown leaf: {' '.join(unknown)} (known: {' '.join(sorted(DRAWERS))})")
    for name in args.leaves:
        leaf = Leaf(name)
        DRAWERS[name](leaf)
        print(leaf.write(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
