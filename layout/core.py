#!/usr/bin/env python3
"""Draws the polar_pa leaves from the kit's PCells into build/gds/LEAF.gds."""

import argparse
import atexit
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes and deletes one fixed file in Python's temp folder when it is
# imported, so two runs started together race on it. Each run takes a temp folder of its own first.
tempfile.tempdir = tempfile.mkdtemp(prefix="core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
        """Via stack between two layers filling the box, drawn by the kit's via_stack PCell.

        Its cuts sit at the minimum pitch, so keep arrays to three cuts deep (V1.b1 to V4.b1 ask
        for more space in larger ones)."""
        width, height = abs(x2 - x1), abs(y2 - y1)
        # cut plus space of the lowest cut layer: Cont, Via1 to Via4, TopVia1
        pitch = {"Activ": 0.34, "GatPoly": 0.34, "Metal5": 0.84}.get(bottom, 0.41)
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


class _EnvDacGeometry:
    def __init__(self, **fields):
        self.__dict__.update(fields)


def _env_dac_shape(leaf, kind, w, l, ng=1):
    """A kit MOS cell and its Activ height, strip centres and gate edges, relative to its origin, in um."""
    cell = leaf.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

    def boxes(layer):
        found = set()
        shapes = cell.begin_shapes_rec(leaf.layer(layer))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().bbox().transformed(shapes.trans())
                found.add((box.left / 1000, box.right / 1000, box.bottom / 1000, box.top / 1000))
            shapes.next()
        return sorted(found)

    activ = boxes("Activ")
    return _EnvDacGeometry(
        cell=cell, width=max(box[1] for box in activ), height=max(box[3] for box in activ),
        strips=sorted({(box[0] + box[1]) / 2 for box in boxes("Metal1")}),
        gates=sorted({(box[0], box[1]) for box in boxes("GatPoly")}))


def _env_dac_mos(leaf, shape, x, y):
    """Places a device with its Activ's lower left corner at (x, y) and returns its geometry there."""
    leaf.place(shape.cell, x, y)
    return _EnvDacGeometry(
        left=x, right=x + shape.width, bottom=y, top=y + shape.height,
        strips=[x + strip for strip in shape.strips], gates=[(x + gate[0], x + gate[1]) for gate in shape.gates])


def _env_dac_via(leaf, bottom, top, x, y):
    leaf.via(bottom, top, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def _env_dac_wire(leaf, x, y1, y2):
    leaf.rect("Metal1", x - 0.08, y1, x + 0.08, y2)


def _env_dac_drop(leaf, x, y_from, track_y):
    _env_dac_wire(leaf, x, y_from, track_y)
    _env_dac_via(leaf, "Metal1", "Metal2", x, track_y)


def _env_dac_track(leaf, y, x1, x2):
    leaf.rect("Metal2", x1, y - 0.15, x2, y + 0.15)


def _env_dac_lane(leaf, x, y1, y2, bottom1="Metal2", bottom2="Metal2"):
    leaf.rect("Metal3", x - 0.15, min(y1, y2) - 0.1, x + 0.15, max(y1, y2) + 0.1)
    for bottom, y in ((bottom1, y1), (bottom2, y2)):
        _env_dac_via(leaf, bottom, "Metal3", x, y)
        if bottom == "Metal1":
            leaf.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def _env_dac_gate(leaf, mos, side, pad_x=None, top_layer="Metal1"):
    """Poly bar joining every finger beyond the Activ on one side, contacted at pad_x; returns the pad's y."""
    if pad_x is None:
        pad_x = sum(mos.gates[0]) / 2
    sign = 1 if side == "top" else -1
    edge = mos.top if side == "top" else mos.bottom
    for gate_left, gate_right in mos.gates:
        leaf.rect("GatPoly", gate_left, edge, gate_right, edge + sign * 0.55)
    leaf.rect("GatPoly", min(mos.gates[0][0], pad_x - 0.15), edge + sign * 0.25,
              max(mos.gates[-1][1], pad_x + 0.15), edge + sign * 0.55)
    pad_y = edge + sign * 0.40
    _env_dac_via(leaf, "GatPoly", top_layer, pad_x, pad_y)
    return pad_y


def draw_env_dac(leaf):
    # device sizes in um, as in ip/env_dac.spice
    UNIT_W, UNIT_L, UNIT_NG = 8, 1, 2
    STEER_W, STEER_L = 2, 0.13
    INV_WP, INV_WN, INV_L = 1, 0.5, 0.13
    MIRROR_W, MIRROR_L = 1, 2
    CASCODE_L, CASCODE_FINGER = 0.5, 1
    CASCODES = [(5, "ain", "ibn"), (4, "aref", "pref"), (5, "abias", "vbp4"), (1, "aret", "nret"),
                (1, "aretout", "pref")]
    RET_W, RET_L, RET_NG = 16, 2, 2
    PBIAS_W, PBIAS_L, PBIAS_NG = 48, 0.5, 6
    PBVB_W, PBVB_L, PBVB_NG = 8, 0.5, 2
    NVB_W, NVB_L, NVB_NG = 5, 0.13, 5
    RCN_W, RCN_L = 0.5, 23.1

    # pitches in um
    DAC_PITCH = 3.6
    MIRROR_PITCH = 3.2
    INV_PITCH = 1.8
    TRACK_PITCH = 0.6
    LANE_PITCH = 0.8
    GAP = 0.9

    # DAC row, left to right: reference at the centre, shorted dummy units at both ends
    DAC_ORDER = ["end", "dum", "d3", "d2", "d3", "d1", "d3", "d2", "d3", "ka", "pref",
                 "d0", "d3", "d2", "d3", "d1", "d3", "d2", "d3", "dum", "end"]
    # NMOS mirror row: a input, r DAC reference, b M4 reference, t return, o return output, z shorted dummy
    MIRROR_ORDER = "zbarbaratobrabrabz"
    MIRROR_NETS = {"a": ("ibn", "ain"), "r": ("ibn", "aref"), "b": ("ibn", "abias"),
                   "t": ("nret", "aret"), "o": ("nret", "aretout")}
    RET_DRAINS = ["ret", "ret", "nret", "ret", "ret"]
    DAC_TRACKS = ["x", "vss", "d0n", "d0p", "d1n", "d1p", "d2n", "d2p", "d3n", "d3p"]
    PMOS_TRACKS = ["ret", "vbp4", "nret", "vb"]
    NMOS_TRACKS = ["ibias", "ibn", "vbp4", "pref", "vb", "nret", "ain", "aref", "abias", "aret", "aretout"]
    LEFT_LANES = ["vss", "pref", "vbp4", "nret", "vb"]

    unit_shape = _env_dac_shape(leaf, "pmos", UNIT_W, UNIT_L, UNIT_NG)
    steer_shape = _env_dac_shape(leaf, "pmos", 2 * STEER_W, STEER_L, 2)
    ret_shape = _env_dac_shape(leaf, "pmos", RET_W, RET_L, RET_NG)
    pbias_shape = _env_dac_shape(leaf, "pmos", PBIAS_W, PBIAS_L, PBIAS_NG)
    pbvb_shape = _env_dac_shape(leaf, "pmos", PBVB_W, PBVB_L, PBVB_NG)
    mirror_shape = _env_dac_shape(leaf, "nmos", MIRROR_W, MIRROR_L)
    nvb_shape = _env_dac_shape(leaf, "nmos", NVB_W, NVB_L, NVB_NG)
    invp_shape = _env_dac_shape(leaf, "pmos", INV_WP, INV_L)
    invn_shape = _env_dac_shape(leaf, "nmos", INV_WN, INV_L)
    ntap = leaf.pcell("ntap1", w="1u", l="1u")
    ptap = leaf.pcell("ptap1", w="1u", l="1u")

    # rows from top to bottom
    unit_bottom = 0.0
    steer_bottom = unit_shape.height + 0.6
    steer_top = steer_bottom + steer_shape.height
    dac_track = {net: steer_top + 1.2 + TRACK_PITCH * index for index, net in enumerate(DAC_TRACKS)}
    inverter_bottom = max(dac_track.values()) + 1.0
    vdd_y = -1.25
    pmos_bottom = vdd_y - 1.75 - max(ret_shape.height, pbias_shape.height)
    pmos_track = {net: pmos_bottom - 1.2 - TRACK_PITCH * index for index, net in enumerate(PMOS_TRACKS)}
    resistor_y = min(pmos_track.values()) - 1.2
    nmos_track = {net: resistor_y - 1.2 - TRACK_PITCH * index for index, net in enumerate(NMOS_TRACKS)}
    nmos_top = min(nmos_track.values()) - 1.2
    vss_y = nmos_top - mirror_shape.height - 0.7

    lane_x = {net: -1.2 - LANE_PITCH * index for index, net in enumerate(LEFT_LANES)}
    left = min(lane_x.values()) - 0.5
    array_right = (len(DAC_ORDER) - 1) * DAC_PITCH + unit_shape.width
    inverter_left = array_right + 1.5
    inverter_right = inverter_left + 8 * INV_PITCH
    vdd_lane = inverter_right + 2.2
    vss_lane = inverter_right + 3.0

    # DAC units, each with its steering pair above it
    for position, role in enumerate(DAC_ORDER):
        unit = _env_dac_mos(leaf, unit_shape, position * DAC_PITCH, unit_bottom)
        source_left, drain, source_right = unit.strips
        for strip in (source_left, source_right):
            _env_dac_wire(leaf, strip, vdd_y, unit.top)
        leaf.place(ntap, unit.left + 1.0, vdd_y - 1.05)
        if role in ("end", "dum"):
            _env_dac_gate(leaf, unit, "bottom", drain)
            _env_dac_wire(leaf, drain, vdd_y, unit.bottom)
            continue
        pref_y = _env_dac_gate(leaf, unit, "bottom", drain, "Metal2")
        leaf.rect("Metal1", drain - 0.15, pref_y - 0.17, drain + 0.15, pref_y + 0.17)
        if role == "pref":
            _env_dac_wire(leaf, drain, pref_y, unit.bottom)
            continue
        if role == "ka":
            _env_dac_drop(leaf, drain, unit.top, dac_track["x"])
            continue

        # the pair is one two-finger device whose middle strip is the unit's drain
        steer = _env_dac_mos(leaf, steer_shape, drain - steer_shape.strips[1], steer_bottom)
        to_x, _, to_vss = steer.strips
        _env_dac_wire(leaf, drain, unit.top, steer.bottom)
        _env_dac_drop(leaf, to_x, steer.bottom, dac_track["x"])
        _env_dac_drop(leaf, to_vss, steer.bottom, dac_track["vss"])

        # each gate bends outwards to its contact, clear of the two strips that go up
        pad_y = steer.top + 0.40
        bit = role[1]
        for (gate_left, gate_right), pad_x, net in ((steer.gates[0], to_x - 0.50, f"d{bit}n"),
                                                     (steer.gates[1], to_vss + 0.50, f"d{bit}p")):
            leaf.rect("GatPoly", gate_left, steer.top, gate_right, pad_y + 0.15)
            leaf.rect("GatPoly", min(pad_x - 0.15, gate_left), pad_y - 0.15,
                      max(pad_x + 0.15, gate_right), pad_y + 0.15)
            _env_dac_via(leaf, "GatPoly", "Metal1", pad_x, pad_y)
            _env_dac_drop(leaf, pad_x, pad_y, dac_track[net])

    # code inverters: dN to dNn, then dNn to dNp
    vss_line = inverter_bottom + 0.25
    vdd_line = inverter_bottom + 1.7 + invp_shape.height / 2
    for index in range(8):
        x = inverter_left + index * INV_PITCH
        nmos = _env_dac_mos(leaf, invn_shape, x, inverter_bottom)
        pmos = _env_dac_mos(leaf, invp_shape, x, inverter_bottom + 1.7)
        leaf.rect("GatPoly", nmos.gates[0][0], nmos.top, nmos.gates[0][1], pmos.bottom)
        pad_x, pad_y = x - 0.25, (nmos.top + pmos.bottom) / 2
        leaf.rect("GatPoly", pad_x - 0.15, pad_y - 0.15, nmos.gates[0][1], pad_y + 0.15)
        _env_dac_via(leaf, "GatPoly", "Metal1", pad_x, pad_y)
        _env_dac_via(leaf, "Metal1", "Metal2", nmos.strips[0], vss_line)
        _env_dac_via(leaf, "Metal1", "Metal2", pmos.strips[0], vdd_line)
        output = nmos.strips[1]
        bit, stage = divmod(index, 2)
        _env_dac_drop(leaf, output, pmos.top, dac_track[f"d{bit}" + ("n", "p")[stage]])
        if stage:
            leaf.rect("Metal1", previous_output, pad_y - 0.08, pad_x, pad_y + 0.08)
        else:
            leaf.label(f"d{bit}", "Metal1", pad_x - 0.55, pad_y - 0.08, pad_x + 0.13, pad_y + 0.08)
        previous_output = output
    leaf.place(ntap, inverter_right + 0.2, inverter_bottom + 1.75)
    leaf.place(ptap, inverter_right + 0.2, inverter_bottom - 0.25)
    _env_dac_via(leaf, "Metal1", "Metal2", inverter_right + 0.7, vdd_line)
    _env_dac_via(leaf, "Metal1", "Metal2", inverter_right + 0.7, vss_line)
    _env_dac_track(leaf, vss_line, inverter_left, vss_lane + 0.15)
    _env_dac_track(leaf, vdd_line, inverter_left, vdd_lane + 0.15)
    leaf.rect("NWell", inverter_left - 0.8, inverter_bottom + 1.3, inverter_right + 1.6, inverter_bottom + 3.1)

    # NMOS row: mirror units between dummies, then cascodes and the vb diode
    nmos_row = []
    x = 0.0
    for letter in MIRROR_ORDER:
        nmos_row.append((letter, _env_dac_mos(leaf, mirror_shape, x, nmos_top - mirror_shape.height)))
        x += MIRROR_PITCH
    x = nmos_row[-1][1].right + GAP
    cascodes = []
    for width, source, drain in CASCODES:
        shape = _env_dac_shape(leaf, "nmos", width, CASCODE_L, round(width / CASCODE_FINGER))
        cascodes.append((source, drain, _env_dac_mos(leaf, shape, x, nmos_top - shape.height)))
        x += shape.width + GAP
    nvb = _env_dac_mos(leaf, nvb_shape, x, nmos_top - nvb_shape.height)

    # PMOS bias row: return mirror units, the vbp4 diode, then the vb source above its load
    pmos_row = []
    x = 0.0
    for drain in RET_DRAINS:
        pmos_row.append((drain, "ret", _env_dac_mos(leaf, ret_shape, x, pmos_bottom)))
        x += ret_shape.width + GAP
    pmos_row.append(("vbp4", "vbp4", _env_dac_mos(leaf, pbias_shape, cascodes[0][2].left, pmos_bottom)))
    pmos_row.append(("vb", "vbp4", _env_dac_mos(leaf, pbvb_shape, nvb.left, pmos_bottom)))
    for drain, gate, mos in pmos_row:
        for index, strip in enumerate(mos.strips):
            if index % 2:
                _env_dac_drop(leaf, strip, mos.bottom, pmos_track[drain])
            else:
                _env_dac_wire(leaf, strip, mos.top, vdd_y)
        pad_x = sum(mos.gates[0]) / 2
        _env_dac_drop(leaf, pad_x, _env_dac_gate(leaf, mos, "bottom"), pmos_track[gate])
        if gate == drain:
            leaf.rect("Metal1", pad_x, pmos_track[gate] - 0.105, mos.strips[1], pmos_track[gate] + 0.105)
    pmos_right = max(mos.right for _, _, mos in pmos_row)

    # NMOS mirror wiring
    for letter, mos in nmos_row:
        source, drain = mos.strips
        _env_dac_wire(leaf, source, vss_y, mos.bottom)
        leaf.place(ptap, mos.left + 0.8, vss_y - 0.9)
        pad_x = sum(mos.gates[0]) / 2
        pad_y = _env_dac_gate(leaf, mos, "top")
        if letter == "z":
            _env_dac_wire(leaf, drain, vss_y, mos.bottom)
            _env_dac_wire(leaf, source, mos.bottom, pad_y + 0.08)
            leaf.rect("Metal1", source - 0.08, pad_y - 0.08, pad_x, pad_y + 0.08)
            continue
        gate_net, drain_net = MIRROR_NETS[letter]
        _env_dac_drop(leaf, drain, mos.top, nmos_track[drain_net])
        _env_dac_drop(leaf, pad_x, pad_y, nmos_track[gate_net])

    # ibias to ibn resistor, straight, in the free band above the NMOS tracks
    resistor = leaf.pcell("rppd", w=f"{RCN_W:g}u", l=f"{RCN_L:g}u", b="0")
    turn = db.Trans(3, False, 0, 0)
    heads = sorted(polygon.bbox().transformed(turn).center()
                   for polygon in db.Region(resistor.begin_shapes_rec(leaf.layer("Metal1"))).each())
    free_columns = [(mos.strips[1] + sum(after.gates[0]) / 2) / 2
                    for (_, mos), (_, after) in zip(nmos_row, nmos_row[1:])]
    ibias_x = free_columns[0]
    leaf.place(resistor, ibias_x - heads[0].x / 1000, resistor_y - heads[0].y / 1000, rotation=270)
    ibn_head = ibias_x + (heads[1].x - heads[0].x) / 1000
    ibn_x = min(column for column in free_columns if column > ibn_head + 0.5)
    leaf.rect("Metal1", ibn_head, resistor_y - 0.15, ibn_x + 0.08, resistor_y + 0.15)
    _env_dac_drop(leaf, ibias_x, resistor_y, nmos_track["ibias"])
    _env_dac_drop(leaf, ibn_x, resistor_y, nmos_track["ibn"])

    # cascodes and the vb diode
    for source, drain, mos in cascodes:
        for index, strip in enumerate(mos.strips):
            _env_dac_drop(leaf, strip, mos.top, nmos_track[drain if index % 2 else source])
        pad_x = sum(mos.gates[0]) / 2
        _env_dac_drop(leaf, pad_x, _env_dac_gate(leaf, mos, "top"), nmos_track["ibias"])
        leaf.place(ptap, mos.left, vss_y - 0.9)
    for index, strip in enumerate(nvb.strips):
        if index % 2:
            _env_dac_drop(leaf, strip, nvb.top, nmos_track["vb"])
        else:
            _env_dac_wire(leaf, strip, vss_y, nvb.bottom)
    # a short gate leaves no room between the strips, so the contact sits over the first strip
    pad_x = nvb.strips[0]
    _env_dac_drop(leaf, pad_x, _env_dac_gate(leaf, nvb, "top", pad_x), nmos_track["vb"])
    leaf.place(ptap, nvb.left + 0.4, vss_y - 0.9)
    nmos_right = nvb.right

    # rails, buses and tracks
    track_right = max(vss_lane, pmos_right, nmos_right)
    leaf.rect("Metal1", 0.0, vdd_y - 0.2, vdd_lane + 0.15, vdd_y + 0.2)
    leaf.rect("Metal1", lane_x["vss"] - 0.3, vss_y - 0.3, nmos_right + 0.3, vss_y + 0.3)
    _env_dac_track(leaf, pref_y, lane_x["pref"] - 0.15, array_right)
    _env_dac_track(leaf, dac_track["x"], 0.0, array_right)
    _env_dac_track(leaf, dac_track["vss"], lane_x["vss"] - 0.15, vss_lane + 0.15)
    for index, net in enumerate(DAC_TRACKS[2:]):
        _env_dac_track(leaf, dac_track[net], 0.0, inverter_left + index * INV_PITCH + invn_shape.strips[1] + 0.15)
    for net, y in list(pmos_track.items()) + list(nmos_track.items()):
        _env_dac_track(leaf, y, left, track_right)
    leaf.rect("pSD", -0.18, unit_bottom - 0.3, array_right + 0.18, steer_top + 0.3)
    leaf.rect("NWell", -0.6, pmos_bottom - 0.6, max(array_right, pmos_right) + 0.6, steer_top + 0.6)

    # risers
    _env_dac_lane(leaf, lane_x["vss"], dac_track["vss"], vss_y, bottom2="Metal1")
    _env_dac_lane(leaf, lane_x["pref"], pref_y, nmos_track["pref"])
    for net in LEFT_LANES[2:]:
        _env_dac_lane(leaf, lane_x[net], pmos_track[net], nmos_track[net])
    _env_dac_lane(leaf, vdd_lane, vdd_line, vdd_y, bottom2="Metal1")
    _env_dac_lane(leaf, vss_lane, vss_line, dac_track["vss"])

    # ports
    leaf.label("vdd", "Metal1", 0.0, vdd_y - 0.2, 2.0, vdd_y + 0.2)
    leaf.label("vss", "Metal1", 0.0, vss_y - 0.3, 2.0, vss_y + 0.3)
    leaf.label("x", "Metal2", array_right - 2.0, dac_track["x"] - 0.15, array_right, dac_track["x"] + 0.15)
    leaf.label("ret", "Metal2", left, pmos_track["ret"] - 0.15, left + 2.0, pmos_track["ret"] + 0.15)
    for net in ("ibias", "vb", "vbp4"):
        leaf.label(net, "Metal2", left, nmos_track[net] - 0.15, left + 2.0, nmos_track[net] + 0.15)


# Sizes of fb_pair
FB_FINGER = {"w": 0.5, "l": 0.13}
FB_CASCODE = {"w": "20u", "l": "0.5u", "ng": "2"}
FB_REPLICA = {"w": "12u", "l": "0.13u", "ng": "1"}

# One shared-diffusion row at M_O2's strip pitch. Gates, left to right: d end dummy, 1 M1, 2 M2,
# t tied-off gate inside the row. Strips: s source s1, x, r M2's drain. M1's fingers sit at
# positions that sum to zero about M2, so M2 is at M1's centroid, and the gap that this needs on
# the right is a tied-off gate between two source strips. Every tied-off gate and dummy is on s1.
FB_GATES = "ddd111112t111t1dd"
FB_STRIPS = "sssxsxsxsrxsxssxss"

# Pitch, widths and gaps of fb_pair (um)
FB_STRIP_PITCH = 0.51
FB_STRIP_CENTRE = 0.15
FB_GATE_LEFT = 0.34
FB_GATE_OFFSET = 0.26   # Activ to the centre of the gate bars, as on M_O2
FB_TIE_Y = -0.6         # centre of the poly bar that ties the dummies to s1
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


def _fb_row_plan():
    """Gate and strip positions of the finger row, checked against each other."""
    if len(FB_STRIPS) != len(FB_GATES) + 1:
        raise ValueError("fb_pair: the row needs one strip more than it has gates")
    for index, kind in enumerate(FB_GATES):
        sides = {FB_STRIPS[index], FB_STRIPS[index + 1]}
        if (kind == "1" and sides != {"s", "x"}) or (kind == "2" and sides != {"s", "r"}):
            raise ValueError(f"fb_pair: gate {index} ({kind}) sits between strips {sorted(sides)}")
    m1 = [index for index, kind in enumerate(FB_GATES) if kind == "1"]
    m2 = FB_GATES.index("2")
    if sum(m1) != m2 * len(m1):
        raise ValueError("fb_pair: M2 is off M1's centroid")
    return m1, m2


def draw_fb_pair(leaf):
    m1_gates, m2_gate = _fb_row_plan()
    width, length = FB_FINGER["w"], FB_FINGER["l"]
    fingers = len(FB_GATES)
    row = leaf.pcell("nmos", w=f"{fingers * width:g}u", l=f"{length:g}u", ng=str(fingers))
    cascode = leaf.pcell("nmos", **FB_CASCODE)
    replica = leaf.pcell("nmos", **FB_REPLICA)
    row_right = _fb_size(leaf, row)[0]

    def strip_x(index):
        return FB_STRIP_CENTRE + index * FB_STRIP_PITCH

    def gate_x(index):
        return FB_GATE_LEFT + index * FB_STRIP_PITCH

    # Finger row
    leaf.place(row, 0, 0)

    # Gate bars of M1 and M2, one for each run of their gates, joined on Metal1
    bar_y = width + FB_GATE_OFFSET
    active = [kind in "12" for kind in FB_GATES]
    runs = []
    for index, on in enumerate(active):
        if on and (index == 0 or not active[index - 1]):
            runs.append([index, index])
        elif on:
            runs[-1][1] = index
    for first, last in runs:
        leaf.via("GatPoly", "Metal1", gate_x(first), bar_y - 0.15, gate_x(last) + length, bar_y + 0.15)
    exit_x = row_right + 0.35
    leaf.rect("Metal1", gate_x(runs[0][0]), bar_y - 0.08, exit_x, bar_y + 0.08)
    _fb_via1(leaf, exit_x, bar_y)
    bar_top = bar_y + 0.15

    # Tied-off gates and dummies down to a poly bar on s1
    tie_bottom = FB_TIE_Y - 0.15
    for index, kind in enumerate(FB_GATES):
        if kind in "dt":
            leaf.rect("GatPoly", gate_x(index), FB_TIE_Y, gate_x(index) + length, 0)
    leaf.via("GatPoly", "Metal1", gate_x(0), tie_bottom, gate_x(fingers - 1) + length, FB_TIE_Y + 0.15)

    # Source strips down to the s1 bus, which covers the tie bar
    s1_top = -0.25
    for index, net in enumerate(FB_STRIPS):
        if net == "s":
            leaf.rect("Metal1", strip_x(index) - 0.08, s1_top, strip_x(index) + 0.08, 0.05)

    # Drains up on Metal2: x to a Metal1 bus above the gate bars, r2 on to the cascode
    x_bottom = bar_top + 0.3
    x_top = x_bottom + FB_BUS
    x_strips = [index for index, net in enumerate(FB_STRIPS) if net == "x"]
    (r2_strip,) = [index for index, net in enumerate(FB_STRIPS) if net == "r"]
    via_bottom = (width - 0.19) / 2
    for index in x_strips + [r2_strip]:
        centre = strip_x(index)
        leaf.rect("Via1", centre - 0.095, via_bottom, centre + 0.095, via_bottom + 0.19)
        leaf.rect("Metal1", centre - 0.105, via_bottom - 0.05, centre + 0.105, via_bottom + 0.24)
    for index in x_strips:
        centre = strip_x(index)
        leaf.rect("Metal2", centre - 0.1, via_bottom - 0.05, centre + 0.1, x_top - 0.05)
        leaf.via("Metal1", "Metal2", centre - 0.1, x_top - FB_BUS / 2 - 0.1, centre + 0.1, x_top - FB_BUS / 2 + 0.1)
    leaf.label("x", "Metal1", strip_x(x_strips[0]) - 0.15, x_bottom, strip_x(x_strips[-1]) + 0.15, x_top)
    r2_x = strip_x(r2_strip)

    # Replica of M_O1, turned so that its drain strip joins the s1 bus from below
    replica_source, replica_drain = _fb_spans(leaf, replica, "Metal1")
    (replica_gate,) = _fb_spans(leaf, replica, "GatPoly")
    replica_width, replica_length = _fb_size(leaf, replica)
    replica_left = (row_right - replica_length) / 2
    replica_right = replica_left + replica_length
    replica_y = tie_bottom - 0.3 - replica_width
    leaf.place(replica, replica_right, replica_y, rotation=90)
    leaf.rect("Metal1", min(replica_left, 0), replica_y + replica_drain[0], max(replica_right, row_right), s1_top)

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
    leaf.rect("Metal2", r2_x - 0.1, via_bottom - 0.05, r2_x + 0.1, middle_y + 0.1)

    # Cascode drain strips joined at the left end
    strap_left = cascode_left - 0.6
    for strip in (cascode_strips[0], cascode_strips[-1]):
        leaf.rect("Metal1", strap_left, cascode_y + strip[0], cascode_left, cascode_y + strip[1])
    leaf.label("ret", "Metal1", strap_left, cascode_y + cascode_strips[0][0], strap_left + 0.3,
               cascode_y + cascode_strips[-1][1])

    # Cascode gate, joined to the row's gate bars on Metal2
    cascode_gate_x = cascode_right + 0.4
    leaf.rect("GatPoly", cascode_right + 0.1, cascode_y + cascode_gates[0][0], cascode_right + 0.6,
              cascode_y + cascode_gates[-1][1])
    _fb_gate_contact(leaf, cascode_gate_x, middle_y)
    _fb_via1(leaf, cascode_gate_x, middle_y)
    turn_y = x_top + FB_GAP / 2
    leaf.rect("Metal2", exit_x - 0.15, bar_y - 0.1, exit_x + 0.15, turn_y + 0.15)
    leaf.rect("Metal2", cascode_gate_x - 0.15, turn_y - 0.15, cascode_gate_x + 0.15, middle_y + 0.1)
    leaf.label("vg_sense", "Metal2", exit_x - 0.15, turn_y - 0.15, cascode_gate_x + 0.15, turn_y + 0.15)

    # Substrate ties around the cell
    left = min(0, replica_left - 0.18, strap_left) - FB_GAP - FB_TAP
    right = max(cascode_gate_x + 0.3, vdd_x + 0.4, exit_x + 0.3, row_right) + FB_GAP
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

    # Replica source to the ties
    leaf.rect("Metal1", replica_left, bottom + inner, replica_right, replica_y + replica_source[1])


# Sizes of lvl_shift
LVL_M3_WIDTH = 1200
LVL_M3_LENGTH = "0.2u"
LVL_M3_FINGERS = 240
LVL_M3_ROWS = 4
LVL_M4_WIDTH = 224
LVL_M4_LENGTH = "0.5u"
LVL_M4_FINGERS = 28
LVL_M4_PARTS = 2
LVL_CAP = {"w": "45u", "l": "45u"}

# Gaps and widths of lvl_shift (um)
LVL_ROW_GAP = 3.1
LVL_WELL_GAP = 3.0
LVL_TAP = 1.0
LVL_PTAP = 0.78


def _lvl_via1(leaf, x1, y1, x2, y2):
    """Metal1 to Metal2 via array whose cuts stay 0.05 um inside the box.

    Leaf.via lets its last cut reach up to one cut past the box, which on the M3 rows would touch
    the neighbouring strip."""
    columns = max(1, int((abs(x2 - x1) - 0.29) / 0.41) + 1)
    rows = max(1, int((abs(y2 - y1) - 0.29) / 0.41) + 1)
    cell = leaf.pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=columns, vn_rows=rows,
                      vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    center = cell.bbox().center()
    leaf.place(cell, (x1 + x2) / 2 - center.x / 1000, (y1 + y2) / 2 - center.y / 1000)


def _lvl_row(leaf, cell, x, y):
    """Finger row of a PMOS: even strips down to a bus, odd strips up to a Metal2 plate, gates to a bus on top.

    Gives the spans of the down bus, the plate and the gate bus as (bottom, top)."""
    width, height = _fb_size(leaf, cell)
    strips = _fb_spans(leaf, cell, "Metal1")
    gates = _fb_spans(leaf, cell, "GatPoly")
    leaf.place(cell, x, y)

    # Gates
    leaf.rect("GatPoly", x + gates[0][0], y + height + 0.1, x + gates[-1][1], y + height + 0.6)
    leaf.via("GatPoly", "Metal1", x + gates[0][0], y + height + 0.2, x + gates[-1][1], y + height + 0.5)

    # Strips
    for index, (left, right) in enumerate(strips):
        if index % 2 == 0:
            leaf.rect("Metal1", x + left, y - 0.3, x + right, y)
        else:
            center = x + (left + right) / 2
            _lvl_via1(leaf, center - 0.1, y + 0.1, center + 0.1, y + height - 0.1)
    leaf.rect("Metal2", x, y, x + width, y + height)
    return (y - 0.7, y - 0.3), (y, y + height), (y + height + 0.25, y + height + 0.55)


def draw_lvl_shift(leaf):
    m3 = leaf.pcell("pmos", w=f"{LVL_M3_WIDTH / LVL_M3_ROWS:g}u", l=LVL_M3_LENGTH,
                    ng=str(LVL_M3_FINGERS // LVL_M3_ROWS))
    m4 = leaf.pcell("pmos", w=f"{LVL_M4_WIDTH / LVL_M4_PARTS:g}u", l=LVL_M4_LENGTH,
                    ng=str(LVL_M4_FINGERS // LVL_M4_PARTS))
    m3_width, m3_height = _fb_size(leaf, m3)
    m4_width, m4_height = _fb_size(leaf, m4)
    source_left, source_right = -2.0, -0.5
    gate_left, gate_right = m3_width + 0.5, m3_width + 1.0
    tap_x = m3_width + 2.6

    # M3 rows: source and well on vg_force, drain on vss, gate on x
    pitch = m3_height + LVL_ROW_GAP
    rows = [_lvl_row(leaf, m3, 0, row * pitch) for row in range(LVL_M3_ROWS)]
    for down, plate, gate in rows:
        tie_y = down[0] - 0.3 - LVL_TAP
        leaf.place(leaf.pcell("ntap1", w=f"{m3_width:.2f}u", l=f"{LVL_TAP:g}u"), 0, tie_y)
        leaf.rect("Metal1", source_left, tie_y + 0.2, m3_width, down[1])
        leaf.rect("Metal1", 0.2, gate[0], gate_right, gate[1])
        leaf.rect("Metal2", 0, plate[0], tap_x + LVL_PTAP, plate[1])
    m3_bottom = rows[0][0][0] - 0.3 - LVL_TAP
    m3_top = rows[-1][2][1]
    leaf.rect("NWell", -0.31, m3_bottom - 0.3, m3_width + 0.31, m3_top)

    # M4 parts side by side under M3, in a well on vdd
    m4_y = m3_bottom - 0.3 - LVL_WELL_GAP - 0.31 - m4_height
    m4_step = m4_width + 0.9
    parts = [_lvl_row(leaf, m4, part * m4_step, m4_y) for part in range(LVL_M4_PARTS)]
    m4_right = (LVL_M4_PARTS - 1) * m4_step + m4_width
    down, plate, gate = parts[0]
    leaf.rect("Metal2", source_left, plate[0], m4_right, plate[1])
    leaf.label("vbp4", "Metal1", 0.2, gate[0], m4_right, gate[1])
    bottom = down[0] - 0.3 - LVL_TAP
    leaf.place(leaf.pcell("ntap1", w=f"{m4_right:.2f}u", l=f"{LVL_TAP:g}u"), 0, bottom)
    leaf.label("vdd", "Metal1", 0, bottom + 0.2, m4_right, down[1])
    leaf.rect("NWell", -0.31, bottom - 0.3, m4_right + 0.31, m4_y + m4_height + 0.31)

    # vg_force: M3's sources and well down to M4's drain plate
    leaf.label("vg_force", "Metal1", source_left, plate[0], source_right, m3_top)
    _lvl_via1(leaf, source_left + 0.2, plate[0] + 0.2, source_right - 0.2, plate[1] - 0.2)

    # Gate spine of M3 for x, lifted to TopMetal1 above the rows
    stack_x = (gate_left + gate_right) / 2
    stack_y = m3_top + 1.5
    leaf.label("x", "Metal1", gate_left, rows[0][2][0], gate_right, stack_y + 0.4)
    stack = leaf.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                       vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    leaf.place(stack, stack_x, stack_y)
    for layer in ("Metal2", "Metal3", "Metal4"):
        leaf.rect(layer, stack_x - 0.3, stack_y - 0.3, stack_x + 0.3, stack_y + 0.3)

    # Substrate ties under the vss spine on the right
    top = stack_y + 1.0
    leaf.place(leaf.pcell("ptap1", w=f"{LVL_PTAP:g}u", l=f"{top - bottom:.2f}u"), tap_x, bottom)
    leaf.rect("Metal1", tap_x + 0.14, bottom + 0.14, tap_x + LVL_PTAP - 0.14, top - 0.14)
    _lvl_via1(leaf, tap_x + 0.14, bottom + 0.2, tap_x + LVL_PTAP - 0.14, top - 0.2)
    leaf.label("vss", "Metal2", tap_x + 0.14, bottom + 0.14, tap_x + LVL_PTAP - 0.14, top - 0.14)

    # Compensation capacitor: top plate on x, bottom plate to the vss spine
    cap = leaf.pcell("cmim", **LVL_CAP)
    cap_box = cap.bbox()
    cap_x = tap_x + LVL_PTAP + 1.0 - cap_box.left / 1000
    cap_y = top - cap_box.top / 1000
    leaf.place(cap, cap_x, cap_y)
    leaf.rect("TopMetal1", stack_x - 0.82, stack_y - 0.82, cap_x + 2.0, stack_y + 0.82)
    tab_y = (bottom + top) / 2
    leaf.rect("Metal5", tap_x, tab_y - 1.0, cap_x, tab_y + 1.0)
    leaf.via("Metal2", "Metal5", tap_x + 0.05, tab_y - 0.9, tap_x + LVL_PTAP - 0.05, tab_y + 0.9)


def _cut_grid(leaf, layers, x1, y1, x2, y2, size, column_pitch, row_pitch, margin, least):
    """Squares of each cut layer in layers on one grid centred in the box, margin inside its edges,
    at least least of them each way."""
    columns = max(least, int((x2 - x1 - 2 * margin - size) / column_pitch) + 1)
    rows = max(least, int((y2 - y1 - 2 * margin - size) / row_pitch) + 1)
    left = (x1 + x2) / 2 - ((columns - 1) * column_pitch + size) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * row_pitch + size) / 2
    for layer in layers:
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * column_pitch, bottom + row * row_pitch
                leaf.rect(layer, x, y, x + size, y + size)


def _pa_cascode_vias(leaf, layers, x1, y1, x2, y2):
    """Squares of each via layer in layers on one grid, at least 0.05 um inside the box.

    Rows go at 0.48 um because an array deeper than three needs 0.29 um between rows (V1.b1 to V4.b1),
    which Leaf.via's 0.41 um pitch does not give."""
    _cut_grid(leaf, layers, x1, y1, x2, y2, size=0.19, column_pitch=0.41, row_pitch=0.48, margin=0.05, least=1)


def _pa_cascode_plate_via(leaf, bottom, x, y):
    """Stack from bottom to TopMetal1 centred on (x, y), with four TopVia1 for the plate current."""
    cell = leaf.pcell("via_stack", b_layer=bottom, t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                      vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1)
    leaf.place(cell, x, y)
    return cell.bbox().width() / 2000


def _pa_cascode_row(leaf, fingers, finger_width, x, y, even_to, odd_to, gate_y):
    """One nmos with its lower left Activ corner at (x, y).

    Every source/drain strip gets a column of Via1 and a Metal2 wire, even strips to the height even_to
    and odd strips to odd_to, and the gates are joined by a contacted poly bar centred on gate_y.
    Returns the x extent of the bar."""
    strip_pitch, strip_centre, gate_left, length = 0.51, 0.15, 0.34, 0.13
    size, pitch = 0.19, 0.41

    cell = leaf.pcell("nmos", w=f"{fingers * finger_width:g}u", l=f"{length:g}u", ng=str(fingers))
    leaf.place(cell, x, y)

    # source and drain strips
    vias = max(1, int((finger_width - 0.29) / pitch) + 1)
    column = vias * pitch - (pitch - size)
    bottom = y + (finger_width - column) / 2
    for strip in range(fingers + 1):
        centre = x + strip_centre + strip * strip_pitch
        for index in range(vias):
            low = bottom + index * pitch
            leaf.rect("Via1", centre - size / 2, low, centre + size / 2, low + size)
        leaf.rect("Metal1", centre - 0.105, bottom - 0.05, centre + 0.105, bottom + column + 0.05)
        target = even_to if strip % 2 == 0 else odd_to
        leaf.rect("Metal2", centre - 0.1, min(bottom - 0.05, target), centre + 0.1, max(bottom + column + 0.05, target))

    # gate bar
    left = x + gate_left
    right = left + (fingers - 1) * strip_pitch + length
    leaf.via("GatPoly", "Metal1", left, gate_y - 0.15, right, gate_y + 0.15)
    return left, right


def draw_pa_cascode(leaf):
    # device sizes in um and finger counts, as in ip/pa_cascode.spice
    MO1_W, MO1_NG = 150, 75
    MO2_W, MO2_NG = 118.5, 237
    CC_SIDE = 34
    CVB_SIDE = 26
    CN_SIDE = 14.1
    CDEC_SIDE = 45
    RB_W, RB_L = 0.5, 19

    # M_O2 rows, odd so that the top bus is the drain
    MO2_ROWS = 3

    # stack pitches in um
    SOURCE_GAP = 0.3        # Activ to bus, source side
    GATE_GAP = 0.55         # Activ to bus, across the poly bar
    GATE_OFFSET = 0.26      # Activ to the poly bar's centre
    S2_BUS = 1.0
    D_BUS = 1.2
    POWER_BUS = 3.0         # d and vss on three metals each for the 9 mA pulse
    STRAP = 1.5
    STRAPS = 9              # alternately d on Metal4 and s2 on Metal3, d at both ends
    RING = 1.0
    WIDE_GAP = 0.24         # space beside the 3 um buses and the 1 um ring: M1.e 0.22, M2.e and M3.e 0.24
    G1_STRAP = 0.41         # M_O1's gate strap on Metal1, under the poly bar's contacts
    CAP_GAP = 2.0           # MIM to MIM of another net, clears TopMetal1 space (1.64 um)
    PLATE_MARGIN = 0.6      # Metal5 around the MIM in the cmim PCell
    PLATE_REACH = 1.0       # TopMetal1 into a plate, which the PCell draws up to 0.45 um inside the MIM

    mo1_finger = MO1_W / MO1_NG
    mo2_finger = MO2_W / MO2_NG
    counts = [MO2_NG // MO2_ROWS + (row < MO2_NG % MO2_ROWS) for row in range(MO2_ROWS)]
    length = max(MO1_NG, max(counts)) * 0.51 + 0.3

    # heights, bottom to top: vss bus, M_O1, s2 bus, then M_O2 rows between d and s2 buses. The g1
    # strap and feed keep WIDE_GAP from the vss bus, and the strap keeps M1.b's 0.18 um from the
    # strips of M_O1 above it.
    vss_bus = (0.0, POWER_BUS)
    mo1_y = vss_bus[1] + WIDE_GAP + G1_STRAP + 0.18
    g1_y = mo1_y - GATE_OFFSET
    s2_buses = [(mo1_y + mo1_finger + SOURCE_GAP, mo1_y + mo1_finger + SOURCE_GAP + S2_BUS)]
    d_buses = []
    rows = []
    below = s2_buses[0]
    for row in range(MO2_ROWS):
        drain_up = row % 2 == 0
        if drain_up:
            activ = below[1] + SOURCE_GAP
            gate_y = activ + mo2_finger + GATE_OFFSET
            bottom = activ + mo2_finger + GATE_GAP
        else:
            activ = below[1] + GATE_GAP
            gate_y = activ - GATE_OFFSET
            bottom = activ + mo2_finger + SOURCE_GAP
        height = POWER_BUS if row == MO2_ROWS - 1 else (D_BUS if drain_up else S2_BUS)
        above = (bottom, bottom + height)
        (d_buses if drain_up else s2_buses).append(above)
        rows.append((counts[row], activ, gate_y, below if drain_up else above, above if drain_up else below))
        below = above
    top_bus = d_buses[-1]

    def middle(bus):
        return (bus[0] + bus[1]) / 2

    # M_O1 and M_O2, sources of M_O1 on vss, drains of M_O2 on d
    _pa_cascode_row(leaf, MO1_NG, mo1_finger, 0, mo1_y, middle(vss_bus), middle(s2_buses[0]), g1_y)
    vg_rails = []
    for fingers, activ, gate_y, s2_bus, d_bus in rows:
        bar = _pa_cascode_row(leaf, fingers, mo2_finger, 0, activ, middle(s2_bus), middle(d_bus), gate_y)
        vg_rails.append((bar[0], gate_y))

    # s2 buses on Metal2 and Metal3, inner d buses on Metal2
    for low, high in s2_buses:
        leaf.rect("Metal2", 0, low, length, high)
        leaf.rect("Metal3", 0, low, length, high)
        _pa_cascode_vias(leaf, ["Via2"], 0, low, length, high)
    for low, high in d_buses[:-1]:
        leaf.rect("Metal2", 0, low, length, high)

    # top d bus on Metal2 to Metal4
    for layer in ("Metal2", "Metal3", "Metal4"):
        leaf.rect(layer, 0, top_bus[0], length, top_bus[1])
    _pa_cascode_vias(leaf, ["Via2", "Via3"], 0, top_bus[0], length, top_bus[1])
    leaf.label("d", "Metal2", 0, top_bus[0], length, top_bus[1])

    # straps between the buses
    strap_x = [round(STRAP / 2 + index * (length - STRAP) / (STRAPS - 1), 2) for index in range(STRAPS)]
    for index, x in enumerate(strap_x):
        x1, x2 = x - STRAP / 2, x + STRAP / 2
        if index % 2 == 0:
            for low, high in d_buses[:-1]:
                leaf.rect("Metal3", x1, low, x2, high)
                leaf.rect("Metal4", x1, low, x2, high)
                _pa_cascode_vias(leaf, ["Via2", "Via3"], x1, low, x2, high)
            leaf.rect("Metal4", x1, middle(d_buses[0]), x2, middle(top_bus))
        else:
            leaf.rect("Metal3", x1, middle(s2_buses[0]), x2, middle(s2_buses[-1]))

    # M_O1's gate feed runs up inside the ring's left side
    feed = (-1.2, -0.2)

    # vss bus: substrate tie, Metal1 to Metal3
    ring_left = feed[0] - WIDE_GAP - RING
    ring_right = length + 1.6 + RING
    ring_top = top_bus[1] + 0.4 + RING
    tie = leaf.pcell("ptap1", w=f"{ring_right - ring_left:g}u", l=f"{POWER_BUS - 0.6:g}u")
    leaf.place(tie, ring_left, vss_bus[0] + 0.3)
    for layer in ("Metal1", "Metal2", "Metal3"):
        leaf.rect(layer, ring_left, vss_bus[0], ring_right, vss_bus[1])
    _pa_cascode_vias(leaf, ["Via1", "Via2"], ring_left, vss_bus[0], ring_right, vss_bus[1])
    leaf.label("vss", "Metal2", ring_left, vss_bus[0], ring_right, vss_bus[1])

    # substrate ring on the other three sides
    side = f"{ring_top - RING - 0.45 - vss_bus[1] - 0.3:g}u"
    leaf.place(leaf.pcell("ptap1", w=f"{RING:g}u", l=side), ring_left, vss_bus[1] + 0.3)
    leaf.place(leaf.pcell("ptap1", w=f"{RING:g}u", l=side), ring_right - RING, vss_bus[1] + 0.3)
    leaf.place(leaf.pcell("ptap1", w=f"{ring_right - ring_left:g}u", l=f"{RING:g}u"), ring_left, ring_top - RING)
    leaf.rect("Metal1", ring_left, vss_bus[1], ring_left + RING, ring_top)
    leaf.rect("Metal1", ring_right - RING, vss_bus[1], ring_right, ring_top)
    leaf.rect("Metal1", ring_left, ring_top - RING, ring_right, ring_top)

    # cascode gate rails to a Metal2 trunk on the right
    trunk = (length + 0.45, length + 1.25)
    for left, gate_y in vg_rails:
        leaf.rect("Metal1", left, gate_y - 0.08, trunk[1], gate_y + 0.08)
        leaf.via("Metal1", "Metal2", trunk[0], gate_y - 0.1, trunk[1], gate_y + 0.1)
    rail_ys = [gate_y for _, gate_y in vg_rails]
    leaf.rect("Metal2", trunk[0], min(rail_ys) - 0.3, trunk[1], max(rail_ys) + 0.3)

    # Cdec right of the ring, its plate reached over the ring on Metal2
    cdec_x = ring_right + 3.2
    vg_y = (min(rail_ys) + max(rail_ys)) / 2
    vg_via_x = ring_right + 1.5
    half = _pa_cascode_plate_via(leaf, "Metal2", vg_via_x, vg_y)
    leaf.label("vg", "Metal2", trunk[0], vg_y - 0.5, vg_via_x, vg_y + 0.5)
    leaf.rect("TopMetal1", vg_via_x, vg_y - half, cdec_x + PLATE_REACH, vg_y + half)
    leaf.place(leaf.pcell("cmim", w=f"{CDEC_SIDE:g}u", l=f"{CDEC_SIDE:g}u"), cdec_x, vss_bus[0])
    leaf.rect("Metal5", ring_right - 0.8, vss_bus[0] + 0.3, cdec_x, vss_bus[1] - 0.3)
    leaf.rect("Metal4", ring_right - 0.8, vss_bus[0] + 0.3, ring_right, vss_bus[1] - 0.3)
    _pa_cascode_vias(leaf, ["Via3", "Via4"], ring_right - 0.8, vss_bus[0] + 0.3, ring_right, vss_bus[1] - 0.3)

    # M_O1 gate: a Metal1 strap over the whole poly bar, as wide as the vss bus and the strips allow.
    # A Metal3 strap joined between the source wires cut the feed to 3.7 ohm but added 27 fF on g1.
    g1_low = vss_bus[1] + WIDE_GAP
    g1_high = g1_low + G1_STRAP
    leaf.rect("Metal1", feed[0], g1_low, 0.15 + MO1_NG * 0.51 + 0.3, g1_high)

    # feed left of M_O1 on three metals, then on Metal2 and Metal3 past the bias resistor's lower end
    # to Cc's lower plate
    for layer in ("Metal1", "Metal2", "Metal3"):
        leaf.rect(layer, feed[0], g1_low, feed[1], mo1_y + 1.8)
    _pa_cascode_vias(leaf, ["Via1", "Via2"], feed[0], g1_low, feed[1], mo1_y + 1.8)
    rb_x = ring_left - 1.4
    rb_y = g1_y + 0.28
    leaf.place(leaf.pcell("rppd", w=f"{RB_W:g}u", l=f"{RB_L:g}u", b="0"), rb_x, rb_y)
    leaf.via("Metal1", "Metal2", rb_x + 0.05, g1_y - 0.1, rb_x + RB_W - 0.05, g1_y + 0.1)
    vb_x, vb_y = rb_x + RB_W / 2, rb_y + RB_L + 0.28
    vb_half = _pa_cascode_plate_via(leaf, "Metal1", vb_x, vb_y)
    cc_x = vb_x - vb_half - CAP_GAP - CC_SIDE
    g1_stack = cc_x + CC_SIDE + 1.0
    for layer in ("Metal2", "Metal3"):
        leaf.rect(layer, g1_stack - 0.35, g1_low, feed[1], g1_low + 1.0)
    _stack(leaf, "Metal2", "Metal5", g1_stack - 0.35, g1_low, g1_stack + 0.65, g1_low + 1.0)
    leaf.rect("Metal5", cc_x + CC_SIDE, g1_low, g1_stack + 0.65, g1_low + 1.0)

    # Cc, its upper plate brought down to drv on the left
    leaf.place(leaf.pcell("cmim", w=f"{CC_SIDE:g}u", l=f"{CC_SIDE:g}u"), cc_x, vss_bus[0])
    drv_x, drv_y = cc_x - PLATE_MARGIN - 0.21 - 0.83, vss_bus[0] + CC_SIDE / 2
    drv_half = _pa_cascode_plate_via(leaf, "Metal2", drv_x, drv_y)
    leaf.rect("TopMetal1", drv_x, drv_y - drv_half, cc_x + PLATE_REACH, drv_y + drv_half)
    leaf.label("drv", "Metal2", drv_x - 0.5, drv_y - 0.5, drv_x + 0.5, drv_y + 0.5)

    # Cn and Cvb above the stack
    caps_y = ring_top + 0.9
    cn_x = length - CN_SIDE
    cvb_x = cn_x - CAP_GAP - CVB_SIDE
    leaf.place(leaf.pcell("cmim", w=f"{CN_SIDE:g}u", l=f"{CN_SIDE:g}u"), cn_x, caps_y)
    leaf.place(leaf.pcell("cmim", w=f"{CVB_SIDE:g}u", l=f"{CVB_SIDE:g}u"), cvb_x, caps_y)

    # Cn's lower plate on s2, a Metal5 riser from the top s2 bus
    riser = strap_x[STRAPS - 2]
    low, high = s2_buses[-1]
    leaf.rect("Metal4", riser - STRAP / 2, low, riser + STRAP / 2, high)
    _pa_cascode_vias(leaf, ["Via3", "Via4"], riser - STRAP / 2, low, riser + STRAP / 2, high)
    leaf.rect("Metal5", riser - STRAP / 2, low, riser + STRAP / 2, caps_y)

    # Cn's upper plate on d
    d_x = strap_x[STRAPS - 3]
    d_half = _pa_cascode_plate_via(leaf, "Metal4", d_x, middle(top_bus))
    leaf.rect("TopMetal1", d_x - d_half, middle(top_bus), d_x + d_half, caps_y + PLATE_REACH)

    # Cvb between vb and the ring
    leaf.rect("TopMetal1", vb_x, vb_y - vb_half, cvb_x + PLATE_REACH, vb_y + vb_half)
    leaf.label("vb", "Metal2", vb_x - 0.5, vb_y - 0.5, vb_x + 0.5, vb_y + 0.5)
    tab_x = cvb_x + CVB_SIDE / 2
    leaf.via("Metal1", "Metal5", tab_x - 0.35, ring_top - 0.8, tab_x + 0.35, ring_top - 0.2)
    leaf.rect("Metal5", tab_x - 0.5, ring_top - 0.85, tab_x + 0.5, caps_y)


def _stack(leaf, bottom, top, x1, y1, x2, y2):
    """Via stack from bottom to top over the box, with every metal between drawn over the whole box.

    The kit's via_stack draws its inner pads at minimum size, under the metals' minimum area."""
    leaf.via(bottom, top, x1, y1, x2, y2)
    for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        leaf.rect(layer, x1, y1, x2, y2)


def _tower(leaf, bottom, top, x1, y1, x2, y2):
    """Every metal from bottom to top over the box, with full via arrays between them.

    TopVia1 goes at its own 0.84 um pitch, 0.42 um inside the box for TopMetal1's enclosure."""
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for layer in layers:
        leaf.rect(layer, x1, y1, x2, y2)
    cuts = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
    _pa_cascode_vias(leaf, [cuts[layer] for layer in layers[1:] if layer in cuts], x1, y1, x2, y2)
    if "TopMetal1" in layers[1:]:
        _cut_grid(leaf, ["TopVia1"], x1, y1, x2, y2, size=0.42, column_pitch=0.84, row_pitch=0.84, margin=0.42,
                  least=0)


# Sizes of decap: four MIM squares as in ip/decap.spice
DECAP_SIDE = 57
DECAP_GAP = 1.2          # the bottom plates' 0.6 um margins meet
DECAP_TAP = 1.0


def draw_decap(leaf):
    cap = leaf.pcell("cmim", w=f"{DECAP_SIDE:g}u", l=f"{DECAP_SIDE:g}u")
    step = DECAP_SIDE + DECAP_GAP
    for column in range(2):
        for row in range(2):
            leaf.place(cap, column * step, row * step)
    right = step + DECAP_SIDE

    # vdd on the top plates, joined over the gaps, which are narrower than TopMetal1's spacing
    leaf.rect("TopMetal1", 0.15, 0.15, right - 0.15, right - 0.15)
    leaf.label("vdd", "TopMetal1", 0.15, right - 3.15, 3.15, right - 0.15)

    # vss on the bottom plates and a substrate tie along the lower edge. The plates' current
    # leaves on Metal5, so vss is labelled there and not on the tie's Metal1, four via layers below.
    tap_y = -0.6 - 0.3 - DECAP_TAP
    leaf.rect("Metal5", -0.6, tap_y, right + 0.6, right + 0.6)
    leaf.place(leaf.pcell("ptap1", w=f"{right + 1.2:.2f}u", l=f"{DECAP_TAP:g}u"), -0.6, tap_y)
    leaf.rect("Metal1", -0.6, tap_y, right + 0.6, tap_y + DECAP_TAP)
    for index in range(8):
        x = round(index * (right - 3.0) / 7, 1)
        _stack(leaf, "Metal1", "Metal5", x, tap_y + 0.1, x + 3.0, tap_y + DECAP_TAP - 0.1)
    leaf.label("vss", "Metal5", -0.6, tap_y, 2.4, tap_y + DECAP_TAP)


# Sizes of out_match: the series MIM as in ip/out_match.spice
MATCH_SIDE = 20.3
MATCH_TAP = 1.0


def draw_out_match(leaf):
    leaf.place(leaf.pcell("cmim", w=f"{MATCH_SIDE:g}u", l=f"{MATCH_SIDE:g}u"), 0, 0)
    feed = (0.5, MATCH_SIDE - 0.5)

    # d on the top plate, down to Metal2 on a tower along the left side. It keeps 0.6 um from the
    # lower plate, which is over 10 um wide along it (Mn.f).
    d_box = (-0.6 - 0.6 - 2.6, feed[0], -0.6 - 0.6, feed[1])
    _tower(leaf, "Metal2", "TopMetal1", *d_box)
    leaf.rect("TopMetal1", d_box[0], feed[0], 1.0, feed[1])
    leaf.label("d", "Metal2", *d_box)

    # rfout on the lower plate, down to Metal2 on a tower along the right side
    rfout_box = (MATCH_SIDE + 0.6, feed[0], MATCH_SIDE + 2.6, feed[1])
    _tower(leaf, "Metal2", "Metal5", *rfout_box)
    leaf.rect("Metal5", MATCH_SIDE, feed[0], rfout_box[2], feed[1])
    leaf.label("rfout", "Metal2", *rfout_box)

    # vss: substrate tie below the plate
    tap_y = -0.6 - 0.6 - MATCH_TAP
    leaf.place(leaf.pcell("ptap1", w=f"{MATCH_SIDE + 1.2:.2f}u", l=f"{MATCH_TAP:g}u"), -0.6, tap_y)
    leaf.label("vss", "Metal1", -0.6, tap_y, MATCH_SIDE + 0.6, tap_y + MATCH_TAP)


# Sizes of preamp, as in ip/preamp.spice (um)
PRE_FINGER = 2.0
PRE_MN_FINGERS = 16         # 32 um
PRE_MP_FINGERS = 40         # 80 um
PRE_MPR_FINGERS = 2         # 4 um
PRE_LENGTH = 0.13
PRE_CINN = 14               # input coupling to the NMOS gate
PRE_CINP = 22               # input coupling to the PMOS gate
PRE_CPB = 14                # reference decoupling
PRE_RFB = 38                # NMOS self-bias, 20 kohm
PRE_RREF = 60               # reference, 31 kohm
PRE_RB = 38                 # PMOS gate bias, 20 kohm
PRE_R_W = 0.5
PRE_STRIP = 0.51            # source/drain strip pitch of the kit's MOS

# Rows, bottom to top (um). The NMOS strap faces the out bus, so its sources run straight down into
# the vss rail, whose tie lies 0.4 um from the row. The PMOS strap faces the vdd rail, which keeps
# the wider device's drains clear of its gate.
PRE_VSS_RAIL = (0.0, 1.35)
PRE_MN_Y = 1.6
PRE_OUT_BUS = (5.0, 6.4)
PRE_MP_Y = 6.65
PRE_VDD_RAIL = (10.0, 11.4)
PRE_CAPS_Y = 13.0
PRE_ROWS = (-0.9, -3.2, -5.5)   # resistor bodies' lower edges: rref, rfb, rb, each over a tie strip
PRE_PORTS = (23.2, 25.2)        # x of the out, vss and vdd labels, on the side toward pa_cascode


def _pre_mos(leaf, kind, fingers, x, y):
    """A kit MOS of PRE_FINGER fingers with its Activ's lower left corner at (x, y): strip and gate x."""
    leaf.place(leaf.pcell(kind, w=f"{fingers * PRE_FINGER:g}u", l=f"{PRE_LENGTH:g}u", ng=str(fingers)), x, y)
    strips = [x + 0.15 + index * PRE_STRIP for index in range(fingers + 1)]
    gates = [x + 0.34 + index * PRE_STRIP for index in range(fingers)]
    return strips, gates


def _pre_strip(leaf, centre, y, target, rail=None):
    """Via1 column on one strip of a row at y and a Metal2 wire from it to the height target.

    A source strip also takes its Metal1 on to rail, a height inside its supply rail."""
    size, pitch = 0.19, 0.41
    vias = int((PRE_FINGER - 0.29) / pitch) + 1
    column = vias * pitch - (pitch - size)
    bottom = y + (PRE_FINGER - column) / 2
    for row in range(vias):
        low = bottom + row * pitch
        leaf.rect("Via1", centre - size / 2, low, centre + size / 2, low + size)
    low, high = bottom - 0.05, bottom + column + 0.05
    ends = (low, high) if rail is None else (min(low, rail), max(high, rail))
    leaf.rect("Metal1", centre - 0.105, ends[0], centre + 0.105, ends[1])
    leaf.rect("Metal2", centre - 0.1, min(low, target), centre + 0.1, max(high, target))


def _pre_gate(leaf, gates, edge, side, left, right):
    """Contacted poly bar joining the gates beyond one Activ edge, under a Metal1 strap from left to right.

    Gives the strap's span (bottom, top)."""
    sign = 1 if side == "top" else -1
    near, far = edge + sign * 0.4, edge + sign * 0.7
    for gate in gates:
        leaf.rect("GatPoly", gate, edge, gate + PRE_LENGTH, far)
    leaf.via("GatPoly", "Metal1", gates[0], near, gates[-1] + PRE_LENGTH, far)
    strap = sorted((edge + sign * 0.25, edge + sign * 1.0))
    leaf.rect("Metal1", left, strap[0], right, strap[1])
    return strap


def _pre_resistor(leaf, length, x, y):
    """rppd lying along x with its body's lower left corner at (x, y); gives the heads' centres."""
    cell = leaf.pcell("rppd", w=f"{PRE_R_W:g}u", l=f"{length:g}u", b="0")
    leaf.place(cell, x, y + PRE_R_W, rotation=270)
    middle = y + PRE_R_W / 2
    return (x - 0.28, middle), (x + length + 0.28, middle)


def _pre_middle(span):
    return (span[0] + span[1]) / 2


def draw_preamp(leaf):
    mp_x = 1.0
    mn_x = mp_x + 24 * PRE_STRIP        # under the PMOS's right end, its strips in line with the PMOS's
    mpr_x = 25.0
    mn_top = PRE_MN_Y + PRE_FINGER
    mn_right = mn_x + PRE_MN_FINGERS * PRE_STRIP + 0.3
    mp_top = PRE_MP_Y + PRE_FINGER
    mn_strips, mn_gates = _pre_mos(leaf, "nmos", PRE_MN_FINGERS, mn_x, PRE_MN_Y)
    mp_strips, mp_gates = _pre_mos(leaf, "pmos", PRE_MP_FINGERS, mp_x, PRE_MP_Y)
    mpr_strips, mpr_gates = _pre_mos(leaf, "pmos", PRE_MPR_FINGERS, mpr_x, PRE_MP_Y)

    # NMOS: sources straight down into the vss rail, drains up to the out bus
    for index, strip in enumerate(mn_strips):
        if index % 2 == 0:
            _pre_strip(leaf, strip, PRE_MN_Y, _pre_middle(PRE_VSS_RAIL), PRE_VSS_RAIL[1] - 0.05)
        else:
            _pre_strip(leaf, strip, PRE_MN_Y, PRE_OUT_BUS[0] + 0.3)

    # PMOS: sources up over the strap into the vdd rail, drains straight down into the out bus
    for index, strip in enumerate(mp_strips):
        if index % 2 == 0:
            _pre_strip(leaf, strip, PRE_MP_Y, _pre_middle(PRE_VDD_RAIL))
        else:
            _pre_strip(leaf, strip, PRE_MP_Y, PRE_OUT_BUS[1] - 0.3)

    # vss rail on three metals over a substrate tie, with tie columns at both ends of the NMOS
    rail_left, rail_right = -1.0, mpr_x + 1.3
    leaf.place(leaf.pcell("ptap1", w=f"{rail_right - rail_left:.2f}u", l="1u"), rail_left, 0.2)
    # The columns are drawn by hand so that their Activ joins the rail's tie without two PCells'
    # contacts meeting at the seam (Cnt.b). Their pSD keeps 0.21 um from the NMOS's Activ (pSD.d).
    for x in (mn_x - 1.24, mn_right + 0.24):
        leaf.rect("Activ", x, 1.0, x + 1.0, mn_top)
        leaf.rect("pSD", x - 0.03, 1.0, x + 1.03, mn_top + 0.03)
        leaf.via("Activ", "Metal1", x + 0.1, PRE_MN_Y - 0.15, x + 0.9, mn_top - 0.1)
        leaf.rect("Metal1", x + 0.05, PRE_VSS_RAIL[1] - 0.05, x + 0.95, mn_top - 0.1)
    for layer in ("Metal1", "Metal2", "Metal3"):
        leaf.rect(layer, rail_left, PRE_VSS_RAIL[0], rail_right, PRE_VSS_RAIL[1])
    _pa_cascode_vias(leaf, ["Via1", "Via2"], rail_left, PRE_VSS_RAIL[0], rail_right, PRE_VSS_RAIL[1])
    leaf.label("vss", "Metal2", PRE_PORTS[0], PRE_VSS_RAIL[0], PRE_PORTS[1], PRE_VSS_RAIL[1])

    # vdd rail on three metals over a well tie, out to cpb's lower plate
    cpb_x = 41.0
    vdd_left, vdd_right = 0.7, cpb_x + 4.0
    well_right = mpr_x + 2.3
    leaf.place(leaf.pcell("ntap1", w=f"{well_right - 0.3 - mp_x:g}u", l="1u"), mp_x, PRE_VDD_RAIL[0] + 0.15)
    for layer in ("Metal1", "Metal2", "Metal3"):
        leaf.rect(layer, vdd_left, PRE_VDD_RAIL[0], vdd_right, PRE_VDD_RAIL[1])
    _pa_cascode_vias(leaf, ["Via1", "Via2"], vdd_left, PRE_VDD_RAIL[0], cpb_x - 0.8, PRE_VDD_RAIL[1])
    leaf.rect("NWell", mp_x - 0.31, PRE_MP_Y - 0.31, well_right, PRE_VDD_RAIL[1] + 0.1)
    leaf.label("vdd", "Metal2", PRE_PORTS[0], PRE_VDD_RAIL[0], PRE_PORTS[1], PRE_VDD_RAIL[1])
    _tower(leaf, "Metal1", "Metal5", cpb_x - 0.5, PRE_VDD_RAIL[0], vdd_right, PRE_CAPS_Y - 0.7)
    leaf.rect("Metal5", cpb_x - 0.5, PRE_VDD_RAIL[0], vdd_right, PRE_CAPS_Y)

    # out bus on Metal2 and Metal3 between the rows, out at its right end. Metal4 only where rfb
    # comes up, since more metal under the in and gp lanes adds to the gates' Miller load.
    out_left, out_right = 0.3, PRE_PORTS[1]
    for layer in ("Metal2", "Metal3"):
        leaf.rect(layer, out_left, PRE_OUT_BUS[0], out_right, PRE_OUT_BUS[1])
    _pa_cascode_vias(leaf, ["Via2"], out_left, PRE_OUT_BUS[0], out_right, PRE_OUT_BUS[1])
    leaf.rect("Metal4", out_left, PRE_OUT_BUS[0], out_left + 1.0, PRE_OUT_BUS[1])
    _pa_cascode_vias(leaf, ["Via3"], out_left, PRE_OUT_BUS[0], out_left + 1.0, PRE_OUT_BUS[1])
    leaf.label("out", "Metal2", PRE_PORTS[0], PRE_OUT_BUS[0], PRE_PORTS[1], PRE_OUT_BUS[1])

    # in: the NMOS strap fed from a tower at its left end, a Metal5 lane up into cinn's lower plate
    in_stack = (9.5, 11.8)
    mn_strap = _pre_gate(leaf, mn_gates, mn_top, "top", in_stack[0], mn_gates[-1] + PRE_LENGTH)
    _tower(leaf, "Metal1", "Metal5", in_stack[0], PRE_MN_Y + 0.3, in_stack[1], mn_strap[1])
    leaf.rect("Metal5", in_stack[0], PRE_MN_Y + 0.3, in_stack[1], PRE_CAPS_Y - 0.5)
    leaf.label("in", "Metal1", in_stack[0], mn_strap[0], in_stack[0] + 1.5, mn_strap[1])

    # gp: the PMOS strap fed from a tower at its right end, on a Metal5 riser from rb up into cinp
    gp_stack = (22.0, 24.3)
    mp_strap = _pre_gate(leaf, mp_gates, mp_top, "top", mp_gates[0], gp_stack[1])
    _tower(leaf, "Metal1", "Metal5", gp_stack[0], PRE_MP_Y + 0.5, gp_stack[1], mp_strap[1])

    # Reference diode beside the PMOS: sources straight up, drain strip down into its own strap,
    # which carries pb
    for strip in mpr_strips[::2]:
        _pre_strip(leaf, strip, PRE_MP_Y, _pre_middle(PRE_VDD_RAIL), PRE_VDD_RAIL[0] + 0.05)
    pb_x = cpb_x + 10.0
    mpr_strap = _pre_gate(leaf, mpr_gates, PRE_MP_Y, "bottom", mpr_gates[0], pb_x)
    leaf.rect("Metal1", mpr_strips[1] - 0.08, mpr_strap[1] - 0.1, mpr_strips[1] + 0.08, PRE_MP_Y + 0.1)

    # Resistor rows under the vss rail, each over a tie strip
    rref_vss, rref_pb = _pre_resistor(leaf, PRE_RREF, 0.6, PRE_ROWS[0])
    rfb_out, rfb_fb = _pre_resistor(leaf, PRE_RFB, 1.0, PRE_ROWS[1])
    rb_gp, rb_pb = _pre_resistor(leaf, PRE_RB, 22.0, PRE_ROWS[2])
    strip_right = rref_pb[0] + 0.7
    strips = [(row - 1.18, row - 0.58) for row in PRE_ROWS]
    for low, _ in strips:
        leaf.place(leaf.pcell("ptap1", w=f"{strip_right - rail_left:.2f}u", l="0.6u"), rail_left, low)
    leaf.rect("Metal1", rail_left, strips[-1][0], rail_left + 0.6, PRE_VSS_RAIL[1])

    # Metal2 ties across the rows, into the vss rail where it is above them
    for x in (3.0, 8.0, 13.0, 18.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0):
        top = PRE_VSS_RAIL[1] if x < rail_right else strips[0][1] - 0.03
        leaf.rect("Metal2", x - 0.35, strips[-1][0] + 0.03, x + 0.35, top)
        for low, high in strips:
            _pa_cascode_vias(leaf, ["Via1"], x - 0.35, low + 0.03, x + 0.35, high - 0.03)
    leaf.rect("Metal1", rref_vss[0] - 0.15, rref_vss[1] - 0.23, rref_vss[0] + 0.15, PRE_VSS_RAIL[0] + 0.05)

    # rfb's upper end up to the out bus's left end on Metal4
    _tower(leaf, "Metal1", "Metal4", rfb_out[0] - 0.2, rfb_out[1] - 0.25, rfb_out[0] + 0.2, rfb_out[1] + 0.25)
    leaf.rect("Metal4", rfb_out[0] - 0.3, rfb_out[1] - 0.25, rfb_out[0] + 0.3, PRE_OUT_BUS[1])
    leaf.label("fb", "Metal1", rfb_fb[0] - 0.15, rfb_fb[1] - 0.23, rfb_fb[0] + 0.15, rfb_fb[1] + 0.23)

    # gp riser from rb's lower end past the gp tower into cinp's lower plate
    _tower(leaf, "Metal1", "Metal5", rb_gp[0] - 0.2, rb_gp[1] - 0.25, rb_gp[0] + 0.2, rb_gp[1] + 0.25)
    leaf.rect("Metal5", rb_gp[0] - 0.22, rb_gp[1] - 0.25, gp_stack[1], PRE_CAPS_Y - 0.5)

    # Input caps: rfin on both top plates, in and gp on the lower plates
    cinn_x = 0.6
    cinp_x = cinn_x + PRE_CINN + 2.2
    leaf.place(leaf.pcell("cmim", w=f"{PRE_CINN:g}u", l=f"{PRE_CINN:g}u"), cinn_x, PRE_CAPS_Y)
    leaf.place(leaf.pcell("cmim", w=f"{PRE_CINP:g}u", l=f"{PRE_CINP:g}u"), cinp_x, PRE_CAPS_Y)
    leaf.place(leaf.pcell("cmim", w=f"{PRE_CPB:g}u", l=f"{PRE_CPB:g}u"), cpb_x, PRE_CAPS_Y)
    rfin_y = PRE_CAPS_Y + PRE_CINN / 2
    leaf.rect("TopMetal1", cinn_x + PRE_CINN - 1.0, rfin_y - 2.0, cinp_x + 1.0, rfin_y + 2.0)
    rfin_box = (cinn_x - 4.9, rfin_y - 2.0, cinn_x - 0.9, rfin_y + 2.0)
    _tower(leaf, "Metal2", "TopMetal1", *rfin_box)
    leaf.rect("TopMetal1", rfin_box[2], rfin_box[1], cinn_x + 1.0, rfin_box[3])
    leaf.label("rfin", "Metal2", *rfin_box)

    # pb: the diode's strap over to a plate via under cpb, and down to rref and rb
    pb_y = _pre_middle(mpr_strap)
    half = _pa_cascode_plate_via(leaf, "Metal1", pb_x, pb_y)
    leaf.rect("TopMetal1", pb_x - half, pb_y, pb_x + half, PRE_CAPS_Y + 1.0)
    column = (rb_pb[0] - 0.3, rref_pb[0] + 0.3)
    for head in (rref_pb, rb_pb):
        leaf.via("Metal1", "Metal2", head[0] - 0.1, head[1] - 0.1, head[0] + 0.1, head[1] + 0.1)
    leaf.rect("Metal2", column[0], rb_pb[1] - 0.25, column[1], pb_y + 0.3)
    leaf.rect("Metal2", pb_x, pb_y - 0.3, column[1], pb_y + 0.3)


DRAWERS = {"env_dac": draw_env_dac, "fb_pair": draw_fb_pair, "lvl_shift": draw_lvl_shift,
           "pa_cascode": draw_pa_cascode, "out_match": draw_out_match, "decap": draw_decap,
           "preamp": draw_preamp}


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
