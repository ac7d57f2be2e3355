#!/usr/bin/env python3
"""Merges the parallel fingers in Magic's extraction of the bridge into one device each and
keeps every capacitor of 1 fF or more: build/layout/magic/bridge.spice -> build/layout/bridge_extracted.spice.
The source comes from 'signoff extract layout/magic_netlist.toml bridge --to build/layout/magic'."""

import os
import re
import sys
from collections import OrderedDict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "layout", "magic", "bridge.spice")
TARGET = os.path.join(ROOT, "build", "layout", "bridge_extracted.spice")
SUMMED = ("w", "ad", "as", "pd", "ps")

# about 870 couplings under 1 fF hold 1.3% of the capacitance and slowed the 20 MHz testmode run eightfold
SMALLEST_CAP = 1e-15


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (scale[suffix[0]] if suffix and suffix[0] in scale else 1.0)


def merge(text):
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt bridge ") for line in lines):
        raise ValueError("no .subckt bridge in the extraction")
    devices = OrderedDict()
    head, tail, caps, others, dropped = [], [], [], [], []
    inside = False
    for line in lines:
        words = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            head.append(line)
        elif lower.startswith(".ends"):
            inside = False
            tail.append(line)
        elif not inside:
            (head if not tail else tail).append(line)
        elif line.startswith("X") and "fet" in line:
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            low, high = sorted((drain, source))
            if (drain, source) != (low, high):
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            key = (model, gate, bulk, low, high, params["l"])
            entry = devices.setdefault(key, {name: 0.0 for name in SUMMED} | {"nf": 0})
            for name in SUMMED:
                entry[name] += number(params.get(name, "0"))
            entry["nf"] += int(number(params.get("nf", "1")))
        elif line.startswith("C"):
            if number(words[3]) >= SMALLEST_CAP:
                caps.append(line)
            else:
                dropped.append(number(words[3]))
        elif line.strip():
            others.append(line)

    note = f"* parallel fingers merged by layout/merge_fingers.py; {len(dropped)} capacitors under 1 fF ({sum(dropped) * 1e15:.1f} fF) dropped, the rest as Magic extracted them"
    out = head[:1] + [note]
    out += head[1:]
    for k, ((model, gate, bulk, drain, source, length), entry) in enumerate(devices.items()):
        sizes = " ".join(f"{name}={entry[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
        fingers = f" nf={entry['nf']}" if entry["nf"] > 1 else ""
        out.append(f"X{k} {drain} {gate} {source} {bulk} {model} {sizes} l={length}{fingers}")
    out += others + caps + tail
    return "\n".join(out) + "\n", len(devices), len(caps)


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else SOURCE
    target = sys.argv[2] if len(sys.argv) > 2 else TARGET
    with open(source) as handle:
        text, device_count, cap_count = merge(handle.read())
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)
    print(f"{target}: {device_count} devices, {cap_count} capacitors")


if __name__ == "__main__":
    main()
