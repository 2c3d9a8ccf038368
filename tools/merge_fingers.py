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
SHORT_OHM = 1e-3
DROPPED = 1e-9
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


def port_network(edges, weights):
    """Resistors between groups of nodes of one net that keep every DC resistance between the groups.

    edges are (node, node, ohm) of one connected net, weights one {node: share} a group, no two
    groups alike. Gives the conductance between groups i < j as {(i, j): siemens} and, for every
    node, the group with the lowest effective resistance to it."""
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
    resistance = numpy.zeros_like(laplacian)
    try:
        resistance[1:, 1:] = numpy.linalg.inv(laplacian[1:, 1:])
    except numpy.linalg.LinAlgError as error:
        raise NetlistError(f"the wire resistors cannot be solved ({error})") from error
    potentials = resistance @ inject
    gram = inject.T @ potentials
    distance = numpy.diag(resistance)[:, None] - 2 * potentials + numpy.diag(gram)[None, :]
    nearest = {node: int(numpy.argmin(distance[number])) for node, number in index.items()}

    count = len(weights)
    if count == 1:
        return {}, nearest
    impedance = gram[1:, 1:] - gram[1:, :1] - gram[:1, 1:] + gram[0, 0]
    # A group spread evenly over pieces that other groups hold is no port of its own
    eigenvalues = numpy.linalg.eigvalsh(impedance)
    if eigenvalues[0] <= 1e-12 * eigenvalues[-1]:
        raise NetlistError("the terminal groups are no independent ports of the wire resistors")
    admittance = numpy.zeros((count, count))
    admittance[1:, 1:] = numpy.linalg.inv(impedance)
    admittance[0, 1:] = -admittance[1:, 1:].sum(axis=0)
    admittance[1:, 0] = -admittance[1:, 1:].sum(axis=1)
    admittance[0, 0] = admittance[1:, 1:].sum()
    conductances = {(i, j): -float(admittance[i, j]) for i in range(count) for j in range(i + 1, count)}
    largest = max(abs(siemens) for siemens in conductances.values())
    return {pair: siemens for pair, siemens in conductances.items() if abs(siemens) >= DROPPED * largest}, nearest


def merge_rc(lines):
    """merge() for an extraction with wiring resistance: the merged lines and a count of each kind.

    Magic cuts a net into pieces (NET__1, NET__2) joined by wire resistors (Rw), with the wiring
    capacitance (Cw) on the pieces. We reduce each net to the n-port between its terminal groups,
    a group being a port or one merged device's pin on the net. A group injects a unit current
    spread evenly over its fingers, so fingers on different pieces are parallel feeds, and the
    impedance matrix of the groups, with the first one grounded, is U' L+ U on the net's Laplacian
    L. Its inverse, completed to a Laplacian of the groups, gives one resistor between every two
    groups, so every pairwise and multi-port DC resistance between the groups is kept exactly.
    Each group gets a node of its own, and the bare net name goes to its port, or to the group with
    the most fingers on an internal net. Groups on exactly the same pieces share one node.
    Conductances under a billionth of the net's largest are dropped, and negative ones are kept.
    Each piece's wiring capacitance goes to the group with the lowest effective resistance to it,
    and a capacitor between pieces that land on one node is dropped."""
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

    # One n-port a net
    edges = OrderedDict()
    for first, second, ohm, _ in wires:
        edges.setdefault(piece_net(first), []).append((first, second, ohm))
    placed, single = {}, {}
    resistors = []
    negative = 0
    for net, entries in terminals.items():
        # Groups on exactly the same pieces share a node
        clusters = OrderedDict()
        for entry in entries:
            total = sum(entry["shares"].values())
            key = frozenset((piece, round(share / total, 12)) for piece, share in entry["shares"].items())
            clusters.setdefault(key, []).append(entry)
        clusters = list(clusters.values())

        names = [next((entry["node"] for entry in cluster if entry["port"]), None) for cluster in clusters]
        if not any(names):
            fingers = [sum(sum(entry["shares"].values()) for entry in cluster) for cluster in clusters]
            names[fingers.index(max(fingers))] = net
        names = [name or cluster[0]["node"] for name, cluster in zip(names, clusters)]
        for name, cluster in zip(names, clusters):
            for entry in cluster:
                entry["resolved"] = entry["node"] if entry["port"] else name
                if entry["port"] and entry["node"] != name:
                    # A second port on the same pieces keeps its own name behind a milliohm
                    resistors.append(f"Rw{len(resistors)} {entry['node']} {name} {SHORT_OHM:.6g}")

        if len(clusters) == 1:
            single[net] = names[0]
            continue
        if net not in edges:
            raise NetlistError(f"net {net} has {len(clusters)} terminal groups but no wire resistor")
        try:
            conductances, nearest = port_network(edges[net], [cluster[0]["shares"] for cluster in clusters])
        except NetlistError as error:
            raise NetlistError(f"net {net}: {error}") from error
        # A group that is no true node can give a negative conductance. It is kept as a negative
        # resistor, which ngspice takes, so the n-port stays exact (and passive as a whole).
        for (first, second), siemens in conductances.items():
            negative += siemens < 0
            resistors.append(f"Rw{len(resistors)} {names[first]} {names[second]} {1 / siemens:.8g}")
        placed.update((piece, names[number]) for piece, number in nearest.items())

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

    # Wiring capacitance on the nearest groups
    def node_of(piece, where):
        net = piece_net(piece)
        if piece in placed:
            return placed[piece]
        if net in single:
            return single[net]
        if net in terminals:
            raise NetlistError(f"{where}: piece {piece} of net {net} is reached by no wire resistor")
        return net

    summed = OrderedDict()
    for first, second, farad, where in capacitors:
        pair = (node_of(first, where), node_of(second, where))
        if pair[0] == pair[1]:
            continue
        key = pair[::-1] if pair[::-1] in summed else pair
        summed[key] = summed.get(key, 0.0) + farad
    caps = [f"Cw{number} {first} {second} {farad:.6g}" for number, ((first, second), farad) in enumerate(summed.items())]

    ends = [number for number, line in enumerate(out) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise NetlistError("no .ends line")
    out[ends[-1]:ends[-1]] = resistors + caps
    counts = {"before": before, "after": after, "wires": len(wires), "resistors": len(resistors),
              "negative": negative, "nets": len(terminals)}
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
                        help="the source has wiring resistance (parasitics rc): reduce each net to the resistors "
                             "between its terminal groups that keep every DC resistance between them")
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
        summary += (f", {counts['wires']} wire resistors into {counts['resistors']} between terminal groups "
                    f"on {counts['nets']} nets, {counts['negative']} of them negative")
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
