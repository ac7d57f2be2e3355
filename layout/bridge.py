#!/usr/bin/env python3
"""Draws the olesift bridge (build/layout/bridge.gds) and writes its drawn wiring
resistance as build/layout/bridge_wiring.spice."""

import math
import os

import gdstk

from draw import (
    GATE_L, LAYERS, PITCH, Row, Wiring, contact_column, cut_array, cuts, gate_cell, hwire, implants, inverter,
    label, metal, nand2, nor2, ohms, place, rect, row_rails, spice_chain, stack, via, vwire)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

FINGER_W = 10.0   # finger width of the switches and the header
BUS_W = 2.0
BUS_GAP = 1.0     # diffusion to the bus on the terminal side, room for a gate bar
BAR_GAP = 0.9     # diffusion to the bus on the gate side


def gate_bar(cell, x, fingers, top, taps):
    """Poly bar joining the finger ends at x, with li and a metal3 strap over it, tapped
    from li to metal3 at the given rows, where no stripe crosses the bar."""
    rect(cell, "poly", x - 0.165, 0.095, x + 0.165, (fingers - 1) * PITCH + 0.365)
    for k in range(fingers):
        y = k * PITCH + 0.23
        rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, 0.045, x + 0.185, (fingers - 1) * PITCH + 0.415)
    rect(cell, "li", x - 0.165, -0.165, x + 0.165, top + 0.165)
    for j in taps:
        y = j * PITCH
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "m1", x - 0.165, y - 0.13, x + 0.165, y + 0.13)
        rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(cell, "m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.165, -0.165, x + 0.165, top + 0.9)


def switch_block(name, kind, fingers, width=FINGER_W):
    """One transistor of horizontal fingers. Even stripes run left to a metal3 bus,
    odd stripes run right to another. The fingers are contacted at both ends, and the
    gate is reached at the top end of the right bar."""
    cell = gdstk.Cell(name)
    top = fingers * PITCH
    rect(cell, "diff", 0, -0.155, width, top + 0.155)
    implants(cell, kind, 0, -0.155, width, top + 0.155)

    # gate: fingers 10 um long with bars at both ends (about 6 ps along a finger, not 24 ps),
    # bars strapped in metal3 (an li bar alone would put about 170 ohm in series), straps
    # joined over the top of the block
    for k in range(fingers):
        y = k * PITCH + 0.155
        rect(cell, "poly", -0.52, y, width + 0.52, y + GATE_L)
    gate_bar(cell, -0.355, fingers, top, range(1, fingers, 2))
    gate_bar(cell, width + 0.355, fingers, top, range(0, fingers + 1, 2))
    pad_y = top + 0.65
    rect(cell, "li", width + 0.19, top, width + 0.52, pad_y + 0.165)
    via(cell, width + 0.355, pad_y, "li", "m3")
    rect(cell, "m3", -0.52, top + 0.6, width + 0.52, top + 0.9)

    # metal3 covers the half of the fingers next to each bus, so that stripes are cut down
    # to metal3 along half their length; every piece keeps 0.4 um from the gate straps
    split = width / 2
    pieces = {
        "left_bus": (-BUS_GAP - BUS_W + 0.05, -BUS_GAP),
        "left": (0.25, split - 0.3),
        "right": (split + 0.3, width - 0.25),
        "right_bus": (width + 0.95, width + BAR_GAP + BUS_W),
    }
    spans = {"even": ("left_bus", "left"), "odd": ("right", "right_bus")}
    counts = {}
    for j in range(fingers + 1):
        y = j * PITCH
        _, mcons = contact_column(cell, 0, y - 0.13, width, y + 0.13, True)
        parity = "even" if j % 2 == 0 else "odd"
        if parity == "even":
            x0, x1 = pieces["left_bus"][0], width
        else:
            x0, x1 = 0, pieces["right_bus"][1]
        rect(cell, "m1", x0, y - 0.13, x1, y + 0.13)
        rect(cell, "m2", x0, y - 0.14, x1, y + 0.14)
        vias1 = cut_array(cell, "via1", x0 + 0.1, y - 0.075, x1 - 0.1, y + 0.075)
        vias2 = sum(cut_array(cell, "via2", pieces[p][0] + 0.1, y - 0.1, pieces[p][1] - 0.1, y + 0.1)
                    for p in spans[parity])
        if j < 2:
            counts[parity] = {"mcon": mcons, "via1": vias1, "via2": vias2}
    for a, b in pieces.values():
        rect(cell, "m3", a, -0.165, b, top + 0.165)
    return {
        "cell": cell, "top": top, "width": width, "pieces": pieces,
        "pad": (width + 0.355, pad_y), "fingers": fingers, "stripe": counts,
    }


def keeper(name, row):
    return gate_cell(name, row, ["out", "vss"], None, [("set", 0, "R")], 1.0, 0)


# code flop: six nand gates and two output inverters in one row, as bridge_dff in circuits/bridge.spice,
# and rb's latch of four, as bridge_latch.
# Inputs on contact row 0 at a gate's left are the cell's pins, reached on metal2 from below (the
# rail side); the other gate inputs and the outputs of the latch gates rise on metal2 to metal3
# tracks above the vdd rail. Gate order, finger order and nets follow the schematic's instances.

FLOP_ROW = Row(1.26, 1.5)
NAND2 = (["out", "mid", "vss"], ["out", "vdd", "out"])
NAND3 = (["out", "mid", "mid", "vss"], ["out", "vdd", "out", "vdd"])
INV2 = (["vss", "out", "vss"], ["vdd", "out", "vdd"])
FLOP_GATES = [  # instance, columns, fingers (net, contact row, pad side), output, wn, wp
    ("x4", NAND2, [("d", 0, "L"), ("n3", 1, "L")], "n4", 0.84, 0.84),
    ("x1", NAND3, [("run", 0, "L"), ("n4", 1, "L"), ("n2", 0, "R")], "n1", 1.26, 0.84),
    ("x2", NAND2, [("clk", 0, "L"), ("n1", 1, "L")], "n2", 0.84, 0.84),
    ("x3", NAND3, [("clk", 0, "L"), ("n2", 1, "L"), ("n4", 0, "R")], "n3", 1.26, 0.84),
    ("x5", NAND3, [("run", 0, "L"), ("n2", 1, "L"), ("ib", 0, "R")], "i", 1.26, 0.84),
    ("x6", NAND2, [("i", 0, "L"), ("n3", 1, "R")], "ib", 0.84, 0.84),
    ("xoq", INV2, [("ib", 0, "L")] * 2, "q", 0.75, 1.5),
    ("xob", INV2, [("i", 0, "L")] * 2, "qb", 0.75, 1.5),
]
INV1 = (["vss", "out"], ["vdd", "out"])
# clk enters through two small inverters; dummy is the ph2 load of the flop that rb was
LATCH_GATES = [
    ("xk1", INV1, [("clk", 0, "L")], "ck1", 0.42, 0.63),
    ("xk2", INV1, [("ck1", 0, "L")], "ck", 0.84, 1.26),
    ("x1", NAND2, [("d", 0, "L"), ("ck", 1, "L")], "sn", 0.84, 0.84),
    ("x2", NAND2, [("ck", 0, "L"), ("sn", 1, "R")], "rn", 0.84, 0.84),
    ("x3", NAND3, [("run", 0, "L"), ("sn", 1, "L"), ("ib", 0, "R")], "i", 1.26, 0.84),
    ("x4", NAND2, [("i", 0, "L"), ("rn", 1, "R")], "ib", 0.84, 0.84),
    ("xoq", INV2, [("ib", 0, "L")] * 2, "q", 0.75, 1.5),
    ("xob", INV2, [("i", 0, "L")] * 2, "qb", 0.75, 1.5),
    ("xdum", INV2, [("dummy", 0, "L")] * 2, "dn", 0.84, 1.05),
]
FLOP_PINS = ("d", "clk", "dummy", "run", "q", "qb")
FLOP_TRACK_Y = 5.5       # first track, above the vdd rail


def flop_cell(name="bridge_dff", gate_list=FLOP_GATES):
    """Returns the flop (or latch) cell, its width and its pins: a list of points on metal2 for each
    input and output net, and the vdd rail's height."""
    cell = gdstk.Cell(name)
    row = FLOP_ROW
    x = 0.3
    drops = {}
    subcells = []
    pins = {net: [] for net in FLOP_PINS}
    for instance, (ncols, pcols), gates, out, wn, wp in gate_list:
        gate = gate_cell(f"{name}_{instance}", row, ncols, pcols, gates, wn, wp)
        place(cell, gate["cell"], x, 0)
        seen = set()
        for net, level, side in gates:
            if net in seen:
                continue
            seen.add(net)
            px, py = gate["pins"][net]
            if net in FLOP_PINS:
                pins[net].append((x + px, py))
                via(cell, x + px, py, "m1", "m2")
            else:
                drops.setdefault(net, []).append((x + px, py, True))
        # outputs are taken at the middle column of the output bar
        ox = x + 0.9 + PITCH
        oy = sum(row.out) / 2
        if out in FLOP_PINS:
            pins[out].append((ox, oy))
            rect(cell, "via1", ox - 0.075, oy - 0.075, ox + 0.075, oy + 0.075)
            rect(cell, "m2", ox - 0.185, oy - 0.185, ox + 0.185, oy + 0.185)
        else:
            drops.setdefault(out, []).append((ox, oy, False))
        subcells.append(gate["cell"])
        x += gate["width"]
    width = x + 0.3
    row_rails(cell, row, 0.0, width, 0.0)
    # an output that nothing reads (the dummy's) keeps to its own bar
    drops = {net: points for net, points in drops.items() if len(points) > 1}
    for k, (net, points) in enumerate(drops.items()):
        ty = FLOP_TRACK_Y + k * TRACK
        for px, py, pad in points:
            if pad:
                via(cell, px, py, "m1", "m2")
            else:
                rect(cell, "via1", px - 0.075, py - 0.075, px + 0.075, py + 0.075)
                rect(cell, "m2", px - 0.185, py - 0.185, px + 0.185, py + 0.185)
            vwire(cell, "m2", px, py, ty, 0.2)
            via(cell, px, ty, "m2", "m3")
        xs = [p[0] for p in points]
        hwire(cell, "m3", min(xs), max(xs), ty, 0.3)
        # vias closer than a pad and a space (sn at x2's right and x3's left) share one pad
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 1.0:
                rect(cell, "m3", left - 0.25, ty - 0.25, right + 0.25, ty + 0.25)
    top = FLOP_TRACK_Y + (len(drops) - 1) * TRACK + 0.25
    return {"cell": cell, "width": width, "pins": pins, "vdd": row.rail, "top": top, "subcells": subcells}


def mim(cell, x, y):
    """One cap_mim_m3_1 of 50 x 50 um: capm over a metal3 plate, metal4 top plate on a via3 grid."""
    rect(cell, "capm", x, y, x + 50, y + 50)
    rect(cell, "m4", x - 0.2, y - 0.2, x + 50.2, y + 50.2)
    layer_number, datatype = LAYERS["via3"]
    for i in range(25):
        for j in range(25):
            vx = x + 1.0 + i * 2.0
            vy = y + 1.0 + j * 2.0
            cell.add(gdstk.rectangle((vx - 0.1, vy - 0.1), (vx + 0.1, vy + 0.1), layer=layer_number, datatype=datatype))


# path cell: switches at the rf end (y = 0 faces the centre band), drivers, flop and header, rail capacitors

YB = 1.5                 # lower (b) switches, first stripe
YA = YB + 16.8           # upper (a) switches
BLOCK_PITCH = BUS_GAP + BUS_W + FINGER_W + BAR_GAP
BLOCK_X = [BUS_GAP + BUS_W + BLOCK_PITCH * k for k in range(4)]
BUS_X = [BLOCK_PITCH * k for k in range(5)]
CORRIDOR = ["ph", "set", "r", "ck", "run", "vdd", "vsw"]
CORRIDOR_X = {net: BUS_X[4] + BUS_W + 2.4 + 0.8 * k for k, net in enumerate(CORRIDOR)}
EDGE_X = {"gpb": BUS_X[4] + BUS_W + 0.6, "gb": BUS_X[4] + BUS_W + 1.6}     # lower gate wires up the outer edge
PATH_W = CORRIDOR_X["vsw"] + 1.0
ROW = Row(3.0, 7.0)
TRACK = 0.8


def path_cell(lib, cells):
    cell = gdstk.Cell("bridge_path")
    switch = cells["switch"]
    top = switch["top"]
    geometry = {}

    # switches: rf | sa | a | ta | vss | ta | a | ta | vss, metal4 in one region per bus
    nets = {"a": ["rf", "a", "vss", "a", "vss"], "b": ["rf", "b", "vss", "b", "vss"]}
    switch_top = YA + top + 1.3
    regions = []
    pieces = switch["pieces"]
    for k in range(5):
        x0 = 0.0 if k == 0 else BLOCK_X[k - 1] + pieces["right"][0]
        x1 = BLOCK_X[k] + pieces["left"][1] if k < 4 else BUS_X[4] + BUS_W
        parts = [(BUS_X[k] + 0.05, BUS_X[k] + BUS_W)]
        if k < 4:
            parts.append((BLOCK_X[k] + pieces["left"][0], x1))
        if k:
            parts.append((x0, BLOCK_X[k - 1] + pieces["right"][1]))
        regions.append((x0, x1, parts))
    plate_x = regions[0][1] + 1.6
    for side, y in (("b", YB), ("a", YA)):
        for x in BLOCK_X:
            place(cell, switch["cell"], x, y)
        for k, (x0, x1, parts) in enumerate(regions):
            geometry[("via3", side, k)] = sum(
                stack(cell, a, y - 0.165, b, y + top + 0.165, "m3", "m4")["via3"] for a, b in parts)
            bx = BUS_X[k]
            rect(cell, "tap", bx + 0.3, y - 0.155, bx + BUS_W - 0.3, y + top + 0.155)
            rect(cell, "psdm", bx + 0.175, y - 0.28, bx + BUS_W - 0.175, y + top + 0.28)
            cut_array(cell, "licon", bx + 0.36, y - 0.1, bx + BUS_W - 0.36, y + top + 0.1)
            rect(cell, "li", bx + 0.36, y - 0.2, bx + BUS_W - 0.36, y + top + 0.2)
            if nets[side][k] in ("a", "b"):
                rect(cell, "m4", x0, y - 0.3, x1, y + top + 0.3)
                geometry[("via4", side, k)] = stack(cell, max(x0, plate_x), y - 0.3, x1, y + top + 0.3, "m4", "m5")["via4"]
        rect(cell, "m5", plate_x, y - 0.3, PATH_W, y + top + 0.3)
    stack(cell, 0, YB - 0.3, regions[0][1], YA + top + 0.3, "m4", "m5")
    for k in (2, 4):
        x0, x1, _ = regions[k]
        rect(cell, "m4", x0, 0, PATH_W if k == 4 else x1, switch_top + 0.5)

    # gate wires: upper gates rise on metal2 from their pads; lower gates run along the gap
    # between the halves and up the outer edge on metal3
    gates = {"ga": [], "gpa": []}
    gap_y = {"gb": YB + top + 1.45, "gpb": YB + top + 2.15}
    for k, x in enumerate(BLOCK_X):
        px, py = switch["pad"]
        gates["ga" if k == 0 else "gpa"].append((x + px, YA + py))
        lower = "gb" if k == 0 else "gpb"
        vwire(cell, "m2", x + px, YB + py, gap_y[lower], 0.2)
        via(cell, x + px, gap_y[lower], "m2", "m3", flat=True)
    for net, y in gap_y.items():
        hwire(cell, "m3", BLOCK_X[0 if net == "gb" else 1] + switch["pad"][0], EDGE_X[net], y, 0.3)

    # logic band
    y_ch0 = switch_top + 1.0
    y1 = y_ch0 + 5 * TRACK + 0.6
    y_ch1 = y1 + ROW.rail + 0.8
    y2 = y_ch1 + 4 * TRACK + 0.6
    y_ch2 = y2 + ROW.rail + 0.8
    y3 = y_ch2 + 8 * TRACK + 0.6
    wiring = Wiring(cell)
    for k, name in enumerate(["gpb0", "gb0", "ph", "q0", "gpa0"]):
        wiring.track(name, y_ch0 + k * TRACK)
    for k, name in enumerate(["set", "q1", "qb1", "gpb1"]):
        wiring.track(name, y_ch1 + k * TRACK)
    for k, name in enumerate(["q2", "qb2", "gpa2", "r", "ck", "run", "vdd", "vsw"]):
        wiring.track(name, y_ch2 + k * TRACK)

    # driver rows: a side in row 1, b side in row 2, shifted so that no pins line up
    pins = {}
    for side, y, shift in (("a", y1, 0.0), ("b", y2, 0.8)):
        head = "nand_" + side
        chain_rf = [(head, cells["nand"]), ("inv1", cells["inv1"]), ("inv2", cells["inv2"]),
                    ("inv3", cells["inv3"]), ("keep_" + side, cells["keeper"])]
        chain_plate = [("nor_" + side, cells["nor"]), ("pinv1", cells["pinv1"]), ("pinv2", cells["pinv2"]),
                       ("keep_p" + side, cells["keeper"])]
        for chain, x in ((chain_rf, 0.5 + shift), (chain_plate, 17.35 + shift)):
            previous = None
            for name, gate in chain:
                place(cell, gate["cell"], x, y)
                for pin, point in gate["pins"].items():
                    if pin != "out_left":
                        pins[(side, name, pin)] = (x + point[0], y + point[1])
                if previous:
                    # output bar of the previous gate to this gate's input
                    ox, oy = previous
                    if name.startswith("keep"):
                        rect(cell, "m1", ox, y + ROW.out[0], x + gate["pins"]["out_left"] + 0.13, y + ROW.out[1])
                    else:
                        ix, iy = x + gate["pins"]["in"][0], y + gate["pins"]["in"][1]
                        rect(cell, "m1", ox, y + ROW.out[0], ix + 0.16, y + ROW.out[1])
                        rect(cell, "m1", ix - 0.16, iy - 0.16, ix + 0.16, y + ROW.out[1])
                out = gate["pins"]["out"]
                previous = (x + out[0] - 0.13, y + out[1])
                x += gate["width"]
        row_rails(cell, ROW, 0.0, 31.0, y)
        rect(cell, "m1", -1.5, y - 0.24, 0.0, y + 0.24)

    # code flop, its rails joined to the vss strap and, on the left, to a vdd drop; q and qb rise
    # left of the upper plate gate wire (x = 27.3) and the vsw drop (x = 30.6)
    flop = cells["flop"]
    flop_x = 6.5
    place(cell, flop["cell"], flop_x, y3)
    rect(cell, "m1", -1.5, y3 - 0.24, flop_x, y3 + 0.24)
    rect(cell, "m1", flop_x - 1.5, y3 + flop["vdd"] - 0.24, flop_x, y3 + flop["vdd"] + 0.24)

    # header, flipped so that its gate pad faces the tracks
    header = cells["header"]
    hx = 40.0
    htop = y3 + 8.5   # rail capacitors 1.6 um above the flop tracks (capm.11: 1.34)
    place(cell, header["cell"], hx, htop, flip=True)
    rect(cell, "nwell", hx - 0.3, htop - header["top"] - 0.4, hx + 10.8, htop + 1.1)
    rect(cell, "tap", hx + 0.2, htop + 0.6, hx + 10.0, htop + 0.9)
    rect(cell, "nsdm", hx + 0.075, htop + 0.475, hx + 10.125, htop + 1.025)
    cut_array(cell, "licon", hx + 0.3, htop + 0.665, hx + 9.9, htop + 0.835)
    rect(cell, "li", hx + 0.22, htop + 0.665, hx + 9.98, htop + 0.835)
    cut_array(cell, "mcon", hx + 0.3, htop + 0.665, hx + 9.9, htop + 0.835)
    rect(cell, "m1", hx + 0.2, htop + 0.6, hx + 12.8, htop + 0.9)
    rect(cell, "m3", hx + BUS_W + 8.9, htop, hx + 12.9, htop + 1.0)
    stack(cell, hx + 11.0, htop + 0.5, hx + 12.8, htop + 0.95, "m1", "m3")
    hpad = (hx + header["pad"][0], htop - header["pad"][1])

    # rail capacitors over the header, top plates on vsw
    cap_y = htop + 3.0
    mim(cell, 6.0, cap_y)
    mim(cell, 6.0, cap_y + 51.0)
    rect(cell, "m4", 5.8, cap_y + 49.0, 56.2, cap_y + 52.0)
    rect(cell, "m3", 5.86, cap_y - 0.14, 56.14, cap_y + 101.14)
    bus = [hx + x for x in header["pieces"]["left_bus"]]
    rect(cell, "m4", bus[0], htop - header["top"] - 0.3, bus[1], cap_y)
    stack(cell, bus[0], htop - header["top"] - 0.165, bus[1], htop + 0.165, "m3", "m4")

    # vss strap at the inner edge: rails, capacitor plate and the switch ground plane
    strap_top = cap_y + 1.0
    for layer in ("m1", "m2", "m3"):
        rect(cell, layer, -1.5, y_ch0 - 0.5, -0.5, strap_top)
    rect(cell, "m3", -1.5, cap_y, 5.86, strap_top)
    for y in (y1, y2, y3):
        stack(cell, -1.5, y - 0.24, -0.5, y + 0.24, "m1", "m3")
    stack(cell, -1.5, y_ch0 - 0.5, -0.5, y_ch0 + 0.5, "m1", "m4")
    rect(cell, "m4", -1.5, switch_top + 0.1, PATH_W, y3 - 1.0)

    # corridor from the centre band, each wire turning into its track
    for net, x in CORRIDOR_X.items():
        ty = wiring.tracks[net][0]
        vwire(cell, "m3", x, 0, ty, 0.4)
        wiring.reach(net, x)

    # pins to tracks
    wiring.drop("ph", *pins[("a", "nand_a", "a")])
    wiring.drop("ph", *pins[("b", "nand_b", "a")])
    wiring.drop("q1", *pins[("a", "nand_a", "b")])
    wiring.drop("q0", *pins[("a", "nor_a", "a")])
    wiring.drop("gpb1", *pins[("a", "nor_a", "b")])
    wiring.drop("qb2", *pins[("b", "nand_b", "b")])
    wiring.drop("qb1", *pins[("b", "nor_b", "a")])
    wiring.drop("gpa2", *pins[("b", "nor_b", "b")])
    for side, name in (("a", "keep_a"), ("a", "keep_pa"), ("b", "keep_b"), ("b", "keep_pb")):
        wiring.drop("set", *pins[(side, name, "set")])
    wiring.drop("set", *hpad, pin="m2")
    for track, pin in (("ck", "clk"), ("r", "d"), ("run", "run"), ("q2", "q"), ("qb2", "qb")):
        for px, py in flop["pins"][pin]:
            wiring.drop(track, flop_x + px, y3 + py, pin="m2")
    wiring.drop("vdd", flop_x - 1.0, y3 + flop["vdd"])
    wiring.drop("vdd", hx + 11.9, htop - header["top"] - 0.1, pin="m3")
    wiring.drop("vsw", hx - 1.4, htop - header["top"], pin="m2")
    wiring.drop("vsw", 30.6, y2 + ROW.rail)
    vwire(cell, "m2", 30.6, y2 + ROW.rail, y1 + ROW.rail, 0.2)
    via(cell, 30.6, y1 + ROW.rail, "m1", "m2")

    # q and qb down to the lower channels on free columns
    for net, x, tracks in (("q", 32.0, ["q2", "q1", "q0"]), ("qb", 33.0, ["qb2", "qb1"])):
        for name in tracks:
            wiring.reach(name, x)
            via(cell, x, wiring.tracks[name][0], "m2", "m3")
        vwire(cell, "m2", x, wiring.tracks[tracks[0]][0], wiring.tracks[tracks[-1]][0], 0.2)

    # gate wires: the lower gates come in on their edge wires, the upper ones from their pads
    for net, x in EDGE_X.items():
        vwire(cell, "m3", x, gap_y[net], wiring.tracks[net + "0"][0], 0.3)
        wiring.reach(net + "0", x)
    gates["gb"] = [(BLOCK_X[0] + switch["pad"][0] + 0.9, wiring.tracks["gb0"][0])]
    gates["gpb"] = [(BLOCK_X[1] + switch["pad"][0] + 0.9, wiring.tracks["gpb0"][0])]
    out = {"ga": ("a", "inv3"), "gb": ("b", "inv3"), "gpa": ("a", "pinv2"), "gpb": ("b", "pinv2")}
    for net, points in gates.items():
        x0, y0 = points[0]
        ox, oy = pins[(out[net][0], out[net][1], "out")]
        vwire(cell, "m2", x0, y0, oy, 0.2)
        # onto the output bar itself: a metal1 pad here could leave notches against the columns
        rect(cell, "via1", x0 - 0.075, oy - 0.075, x0 + 0.075, oy + 0.075)
        rect(cell, "m2", x0 - 0.185, oy - 0.185, x0 + 0.185, oy + 0.185)
        if net in ("gb", "gpb"):
            wiring.reach(net + "0", x0)
            via(cell, x0, y0, "m2", "m3")
        if net == "gpa":
            for x, y in points:
                wiring.reach("gpa0", x)
                via(cell, x, wiring.tracks["gpa0"][0], "m2", "m3")
                vwire(cell, "m2", x, y, wiring.tracks["gpa0"][0], 0.2)
    for net, x in (("gpa2", gates["gpa"][0][0]), ("gpb1", gates["gpb"][0][0])):
        wiring.reach(net, x)
        via(cell, x, wiring.tracks[net][0], "m2", "m3")
    vwire(cell, "m2", gates["gpa"][0][0], y1, wiring.tracks["gpa2"][0], 0.2)
    wiring.draw()

    geometry.update(y1=y1, y2=y2, y3=y3, cap_y=cap_y, height=cap_y + 102.0, switch_top=switch_top, pins=pins,
                    regions=[(x0, x1) for x0, x1, _ in regions], plate_x=plate_x)
    lib.add(cell)
    return cell, geometry


def library():
    lib = gdstk.Library("bridge")
    cells = {}
    row = ROW
    cells["switch"] = switch_block("bridge_switch", "nlvt", 30)
    cells["header"] = switch_block("bridge_header", "phvt", 12)
    cells["nand"] = nand2("bridge_nand", row, 3.0, 3.0)
    cells["nor"] = nor2("bridge_nor", row, 1.0, 4.0)
    cells["inv1"] = inverter("bridge_inv1", row, 2.5, 3.0, 1)
    cells["inv2"] = inverter("bridge_inv2", row, 4.8, 16.0, 4)
    cells["inv3"] = inverter("bridge_inv3", row, 30.0, 70.0, 10)
    cells["pinv1"] = inverter("bridge_pinv1", row, 4.0, 8.0, 2)
    cells["pinv2"] = inverter("bridge_pinv2", row, 20.0, 40.0, 8)
    cells["keeper"] = keeper("bridge_keeper", row)
    cells["setinv"] = inverter("bridge_setinv", Row(2.0, 2.0), 8.0, 8.0, 4)
    cells["flop"] = flop_cell()
    cells["latch"] = flop_cell("bridge_latch", LATCH_GATES)
    for sub in cells["flop"]["subcells"] + cells["latch"]["subcells"]:
        lib.add(sub)
    for name, value in cells.items():
        if isinstance(value, dict):
            lib.add(value["cell"])
    return lib, cells


# top: four paths mirrored about the rf trunk (x = 0) and the centre band (y = 0)

TRUNK_W = 14.0
CENTRE = 13.0
PATH_X = TRUNK_W / 2 - 2.0
# the phase lines sit around y = 0, so that each phase's two stubs (its own path and the
# clock of the path before) add up to within 3 um of the others
LINE_Y = {"vsw": 6.5, "vdd": 5.5, "run": 4.5, "ra": 3.5, "set": 2.5, "ph2": 1.5, "ph1": 0.5, "ph3": -0.5, "ph4": -1.5,
          "rb": -2.5, "code": -3.5}
# retime: the flop ra on ph3 for paths 1 and 2 at the right of the trunk, the latch rb on ph1 for
# paths 3 and 4 at its left; their vss rails run under the lowest lines, with the cells hanging below
RETIME = [(20.0, "flop", {"code": "d", "ph3": "clk", "run": "run", "ra": "q"}),
          (-44.0, "latch", {"code": "d", "ph1": "clk", "ph2": "dummy", "run": "run", "rb": "q"})]
FLOP_RAIL_Y = -2.0
PATHS = {  # phase, clock, x sign, y sign
    1: ("ph1", "ph2", 1, 1),
    2: ("ph2", "ph3", -1, 1),
    3: ("ph3", "ph4", -1, -1),
    4: ("ph4", "ph1", 1, -1),
}


def top_cell(lib, cells, path, geometry):
    cell = gdstk.Cell("bridge")
    half = PATH_X + PATH_W
    trunk_end = CENTRE + YA + cells["switch"]["top"] + 0.3

    for index, (phase, clock, sx, sy) in PATHS.items():
        rotation = math.pi if sx < 0 else 0
        reflect = (sx < 0) != (sy < 0)
        cell.add(gdstk.Reference(path, (sx * PATH_X, sy * CENTRE), rotation=rotation, x_reflection=reflect))

        # corridor wires down (or up) to their lines
        for net, x in CORRIDOR_X.items():
            line = {"ph": phase, "ck": clock, "r": "ra" if sy > 0 else "rb"}.get(net, net)
            ly = LINE_Y[line]
            vwire(cell, "m3", sx * (PATH_X + x), sy * CENTRE, ly, 0.4)
            via(cell, sx * (PATH_X + x), ly, "m2", "m3")

        # plates
        for side, y in (("a", YA), ("b", YB)):
            label(cell, "m5", f"{side}{index}", sx * (half - 1.0), sy * (CENTRE + y + 7.0))

    # rf trunk, metal4 and metal5 along the switches, metal5 alone over the centre band
    for sy in (1, -1):
        y0, y1 = sorted((sy * (CENTRE + 0.4), sy * trunk_end))
        rect(cell, "m4", -TRUNK_W / 2, y0, TRUNK_W / 2, y1)
        # the paths' rf buses bring their own via4 under the trunk edges
        stack(cell, -TRUNK_W / 2 + 2.4, y0, TRUNK_W / 2 - 2.4, y1, "m4", "m5")
    rect(cell, "m5", -TRUNK_W / 2, -trunk_end, TRUNK_W / 2, trunk_end)
    label(cell, "m5", "rf", 0, 0.5)

    # ground: the centre band in metal4 joins the switch grounds of all four paths
    rect(cell, "m4", -half, -CENTRE, half, CENTRE)
    for sx in (1, -1):
        x0, x1 = sorted((sx * (TRUNK_W / 2 + 1.6), sx * half))
        stack(cell, x0, -CENTRE + 0.4, x1, CENTRE - 0.4, "m4", "m5")
    label(cell, "m4", "vss", 0, -0.5)
    for sy in (1, -1):
        y0 = sy * (CENTRE + geometry["switch_top"] + 0.1)
        y1 = sy * (CENTRE + geometry["y3"] - 1.0)
        rect(cell, "m4", -PATH_X - 0.5, y0, PATH_X + 0.5, y1)

    # lines
    for net, y in LINE_Y.items():
        if net == "code":
            continue
        hwire(cell, "m2", -half + 0.5, half - 0.5, y, 0.6 if net in ("vdd", "vsw") else 0.4)
        if net in ("ph1", "ph2", "ph3", "ph4", "run", "vdd"):
            label(cell, "m2", net, 0, y)

    # the set inverter and the two retime flops under the lines; the flops are mirrored, so
    # that their pins face the lines and their tracks the band's edge
    row = Row(2.0, 2.0)
    ground = -CENTRE + 1.0
    inverter_x = 12.0
    setinv = cells["setinv"]
    place(cell, setinv["cell"], inverter_x, ground)
    inverter_end = inverter_x + setinv["width"]
    row_rails(cell, row, inverter_x - 0.2, inverter_end + 0.2, ground)
    rect(cell, "m1", inverter_x - 3.0, ground - 0.24, inverter_x, ground + 0.24)
    stack(cell, inverter_x - 3.0, ground - 0.24, inverter_x - 1.5, ground + 0.24, "m1", "m4")
    rect(cell, "m1", inverter_end, ground + row.rail - 0.24, inverter_end + 1.5, ground + row.rail + 0.24)
    pins = setinv["pins"]
    drops = [
        ("run", inverter_x + pins["in"][0], ground + pins["in"][1], "m1"),
        ("set", inverter_x + pins["out"][0], ground + pins["out"][1], "m1"),
        ("vdd", inverter_end + 1.0, ground + row.rail, "m1"),
    ]

    rail = FLOP_RAIL_Y
    for fx, kind, nets in RETIME:
        flop = cells[kind]
        place(cell, flop["cell"], fx, rail, flip=True)
        end = fx + flop["width"]
        # vss: the rail, then down beside the flop on metal1 to the ground plane, clear of the lines
        rect(cell, "m1", fx - 1.5, rail - 0.24, end + 1.5, rail + 0.24)
        rect(cell, "m1", end + 0.5, rail - 7.0, end + 1.5, rail + 0.24)
        stack(cell, end + 0.5, rail - 7.0, end + 1.5, rail - 6.0, "m1", "m4")
        rect(cell, "m1", fx - 1.5, rail - flop["vdd"] - 0.24, fx, rail - flop["vdd"] + 0.24)
        drops.append(("vdd", fx - 1.0, rail - flop["vdd"], "m1"))
        for net, pin in nets.items():
            for px, py in flop["pins"][pin]:
                drops.append((net, fx + px, rail - py, "m2"))

    for net, x, y, layer in drops:
        ly = LINE_Y[net]
        via(cell, x, ly, "m2", "m3")
        # a short drop is as wide as its pads, so that no notch is left between them
        vwire(cell, "m3", x, ly, y, 0.5 if abs(ly - y) < 1.2 else 0.3)
        via(cell, x, y, layer, "m3")

    # code enters on its own short line, between the two flops' inputs
    code_x = [x for net, x, _, _ in drops if net == "code"]
    hwire(cell, "m2", min(code_x), max(code_x), LINE_Y["code"], 0.4)
    label(cell, "m2", "code", min(code_x), LINE_Y["code"])

    lib.add(cell)
    return cell


# drawn resistance: one path conducts at a time, so the shared trunk and ground are lumped once

def stripes(name, switch, counts):
    """The contact stripes of one side of a switch, counts holding stripes of each parity.
    Vias to metal3 cover part of every stripe; the rest of the finger feeds its current in
    along the stripe, which gives f**2 * L / 3 of stripe with f = L / W."""
    width = switch["width"]
    spans = {"even": switch["pieces"]["left"], "odd": switch["pieces"]["right"]}
    parts = []
    for parity, number in counts.items():
        if not number:
            continue
        a, b = spans[parity]
        reach = max(a, 0.0), min(b, width)
        free = width - (reach[1] - reach[0])
        length = (free / width) ** 2 * free / 3
        cut = switch["stripe"][parity]
        parts.append((parity, number, length, cut))
    length = max(p[2] for p in parts)
    total = sum(p[1] for p in parts)
    return [
        metal(name + " stripes", [("m1", 0.26 * total), ("m2", 0.28 * total)], length),
        cuts(name + " mcon", "mcon", sum(p[1] * p[3]["mcon"] for p in parts)),
        cuts(name + " via1", "via1", sum(p[1] * p[3]["via1"] for p in parts)),
        cuts(name + " via2", "via2", sum(p[1] * p[3]["via2"] for p in parts)),
    ]


def halved(chain):
    """The same pieces at half their resistance, so that two chains in series give their mean."""
    out = []
    for piece in chain:
        piece = dict(piece)
        if "cut" in piece:
            piece["m"] *= 2
        else:
            piece["layers"] = [(layer, 2 * width) for layer, width in piece["layers"]]
        piece["ohms"] /= 2
        out.append(piece)
    return out


def drawn_resistance(cells, geometry):
    switch = cells["switch"]
    top = switch["top"]
    fingers = switch["fingers"]
    even, odd = fingers // 2 + 1, fingers // 2
    regions = geometry["regions"]
    height = top + 0.6
    half_h = {side: y - 0.3 + height / 2 for side, y in (("a", YA), ("b", YB))}

    # rf pin to the rf-side stripes of either RF switch; sa is far and sb near, so take the mean
    trunk = [
        metal("trunk over the centre band", [("m5", TRUNK_W)], CENTRE - 0.5),
        metal("trunk beside the switches", [("m4", TRUNK_W), ("m5", TRUNK_W)], (half_h["a"] + half_h["b"]) / 2),
        metal("rf region over the switch", [("m4", height), ("m5", height)], (regions[0][0] + regions[0][1]) / 2 - 2.0),
        cuts("rf region via3", "via3", geometry[("via3", "a", 0)]),
    ] + stripes("rf switch rf side", switch, {"even": even})

    # plate-switch sources, the ground regions down to the centre band and along it to the vss pin
    ground_width = (regions[2][1] - regions[2][0]) + (PATH_W - regions[4][0])
    centres = [(PATH_X + (regions[k][0] + regions[k][1]) / 2, regions[k][1] - regions[k][0]) for k in (2, 4)]
    ground_x = sum(x * w for x, w in centres) / sum(w for _, w in centres)
    ground = stripes("plate switch ground side", switch, {"even": even, "odd": 2 * odd}) + [
        cuts("ground region via3", "via3", geometry[("via3", "a", 2)] + geometry[("via3", "a", 4)]),
        metal("ground regions to the centre band", [("m4", ground_width)], (half_h["a"] + half_h["b"]) / 2),
        metal("centre band ground", [("m4", 2 * CENTRE), ("m5", 2 * CENTRE - 0.8)], ground_x - TRUNK_W / 2 - 1.6),
        metal("centre band ground under the trunk", [("m4", 2 * CENTRE)], TRUNK_W / 2 + 1.6),
    ]

    # plate side: the RF switch and its far plate run, or the plate switches and their near run
    pin_x = PATH_W - 1.0
    far = pin_x - (max(regions[1][0], geometry["plate_x"]) + regions[1][1]) / 2
    near_bus = (regions[3][0] + regions[3][1]) / 2
    near = pin_x - near_bus + (near_bus - (regions[1][0] + regions[1][1]) / 2) / 9
    rf_side = stripes("rf switch plate side", switch, {"odd": odd}) + [
        cuts("rf switch plate via3", "via3", geometry[("via3", "a", 1)]),
        cuts("rf switch plate via4", "via4", geometry[("via4", "a", 1)]),
    ]
    plate_side = stripes("plate switch plate side", switch, {"even": 2 * even, "odd": odd}) + [
        cuts("plate switch plate via3", "via3", geometry[("via3", "a", 3)]),
        cuts("plate switch plate via4", "via4", geometry[("via4", "a", 3)]),
    ]
    straps = halved(rf_side) + halved(plate_side)
    planes = halved([metal("plate plane to the rf switch", [("m5", height)], far)]) + \
        halved([metal("plate plane to the plate switches", [("m5", height)], near)])
    # capbank is not drawn: its array is taken to sit within 40 um of the plate pin, reached on metal5
    capbank = [metal("plate wire to capbank (estimate)", [("m5", height)], 40.0)]
    return {"trunk": trunk, "ground": ground, "straps": straps, "planes": planes, "capbank": capbank}


def write_wiring(path, parts):
    drawn = ohms(parts["trunk"]) + ohms(parts["ground"]) + 2 * ohms(parts["straps"])
    plates = 2 * (ohms(parts["planes"]) + ohms(parts["capbank"]))
    lines = [
        "* bridge wiring resistance, generated by layout/bridge.py from the drawn bridge",
        "* typical figures from the drawing: rf trunk, switch straps, vias and ground return "
        f"{drawn:.3f} ohm, plate wiring of both plates {plates:.3f} ohm",
        "* one path conducts at a time, so the trunk and the ground return are shared by the four paths",
        "",
        ".subckt bridge_wiring rf rf_b vss vss_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4",
        "",
        f"* rf trunk and the rf side of the RF switches, {ohms(parts['trunk']):.4f} ohm",
    ]
    spice_chain(lines, "trunk", "rf", "rf_b", parts["trunk"])
    lines += ["", f"* ground side of the plate switches and the ground return, {ohms(parts['ground']):.4f} ohm"]
    spice_chain(lines, "ground", "vss_b", "vss", parts["ground"])
    plate = parts["straps"] + parts["planes"] + parts["capbank"]
    lines += ["", f"* each plate: switch straps and plate plane (mean of the RF and plate switch sides), "
              f"wire to capbank, {ohms(plate):.4f} ohm"]
    for index in range(1, 5):
        for side in "ab":
            spice_chain(lines, f"p{side}{index}", f"b{side}{index}", f"c{side}{index}", plate)
    lines += [".ends bridge_wiring", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))
    return drawn, plates


def main():
    lib, cells = library()
    path, geometry = path_cell(lib, cells)
    top_cell(lib, cells, path, geometry)
    os.makedirs(OUT, exist_ok=True)
    lib.write_gds(os.path.join(OUT, "bridge.gds"))
    drawn, plates = write_wiring(os.path.join(OUT, "bridge_wiring.spice"), drawn_resistance(cells, geometry))
    print(f"bridge: {OUT}/bridge.gds, drawn path {drawn:.3f} ohm, plate wiring {plates:.3f} ohm (typical)")


if __name__ == "__main__":
    main()
