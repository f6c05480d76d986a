#!/usr/bin/env python3
"""Merges the parallel MOS devices of an extracted netlist into one line each, with m set to their count.

Usage: python3 layout/merge.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.IGNORECASE)
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(text, line):
    found = OrderedDict()
    for word in text.split():
        if "=" not in word:
            raise MergeError(f"line {line}: {word!r} is not a name=value parameter")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    if "m" in found:
        raise MergeError(f"line {line}: a device that already has m is not merged again")
    return found


def unfold(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


# MERGE

def merge(text):
    """The netlist with every group of MOS lines that share terminals, model and size as one line."""
    groups = OrderedDict()
    others = []
    for index, line in enumerate(unfold(text), start=1):
        match = MOS.match(line)
        if not match:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, index)
        areas = {key: number(values.pop(key, "0")) for key in AREAS}
        # Drain and source are the two ends of one channel, so a device drawn the other way round is the same device.
        if drain > source:
            drain, source = source, drain
            areas["as"], areas["ad"] = areas["ad"], areas["as"]
            areas["ps"], areas["pd"] = areas["pd"], areas["ps"]
        key = (drain, gate, source, bulk, model.lower(), tuple(values.items()))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "areas": dict.fromkeys(AREAS, 0.0)}
            others.append(key)
        group = groups[key]
        group["count"] += 1
        for item in AREAS:
            group["areas"][item] += areas[item]
    if not groups:
        raise MergeError("the netlist holds no MOS device")

    lines = []
    for entry in others:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        drain, gate, source, bulk, model, values = entry
        group = groups[entry]
        count = group["count"]
        # The junctions are shared out evenly, so the group keeps the total that the extraction found.
        areas = " ".join(f"{item}={group['areas'][item] / count:.6g}" for item in AREAS)
        rest = " ".join(f"{name}={value}" for name, value in values)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {rest} {areas} m={count}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"merge: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        merged = merge(text)
    except MergeError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by layout/merge.py from {source}, do not edit.\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
