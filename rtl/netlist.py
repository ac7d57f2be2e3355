#!/usr/bin/env python3
"""Write the synthesized sequencer as a SPICE subcircuit over the kit's cells."""

import argparse
import json
import os
import re
import sys

PORTS = [
    "lo_clk", "run", "code_sel0", "code_sel1", "test_en", "path_sel0",
    "path_sel1", "code", "sel1", "sel2", "sel3", "sel4", "buf_en",
]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def flat_name(name):
    return re.sub(r"[\[\]\\.$]", "", name)


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def fail(message):
    sys.exit(f"netlist.py: {message}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE))
    args = parser.parse_args()

    with open(args.json) as handle:
        module = json.load(handle)["modules"][args.top]
    cells_ports = kit_ports(args.kit)

    # port bits
    net = {}
    direction = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            flat = flat_name(name) + (str(index + port.get("offset", 0)) if len(bits) > 1 else "")
            if isinstance(bit, str):
                fail(f"port {flat} is tied to a constant")
            if bit in net:
                fail(f"ports {net[bit]} and {flat} share one net")
            net[bit] = flat
            direction[flat] = port["direction"]
    if sorted(net.values()) != sorted(PORTS):
        fail(f"ports {sorted(net.values())} differ from {sorted(PORTS)}")

    # internal nets, named after the rtl where a name survives
    used = set(net.values()) | set(SUPPLY.values())
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in net:
                continue
            if info.get("hide_name"):
                flat = f"n{bit}"
            else:
                flat = flat_name(name) + (str(index + info.get("offset", 0)) if len(bits) > 1 else "")
            while flat in used:
                flat += "_"
            net[bit] = flat
            used.add(flat)

    # instances in the kit's port order
    lines = [f".subckt {args.top} {' '.join(PORTS)} vdd vss"]
    drivers = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells_ports:
            fail(f"cell {name} of type {kind} is not in the kit")
        nodes = []
        for pin in cells_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                fail(f"pin {pin} of {name} is not connected to one bit")
            if isinstance(bits[0], str):
                fail(f"pin {pin} of {name} is tied to constant {bits[0]} without a tie cell")
            nodes.append(net[bits[0]])
            if cell["port_directions"][pin] == "output":
                drivers.setdefault(net[bits[0]], []).append(name)
        lines.append(f"X{index + 1} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.top}")

    # every output needs exactly one cell driving it
    for port, way in direction.items():
        if way == "output" and len(drivers.get(port, [])) != 1:
            fail(f"output {port} is driven by {drivers.get(port, [])}")

    with open(args.spice, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
