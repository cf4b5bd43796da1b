#!/usr/bin/env python3
import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "as", "ad", "ps", "pd")
JUNCTIONS = ("as", "ad", "ps", "pd")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def to_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def to_text(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        key, _, value = field.partition("=")
        params[key.lower()] = value
    if "ng" in params or "m" in params or "nf" in params:
        raise ValueError(f"finger already merged or multiplied: {line.strip()}")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "params": params}


def group_key(mos):
    # Drain and source may come in either order from one finger to the next; the model is symmetric.
    channel = tuple(sorted((mos["d"], mos["s"])))
    rest = tuple((k, v) for k, v in mos["params"].items() if k not in SIZES)
    return (mos["model"], mos["g"], mos["b"], channel, rest)


def merge(fingers):
    # The fingers become one instance with m, not ng: the kit divides the outer fringe capacitance (cfrw) by ng,
    # so an ng device carries the fringe of one finger where Magic's fingers carry one each. Junction sizes are
    # given per finger, as m multiplies them.
    first = fingers[0]
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    widths = set()
    for finger in fingers:
        params = finger["params"]
        swapped = finger["d"] != first["d"]
        widths.add(params["w"])
        for key in JUNCTIONS:
            source = key
            if swapped:
                source = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
            totals[key] += to_number(params.get(source, "0"))
    if len(widths) > 1:
        raise ValueError(f"fingers of {first['name']} differ in width: {sorted(widths)}")

    count = len(fingers)
    params = OrderedDict()
    params["w"] = first["params"]["w"]
    params["l"] = first["params"]["l"]
    for key in ("as", "ad"):
        params[key] = to_text(totals[key] / count, "p")
    for key in ("ps", "pd"):
        params[key] = to_text(totals[key] / count, "u")
    params["m"] = str(count)
    for key, value in first["params"].items():
        if key not in params:
            params[key] = value
    terms = " ".join((first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]))
    return terms + " " + " ".join(f"{k}={v}" for k, v in params.items())


def merge_netlist(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not handled")

    # The merged device takes the place of its first finger, so every other line keeps its order.
    groups = OrderedDict()
    slots = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            slots.append(line)
            continue
        key = group_key(mos)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(mos)

    merged = [merge(groups[slot]) if isinstance(slot, tuple) else slot for slot in slots]
    fingers = sum(len(group) for group in groups.values())
    return "\n".join(merged) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    with open(args.source) as handle:
        text = handle.read()
    try:
        merged, fingers, instances = merge_netlist(text)
    except ValueError as error:
        sys.exit(f"{args.source}: {error}")
    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source}: {fingers} MOS fingers into {instances} instances\n")
        handle.write(merged)
    print(f"{args.target}: {fingers} MOS fingers into {instances} instances")


if __name__ == "__main__":
    main()
