#!/usr/bin/env python3
"""Turn a routed gate-level Verilog netlist into a SPICE subcircuit on the kit's standard cells."""

import argparse
import re
import sys
from collections import Counter, OrderedDict
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]{}.,;:=])
""", re.VERBOSE | re.DOTALL)
DEVICE = re.compile(r"^[a-zA-Z]")


class NetlistError(ValueError):
    """A netlist, or a cell library, that the converter cannot read."""


def tokens(text):
    """(kind, text, line) of every token of a Verilog source."""
    out = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read '{text[position:position + 20].splitlines()[0]}'")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            out.append((kind, value[1:] if kind == "escaped" else value, line))
        line += match.group().count("\n")
        position = match.end()
    return out


def read_cells(lines):
    """Pins in order, and whether it holds a device, of every subcircuit of a cell library."""
    cells = {}
    current = None
    for number, raw in enumerate(lines, 1):
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"cell library line {number}: unexpected .subckt")
            current = fields[1]
            cells[current] = {"pins": fields[2:], "devices": 0}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"cell library line {number}: .ends without .subckt")
            current = None
        elif current is not None and DEVICE.match(fields[0]):
            cells[current]["devices"] += 1
    if current is not None:
        raise NetlistError(f"cell library: subcircuit {current} has no .ends")
    if not cells:
        raise NetlistError("cell library: no subcircuit")
    return cells


class Parser:
    """Statements of one structural Verilog module: ports, nets, assigns and cell instances."""

    def __init__(self, items):
        self.items = items
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else ("end", "", 0)

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end":
            raise NetlistError("the netlist ends inside a statement")
        if (kind and item[0] not in kind) or (value and item[1] != value):
            want = value or " or ".join(kind)
            raise NetlistError(f"line {item[2]}: expected {want}, found '{item[1]}'")
        self.position += 1
        return item

    def identifier(self):
        return self.take(("name", "escaped"))[1]

    def range(self):
        """Bit indices of an optional [msb:lsb], in ascending order."""
        if self.peek()[1] != "[":
            return None
        self.take(value="[")
        msb = int(self.take(("number",))[1])
        self.take(value=":")
        lsb = int(self.take(("number",))[1])
        self.take(value="]")
        return list(range(min(msb, lsb), max(msb, lsb) + 1))

    def net(self):
        """A net reference: (name, bit) or (name, None); constants and concatenations are refused."""
        item = self.peek()
        if item[0] == "constant":
            raise NetlistError(f"line {item[2]}: constant {item[1]} on a pin; the netlist should use a tie cell")
        if item[1] == "{":
            raise NetlistError(f"line {item[2]}: concatenations are not read")
        name = self.identifier()
        if self.peek()[1] != "[":
            return name, None
        self.take(value="[")
        bit = int(self.take(("number",))[1])
        self.take(value="]")
        return name, bit

    def module(self, wanted):
        """The named module (or the only one): its ports, declarations, assigns and instances."""
        found = None
        while self.peek()[0] != "end":
            self.take(value="module")
            name = self.identifier()
            body = self.module_body(name)
            if wanted is None and found is not None:
                raise NetlistError("the file holds several modules; name one with --module")
            if wanted is None or name == wanted:
                found = body
        if found is None:
            raise NetlistError(f"no module {wanted}" if wanted else "no module")
        return found

    def module_body(self, name):
        body = {"name": name, "ports": [], "widths": {}, "directions": {}, "assigns": [], "instances": []}
        if self.peek()[1] == "(":
            self.take(value="(")
            while self.peek()[1] != ")":
                body["ports"].append(self.identifier())
                if self.peek()[1] != ",":
                    break
                self.take(value=",")
            self.take(value=")")
        self.take(value=";")
        while True:
            kind, word, line = self.peek()
            if word == "endmodule":
                self.take()
                break
            if word in ("input", "output", "inout", "wire"):
                self.declaration(body)
            elif word == "assign":
                self.take()
                left = self.net()
                self.take(value="=")
                right = self.net()
                self.take(value=";")
                body["assigns"].append((left, right, line))
            elif kind in ("name", "escaped"):
                self.instance(body)
            else:
                raise NetlistError(f"line {line}: '{word}' does not start a statement")
        for port in body["ports"]:
            if port not in body["directions"]:
                raise NetlistError(f"module {name}: port {port} has no direction")
        return body

    def declaration(self, body):
        direction = self.take()[1]
        bits = self.range()
        while True:
            name = self.identifier()
            if direction != "wire":
                body["directions"][name] = direction
            if body["widths"].get(name, bits) != bits:
                raise NetlistError(f"module {body['name']}: {name} is declared with two widths")
            body["widths"][name] = bits
            if self.peek()[1] != ",":
                break
            self.take(value=",")
        self.take(value=";")

    def instance(self, body):
        cell, line = self.take(("name", "escaped"))[1:]
        name = self.identifier()
        self.take(value="(")
        pins = OrderedDict()
        while self.peek()[1] != ")":
            self.take(value=".")
            pin = self.identifier()
            self.take(value="(")
            net = None if self.peek()[1] == ")" else self.net()
            self.take(value=")")
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} is connected twice")
            pins[pin] = net
            if self.peek()[1] != ",":
                break
            self.take(value=",")
        self.take(value=")")
        self.take(value=";")
        body["instances"].append((cell, name, pins, line))


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return name if name[:1].isalpha() or name[:1] == "_" else "n" + name


def convert(source_lines, cell_lines, subckt, module=None, port_order=None, source_name="netlist"):
    """Lines of the SPICE subcircuit and of the kit's cells that it uses."""
    body = Parser(tokens("\n".join(source_lines))).module(module)
    cells = read_cells(cell_lines)

    # Port bits: a bus becomes name0, name1 and so on, in ascending bit order
    names = {}
    taken = {"vdd", "vss"}
    ports = ["vdd", "vss"]
    for port in body["ports"]:
        bits = body["widths"][port]
        for bit in bits if bits is not None else [None]:
            name = spice_name(port if bit is None else f"{port}{bit}")
            if name.lower() in taken:
                raise NetlistError(f"port bit {port}[{bit}] clashes with another port as {name}")
            taken.add(name.lower())
            names[(port, bit)] = name
            ports.append(name)
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"module {body['name']} has the ports {' '.join(ports)}, "
                               f"not {' '.join(port_order)}")
        ports = list(port_order)

    # Assigns join two nets; the port's name wins
    joined = {}

    def root(net):
        while net in joined:
            net = joined[net]
        return net

    for left, right, line in body["assigns"]:
        for net in (left, right):
            check_net(body, net, line)
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in names and right in names:
            raise NetlistError(f"line {line}: assign joins the ports {names[left]} and {names[right]}")
        if right in names:
            left, right = right, left
        joined[right] = left

    # SPICE names are case-blind, so a clash gets a trailing underscore
    def fresh(text, taken):
        name = spice_name(text)
        while name.lower() in taken:
            name += "_"
        taken.add(name.lower())
        return name

    def node(net, line):
        check_net(body, net, line)
        net = root(net)
        if net not in names:
            names[net] = fresh(net[0] if net[1] is None else f"{net[0]}_{net[1]}", taken)
        return names[net]

    lines = []
    instances = set()
    used = Counter()
    left_out = Counter()
    for cell, instance, pins, line in body["instances"]:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of {instance} is not in the cell library")
        if cells[cell]["devices"] == 0:
            left_out[cell] += 1
            continue
        order = cells[cell]["pins"]
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES and pins.get(pin) in (None, (pin, None)):
                nodes.append(SUPPLIES[pin])
            elif pin not in pins:
                raise NetlistError(f"line {line}: pin {pin} of {instance} is not connected")
            elif pins[pin] is None:
                nodes.append(fresh(f"nc_{instance}_{pin}", taken))
            else:
                nodes.append(node(pins[pin], line))
        used[cell] += 1
        lines.append(f"{fresh('x' + instance, instances)} {' '.join(nodes)} {cell}")
    if not lines:
        raise NetlistError(f"module {body['name']} has no cell with devices")

    header = [f"* {subckt}: gates of module {body['name']} on the kit's standard cells",
              f"* Generated by tools/gates_spice.py from {source_name}",
              "* Cells: " + ", ".join(f"{cell} x{count}" for cell, count in sorted(used.items()))]
    if left_out:
        header.append("* Left out, no device in the kit's subcircuit: "
                      + ", ".join(f"{cell} x{count}" for cell, count in sorted(left_out.items())))
    out = header + ["", f".subckt {subckt} {' '.join(ports)}"] + lines + [f".ends {subckt}"]
    out += cell_definitions(cell_lines, set(used))
    return out


def check_net(body, net, line):
    name, bit = net
    if name not in body["widths"]:
        raise NetlistError(f"line {line}: net {name} is not declared")
    bits = body["widths"][name]
    if bit is None and bits is not None and len(bits) != 1:
        raise NetlistError(f"line {line}: the whole bus {name} on one pin")
    if bit is not None and (bits is None or bit not in bits):
        raise NetlistError(f"line {line}: {name}[{bit}] is outside its declaration")


def cell_definitions(cell_lines, wanted):
    """The kit's subcircuits of the used cells, as they stand in the library."""
    out = []
    keep = False
    for raw in cell_lines:
        fields = raw.split()
        if fields and fields[0].lower() == ".subckt":
            keep = len(fields) > 1 and fields[1] in wanted
            if keep:
                out.append("")
        if keep:
            out.append(raw.rstrip())
        if fields and fields[0].lower() == ".ends":
            keep = False
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed gate-level Verilog module as a SPICE "
                                                 "subcircuit whose ports are vdd, vss and the module's port "
                                                 "bits, followed by the kit's subcircuits of the cells it uses.")
    parser.add_argument("source", help="gate-level Verilog netlist")
    parser.add_argument("target", help="SPICE netlist to write")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--module", help="module to convert (default: the only one)")
    parser.add_argument("--ports", help="port order of the subcircuit, separated by spaces")
    args = parser.parse_args(argv)

    try:
        current = args.cells
        cell_lines = Path(args.cells).read_text(encoding="ascii").splitlines()
        current = args.source
        source_lines = Path(args.source).read_text(encoding="ascii").splitlines()
        lines = convert(source_lines, cell_lines, args.name, args.module,
                        args.ports.split() if args.ports else None, Path(args.source).name)
    except (OSError, UnicodeDecodeError) as error:
        print(f"gates_spice.py: {current}: cannot be read ({error})", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"gates_spice.py: {current}: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text("\n".join(lines) + "\n", encoding="ascii")
    print(f"{args.target}: subcircuit {args.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
