#!/usr/bin/env python3
"""Merge extracted MOS fingers back into the schematic's devices."""

import argparse
import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(ValueError):
    """A netlist that cannot be merged."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_subckt(path):
    """Header line, body lines and name of the one subcircuit in a netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from error
    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    starts = [i for i, line in enumerate(joined) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(joined) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError(f"{path}: expected exactly one .subckt ... .ends")
    return joined[starts[0]], joined[starts[0] + 1:ends[0]], joined[:starts[0]]


def parse_mos(line):
    """Nets, model and parameters of a MOS instance line, or None for another element."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise MergeError(f"garbled parameter {field!r} in: {line}")
        params[key.lower()] = value
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def finger_key(device, width):
    """Devices that may merge: same model, gate, bulk, length, finger width, rfmode and channel nets."""
    params = device["params"]
    return (device["model"], frozenset((device["d"], device["s"])), device["g"], device["b"],
            round(number(params["l"]) * 1e9, 3), round(width * 1e9, 3), params.get("rfmode", "0"))


def merge(extracted_path, schematic_path):
    header, body, preamble = read_subckt(extracted_path)
    _, schematic_body, _ = read_subckt(schematic_path)

    # schematic devices by finger key, each with its finger count
    wanted = defaultdict(list)
    for line in schematic_body:
        device = parse_mos(line)
        if device is None:
            continue
        params = device["params"]
        fingers = int(number(params.get("ng", "1")))
        copies = int(number(params.get("m", "1")))
        width = number(params["w"]) / fingers
        wanted[finger_key(device, width)].append((device, fingers, copies))

    # extracted fingers by the same key; fully shorted dummies are dropped
    found = defaultdict(list)
    others = []
    for line in body:
        device = parse_mos(line)
        if device is None:
            others.append(line)
            continue
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            continue
        if number(device["params"].get("ng", "1")) != 1 or number(device["params"].get("m", "1")) != 1:
            raise MergeError(f"extracted device is not a single finger: {line}")
        found[finger_key(device, number(device["params"]["w"]))].append(device)

    lines = []
    for key, fingers in found.items():
        targets = wanted.pop(key, None)
        if targets is None:
            raise MergeError(f"{len(fingers)} extracted fingers match no schematic device: {fingers[0]['name']} "
                             f"({fingers[0]['d']} {fingers[0]['g']} {fingers[0]['s']})")
        count = sum(ng * m for _, ng, m in targets)
        if count != len(fingers):
            raise MergeError(f"{targets[0][0]['name']} and its like want {count} fingers, the layout has {len(fingers)}")
        # junction area and perimeter by the net they sit on, since fingers alternate drain and source
        totals = defaultdict(float)
        for finger in fingers:
            for net, area, perimeter in ((finger["d"], "ad", "pd"), (finger["s"], "as", "ps")):
                totals[net, "a"] += number(finger["params"].get(area, "0"))
                totals[net, "p"] += number(finger["params"].get(perimeter, "0"))
        for device, ng, m in targets:
            share = ng / count
            params = device["params"]
            text = (f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']}"
                    f" w={params['w']} l={params['l']} ng={ng} m={m}")
            sizes = {"ad": totals[device["d"], "a"], "pd": totals[device["d"], "p"],
                     "as": totals[device["s"], "a"], "ps": totals[device["s"], "p"]}
            if device["d"] == device["s"]:
                sizes = {name: value / 2 for name, value in sizes.items()}
            text += "".join(f" {area}={sizes[area] * share:.6g}" for area in AREAS)
            text += " pre_layout=0"
            if params.get("rfmode", "0") != "0":
                text += f" rfmode={params['rfmode']}"
            lines.append(text)
    if wanted:
        names = ", ".join(device["name"] for targets in wanted.values() for device, _, _ in targets)
        raise MergeError(f"schematic devices with no extracted fingers: {names}")
    note = "* MOS fingers merged into the schematic's devices by layout/merge_fingers.py"
    return preamble + [note, header] + lines + others + [".ends"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist that signoff extracted from the layout")
    parser.add_argument("schematic", help="netlist of the schematic")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        lines = merge(args.extracted, args.schematic)
    except (MergeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{args.output}: fingers merged into the schematic's devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
