#!/usr/bin/env python3
"""Window of en against ckp in which the first ph1 after a wake moves by one ckp period.

Short runs of the clockgen schematic at each corner, with en stepped against a ckp rising edge and
the window found by bisection with a fixed number of steps.
"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

F_LO = 433.92e6
CLOCK_PERIOD = 0.5 / F_LO
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, -40),
    "ss_hot": ("ss", 1.7, 85),
    "ff_hot": ("ff", 1.9, 85),
}
# ckp rising edge that en is stepped against, counted from the first
REFERENCE_EDGE = 1
# a first ph1 this far from its slot is taken as inside the window
TOLERANCE = 10e-12
# scan offsets in ckp periods, the last one period after the first
SCAN = [(index + 0.5) / 4 for index in range(5)]
JUMP_STEPS = 9
EDGE_STEPS = 2
STEP = 10e-12


class WindowError(Exception):
    """A run failed, or its first ph1 did not give a window."""


def reference_edge():
    """Time of the reference ckp rising edge at half swing (the source starts its first rise at 0.2 ns)."""
    return 0.2e-9 + 25e-12 + REFERENCE_EDGE * CLOCK_PERIOD


def enable_pulse(offset, vdd):
    """en's source, reaching half swing offset after the reference edge."""
    return f"0 {vdd} {reference_edge() + offset - 25e-12} 50p 50p 1 2"


def deck(corner):
    library, vdd, temperature = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"""olesift wake window, {corner}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {library}
.temp {temperature}
.param vdd={vdd}
.include {ROOT / 'circuits/clockgen.spice'}
.param tck={CLOCK_PERIOD}
vsupply vdd 0 {{vdd}}
vckp ckp_s 0 pulse(0 {{vdd}} 0.2n 50p 50p {{tck/2-50p}} {{tck}})
vckn ckn_s 0 pulse({{vdd}} 0 0.2n 50p 50p {{tck/2-50p}} {{tck}})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 pulse({enable_pulse(0.0, vdd)})
ren en_s en 50
xclock ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd 0 clockgen
cph1 ph1 0 25f
cph2 ph2 0 25f
cph3 ph3 0 25f
cph4 ph4 0 25f
clo lo_clk 0 20f
crun run 0 150f
.options klu
.end
"""


def first_ph1_delay(lines):
    """First ph1 rise from the reference ckp edge, from the output of one run."""
    errors = [line for line in lines if re.search(r"\b(Error|ERROR)\b|Timestep too small|aborted|failed", line)]
    found = re.findall(r"^\s*first_ph1\s*=\s*([-+0-9.eE]+)", "".join(lines), re.M)
    if errors or len(found) != 1:
        raise WindowError(f"the run gave {len(found)} first ph1 edges: {errors[:2]}")
    return float(found[0]) - reference_edge()


class Session:
    """One ngspice process per corner, fed a run per en offset, so the models load once."""

    MARK = "wake-window-done"

    def __init__(self, corner, folder):
        self.corner = corner
        self.vdd = CORNERS[corner][1]
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "wake.sp").write_text(deck(corner))
        self.log = open(self.folder / "wake.log", "w")
        # line-buffered, because ngspice holds a piped stdout until it exits
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", "wake.sp"], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env=blocks.spice_environment(self.folder))
        self.send(["set num_threads=1", "save v(ph1)"])
        self.runs = 0

    def send(self, commands):
        self.process.stdin.write("\n".join(commands + [f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                return lines
            lines.append(line)
        raise WindowError(f"ngspice stopped at {self.corner}: {lines[-3:]}")

    def delay(self, offset):
        stop = reference_edge() + 6.5 * CLOCK_PERIOD
        self.runs += 1
        return first_ph1_delay(self.send([
            f"alter @ven[pulse] = [ {enable_pulse(offset, self.vdd)} ]",
            f"tran {STEP} {stop} 0 {STEP}",
            f"meas tran first_ph1 when v(ph1)={self.vdd / 2} rise=1",
            "destroy all",
        ]))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def window(delay, start, stop, clock_period, tolerance=TOLERANCE, jump_steps=JUMP_STEPS, edge_steps=EDGE_STEPS):
    """Window of en offsets between start and stop around the one-period jump of delay(offset).

    delay must sit on one slot at start and one clock period later at stop. The jump is bisected
    first, and each edge then from the tightest bracket that the probes so far give. Returns the
    window's start, jump and end, each the middle of its last bracket, with the two slots.
    """
    probes = {}

    def probe(offset):
        if offset not in probes:
            probes[offset] = delay(offset)
        return probes[offset]

    early, late = probe(start), probe(stop)
    if abs(late - early - clock_period) > tolerance:
        raise WindowError(f"the first ph1 moved {(late - early) * 1e12:.1f} ps across the bracket, not one clock period")

    def bisect(beyond, steps):
        low = max(offset for offset, value in probes.items() if not beyond(value))
        high = min(offset for offset, value in probes.items() if beyond(value) and offset > low)
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if beyond(probe(middle)):
                high = middle
            else:
                low = middle
        return low, high

    jump = bisect(lambda value: value > early + 0.5 * clock_period, jump_steps)
    opening = bisect(lambda value: abs(value - early) > tolerance, edge_steps)
    closing = bisect(lambda value: abs(value - late) <= tolerance, edge_steps)
    if not opening[1] <= jump[1] or not closing[0] >= jump[0]:
        raise WindowError("the window does not hold its jump")
    return {
        "start": 0.5 * sum(opening),
        "jump": 0.5 * sum(jump),
        "end": 0.5 * sum(closing),
        "resolution": max(opening[1] - opening[0], jump[1] - jump[0], closing[1] - closing[0]),
        "early_slot": early,
        "late_slot": late,
        "probes": len(probes),
    }


def bracket(offsets, delays, clock_period, tolerance=TOLERANCE):
    """The two neighbouring scan offsets across which the first ph1 moves by one clock period."""
    steps = [index for index in range(len(offsets) - 1) if delays[index + 1] - delays[index] > 0.5 * clock_period]
    if len(steps) != 1:
        raise WindowError(f"the first ph1 jumped {len(steps)} times over the scan")
    if abs(delays[-1] - delays[0] - clock_period) > tolerance:
        raise WindowError("the scan does not span exactly one clock period of the first ph1")
    return offsets[steps[0]], offsets[steps[0] + 1]


def corner_window(corner, folder):
    session = Session(corner, Path(folder) / corner)
    try:
        offsets = [fraction * CLOCK_PERIOD for fraction in SCAN]
        delays = [session.delay(offset) for offset in offsets]
        start, stop = bracket(offsets, delays, CLOCK_PERIOD)
        known = dict(zip(offsets, delays))
        result = window(lambda offset: known[offset] if offset in known else session.delay(offset), start, stop, CLOCK_PERIOD)
        result["runs"] = session.runs
    finally:
        session.close()
    return result


def table(results):
    lines = [
        "| corner | jump after the ckp rise (ps) | jump before the ckp fall (ps) | window width (ps) "
        "| first ph1 after the ckp rise (ckp periods) | runs |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        width = result["end"] - result["start"]
        shown = f"below {result['resolution'] * 1e12:.1f}" if width < result["resolution"] else f"{width * 1e12:.1f}"
        lines.append(
            f"| {corner} | {result['jump'] * 1e12:.1f} | {(0.5 * CLOCK_PERIOD - result['jump']) * 1e12:.1f} | {shown} "
            f"| {result['early_slot'] / CLOCK_PERIOD:.2f} | {result['runs']} |")
    return "\n".join(lines)


def main():
    folder = ROOT / "build/wake_window"
    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            jobs = {corner: pool.submit(corner_window, corner, folder) for corner in CORNERS}
            results = {corner: job.result() for corner, job in jobs.items()}
    except (WindowError, blocks.BlockError, OSError) as error:
        print(f"wake window: {error}", file=sys.stderr)
        return 1
    text = table(results)
    print(f"en offsets from the ckp rise at half swing, ckp at {2 * F_LO / 1e6:.2f} MHz, "
          f"window edges where the first ph1 leaves its slot by {TOLERANCE * 1e12:.0f} ps")
    print(text)
    (folder / "window.md").write_text(text + "\n")
    (folder / "window.json").write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
