"""Drawing primitives shared by the olesift layout scripts: the kit's layers and cut rules,
rectangles, cut arrays and via stacks, wires, transistor rows of static gates, and the drawn
resistance of metal straps and cuts on the kit's metal and via models."""

import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# cut: size, space, enclosure by the layer below, by the layer above
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_BELOW = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# typical sheet resistance (ohm/sq) and cut resistance (ohm), from the kit's res_typical corner
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
CUT_OHMS = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
METAL_MODEL = {m: "sky130_fd_pr__res_generic_" + m for m in SHEET}
CUT_MODEL = {"mcon": "mrcl1", "via1": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3", "via4": "mrcvia4"}

PITCH = 0.46      # gate pitch: 0.15 gate and 0.31 of diffusion with one contact column
GATE_L = 0.15


def snap(v):
    return round(v / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(cell, layer, text, x, y):
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))
    rect(cell, layer, x - 0.005, y - 0.005, x + 0.005, y + 0.005)


def cut_array(cell, cut, x0, y0, x1, y1):
    """Fills a box with cuts, centred; returns the count."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"{cut} box {x1 - x0:.3f} x {y1 - y0:.3f} holds no cut")
    xs = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    ys = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    layer_number, datatype = LAYERS[cut]
    for i in range(nx):
        for j in range(ny):
            x = xs + i * pitch
            y = ys + j * pitch
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer_number, datatype=datatype))
    return nx * ny


def stack(cell, x0, y0, x1, y1, low, high):
    """Metal on every layer from low to high over the box, with cut arrays between; returns cut counts."""
    counts = {}
    first = METALS.index(low)
    last = METALS.index(high)
    for k in range(first, last + 1):
        rect(cell, METALS[k], x0, y0, x1, y1)
    for k in range(first, last):
        cut = CUT_BELOW[METALS[k]]
        margin = max(CUTS[cut][2], CUTS[cut][3])
        counts[cut] = cut_array(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    return counts


PAD = {"li": 0.17, "m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5, "m5": 1.6}


def via(cell, x, y, low, high, flat=False):
    """A single-cut stack at a point, each layer with a pad big enough for its cuts.
    flat gives metal3 and metal4 pads of 0.7 x 0.36 um, for tracks in narrow channels."""
    first = METALS.index(low)
    last = METALS.index(high)
    for k in range(first, last + 1):
        half = PAD[METALS[k]] / 2
        if METALS[k] == "li":
            rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        elif flat and METALS[k] in ("m3", "m4"):
            rect(cell, METALS[k], x - 0.35, y - 0.18, x + 0.35, y + 0.18)
        else:
            rect(cell, METALS[k], x - half, y - half, x + half, y + half)
    for k in range(first, last):
        cut = CUT_BELOW[METALS[k]]
        half = CUTS[cut][0] / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)


def hwire(cell, layer, x0, x1, y, width):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


# transistors

def implants(cell, kind, x0, y0, x1, y1):
    """Select and threshold implants around a diffusion box."""
    if kind.startswith("n"):
        rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    else:
        rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "nlvt":
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if kind == "phvt":
        rect(cell, "hvtp", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def contact_column(cell, x0, y0, x1, y1, horizontal):
    """Licons, li and mcons along one source/drain stripe; returns the licon and mcon counts."""
    if horizontal:
        yc = (y0 + y1) / 2
        n = cut_array(cell, "licon", x0 + 0.06, yc - 0.085, x1 - 0.06, yc + 0.085)
        rect(cell, "li", x0 - 0.02, yc - 0.085, x1 + 0.02, yc + 0.085)
        return n, cut_array(cell, "mcon", x0 + 0.06, yc - 0.085, x1 - 0.06, yc + 0.085)
    xc = (x0 + x1) / 2
    n = cut_array(cell, "licon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
    rect(cell, "li", xc - 0.085, y0 - 0.02, xc + 0.085, y1 + 0.02)
    return n, cut_array(cell, "mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)


# logic rows: vss rail at y = 0, n fingers up to t, gate contacts, p fingers from p0, rail at top

class Row:
    def __init__(self, wn, wp):
        self.wn = wn
        self.wp = wp
        self.t = wn + 0.45
        self.contact = (self.t + 0.355, self.t + 1.115)
        self.out = (self.t + 0.62, self.t + 0.92)
        self.p0 = self.t + 1.5
        self.rail = self.p0 + wp + 0.45
        self.nwell = (self.t + 0.8, self.rail + 0.45)


def gate_cell(name, row, ncols, pcols, gates, wn, wp):
    """A static gate: columns of source/drain nets, one gate net per finger.
    gates holds (net, contact row 0 or 1, pad side "L" or "R") for each finger."""
    cell = gdstk.Cell(name)
    first = 0.9
    cx = [first + k * PITCH for k in range(len(ncols))]
    t = row.t
    rect(cell, "diff", cx[0] - 0.155, t - wn, cx[-1] + 0.155, t)
    implants(cell, "n", cx[0] - 0.155, t - wn, cx[-1] + 0.155, t)
    top = t + 0.52
    if pcols:
        rect(cell, "diff", cx[0] - 0.155, row.p0, cx[-1] + 0.155, row.p0 + wp)
        implants(cell, "p", cx[0] - 0.155, row.p0, cx[-1] + 0.155, row.p0 + wp)
        top = row.p0 + wp + 0.13

    for k in range(len(gates)):
        x = cx[k] + 0.155
        rect(cell, "poly", x, t - wn - 0.13, x + GATE_L, top)

    pins = {}
    right_edge = cx[-1] + 0.155 + 0.35
    for net in dict.fromkeys(g[0] for g in gates):
        fingers = [k for k, g in enumerate(gates) if g[0] == net]
        level, side = gates[fingers[0]][1], gates[fingers[0]][2]
        yc = row.contact[level]
        gx = [cx[k] + 0.23 for k in fingers]
        rect(cell, "poly", gx[0] - 0.135, yc - 0.165, gx[-1] + 0.135, yc + 0.165)
        for x in gx:
            rect(cell, "licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        rect(cell, "npc", gx[0] - 0.185, yc - 0.185, gx[-1] + 0.185, yc + 0.185)
        if side == "L":
            px = cx[0] - 0.59
            rect(cell, "li", px - 0.085, yc - 0.165, gx[-1] + 0.085, yc + 0.165)
        else:
            px = cx[-1] + 0.59
            rect(cell, "li", gx[0] - 0.085, yc - 0.165, px + 0.085, yc + 0.165)
            right_edge = cx[-1] + 0.155 + 0.9
        via(cell, px, yc, "li", "m1")
        pins[net] = (px, yc)

    outs = []
    for k, net in enumerate(ncols):
        if net in (None, "mid"):
            continue
        contact_column(cell, cx[k] - 0.155, t - wn, cx[k] + 0.155, t, False)
        if net == "out":
            rect(cell, "m1", cx[k] - 0.13, t - wn, cx[k] + 0.13, row.out[1])
            outs.append(cx[k])
        else:
            rect(cell, "m1", cx[k] - 0.13, 0, cx[k] + 0.13, t)
    for k, net in enumerate(pcols or []):
        if net in (None, "mid"):
            continue
        contact_column(cell, cx[k] - 0.155, row.p0, cx[k] + 0.155, row.p0 + wp, False)
        if net == "out":
            rect(cell, "m1", cx[k] - 0.13, row.out[0], cx[k] + 0.13, row.p0 + wp)
            outs.append(cx[k])
        else:
            rect(cell, "m1", cx[k] - 0.13, row.p0, cx[k] + 0.13, row.rail)
    rect(cell, "m1", min(outs) - 0.13, row.out[0], max(outs) + 0.13, row.out[1])
    pins["out"] = (max(outs), sum(row.out) / 2)
    pins["out_left"] = min(outs)
    return {"cell": cell, "width": right_edge, "pins": pins}


def inverter(name, row, wn, wp, fingers):
    ncols = ["vss" if k % 2 == 0 else "out" for k in range(fingers + 1)]
    pcols = ["vdd" if k % 2 == 0 else "out" for k in range(fingers + 1)]
    return gate_cell(name, row, ncols, pcols, [("in", 0, "L")] * fingers, wn / fingers, wp / fingers)


def nand2(name, row, wn, wp):
    return gate_cell(name, row, ["out", "mid", "vss"], ["out", "vdd", "out"], [("a", 0, "L"), ("b", 1, "L")], wn, wp)


def nor2(name, row, wn, wp):
    return gate_cell(name, row, ["out", "vss", "out"], ["vdd", "mid", "out"], [("a", 0, "L"), ("b", 1, "L")], wn, wp)


def row_rails(cell, row, x0, x1, y, well=True):
    """Rails with their substrate and well ties under them."""
    for yc, kind in ((y, "p"), (y + row.rail, "n")):
        if kind == "n" and not well:
            continue
        rect(cell, "m1", x0, yc - 0.24, x1, yc + 0.24)
        rect(cell, "tap", x0 + 0.1, yc - 0.15, x1 - 0.1, yc + 0.15)
        if kind == "p":
            rect(cell, "psdm", x0 - 0.025, yc - 0.275, x1 + 0.025, yc + 0.275)
        else:
            rect(cell, "nsdm", x0 - 0.025, yc - 0.275, x1 + 0.025, yc + 0.275)
        cut_array(cell, "licon", x0 + 0.25, yc - 0.085, x1 - 0.25, yc + 0.085)
        rect(cell, "li", x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085)
        cut_array(cell, "mcon", x0 + 0.25, yc - 0.085, x1 - 0.25, yc + 0.085)
    if well:
        rect(cell, "nwell", x0 - 0.2, y + row.nwell[0], x1 + 0.2, y + row.nwell[1])


class Wiring:
    """Horizontal metal3 tracks and vertical metal2 drops between them and pins."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}

    def track(self, name, y):
        self.tracks[name] = [y, math.inf, -math.inf]

    def reach(self, name, x):
        t = self.tracks[name]
        t[1] = min(t[1], x)
        t[2] = max(t[2], x)

    def drop(self, name, x, y, pin="m1"):
        """Metal2 from the track to a pin at (x, y) on metal1 or metal2."""
        ty = self.tracks[name][0]
        self.reach(name, x)
        via(self.cell, x, ty, "m2", "m3")
        vwire(self.cell, "m2", x, ty, y, 0.2)
        if pin == "m1":
            via(self.cell, x, y, "m1", "m2")
        elif pin == "m3":
            via(self.cell, x, y, "m2", "m3")

    def draw(self):
        for name, (y, x0, x1) in self.tracks.items():
            hwire(self.cell, "m3", x0, x1, y, 0.3)


def place(parent, child, x, y, flip=False):
    parent.add(gdstk.Reference(child, (snap(x), snap(y)), x_reflection=flip))


def metal(name, layers, length):
    """A strap in parallel layers [(layer, width)], with its resistance at the typical corner."""
    if length <= 0 or any(width <= 0 for _, width in layers):
        raise ValueError(f"{name}: strap of no size")
    conductance = sum(width / (SHEET[layer] * length) for layer, width in layers)
    return {"name": name, "layers": layers, "l": length, "ohms": 1 / conductance}


def cuts(name, cut, count):
    if count < 1:
        raise ValueError(f"{name}: no {cut} cuts")
    return {"name": name, "cut": cut, "m": count, "ohms": CUT_OHMS[cut] / count}


def ohms(chain):
    return sum(piece["ohms"] for piece in chain)


def spice_chain(lines, prefix, start, end, chain):
    node = start
    for k, piece in enumerate(chain):
        last = k == len(chain) - 1
        nxt = end if last else f"{prefix}_{k + 1}"
        if "cut" in piece:
            lines.append(f"r{prefix}{k + 1} {node} {nxt} {CUT_MODEL[piece['cut']]} m={piece['m']}")
        else:
            for j, (layer, width) in enumerate(piece["layers"]):
                lines.append(f"r{prefix}{k + 1}{'abc'[j]} {node} {nxt} {METAL_MODEL[layer]} w={width:.3f} l={piece['l']:.3f}")
        node = nxt
