#!/usr/bin/env python3
"""Draws the olesift clock generator (build/layout/clockgen.gds) from the devices of circuits/clockgen.spice."""

import os
import re

import gdstk

from draw import contact_column, cut_array, implants, label, place, rect, via, vwire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
SCHEMATIC = os.path.join(ROOT, "circuits", "clockgen.spice")

# rows: vss rail at y = 0, nmos islands, a channel of metal2 tracks, pmos islands, vdd rail.
# nmos pins rise to their track on metal1, pmos pins come down on metal3, so the two never meet.
N_BOTTOM = 0.5
N_SD = 0.31          # contacted source/drain length
P_SD = 0.48          # on a pmos whose neighbouring columns both drop on metal3, which needs 0.63 um pitch
GATE_TO_DIFF = {"n": 0.45, "p": 0.5}
GAP = {"n": 0.35, "p": 0.5}
HVT_GAP = 0.8
TRACK = 0.5
TRACK_W = 0.28
VSS_X = 0.4
VDD_X = 1.1
FIRST_X = 1.8
RAIL_STRAP = 0.6
MAX_FINGER = 2.25
ISOLATED = {"rxp", "rxp_b", "rxn", "rxn_b", "clk_n", "clk_p", "clk_n_b", "clk_p_b", "i", "q", "i_b", "q_b"}


def schematic_devices():
    devices = {}
    with open(SCHEMATIC) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("x"):
                continue
            name, drain, gate, source, _, model = fields[:6]
            values = dict(field.split("=") for field in fields[6:])
            devices[name[1:]] = {
                "d": drain, "g": gate, "s": source,
                "kind": "n" if "nfet" in model else "p",
                "hvt": model.endswith("hvt"),
                "w": float(values["w"]), "l": float(values["l"]), "nf": int(values.get("nf", 1)),
                "group": name[1:].split("_")[0],
            }
    return devices


class Row:
    """One row of islands, one device each, with a metal2 track for every net but the rails."""

    def __init__(self, name, nmos, pmos, left=(), right=(), track=TRACK, fixed=None):
        self.cell = gdstk.Cell(name)
        self.track = track
        # nets held on given track levels, so that a neighbouring row's tracks meet them end to end
        self.fixed = dict(fixed or {})
        # wide devices are split into parallel fingers, which keeps the rows low
        self.nmos = [self.folded(d) for d in nmos]
        self.pmos = [self.folded(d) for d in pmos]
        self.left = list(left)
        self.right = list(right)
        self.pins = {}
        self.track_y = {}

    @staticmethod
    def folded(device):
        folds = -(-device["w"] / device["nf"] // MAX_FINGER)
        return dict(device, nf=device["nf"] * int(folds))

    def finger(self, device):
        return device["w"] / device["nf"]

    def sd(self, device, kind):
        if kind == "n":
            return N_SD
        dropped = [net != "vdd" for net in self.columns(device)]
        return P_SD if any(a and b for a, b in zip(dropped, dropped[1:])) else N_SD

    def length(self, device, kind):
        sd = self.sd(device, kind)
        return GATE_TO_DIFF[kind] + (device["nf"] + 1) * sd + device["nf"] * device["l"]

    def columns(self, device):
        return [device["s"] if k % 2 == 0 else device["d"] for k in range(device["nf"] + 1)]

    def draw(self, n_height=0.0):
        n_height = max([n_height] + [self.finger(d) for d in self.nmos])
        p_height = max(self.finger(d) for d in self.pmos)
        levels = self.assign(self.collect())
        self.n_top = N_BOTTOM + n_height
        self.channel = self.n_top + 1.2
        for net, level in levels.items():
            self.track_y[net] = self.channel + level * self.track
        self.stack_y = self.channel + (max(levels.values()) + 1) * self.track + 0.05
        self.p_bottom = self.stack_y + 0.6 + 0.52
        self.p_top = self.p_bottom + p_height
        self.rail = self.p_top + 0.5
        self.width = max(self.n_end, self.p_end) + 0.5

        for device, x in self.n_places:
            self.island(device, x, "n")
        for device, x in self.p_places:
            self.island(device, x, "p")
        self.rails()
        self.tracks()
        return self

    def collect(self):
        """Places the islands, the nmos and pmos of each gate from a common left edge, and finds the
        span of every net."""
        groups = list(dict.fromkeys(device["group"] for device in self.nmos + self.pmos))
        self.n_places, self.p_places = [], []
        x = {"n": FIRST_X, "p": FIRST_X}
        hvt_before = {"n": False, "p": False}
        for group in groups:
            left = max(x.values())
            for kind, devices, places in (("n", self.nmos, self.n_places), ("p", self.pmos, self.p_places)):
                x[kind] = left
                for device in (d for d in devices if d["group"] == group):
                    if places and device["hvt"] != hvt_before[kind]:
                        x[kind] += HVT_GAP - GAP[kind]
                    places.append((device, x[kind]))
                    x[kind] += self.length(device, kind) + GAP[kind]
                    hvt_before[kind] = device["hvt"]
        self.n_end, self.p_end = x["n"], x["p"]
        used = set()
        for device in self.nmos:
            used.add(device["g"])
            used.update(net for net in self.columns(device) if net != "vss")
        for device in self.pmos:
            used.add(device["g"])
            used.update(net for net in self.columns(device) if net != "vdd")
        used |= set(self.left) | set(self.right)
        self.span = {}
        for kind, places in (("n", self.n_places), ("p", self.p_places)):
            for device, x in places:
                end = x + self.length(device, kind)
                for net in [device["g"]] + self.columns(device):
                    if net in used:
                        low, high = self.span.get(net, (x, end))
                        self.span[net] = (min(low, x), max(high, end))
        for net in {"vss", "vdd"} & used:
            self.span[net] = (0.0, self.span[net][1])
        width = max(self.n_end, self.p_end) + 0.5
        for net in self.left:
            self.span[net] = (0.0, self.span.get(net, (0.0, 0.0))[1])
        for net in self.right:
            self.span[net] = (self.span.get(net, (width, width))[0], width)
        return sorted(used, key=lambda net: (self.span[net][0], net))

    def assign(self, nets):
        """Shares tracks between nets whose spans do not meet, lowest free track first. The
        receivers' outputs keep the tracks beside them empty, since they are weak and toggle, and so
        do the gated clocks and the divider's outputs."""
        taken = []
        levels = {}

        def free(level, low, high):
            return level < 0 or level >= len(taken) or all(b + 0.6 < low or a - 0.6 > high for a, b in taken[level])

        for net, level in self.fixed.items():
            while len(taken) <= level + 1:
                taken.append([])
            taken[level].append(self.span[net])
            levels[net] = level
        for net in (n for n in nets if n not in self.fixed):
            low, high = self.span[net]
            lonely = net in ISOLATED
            level = 0
            while not (free(level, low, high) and (not lonely or (free(level - 1, low, high) and free(level + 1, low, high)))):
                level += 1
            while len(taken) <= level + 1:
                taken.append([])
            for k in ((level - 1, level, level + 1) if lonely else (level,)):
                if k >= 0:
                    taken[k].append((low, high))
            levels[net] = level
        return levels

    def pin(self, net, x):
        self.pins.setdefault(net, []).append(x)

    def island(self, device, x, kind):
        cell = self.cell
        wf = self.finger(device)
        nf = device["nf"]
        gate_l = device["l"]
        sd = self.sd(device, kind)
        xd = x + GATE_TO_DIFF[kind]
        x_end = xd + (nf + 1) * sd + nf * gate_l
        # islands meet the channel, so that only the rail columns are long
        if kind == "n":
            y0, y1 = self.n_top - wf, self.n_top
            yc = y1 + 0.35
        else:
            y0, y1 = self.p_bottom, self.p_bottom + wf
            yc = y0 - 0.35
        rect(cell, "diff", xd, y0, x_end, y1)
        implants(cell, "phvt" if device["hvt"] else kind, xd, y0, x_end, y1)

        # fingers joined by a poly bar on the channel side, contacted at the island's left
        for k in range(nf):
            fx = xd + sd + k * (sd + gate_l)
            if kind == "n":
                rect(cell, "poly", fx, y0 - 0.13, fx + gate_l, yc)
            else:
                rect(cell, "poly", fx, yc, fx + gate_l, y1 + 0.13)
        last = xd + nf * (sd + gate_l)
        rect(cell, "poly", x - 0.135, yc - 0.17, last, yc + 0.17)
        rect(cell, "licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        rect(cell, "npc", x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
        via(cell, x, yc, "li", "m1")
        self.stub(device["g"], x, yc, kind)

        for k, net in enumerate(self.columns(device)):
            cx = xd + sd / 2 + k * (sd + gate_l)
            contact_column(cell, cx - 0.085, y0, cx + 0.085, y1, False)
            rect(cell, "m1", cx - 0.13, y0, cx + 0.13, y1)
            if kind == "n" and net == "vss":
                rect(cell, "m1", cx - 0.13, 0.0, cx + 0.13, y1)
            elif kind == "p" and net == "vdd":
                rect(cell, "m1", cx - 0.13, y0, cx + 0.13, self.rail)
            else:
                self.stub(net, cx, y0 if kind == "p" else y1, kind)

    def stub(self, net, x, y, kind):
        """Metal1 up from an nmos pin, or down from a pmos pin through a via stack and metal3, to its track."""
        cell = self.cell
        ty = self.track_y[net]
        self.pin(net, x)
        if kind == "n":
            rect(cell, "m1", x - 0.13, y, x + 0.13, ty + 0.16)
            rect(cell, "via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
        else:
            sy = self.stack_y
            rect(cell, "m1", x - 0.13, sy - 0.16, x + 0.13, y)
            rect(cell, "via1", x - 0.075, sy - 0.075, x + 0.075, sy + 0.075)
            rect(cell, "m2", x - 0.185, sy - 0.185, x + 0.185, sy + 0.185)
            rect(cell, "via2", x - 0.1, sy - 0.1, x + 0.1, sy + 0.1)
            rect(cell, "m3", x - 0.165, ty - 0.165, x + 0.165, sy + 0.165)
            rect(cell, "via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

    def rails(self):
        cell = self.cell
        x0, x1 = 0.0, self.width
        for y, select in ((0.0, "psdm"), (self.rail, "nsdm")):
            rect(cell, "m1", x0, y - 0.24, x1, y + 0.24)
            # metal2 and metal3 over each rail, since the row's current runs its whole length
            rect(cell, "m2", x0, y - RAIL_STRAP, x1, y + RAIL_STRAP)
            rect(cell, "m3", x0, y - RAIL_STRAP, x1, y + RAIL_STRAP)
            cut_array(cell, "via1", x0 + 0.3, y - 0.155, x1 - 0.3, y + 0.155)
            cut_array(cell, "via2", x0 + 0.3, y - 0.155, x1 - 0.3, y + 0.155)
            rect(cell, "tap", x0 + 0.1, y - 0.15, x1 - 0.1, y + 0.15)
            rect(cell, select, x0 - 0.025, y - 0.275, x1 + 0.025, y + 0.275)
            cut_array(cell, "licon", x0 + 0.25, y - 0.085, x1 - 0.25, y + 0.085)
            rect(cell, "li", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
            cut_array(cell, "mcon", x0 + 0.25, y - 0.085, x1 - 0.25, y + 0.085)
        rect(cell, "nwell", x0 - 0.2, self.stack_y + 0.35, x1 + 0.2, self.rail + 0.45)

        # rails onto their tracks where a gate or a pmos pin needs them
        if "vss" in self.track_y:
            ty = self.track_y["vss"]
            rect(cell, "m1", VSS_X - 0.13, 0.0, VSS_X + 0.13, ty + 0.16)
            rect(cell, "via1", VSS_X - 0.075, ty - 0.075, VSS_X + 0.075, ty + 0.075)
            self.pin("vss", VSS_X)
        if "vdd" in self.track_y:
            ty = self.track_y["vdd"]
            rect(cell, "m3", VDD_X - 0.165, ty - 0.165, VDD_X + 0.165, self.rail - RAIL_STRAP)
            rect(cell, "via2", VDD_X - 0.1, ty - 0.1, VDD_X + 0.1, ty + 0.1)
            self.pin("vdd", VDD_X)

    def tracks(self):
        for net, y in self.track_y.items():
            xs = self.pins.get(net, [])
            x0 = 0.0 if net in self.left else min(xs) - 0.2
            x1 = self.width if net in self.right else max(xs) + 0.2
            if not xs and net not in self.left and net not in self.right:
                raise ValueError(f"{self.cell.name}: net {net} has no pin")
            rect(self.cell, "m2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)

    def port(self, net):
        return self.track_y[net]


# phase driver: nand, output inverter with its tie-high stack and the load on the phase node, one cell
# for all four phases; the load's drains and sources are pins, tied at the top to lo_clk, lo_hold or a rail

def phase_driver(devices):
    def copy(name, group, **nets):
        device = dict(devices[name])
        device.update(nets, group=group)
        return device

    nmos = [
        copy("p1_na", "nand", d="b", g="ck", s="s"),
        copy("p1_nb", "nand", d="s", g="data", s="vss"),
        copy("dm1_n", "load", d="nd1", g="b", s="ns1"),
        copy("lh_na", "load", d="nd2", g="b", s="ns2"),
        copy("p1_in", "inverter", d="out", g="b", s="t"),
        copy("p1_it", "inverter", d="t", g="vdd", s="vss"),
    ]
    pmos = [
        copy("p1_pa", "nand", d="b", g="ck", s="vdd"),
        copy("p1_pb", "nand", d="b", g="data", s="vdd"),
        copy("dm1_p", "load", d="pd1", g="b", s="vdd"),
        copy("lh_pa", "load", d="pd2", g="b", s="vdd"),
        copy("p1_ip", "inverter", d="out", g="b", s="vdd"),
    ]
    for phase in (2, 3, 4):
        for name in ("pa", "pb", "na", "nb", "ip", "in", "it"):
            a, b = devices[f"p1_{name}"], devices[f"p{phase}_{name}"]
            if (a["w"], a["l"], a["nf"], a["hvt"]) != (b["w"], b["l"], b["nf"], b["hvt"]):
                raise ValueError(f"phase {phase} {name} differs from phase 1")
    left = ["ck", "data", "pd1", "pd2", "nd1", "ns1", "nd2", "ns2"]
    # its inputs leave on metal4 at 0.7 um pitch, over the logic row's metal2
    # the clock and data inputs toggle together and keep the quiet vdd track between them
    return Row("clockgen_phase", nmos, pmos, left=left, right=["out"], track=0.7,
               fixed={"ck": 0, "vdd": 1, "data": 2}).draw()


LOAD = {  # net of each load pin, by phase
    1: {"pd1": "vdd", "pd2": "lo_hold", "nd1": "vss", "ns1": "vss", "nd2": "lo_hold", "ns2": "lo_hold_x"},
    2: {"pd1": "vdd", "pd2": "vdd", "nd1": "vss", "ns1": "vss", "nd2": "vss", "ns2": "vss"},
    3: {"pd1": "lo_clk", "pd2": "lo_clk", "nd1": "lo_clk", "ns1": "lo_x", "nd2": "lo_clk", "ns2": "lo_x"},
    4: {"pd1": "vdd", "pd2": "vdd", "nd1": "vss", "ns1": "vss", "nd2": "vss", "ns2": "vss"},
}
INPUTS = {1: ("clk_n", "q"), 2: ("clk_p", "i"), 3: ("clk_n", "q_b"), 4: ("clk_p", "i_b")}
# bottom to top, so that the outputs run ph2, ph1, ph3, ph4 from the top as the bridge's lines do
STACK = [4, 3, 1, 2]
BUS = ["clk_n", "q", "q_b", "i", "i_b", "lo_clk", "lo_x", "lo_hold", "lo_hold_x", "clk_p", "vss", "vdd"]
BUS_PITCH = 0.8
POWER_W = 1.2


def bus_positions(x):
    positions = {}
    for net in BUS:
        if net in ("vss", "vdd"):
            x += POWER_W / 2 + 0.5
            positions[net] = x
            x += POWER_W / 2 + 0.5
        else:
            positions[net] = x
            x += BUS_PITCH
    return positions, x + 1.5


def tap(cell, x, y, low):
    """A bus line's via onto a metal2 jog (which runs 0.2 um past it) or a metal1 rail."""
    if low == "m1":
        rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def jog(cell, bus, stack, end, y):
    """A driver input: metal2 from the driver to a via stack, metal4 from there to its bus line."""
    rect(cell, "m2", stack - 0.2, y - TRACK_W / 2, end, y + TRACK_W / 2)
    rect(cell, "via2", stack - 0.1, y - 0.1, stack + 0.1, y + 0.1)
    rect(cell, "m3", stack - 0.21, y - 0.3, stack + 0.21, y + 0.3)
    for x in (stack, bus):
        rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m4", bus - 0.2, y - 0.17, stack + 0.2, y + 0.17)


# the slow row: synchronizer, wake and clock-gate latches with their receivers, each shared receiver between
# the latches it clocks, the run drivers, and the clock-gate latches last, beside the fast row that their
# enables cross to; all of it is still once the clock gates are open
SLOW = ["en", "s1", "s2", "rxp", "wb", "wd", "wa", "rxn", "wc", "run", "runb", "runo", "rgn", "gn", "gp", "rgp"]
# the fast row: gated clocks, divider and lo_clk, which toggle for as long as run is high. They sit in a
# row of their own, whose short channel keeps their pins' stubs and tracks short
FAST = ["ckn", "ckp", "li", "lq", "lo", "lh"]
# nets that leave the slow row for the fast row, on the same track level in both, so that each runs
# straight across on metal2
CROSSING = ["ckp", "ckn", "enable_n", "enable_p", "run_int", "run"]
ROW_GAP = 1.0


def row_of(devices, groups, name, **ports):
    order = {group: k for k, group in enumerate(groups)}
    inside = sorted((d for d in devices.values() if d["group"] in order and not d.get("driver")),
                    key=lambda d: order[d["group"]])
    nmos = [d for d in inside if d["kind"] == "n"]
    pmos = [d for d in inside if d["kind"] == "p"]
    return Row(name, nmos, pmos, fixed={net: k for k, net in enumerate(CROSSING)}, **ports)


def logic_rows(devices):
    for name, device in devices.items():
        # the phase drivers' own devices and their loads on the phase nodes are drawn in the driver cell
        device["driver"] = bool(re.match(r"(p[1-4]_|dm|lo_pa|lo_na|lh_pa|lh_na)", name))
    slow = row_of(devices, SLOW, "clockgen_slow", left=["ckp", "ckn", "en"], right=CROSSING)
    fast = row_of(devices, FAST, "clockgen_fast", left=CROSSING,
                  right=[net for net in BUS if net not in ("vss", "vdd")] + ["run"])
    height = max(slow.finger(d) for d in slow.nmos + fast.nmos)
    return slow.draw(height), fast.draw(height)


def top(lib):
    devices = schematic_devices()
    slow, fast = logic_rows(devices)
    driver = phase_driver(devices)
    cell = gdstk.Cell("clockgen")
    lib.add(slow.cell, fast.cell, driver.cell, cell)
    place(cell, slow.cell, 0, 0)
    fast_x = slow.width + ROW_GAP
    place(cell, fast.cell, fast_x, 0)
    for net in CROSSING:
        y = slow.port(net)
        if abs(y - fast.port(net)) > 1e-6:
            raise ValueError(f"{net} leaves the slow row at {y} but meets the fast row at {fast.port(net)}")
        rect(cell, "m2", slow.width - 0.2, y - TRACK_W / 2, fast_x + 0.2, y + TRACK_W / 2)
    # the vss rails join across the gap, and a metal3 strap in the gap joins the two vdd rails
    rect(cell, "m1", slow.width - 0.2, -0.24, fast_x + 0.2, 0.24)
    rect(cell, "m2", slow.width - 0.2, -RAIL_STRAP, fast_x + 0.2, RAIL_STRAP)
    rect(cell, "m3", slow.width - 0.2, -RAIL_STRAP, fast_x + 0.2, RAIL_STRAP)
    low, high = sorted((slow.rail, fast.rail))
    rect(cell, "m3", slow.width - 0.2, low - RAIL_STRAP, fast_x + 0.2, high + RAIL_STRAP)
    # one nwell over the gap, since the two rows' wells are closer than the well spacing
    rect(cell, "nwell", slow.width, min(slow.stack_y, fast.stack_y) + 0.35, fast_x, high + 0.45)

    # bus between the fast row and the drivers, one metal3 line a net
    right = fast_x + fast.width
    bus_x, drivers_x = bus_positions(right + 1.0)
    reach = {net: [] for net in BUS}

    for net in (n for n in BUS if n not in ("vss", "vdd")):
        y = fast.port(net)
        rect(cell, "m2", right, y - TRACK_W / 2, bus_x[net] + 0.2, y + TRACK_W / 2)
        tap(cell, bus_x[net], y, "m2")
        reach[net].append(y)
    for net, x, y in (("vss", right, 0.0), ("vdd", right, fast.rail)):
        rect(cell, "m1", x, y - 0.24, bus_x[net] + 0.3, y + 0.24)
        tap(cell, bus_x[net], y, "m1")
        reach[net].append(y)

    # drivers stacked beside the fast row's channel; only their vss rails must keep clear of the fast
    # row's vdd rail, which runs under them to its bus line
    pitch = driver.rail + RAIL_STRAP + 1.0
    start = (fast.channel + fast.stack_y) / 2 - len(STACK) * pitch / 2

    def clear(y0):
        return all(abs(y0 + k * pitch - rail) > 1.5 for k in range(len(STACK)) for rail in (fast.rail,))

    y = next(start + sign * 0.05 * k for k in range(400) for sign in (1, -1) if clear(start + sign * 0.05 * k))
    levels = sorted(driver.left, key=driver.port)
    stacks = {pin: drivers_x - (0.5 if k % 2 == 0 else 1.4) for k, pin in enumerate(levels)}
    for phase in STACK:
        place(cell, driver.cell, drivers_x, y)
        nets = dict(LOAD[phase])
        nets["ck"], nets["data"] = INPUTS[phase]
        for pin, net in nets.items():
            py = y + driver.port(pin)
            jog(cell, bus_x[net], stacks[pin], drivers_x, py)
            reach[net].append(py)
        for rail_y in (y, y + driver.rail):
            net = "vss" if rail_y == y else "vdd"
            rect(cell, "m1", bus_x[net] - 0.3, rail_y - 0.24, drivers_x, rail_y + 0.24)
            tap(cell, bus_x[net], rail_y, "m1")
            reach[net].append(rail_y)
        label(cell, "m2", f"ph{phase}", drivers_x + driver.width - 0.2, y + driver.port("out"))
        y += pitch

    # both clock lines run the whole span of either, so that they carry the same wire
    both = reach["clk_n"] + reach["clk_p"]
    for net in ("clk_n", "clk_p"):
        reach[net] = both
    for net, ys in reach.items():
        width = POWER_W if net in ("vdd", "vss") else 0.4
        vwire(cell, "m3", bus_x[net], min(ys), max(ys), width)

    # ports
    for net in ("ckp", "ckn", "en"):
        label(cell, "m2", net, 0.2, slow.port(net))
    label(cell, "m2", "run", right - 0.2, fast.port("run"))
    label(cell, "m2", "lo_clk", right - 0.2, fast.port("lo_clk"))
    label(cell, "m1", "vss", 0.5, 0.0)
    label(cell, "m1", "vdd", 0.5, slow.rail)
    return cell, slow, fast, driver


def main():
    lib = gdstk.Library("clockgen")
    cell, slow, logic, driver = top(lib)
    os.makedirs(OUT, exist_ok=True)
    lib.write_gds(os.path.join(OUT, "clockgen.gds"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"clockgen: {OUT}/clockgen.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{len(slow.track_y)} slow tracks, {len(logic.track_y)} fast tracks, {len(driver.track_y)} driver tracks")


if __name__ == "__main__":
    main()
