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


# Sizes of fb_pair
FB_UNIT = {"w": "0.5u", "l": "0.13u", "ng": "1"}
FB_M1_FINGERS = 9
FB_CASCODE = {"w": "20u", "l": "0.5u", "ng": "2"}
FB_REPLICA = {"w": "12u", "l": "0.13u", "ng": "1"}

# Pitch, widths and gaps of fb_pair (um)
FB_PITCH = 1.1
FB_BUS = 0.4
FB_PAD = 0.34
FB_GAP = 0.4
FB_TAP = 0.78


def _fb_spans(leaf, cell, layer):
    """x spans (um) of a PCell's shapes on one layer, unturned, from left to right."""
    spans = set()
    shapes = cell.begin_shapes_rec(leaf.layer(layer))
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        spans.add((box.left / 1000, box.right / 1000))
        shapes.next()
    return sorted(spans)


def _fb_size(leaf, cell):
    box = cell.bbox_per_layer(leaf.layer("Activ"))
    return box.width() / 1000, box.height() / 1000


def _fb_gate_contact(leaf, x, y):
    leaf.via("GatPoly", "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    leaf.rect("Metal1", x - FB_PAD / 2, y - FB_PAD / 2, x + FB_PAD / 2, y + FB_PAD / 2)


def _fb_via1(leaf, x, y):
    leaf.via("Metal1", "Metal2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    leaf.rect("Metal1", x - 0.15, y - FB_PAD / 2, x + 0.15, y + FB_PAD / 2)


def draw_fb_pair(leaf):
    unit = leaf.pcell("nmos", **FB_UNIT)
    cascode = leaf.pcell("nmos", **FB_CASCODE)
    replica = leaf.pcell("nmos", **FB_REPLICA)
    source, drain = _fb_spans(leaf, unit, "Metal1")
    (gate,) = _fb_spans(leaf, unit, "GatPoly")
    unit_width, height = _fb_size(leaf, unit)

    # Finger row: dummy, M1 with M2 in the middle, dummy
    slots = FB_M1_FINGERS + 3
    middle = 1 + FB_M1_FINGERS // 2
    first, last = 1, slots - 2
    origins = [slot * FB_PITCH for slot in range(slots)]
    for x in origins:
        leaf.place(unit, x, 0)
    row_right = origins[-1] + unit_width

    # Dummies, every terminal on vss
    pad_y = height + 0.4
    pad_top = pad_y + FB_PAD / 2
    for x in (origins[0], origins[-1]):
        leaf.rect("GatPoly", x + gate[0], height, x + gate[1], pad_y)
        _fb_gate_contact(leaf, x + sum(gate) / 2, pad_y)
        leaf.rect("Metal1", x + source[0], 0, x + drain[1], pad_top)

    # Gate bar over the active fingers, contacted beside the last one
    bar_top = height + 0.55
    leaf.rect("GatPoly", origins[first] + gate[0], height + 0.1, origins[last] + gate[1], bar_top)
    gate_x = (origins[last - 1] + drain[1] + origins[last] + drain[0]) / 2
    _fb_gate_contact(leaf, gate_x, pad_y)
    _fb_via1(leaf, gate_x, pad_y)

    # Common source s1 below the row
    s1_top = -0.5
    for x in origins[first:last + 1]:
        leaf.rect("Metal1", x + source[0], s1_top, x + source[1], 0)

    # Drains: M1 up to the x bus, M2 to its cascode on Metal2
    x_bottom = bar_top + 0.6
    x_top = x_bottom + FB_BUS
    r2_y = bar_top + 0.2
    for slot in range(first, last + 1):
        top = r2_y + 0.1 if slot == middle else x_top
        leaf.rect("Metal1", origins[slot] + drain[0], height, origins[slot] + drain[1], top)
    leaf.label("x", "Metal1", origins[first] + drain[0], x_bottom, origins[last] + drain[1], x_top)
    r2_x = origins[middle] + sum(drain) / 2
    leaf.via("Metal1", "Metal2", r2_x - 0.1, r2_y - 0.1, r2_x + 0.1, r2_y + 0.1)

    # Replica of M_O1, turned so that its drain strip joins s1 from below
    replica_source, replica_drain = _fb_spans(leaf, replica, "Metal1")
    (replica_gate,) = _fb_spans(leaf, replica, "GatPoly")
    replica_length = _fb_size(leaf, replica)[1]
    replica_left = (row_right - replica_length) / 2
    replica_right = replica_left + replica_length
    replica_y = s1_top - FB_BUS - replica_drain[1]
    leaf.place(replica, replica_right, replica_y, rotation=90)
    leaf.rect("Metal1", min(replica_left, origins[first]), replica_y + replica_drain[0],
              max(replica_right, origins[last] + unit_width), s1_top)

    # Replica gate on vdd
    vdd_x = replica_right + 0.4
    vdd_y = replica_y + sum(replica_gate) / 2
    leaf.rect("GatPoly", replica_right, replica_y + replica_gate[0], vdd_x, replica_y + replica_gate[1])
    _fb_gate_contact(leaf, vdd_x, vdd_y)
    leaf.label("vdd", "Metal1", vdd_x - FB_PAD / 2, vdd_y - FB_PAD / 2, vdd_x + FB_PAD / 2, vdd_y + FB_PAD / 2)

    # Cascode above the x bus, its middle strip over M2's drain
    cascode_strips = _fb_spans(leaf, cascode, "Metal1")
    cascode_gates = _fb_spans(leaf, cascode, "GatPoly")
    cascode_width, cascode_length = _fb_size(leaf, cascode)
    cascode_y = x_top + FB_GAP
    cascode_right = (row_right + cascode_length) / 2
    cascode_left = cascode_right - cascode_length
    leaf.place(cascode, cascode_right, cascode_y, rotation=90)
    middle_y = cascode_y + sum(cascode_strips[1]) / 2
    leaf.via("Metal1", "Metal2", r2_x - 0.1, middle_y - 0.1, r2_x + 0.1, middle_y + 0.1)
    leaf.rect("Metal2", r2_x - 0.15, r2_y - 0.1, r2_x + 0.15, middle_y + 0.1)

    # Cascode drain strips joined at the left end
    strap_left = cascode_left - 0.6
    for strip in (cascode_strips[0], cascode_strips[-1]):
        leaf.rect("Metal1", strap_left, cascode_y + strip[0], cascode_left, cascode_y + strip[1])
    leaf.label("ret", "Metal1", strap_left, cascode_y + cascode_strips[0][0], strap_left + 0.3,
               cascode_y + cascode_strips[-1][1])

    # Cascode gate, joined to the row's gate on Metal2
    cascode_gate_x = cascode_right + 0.4
    leaf.rect("GatPoly", cascode_right + 0.1, cascode_y + cascode_gates[0][0], cascode_right + 0.6,
              cascode_y + cascode_gates[-1][1])
    _fb_gate_contact(leaf, cascode_gate_x, middle_y)
    _fb_via1(leaf, cascode_gate_x, middle_y)
    turn_y = x_top + FB_GAP / 2
    leaf.rect("Metal2", gate_x - 0.15, pad_y - 0.1, gate_x + 0.15, turn_y + 0.15)
    leaf.rect("Metal2", cascode_gate_x - 0.15, turn_y - 0.15, cascode_gate_x + 0.15, middle_y + 0.1)
    leaf.label("vg_sense", "Metal2", gate_x - 0.15, turn_y - 0.15, cascode_gate_x + 0.15, turn_y + 0.15)

    # Substrate ties around the cell
    left = min(0, replica_left - 0.18, strap_left) - FB_GAP - FB_TAP
    right = max(cascode_gate_x + 0.3, vdd_x + 0.4, row_right) + FB_GAP
    bottom = replica_y - FB_GAP - FB_TAP
    top = cascode_y + cascode_width + FB_GAP
    for x1, y1, x2, y2 in ((left, bottom, right + FB_TAP, bottom + FB_TAP), (left, top, right + FB_TAP, top + FB_TAP),
                           (left, bottom + FB_TAP, left + FB_TAP, top), (right, bottom + FB_TAP, right + FB_TAP, top)):
        leaf.place(leaf.pcell("ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u"), x1, y1)
    inner = 0.14
    leaf.rect("Metal1", left + inner, top + inner, right + FB_TAP - inner, top + FB_TAP - inner)
    leaf.rect("Metal1", left + inner, bottom + inner, left + FB_TAP - inner, top + FB_TAP - inner)
    leaf.rect("Metal1", right + inner, bottom + inner, right + FB_TAP - inner, top + FB_TAP - inner)
    leaf.label("vss", "Metal1", left + inner, bottom + inner, right + FB_TAP - inner, bottom + FB_TAP - inner)

    # Dummies and replica source to the ties
    leaf.rect("Metal1", left + inner, 0, origins[0] + drain[1], pad_top)
    leaf.rect("Metal1", origins[-1] + source[0], 0, right + FB_TAP - inner, pad_top)
    leaf.rect("Metal1", replica_left, bottom + inner, replica_right, replica_y + replica_source[1])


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
