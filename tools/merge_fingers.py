#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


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

        name, (drain, gate, source, bulk), model, params = parse_device(line, where)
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
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "slot": len(out)}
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

    for group in groups.values():
        after += 1
        text = " ".join([group["name"]] + group["nets"] + [group["model"]])
        text += f" w={group['width']:.6g} l={group['length']} ng={group['fingers']}"
        text += "".join(f" {key}={group[key]:.6g}" for key in SUMMED)
        text += "".join(f" {key}={other}" for key, other in group["others"])
        out[group["slot"]] = text
    return out, before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted SPICE netlist "
                                                 "(same model, gate, bulk, drain and source nets, finger width "
                                                 "and length) into one device each, summing w, ng and the "
                                                 "junction areas and perimeters. Capacitors and other lines "
                                                 "pass unchanged; dummies with all terminals on one net are dropped.")
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text(encoding="ascii").splitlines()
        merged, before, after = merge(lines)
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
    print(f"{args.source}: {before} MOS devices merged into {after}, {devices - before} other devices kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
