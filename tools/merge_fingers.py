#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

import numpy

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
TERMINALS = "dgsb"
SHORT_ARM = 1e-3
GROUND = "0"


class NetlistError(ValueError):
    """A netlist line that the merge cannot read."""


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parse_device(line, where):
    """Name, nets (d g s b), model and parameters of a MOS instance line."""
    fields = line.split()
    if len(fields) < 6 or "=" in "".join(fields[1:6]):
        raise NetlistError(f"{where}: a MOS instance needs a name, four nets and a model")
    name, nets, model = fields[0], fields[1:5], fields[5]
    params = OrderedDict()
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not key:
            raise NetlistError(f"{where}: '{field}' is not a key=value parameter")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    return name, nets, model, params


def merge(lines):
    """Lines of the merged netlist, and the count of devices before and after."""
    out, before, after, _ = merge_groups(lines)
    return out, before, after


def merge_groups(lines, net_of=lambda node: node):
    """merge() on the nets that net_of gives for each node, also giving each merged device's group
    with the nodes and finger counts of its fingers, terminal by terminal (drain, gate, source, bulk)."""
    out = []
    groups = OrderedDict()
    before = after = 0
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        where = f"line {number}"
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read; join them first")
        fields = line.split()
        if not fields or not fields[0][:1].lower() == "x" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            out.append(line)
            continue

        name, pins, model, params = parse_device(line, where)
        drain, gate, source, bulk = (net_of(pin) for pin in pins)
        before += 1
        # A dummy with every terminal on one net carries no current and no charge
        if drain == gate == source == bulk:
            continue
        fingers = int(round(value(params.get("ng", "1"), where)))
        width = value(params["w"], where)
        length = value(params["l"], where)
        others = tuple((key, text) for key, text in params.items() if key not in SUMMED + ("w", "ng", "l"))
        key = (model, gate, bulk, frozenset((drain, source)), round(width / fingers, 12), round(length, 12), others)
        areas = {key_: value(params.get(key_, "0"), where) for key_ in SUMMED}
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, bulk], "model": model, "width": 0.0,
                           "fingers": 0, "length": params["l"], "others": others,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "slot": len(out),
                           "pieces": [[], [], [], []]}
            out.append(None)
        group = groups[key]
        group["width"] += width
        group["fingers"] += fingers
        # Junctions follow their net, so a finger drawn the other way round gives its source side to the drain
        same = drain == group["nets"][0]
        group["ad"] += areas["ad"] if same else areas["as"]
        group["as"] += areas["as"] if same else areas["ad"]
        group["pd"] += areas["pd"] if same else areas["ps"]
        group["ps"] += areas["ps"] if same else areas["pd"]
        for terminal, pin in enumerate(pins if same else (pins[2], pins[1], pins[0], pins[3])):
            group["pieces"][terminal].append((pin, fingers))

    for group in groups.values():
        after += 1
        text = " ".join([group["name"]] + group["nets"] + [group["model"]])
        text += f" w={group['width']:.6g} l={group['length']} ng={group['fingers']}"
        text += "".join(f" {key}={group[key]:.6g}" for key in SUMMED)
        text += "".join(f" {key}={other}" for key, other in group["others"])
        out[group["slot"]] = text
    return out, before, after, list(groups.values())


def piece_net(node):
    """The net of one of Magic's pieces: NET__1 and NET__2 are pieces of NET."""
    return node.split("__", 1)[0]


def element_nodes(fields, where):
    """Nodes of an element line that is no MOS finger, as (field index, node) pairs."""
    kind = fields[0][:1].lower()
    if kind == "x":
        end = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
        if end < 2:
            raise NetlistError(f"{where}: {fields[0]} needs nodes and a subcircuit name")
        return list(enumerate(fields[1:end], 1))
    if kind in "rcld":
        if len(fields) < 4:
            raise NetlistError(f"{where}: {fields[0]} needs two nodes and a value or model")
        return [(1, fields[1]), (2, fields[2])]
    raise NetlistError(f"{where}: element {fields[0]} is not read in a netlist with wiring resistance")


def star_arms(edges, weights):
    """Arm resistances of the star that best fits a resistor network between groups of its nodes.

    edges are (node, node, ohm) of one connected net, weights one {node: share} a group."""
    index = {node: number for number, node in enumerate(sorted({node for edge in edges for node in edge[:2]}))}
    laplacian = numpy.zeros((len(index), len(index)))
    for first, second, ohm in edges:
        i, j = index[first], index[second]
        laplacian[i, i] += 1 / ohm
        laplacian[j, j] += 1 / ohm
        laplacian[i, j] -= 1 / ohm
        laplacian[j, i] -= 1 / ohm
    inject = numpy.zeros((len(index), len(weights)))
    for group, shares in enumerate(weights):
        total = sum(shares.values())
        for node, share in shares.items():
            inject[index[node], group] += share / total

    # The first node is grounded; for a current that sums to zero this gives the same energy as L+
    try:
        potentials = numpy.linalg.solve(laplacian[1:, 1:], inject[1:])
    except numpy.linalg.LinAlgError as error:
        raise NetlistError(f"the wire resistors of a net cannot be solved ({error})") from error
    gram = inject[1:].T @ potentials
    diagonal = numpy.diag(gram)
    pairs = diagonal[:, None] + diagonal[None, :] - 2 * gram

    count = len(weights)
    if count == 1:
        return [0.0]
    if count == 2:
        return [pairs[0, 1] / 2] * 2
    arms = (pairs.sum(axis=1) - pairs.sum() / 2 / (count - 1)) / (count - 2)
    return [max(float(arm), 0.0) for arm in arms]


def merge_rc(lines):
    """merge() for an extraction with wiring resistance: the merged lines and a count of each kind.

    Magic cuts a net into pieces (NET__1, NET__2) joined by wire resistors (Rw), with the wiring
    capacitance (Cw) on the pieces. We turn each net into a star: one centre node, named NET (or
    NET__centre where NET is a port with an arm of its own), and one arm resistor to each terminal
    group, that is a port or one merged device's pin on the net. A group injects a unit current
    spread evenly over its fingers, so fingers on different pieces are parallel feeds, and the
    resistance between groups i and j is (u_i - u_j)' L+ (u_i - u_j) on the net's Laplacian L. The
    arms are the least-squares fit of arm_i + arm_j to these, which is exact for three groups and
    for a star. Two groups split their resistance equally (a T), negative arms are clamped to zero
    and arms under a milliohm join the centre. The capacitance between two nets is summed onto
    their centres, and the capacitance between pieces of one net is dropped."""
    ports = None
    wires, capacitors, kept = [], [], []
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        where = f"line {number}"
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read; join them first")
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{where}: a second .subckt; a netlist with wiring resistance holds one cell")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt has no name")
            ports = fields[2:]
        if head.startswith(("rw", "cw")):
            kind = "resistor" if head.startswith("rw") else "capacitor"
            if len(fields) != 4:
                raise NetlistError(f"{where}: a wire {kind} needs a name, two nodes and a value")
            amount = value(fields[3], where)
            if kind == "resistor" and amount <= 0 or amount < 0:
                raise NetlistError(f"{where}: {fields[0]} has a {kind} value of {fields[3]}")
            (wires if kind == "resistor" else capacitors).append((fields[1], fields[2], amount, where))
            continue
        kept.append(line)
    if ports is None:
        raise NetlistError("no .subckt line")
    if not wires:
        raise NetlistError("no wire resistor (Rw); this is no extraction with wiring resistance")

    # Nets from the pieces, each one part joined by its wire resistors
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _, where in wires:
        if piece_net(first) != piece_net(second):
            raise NetlistError(f"{where}: a wire resistor joins {first} and {second}, pieces of two nets")
        parent[root(first)] = root(second)

    out, before, after, groups = merge_groups(kept, piece_net)

    # Terminal groups: ports, the pins of merged devices, the pins of every other element
    terminals = OrderedDict()

    def terminal(node, net, shares, port=False):
        if net == GROUND:
            return None
        entry = {"node": node, "shares": shares, "port": port}
        terminals.setdefault(net, []).append(entry)
        return entry

    for port in ports:
        terminal(port, piece_net(port), {port: 1.0}, port=True)
    slots = {}
    for group in groups:
        pins = []
        for letter, net, pieces in zip(TERMINALS, group["nets"], group["pieces"]):
            shares = {}
            for piece, fingers in pieces:
                shares[piece] = shares.get(piece, 0) + fingers
            pins.append(terminal(f"{net}__{group['name']}_{letter}", net, shares))
        slots[group["slot"]] = pins
    elements = {}
    for number, line in enumerate(out):
        fields = line.split()
        if number in slots or not fields or fields[0][:1] in "*.":
            continue
        elements[number] = [(field, terminal(f"{piece_net(node)}__{fields[0]}_{field}", piece_net(node), {node: 1.0}))
                            for field, node in element_nodes(fields, f"element {fields[0]}")]

    # Every piece of a net must be reached through wire resistors
    for net, entries in terminals.items():
        roots = {root(piece) for entry in entries for piece in entry["shares"]}
        if len(roots) > 1:
            raise NetlistError(f"net {net} falls into {len(roots)} parts that no wire resistor joins")

    # One star a net
    edges = OrderedDict()
    for first, second, ohm, _ in wires:
        edges.setdefault(piece_net(first), []).append((first, second, ohm))
    centres = {}
    arms = []
    port_names = set(ports)
    for net, entries in terminals.items():
        if net in edges and len(entries) > 1:
            values = star_arms(edges[net], [entry["shares"] for entry in entries])
        else:
            values = [0.0] * len(entries)
        on_centre = [entry for entry, arm in zip(entries, values) if arm < SHORT_ARM]
        port = next((entry for entry in on_centre if entry["port"]), None)
        if port:
            centre = port["node"]
        elif net in port_names:
            centre = f"{net}__centre"
        else:
            centre = net
        centres[net] = centre
        for entry, arm in zip(entries, values):
            if entry is port or arm < SHORT_ARM and not entry["port"]:
                entry["resolved"] = centre
            else:
                # A second port on a centre that a port already holds keeps a short arm of its own
                entry["resolved"] = entry["node"]
                arms.append(f"Rw{len(arms)} {entry['node']} {centre} {max(arm, SHORT_ARM):.6g}")

    for slot, pins in slots.items():
        fields = out[slot].split()
        fields[1:5] = [pin["resolved"] if pin else net for pin, net in zip(pins, fields[1:5])]
        out[slot] = " ".join(fields)
    for number, pins in elements.items():
        fields = out[number].split()
        for field, pin in pins:
            if pin:
                fields[field] = pin["resolved"]
        out[number] = " ".join(fields)

    # Wiring capacitance between the centres
    summed = OrderedDict()
    for first, second, farad, _ in capacitors:
        pair = tuple(centres.get(piece_net(node), piece_net(node)) for node in (first, second))
        if pair[0] == pair[1]:
            continue
        key = pair[::-1] if pair[::-1] in summed else pair
        summed[key] = summed.get(key, 0.0) + farad
    caps = [f"Cw{number} {first} {second} {farad:.6g}" for number, ((first, second), farad) in enumerate(summed.items())]

    ends = [number for number, line in enumerate(out) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise NetlistError("no .ends line")
    out[ends[-1]:ends[-1]] = arms + caps
    counts = {"before": before, "after": after, "wires": len(wires), "arms": len(arms), "nets": len(terminals)}
    return out, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted SPICE netlist "
                                                 "(same model, gate, bulk, drain and source nets, finger width "
                                                 "and length) into one device each, summing w, ng and the "
                                                 "junction areas and perimeters. Capacitors and other lines "
                                                 "pass unchanged; dummies with all terminals on one net are dropped.")
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    parser.add_argument("--rc", action="store_true",
                        help="the source has wiring resistance (parasitics rc): keep each net's resistance "
                             "as a lumped star of one arm a terminal group around a centre node")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text(encoding="ascii").splitlines()
        if args.rc:
            merged, counts = merge_rc(lines)
        else:
            wire = next((line for line in lines if line[:2].lower() == "rw"), None)
            if wire:
                raise NetlistError(f"wire resistor '{wire.split()[0]}' in a merge without --rc")
            merged, before, after = merge(lines)
            counts = {"before": before, "after": after}
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers.py: {args.source}: cannot be read ({error})", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers.py: {args.source}: {error}", file=sys.stderr)
        return 1
    # A leaf of capacitors alone has no MOS to merge, but a netlist without any instance is not a leaf
    devices = sum(1 for line in lines if line[:1] in "xX")
    if devices == 0:
        print(f"merge_fingers.py: {args.source}: no device found", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text("\n".join([f"* merged by tools/merge_fingers.py from {Path(args.source).name}"]
                                           + merged) + "\n", encoding="ascii")
    summary = (f"{args.source}: {counts['before']} MOS devices merged into {counts['after']}, "
               f"{devices - counts['before']} other devices kept")
    if args.rc:
        summary += f", {counts['wires']} wire resistors into {counts['arms']} arms on {counts['nets']} nets"
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
