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
    CASCODES = [(5, "ain", "ibias"), (4, "aref", "pref"), (5, "abias", "vbp4"), (1, "aret", "nret"),
                (1, "aretout", "pref")]
    RET_W, RET_L, RET_NG = 16, 2, 2
    PBIAS_W, PBIAS_L, PBIAS_NG = 48, 0.5, 6
    PCN_W, PCN_L = 4, 0.5
    PBVB_W, PBVB_L, PBVB_NG = 8, 0.5, 2
    NCN_W, NCN_L = 0.5, 8
    NVB_W, NVB_L, NVB_NG = 5, 0.13, 5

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
    MIRROR_NETS = {"a": ("ibias", "ain"), "r": ("ibias", "aref"), "b": ("ibias", "abias"),
                   "t": ("nret", "aret"), "o": ("nret", "aretout")}
    RET_DRAINS = ["ret", "ret", "nret", "ret", "ret"]
    DAC_TRACKS = ["x", "vss", "d0n", "d0p", "d1n", "d1p", "d2n", "d2p", "d3n", "d3p"]
    PMOS_TRACKS = ["ret", "vbp4", "nret", "vcn", "vb"]
    NMOS_TRACKS = ["vbp4", "pref", "vb", "vcn", "nret", "ibias", "ain", "aref", "abias", "aret", "aretout"]
    LEFT_LANES = ["vss", "pref", "vbp4", "nret", "vcn", "vb"]

    unit_shape = _env_dac_shape(leaf, "pmos", UNIT_W, UNIT_L, UNIT_NG)
    steer_shape = _env_dac_shape(leaf, "pmos", 2 * STEER_W, STEER_L, 2)
    ret_shape = _env_dac_shape(leaf, "pmos", RET_W, RET_L, RET_NG)
    pbias_shape = _env_dac_shape(leaf, "pmos", PBIAS_W, PBIAS_L, PBIAS_NG)
    pcn_shape = _env_dac_shape(leaf, "pmos", PCN_W, PCN_L)
    pbvb_shape = _env_dac_shape(leaf, "pmos", PBVB_W, PBVB_L, PBVB_NG)
    mirror_shape = _env_dac_shape(leaf, "nmos", MIRROR_W, MIRROR_L)
    ncn_shape = _env_dac_shape(leaf, "nmos", NCN_W, NCN_L)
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
    nmos_track = {net: min(pmos_track.values()) - 1.0 - TRACK_PITCH * index for index, net in enumerate(NMOS_TRACKS)}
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

    # NMOS row: mirror units between dummies, then cascodes and diodes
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
    ncn = _env_dac_mos(leaf, ncn_shape, x, nmos_top - ncn_shape.height)
    nvb = _env_dac_mos(leaf, nvb_shape, ncn.right + GAP, nmos_top - nvb_shape.height)

    # PMOS bias row: return mirror units, then the vbp4 diode and its mirrors above their loads
    pmos_row = []
    x = 0.0
    for drain in RET_DRAINS:
        pmos_row.append((drain, "ret", _env_dac_mos(leaf, ret_shape, x, pmos_bottom)))
        x += ret_shape.width + GAP
    pmos_row.append(("vbp4", "vbp4", _env_dac_mos(leaf, pbias_shape, cascodes[0][2].left, pmos_bottom)))
    pmos_row.append(("vcn", "vbp4", _env_dac_mos(leaf, pcn_shape, ncn.left, pmos_bottom)))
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

    # cascodes, the vcn diode and the vb diode
    for source, drain, mos in cascodes:
        for index, strip in enumerate(mos.strips):
            _env_dac_drop(leaf, strip, mos.top, nmos_track[drain if index % 2 else source])
        pad_x = sum(mos.gates[0]) / 2
        _env_dac_drop(leaf, pad_x, _env_dac_gate(leaf, mos, "top"), nmos_track["vcn"])
        leaf.place(ptap, mos.left, vss_y - 0.9)
    _env_dac_wire(leaf, ncn.strips[0], vss_y, ncn.bottom)
    _env_dac_drop(leaf, ncn.strips[1], ncn.top, nmos_track["vcn"])
    pad_x = sum(ncn.gates[0]) / 2
    _env_dac_drop(leaf, pad_x, _env_dac_gate(leaf, ncn, "top"), nmos_track["vcn"])
    leaf.place(ptap, pad_x - 0.5, vss_y - 0.9)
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
