#!/usr/bin/env python3
"""Fold parallel fingers of an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict

AREA_KEYS = ("as", "ad", "ps", "pd")


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def split_device(line, model, allow_m=False):
    fields = line.split()
    if model not in fields:
        return None
    position = fields.index(model)
    nodes = tuple(fields[1:position])
    params = OrderedDict()
    for item in fields[position + 1:]:
        if "=" not in item:
            raise ValueError(f"unparsed parameter {item!r} in: {line}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if "m" in params and not allow_m:
        raise ValueError(f"device already carries m: {line}")
    return fields[0], nodes, params


def swap_source_drain(nodes, params):
    """Write a MOS finger with its source and drain in name order.

    Fingers of one device alternate their source and drain, and the model is
    symmetric in the two, so a finger and its mirror fold together once each is
    written the same way. The junction areas move with their terminals.
    """
    drain, gate, source, bulk = nodes
    if drain <= source:
        return nodes, params
    swapped = OrderedDict(params)
    for one, other in (("ad", "as"), ("pd", "ps")):
        swapped[one], swapped[other] = params.get(other, "0"), params.get(one, "0")
    return (source, gate, drain, bulk), swapped


def schematic_names(lines, model):
    """Map a finger's nodes and size to the first schematic device that it belongs to.

    A schematic device of ng fingers of total width w is drawn as fingers of w/ng,
    so the key is its nodes, its length and its finger width.
    """
    names = {}
    for line in join_continuations(lines):
        device = split_device(line, model, allow_m=True) if line[:1].lower() == "x" else None
        if device is None:
            continue
        name, nodes, params = device
        if len(nodes) == 4:
            nodes, params = swap_source_drain(nodes, params)
        fingers = int(parse_value(params.get("ng", "1")))
        finger_w = parse_value(params["w"]) / fingers
        key = (nodes, round(parse_value(params["l"]), 12), round(finger_w, 12))
        names.setdefault(key, name)
    return names


def finger_key(nodes, sizes):
    params = dict(sizes)
    return (nodes, round(parse_value(params["l"]), 12), round(parse_value(params["w"]), 12))


def fold(lines, model, names=None):
    """Merge devices of one model whose nodes and sizes agree into one line with m.

    Junction areas and perimeters are summed over the group and divided by m, so
    the folded line carries the same total junction as the fingers it replaces.
    """
    groups = OrderedDict()
    output = []
    for line in join_continuations(lines):
        device = split_device(line, model) if line[:1].lower() == "x" else None
        if device is None:
            output.append(line)
            continue
        name, nodes, params = device
        if len(nodes) == 4:
            nodes, params = swap_source_drain(nodes, params)
        sizes = tuple((k, v) for k, v in params.items() if k not in AREA_KEYS)
        key = (nodes, sizes)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "areas": dict.fromkeys(AREA_KEYS, 0.0)}
            output.append(key)
        group = groups[key]
        group["count"] += 1
        for area in AREA_KEYS:
            group["areas"][area] += parse_value(params.get(area, "0"))

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        nodes, sizes = item
        group = groups[item]
        count = group["count"]
        name = group["name"]
        if names is not None:
            name = names.get(finger_key(nodes, sizes), name)
        fields = [name, *nodes, model]
        fields += [f"{k}={v}" for k, v in sizes]
        fields += [f"{area}={group['areas'][area] / count:.6g}" for area in AREA_KEYS]
        fields.append(f"m={count}")
        text.append(" ".join(fields))
    return text, groups


def main(argv=None):
    parser = argparse.ArgumentParser(description="fold parallel fingers of an extracted netlist into m")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="schematic netlist whose device names the folded lines take, for probes")
    parser.add_argument("--model", action="append", help="model to fold, repeatable (default sg13_lv_nmos)")
    arguments = parser.parse_args(argv)
    models = arguments.model or ["sg13_lv_nmos"]

    with open(arguments.source) as handle:
        text = handle.readlines()
    schematic = []
    if arguments.schematic:
        with open(arguments.schematic) as handle:
            schematic = handle.readlines()
    counts = []
    for model in models:
        names = schematic_names(schematic, model) if schematic else None
        text, groups = fold(text, model, names)
        fingers = sum(group["count"] for group in groups.values())
        if fingers == 0:
            print(f"fold: no {model} device in {arguments.source}", file=sys.stderr)
            return 1
        counts.append(f"{fingers} {model} fingers in {len(groups)} lines")

    header = f"* generated by layout/fold.py from {arguments.source}, " + ", ".join(counts)
    with open(arguments.target, "w") as handle:
        handle.write("\n".join([header] + text) + "\n")
    print(f"fold: {', '.join(counts)}, {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
