#!/usr/bin/env python3
"""Draws the olesift capacitor bank (build/layout/capbank.gds) and writes the drawn resistance of
its plates as build/layout/capbank_wiring.spice."""

import math
import os
import re

import gdstk
import numpy as np

from draw import (
    CUTS, GATE_L, LAYERS, PITCH, Row, contact_column, cut_array, cuts, implants, inverter, label, metal, ohms, place,
    rect, row_rails, snap, spice_chain, via, vwire)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

UNIT = 30.0
UNIT_PITCH = 30.84      # capm.2a
COLUMNS = 20
ROWS = 11

# path 1's quadrant, mirrored about x = 0 and y = 0 for the other paths as in the bridge
X0 = 96.0               # plate pins 25.2 um from the bridge's plate planes, so that clockgen fits between the arrays
ZONE = 26.0             # entry zone between the pins and the array
Y0 = 6.0
XC = X0 + ZONE + 1.5    # first capm column
YC = Y0 + 1.0
ARRAY_W = COLUMNS * UNIT_PITCH - (UNIT_PITCH - UNIT)
ARRAY_H = ROWS * UNIT_PITCH - (UNIT_PITCH - UNIT)
XE = XC + ARRAY_W + 1.0
YT = YC + ARRAY_H + 1.0
SPINE_X1 = XC - 1.5
M5_SPACE = 1.6          # m5.2
A_M5_X = SPINE_X1 + M5_SPACE

# pins face the bridge's plate planes, b nearer the centre band
B_PIN = (14.2, 28.6)
A_PIN = (31.0, 45.4)

VSS_X = (X0 + 0.5, X0 + 2.5)
SET_X = X0 + 3.75
SWITCH_X = X0 + 5.0
SWITCH_Y = 29.8         # drain pads and the a island inside the a band
ISLAND_X = X0 + 11.0
HOLE = 1.6              # clearance of the a island in the b metal

SWITCH_ROW = Row(10.0, 1.0)
INVERTER_ROW = Row(2.0, 2.0)


def grid(cell, cut, x0, y0, x1, y1, pitch, keep=None):
    """Cuts on a square grid of the given pitch inside a box, where keep allows; returns the count."""
    size = CUTS[cut][0]
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    xs = (x0 + x1 - (nx - 1) * pitch - size) / 2
    ys = (y0 + y1 - (ny - 1) * pitch - size) / 2
    layer_number, datatype = LAYERS[cut]
    count = 0
    for i in range(nx):
        for j in range(ny):
            x = snap(xs + i * pitch)
            y = snap(ys + j * pitch)
            if keep and not keep(x + size / 2, y + size / 2):
                continue
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer_number, datatype=datatype))
            count += 1
    return count


def sheet(cell, layer, box, holes=()):
    """A rectangle of metal with square holes cut out of it."""
    layer_number, datatype = LAYERS[layer]
    shape = gdstk.rectangle(*[(snap(x), snap(y)) for x, y in (box[:2], box[2:])])
    cutters = [gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1))) for x0, y0, x1, y1 in holes]
    parts = gdstk.boolean(shape, cutters, "not", layer=layer_number, datatype=datatype) if cutters else [shape]
    for part in parts:
        part.layer, part.datatype = layer_number, datatype
        cell.add(part)


def unit_cell():
    """One cap_mim_m3_1 of 30 x 30 um: capm with its via3 contacts on a 2 um grid, and the via4
    grid to metal5 over it on a 4 um grid. The plates themselves are drawn over the whole array."""
    cell = gdstk.Cell("capbank_unit")
    rect(cell, "capm", 0, 0, UNIT, UNIT)
    contacts = grid(cell, "via3", 0.9, 0.9, UNIT - 0.9, UNIT - 0.9, 2.0)
    straps = grid(cell, "via4", 1.0, 1.0, UNIT - 1.0, UNIT - 1.0, 4.0)
    return cell, {"via3": contacts, "via4": straps}


def reset_pair():
    """Both reset switches of a path in one diffusion, 4 fingers of 10 um of nfet_01v8_lvt on b and
    4 on a, so that the reset loop closes through the vss columns between them. Drains rise on
    metal1 and metal2 to a pad above the gate bar, sources fall to the vss rail."""
    cell = gdstk.Cell("capbank_reset")
    row = SWITCH_ROW
    t = row.t
    nets = ["vss", "b", "vss", "b", "vss", "a", "vss", "a", "vss"]
    cx = [0.9 + k * PITCH for k in range(len(nets))]
    x0, x1 = cx[0] - 0.155, cx[-1] + 0.155
    rect(cell, "diff", x0, t - 10.0, x1, t)
    implants(cell, "n", x0, t - 10.0, x1, t)
    rect(cell, "lvtn", x0 - 0.18, t - 10.18, x1 + 0.18, t + 0.18)

    # gate bar over the finger ends, contacted on every finger
    yc = row.contact[0]
    gx = [cx[k] + 0.23 for k in range(len(nets) - 1)]
    for x in gx:
        rect(cell, "poly", x - 0.075, t - 10.13, x + GATE_L - 0.075, t + 0.52)
        rect(cell, "licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    rect(cell, "poly", gx[0] - 0.135, yc - 0.165, gx[-1] + 0.135, yc + 0.165)
    rect(cell, "npc", gx[0] - 0.185, yc - 0.185, gx[-1] + 0.185, yc + 0.185)
    px = cx[0] - 0.59
    rect(cell, "li", px - 0.085, yc - 0.165, gx[-1] + 0.085, yc + 0.165)
    via(cell, px, yc, "li", "m1")

    pad_y = (t + 0.62, t + 3.62)
    pads = {}
    for k, net in enumerate(nets):
        contact_column(cell, cx[k] - 0.155, t - 10.0, cx[k] + 0.155, t, False)
        y0, y1 = (0.0, t) if net == "vss" else (t - 10.0, pad_y[0])
        for layer in ("m1", "m2"):
            rect(cell, layer, cx[k] - 0.13, y0, cx[k] + 0.13, y1)
        cut_array(cell, "via1", cx[k] - 0.075, t - 9.9, cx[k] + 0.075, t - 0.1)
        if net != "vss":
            pads.setdefault(net, []).append(cx[k])
    for net, xs in pads.items():
        box = (xs[0] - 0.3, pad_y[0], xs[-1] + 0.3, pad_y[1])
        for layer in ("m1", "m2"):
            rect(cell, layer, *box)
        cut_array(cell, "via1", box[0] + 0.085, box[1] + 0.085, box[2] - 0.085, box[3] - 0.085)
        pads[net] = box

    # vss rail doubled in metal2
    rect(cell, "m2", x0 - 0.3, -0.24, x1 + 0.3, 0.24)
    cut_array(cell, "via1", x0, -0.16, x1, 0.16)
    return {"cell": cell, "width": x1 + 0.5, "set": (px, yc), "pads": pads}


def set_inverter(lib):
    """The reset inverter with its rails, in a cell of its own."""
    gate = inverter("capbank_setinv", INVERTER_ROW, 2.0, 2.0, 1)
    row = INVERTER_ROW
    # hvt pull-up, as the schematic's pfet_01v8_hvt
    rect(gate["cell"], "hvtp", 0.9 - 0.155 - 0.18, row.p0 - 0.18, 0.9 + 0.46 + 0.155 + 0.18, row.p0 + 2.0 + 0.18)
    lib.add(gate["cell"])
    cell = gdstk.Cell("capbank_drive")
    place(cell, gate["cell"], 0, 0)
    row_rails(cell, row, -0.2, gate["width"] + 0.2, 0.0)
    lib.add(cell)
    return {"cell": cell, "width": gate["width"], "pins": gate["pins"]}


def path_cell(lib, unit, unit_cuts, switch):
    cell = gdstk.Cell("capbank_path")
    counts = {}

    # array, with the top plate in metal4 and metal5 over the units
    cell.add(gdstk.Reference(unit, (XC, YC), columns=COLUMNS, rows=ROWS, spacing=(UNIT_PITCH, UNIT_PITCH)))
    top_box = (XC - 0.5, YC - 0.5, XC + ARRAY_W + 0.5, YC + ARRAY_H + 0.5)
    rect(cell, "m4", *top_box)
    rect(cell, "m5", A_M5_X, top_box[1], top_box[2], top_box[3])
    rect(cell, "m5", X0, A_PIN[0], A_M5_X + 1.0, A_PIN[1])
    counts["unit via3"] = unit_cuts["via3"] * COLUMNS * ROWS
    counts["unit via4"] = unit_cuts["via4"] * COLUMNS * ROWS

    # reset switches at the pins, set and vss buses beside them
    y = SWITCH_Y
    place(cell, switch["cell"], SWITCH_X, y)
    row_rails(cell, SWITCH_ROW, VSS_X[0], SWITCH_X + switch["width"], y, well=False)
    gx, gy = switch["set"]
    via(cell, SWITCH_X + gx, y + gy, "m1", "m2")
    rect(cell, "m2", SET_X - 0.15, y + gy - 0.2, SWITCH_X + gx, y + gy + 0.2)
    rect(cell, "m1", VSS_X[0], 0, VSS_X[1], YT - 0.5)
    pads = {net: (SWITCH_X + x0, y + y0, SWITCH_X + x1, y + y1) for net, (x0, y0, x1, y1) in switch["pads"].items()}

    # b drain up into the bottom plate
    box = pads["b"]
    cut_array(cell, "via2", box[0] + 0.085, box[1] + 0.085, box[2] - 0.085, box[3] - 0.085)

    # a drain on metal2 to an island through the b metal, up to the a band on metal5
    box = pads["a"]
    ay = (box[1] + box[3]) / 2
    rect(cell, "m2", box[0], box[1], ISLAND_X, box[3])
    rect(cell, "m2", ISLAND_X - 1.0, ay - 1.5, ISLAND_X + 1.0, ay + 1.5)
    cut_array(cell, "via2", ISLAND_X - 0.9, ay - 1.4, ISLAND_X + 0.9, ay + 1.4)
    rect(cell, "m3", ISLAND_X - 1.2, ay - 1.5, ISLAND_X + 1.2, ay + 1.5)
    cut_array(cell, "via3", ISLAND_X - 1.1, ay - 1.4, ISLAND_X + 1.1, ay + 1.4)
    rect(cell, "m4", ISLAND_X - 1.5, ay - 1.5, ISLAND_X + 1.5, ay + 1.5)
    cut_array(cell, "via4", ISLAND_X - 1.31, ay - 1.31, ISLAND_X + 1.31, ay + 1.31)
    hole = (ISLAND_X - 1.5 - HOLE, ay - 1.5 - HOLE, ISLAND_X + 1.5 + HOLE, ay + 1.5 + HOLE)

    def clear(x, y):
        return not (hole[0] - 0.5 < x < hole[2] + 0.5 and hole[1] - 0.5 < y < hole[3] + 0.5)

    # bottom plate, b entry and spine
    sheet(cell, "m3", (X0, Y0, XE, YT), [hole])
    rect(cell, "m4", X0, Y0, SPINE_X1, B_PIN[1])
    rect(cell, "m5", X0, B_PIN[0], SPINE_X1, B_PIN[1])
    counts["entry via4"] = cut_array(cell, "via4", X0 + 0.4, B_PIN[0] + 0.4, SPINE_X1 - 0.4, B_PIN[1] - 0.4)
    counts["entry via3"] = cut_array(cell, "via3", X0 + 0.3, Y0 + 0.3, SPINE_X1 - 0.3, B_PIN[1] - 0.3)
    # the spine's metal4 starts 1 um above the entry pad, so that the entry vias alone feed it
    spine_y = B_PIN[1] + 1.0
    sheet(cell, "m4", (X0, spine_y, SPINE_X1, YT), [hole])
    counts["spine via3"] = grid(cell, "via3", X0 + 0.3, spine_y + 0.3, SPINE_X1 - 0.3, YT - 0.3, 2.0, clear)
    spine_m5 = A_PIN[1] + M5_SPACE
    rect(cell, "m5", X0, spine_m5, SPINE_X1, YT)
    counts["spine via4"] = grid(cell, "via4", X0 + 0.4, spine_m5 + 0.4, SPINE_X1 - 0.4, YT - 0.4, 4.0)

    counts["hole"] = hole
    lib.add(cell)
    return cell, counts


# top cell, with set and vss crossing the centre column at the top

PATHS = {1: (1, 1), 2: (-1, 1), 3: (-1, -1), 4: (1, -1)}


def top_cell(lib, path, drive):
    cell = gdstk.Cell("capbank")
    for index, (sx, sy) in PATHS.items():
        rotation = math.pi if sx < 0 else 0
        reflect = (sx < 0) != (sy < 0)
        cell.add(gdstk.Reference(path, (0, 0), rotation=rotation, x_reflection=reflect))
        label(cell, "m5", f"b{index}", sx * (X0 + 1.0), sy * sum(B_PIN) / 2)
        label(cell, "m5", f"a{index}", sx * (X0 + 1.0), sy * sum(A_PIN) / 2)

    # vss and set from the left zone to the right one, the inverter hanging from the vss line
    rect(cell, "m1", -VSS_X[1], YT - 2.5, VSS_X[1], YT - 0.5)
    rect(cell, "m2", -SET_X - 0.15, YT - 9.15, SET_X + 0.15, YT - 8.85)

    # set runs down each side only as far as the lower switches, so that it carries no stub
    lowest = -(SWITCH_Y + SWITCH_ROW.contact[0])
    for sx in (1, -1):
        rect(cell, "m2", sx * SET_X - 0.15, lowest - 0.2, sx * SET_X + 0.15, YT - 8.85)
    label(cell, "m1", "vss", -X0, YT - 1.5)

    rail_y = YT - 2.26
    x = snap(-drive["width"] / 2)
    place(cell, drive["cell"], x, rail_y, flip=True)
    ox, oy = drive["pins"]["out"]
    via(cell, x + ox, rail_y - oy, "m1", "m2")
    vwire(cell, "m2", x + ox, rail_y - oy, YT - 9.0, 0.2)
    ix, iy = drive["pins"]["in"]
    via(cell, x + ix, rail_y - iy, "m1", "m3")
    vwire(cell, "m3", x + ix, rail_y - iy, YT - 13.0, 0.3)
    rect(cell, "m3", x + ix - 0.5, YT - 14.0, x + ix + 0.5, YT - 13.0)
    label(cell, "m3", "run", x + ix, YT - 13.5)
    label(cell, "m1", "vdd", x + drive["width"] / 2, rail_y - INVERTER_ROW.rail)
    lib.add(cell)
    return cell


# drawn resistance, each plate from its pin to the capacitor

def spreading_squares(width, height, feed, step=3.0):
    """Power-equivalent resistance, in squares, of a uniform sheet fed along part of its x = 0 edge
    (feed = (y0, y1) from its lower corner), with the current drawn evenly over its area as the
    capacitor under it draws it. A feed along the whole edge gives width / (3 height)."""
    if not (width > 0 and height > 0 and step > 0):
        raise ValueError(f"sheet of {width} x {height} um holds no cells")
    if not (0 <= feed[0] < feed[1] <= height):
        raise ValueError(f"feed {feed} lies outside the sheet's edge of {height} um")
    nx = max(2, round(width / step))
    ny = max(2, round(height / step))
    gx = (height / ny) / (width / nx)
    gy = 1 / gx
    centres = (np.arange(ny) + 0.5) * height / ny
    fed = ((centres > feed[0]) & (centres < feed[1])) * 2 * gx
    if not fed.any():
        raise ValueError(f"feed {feed} is narrower than one cell of {height / ny:.2f} um")

    def conduct(v):
        out = fed * v * (np.arange(nx) == 0)[:, None]
        step_x = gx * (v[1:, :] - v[:-1, :])
        out[1:, :] += step_x
        out[:-1, :] -= step_x
        step_y = gy * (v[:, 1:] - v[:, :-1])
        out[:, 1:] += step_y
        out[:, :-1] -= step_y
        return out

    # conjugate gradients on the five-point sheet, one unit of current drawn in all
    sink = np.full((nx, ny), 1.0 / (nx * ny))
    v = np.zeros_like(sink)
    residual = sink.copy()
    direction = residual.copy()
    norm = np.sum(residual * residual)
    for _ in range(20 * (nx + ny)):
        product = conduct(direction)
        alpha = norm / np.sum(direction * product)
        v += alpha * direction
        residual -= alpha * product
        new_norm = np.sum(residual * residual)
        if new_norm < 1e-24 * np.sum(sink * sink):
            return float(np.sum(sink * v))
        direction = residual + new_norm / norm * direction
        norm = new_norm
    raise ValueError("sheet solution did not converge")


def strap_pieces(name, segments, y0, y1, feed_y):
    """A strap along y from y0 to y1, fed at feed_y and drawn evenly along its length. Each segment
    (ya, yb, layers) becomes a strap of the length that loses the same power: the integral of
    (i(y) / I)**2 over the segment, with i falling linearly to zero at both ends of the strap."""
    span = y1 - y0
    if span <= 0 or not y0 <= feed_y <= y1:
        raise ValueError(f"{name}: strap from {y0} to {y1} fed at {feed_y}")

    def loss_length(a, b):
        if b <= feed_y:
            return span / 3 * (((b - y0) / span) ** 3 - ((a - y0) / span) ** 3)
        if a >= feed_y:
            return span / 3 * (((y1 - a) / span) ** 3 - ((y1 - b) / span) ** 3)
        return loss_length(a, feed_y) + loss_length(feed_y, b)

    pieces = []
    for k, (a, b, layers) in enumerate(segments):
        length = loss_length(max(a, y0), min(b, y1))
        if length > 1e-3:
            pieces.append(metal(f"{name} {k + 1}", layers, length))
    return pieces


def plate_chains(counts):
    zone = SPINE_X1 - X0
    pin_b = B_PIN[1] - B_PIN[0]
    pin_a = A_PIN[1] - A_PIN[0]
    spine_y = B_PIN[1] + 1.0
    spine_m5 = A_PIN[1] + M5_SPACE
    hole = counts["hole"]
    hole_y = (hole[1], hole[3])
    hole_w = hole[2] - hole[0]

    # b from its island through the entry vias and up the spine into the bottom plate
    segments = [
        (Y0, B_PIN[1], [("m3", zone), ("m4", zone)]),
        (B_PIN[1], spine_y, [("m3", zone)]),
        (spine_y, hole_y[0], [("m3", zone), ("m4", zone)]),
        (hole_y[0], hole_y[1], [("m3", zone - hole_w), ("m4", zone - hole_w)]),
        (hole_y[1], spine_m5, [("m3", zone), ("m4", zone)]),
        (spine_m5, YT, [("m3", zone), ("m4", zone), ("m5", zone)]),
    ]
    height = YT - Y0
    b = [
        metal("b pin island", [("m5", pin_b)], zone / 3),
        cuts("b entry via4", "via4", counts["entry via4"]),
        cuts("b entry via3", "via3", counts["entry via3"]),
    ] + strap_pieces("b spine", segments, Y0, YT, sum(B_PIN) / 2) + [
        cuts("b spine via3", "via3", counts["spine via3"]),
        cuts("b spine via4", "via4", counts["spine via4"]),
        metal("b bottom plate", [("m3", height)], height * spreading_squares(XE - SPINE_X1, height, (0, height))),
    ]

    # a along its metal5 band, then spreading over the top plate
    width = ARRAY_W + 1.0
    height = ARRAY_H + 1.0
    base = YC - 0.5
    squares = spreading_squares(width, height, (A_PIN[0] - base, A_PIN[1] - base))
    a = [
        metal("a pin band", [("m5", pin_a)], A_M5_X - X0),
        metal("a top plate", [("m4", height), ("m5", height)], height * squares),
        cuts("a top plate via4", "via4", counts["unit via4"]),
        cuts("a capacitor contacts", "via3", counts["unit via3"]),
    ]
    return {"a": a, "b": b}


# the kit's high res corner at the hottest corner temperature, for the worst-corner figure

WORST = {"name": "ss_hot", "file": "res_high__cap_high.spice", "temp": 85.0}
# sheet or cut value, and the stem of its temperature coefficients
KIT_NAMES = {"m3": ("rm3", "rm3"), "m4": ("rm4", "rm4"), "m5": ("rm5", "rm5"),
             "via3": ("rcvia3", "rvia3"), "via4": ("rcvia4", "rvia4")}
TNOM = 30.0


def kit_values(corner_file):
    folder = os.path.join(PDK, "sky130A", "libs.tech", "ngspice")
    with open(os.path.join(folder, "r+c", corner_file)) as handle:
        corner = handle.read()
    with open(os.path.join(folder, "sky130_fd_pr__model__r+c.model.spice")) as handle:
        model = handle.read()
    values = {}
    for key, (name, stem) in KIT_NAMES.items():
        found = [re.search(rf"\b{pattern}\s*=\s*([-+0-9.eE]+)", text)
                 for pattern, text in ((name, corner), ("tc1" + stem, model), ("tc2" + stem, model))]
        if not all(found):
            raise ValueError(f"{name} or its temperature coefficients are missing from the kit")
        values[key] = tuple(float(match.group(1)) for match in found)
    return values


def corner_ohms(chain, values, temp):
    def scaled(key):
        base, tc1, tc2 = values[key]
        return base * (1 + tc1 * (temp - TNOM) + tc2 * (temp - TNOM) ** 2)

    total = 0.0
    for piece in chain:
        if "cut" in piece:
            total += scaled(piece["cut"]) / piece["m"]
        else:
            total += 1 / sum(width / (scaled(layer) * piece["l"]) for layer, width in piece["layers"])
    return total


def write_wiring(path, chains, worst):
    lines = [
        "* capbank plate resistance, generated by layout/capbank.py from the drawn capbank",
        "* each plate from the bridge's side of its pin to the capacitor: entry vias, straps and spreading,",
        f"* a {ohms(chains['a']):.4f} ohm and b {ohms(chains['b']):.4f} ohm at tt, "
        f"a {worst['a']:.4f} ohm and b {worst['b']:.4f} ohm at {WORST['name']}",
        "",
        ".subckt capbank_wiring ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 a1 a2 a3 a4 b1 b2 b3 b4",
    ]
    for index in range(1, 5):
        for side in "ab":
            lines.append("")
            spice_chain(lines, f"p{side}{index}", f"c{side}{index}", f"{side}{index}", chains[side])
    lines += [".ends capbank_wiring", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


def library():
    lib = gdstk.Library("capbank")
    unit, unit_cuts = unit_cell()
    lib.add(unit)
    switch = reset_pair()
    lib.add(switch["cell"])
    drive = set_inverter(lib)
    path, counts = path_cell(lib, unit, unit_cuts, switch)
    top = top_cell(lib, path, drive)
    return lib, top, counts


def main():
    lib, top, counts = library()
    os.makedirs(OUT, exist_ok=True)
    lib.write_gds(os.path.join(OUT, "capbank.gds"))
    chains = plate_chains(counts)
    values = kit_values(WORST["file"])
    worst = {side: corner_ohms(chain, values, WORST["temp"]) for side, chain in chains.items()}
    write_wiring(os.path.join(OUT, "capbank_wiring.spice"), chains, worst)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"capbank: {OUT}/capbank.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um ({(x1 - x0) * (y1 - y0) * 1e-6:.3f} mm2)")
    for side in "ab":
        print(f"plate {side}: {ohms(chains[side]):.4f} ohm at tt, {worst[side]:.4f} ohm at {WORST['name']}")


if __name__ == "__main__":
    main()
