#!/usr/bin/env python3
"""Device tables for sizing, from ngspice sweeps of the kit's 1.8 V devices at the locked corners.

Writes sizing/tables/gmid.csv, switch.csv and inverter.csv. Every table is generated; rerun with
`make tables` after a model or corner change.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, -40),
    "ss_hot": ("ss", 1.7, 85),
    "ff_hot": ("ff", 1.9, 85),
}

# device, polarity, lengths swept (the lvt PMOS has no bin below 0.35 um)
DEVICES = [
    ("nfet_01v8", 1, [0.15, 0.5, 1.0]),
    ("nfet_01v8_lvt", 1, [0.15, 0.5, 1.0]),
    ("pfet_01v8", -1, [0.15, 0.5, 1.0]),
    ("pfet_01v8_lvt", -1, [0.35, 0.5, 1.0]),
    ("pfet_01v8_hvt", -1, [0.15, 0.5, 1.0]),
]

SWITCHES = ["nfet_01v8", "nfet_01v8_lvt"]
SWEEP_WIDTH = 2.0
SWITCH_WIDTH = 10.0


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_deck(text, folder):
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def read_columns(path, names):
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        # wrdata repeats the scale before every vector
        rows.append(values[1::2])
    if not rows or len(rows[0]) != len(names):
        raise RuntimeError(f"{path}: expected {len(names)} vectors")
    return [dict(zip(names, row)) for row in rows]


def gmid_sweep(corner, device, polarity, length, folder):
    process, vdd, temp = CORNERS[corner]
    name = f"m.xm1.msky130_fd_pr__{device}"
    sign = "" if polarity > 0 else "-"
    text = f"""gm/id sweep {device} l={length}
.lib {LIBRARY} {process}
.temp {temp}
xm1 d g 0 0 sky130_fd_pr__{device} w={SWEEP_WIDTH} l={length} {junctions(SWEEP_WIDTH)}
vd d 0 {sign}{vdd / 2}
vg g 0 0
.control
set num_threads=1
save @{name}[gm] @{name}[gds] @{name}[id] @{name}[cgg]
dc vg 0 {sign}{vdd} {sign}0.025
wrdata sweep.txt abs(@{name}[id]) @{name}[gm] @{name}[gds] abs(@{name}[cgg])
.endc
.end
"""
    run_deck(text, folder)
    table = []
    for step, row in enumerate(read_columns(folder / "sweep.txt", ["id", "gm", "gds", "cgg"])):
        vgs = step * 0.025
        if row["id"] <= 0 or row["gm"] <= 0:
            continue
        table.append({
            "corner": corner, "device": device, "l_um": length, "vgs": round(vgs, 4),
            "id_per_w_ua": 1e6 * row["id"] / SWEEP_WIDTH,
            "gm_id": row["gm"] / row["id"],
            "gm_gds": row["gm"] / row["gds"] if row["gds"] > 0 else float("inf"),
            "ft_ghz": row["gm"] / (2 * math.pi * row["cgg"]) / 1e9,
            "cgg_per_w_ff": 1e15 * row["cgg"] / SWEEP_WIDTH,
        })
    return table


def switch_point(corner, device, folder):
    process, vdd, temp = CORNERS[corner]
    name = f"m.xm1.msky130_fd_pr__{device}"
    text = f"""switch {device}
.lib {LIBRARY} {process}
.temp {temp}
xm1 d g 0 0 sky130_fd_pr__{device} w={SWITCH_WIDTH} l=0.15 {junctions(SWITCH_WIDTH)}
vd d 0 0.01
vg g 0 {vdd}
.control
set num_threads=1
save @{name}[id] @{name}[cgg] @{name}[cdd]
op
print @{name}[id] @{name}[cgg] @{name}[cdd]
alter vg 0
op
print @{name}[cgg]
.endc
.end
"""
    out = run_deck(text, folder)
    values = [float(value) for value in re.findall(r"(?m)\]\s*=\s*([-+0-9.eE]+)\s*$", out)]
    if len(values) != 4:
        raise RuntimeError(f"switch run of {device} at {corner}: expected 4 values, got {values}")
    current, cgg_on, cdd_on, cgg_off = values
    ron_w = 0.01 / current * SWITCH_WIDTH
    cg = cgg_on / SWITCH_WIDTH
    return {
        "corner": corner, "device": device, "l_um": 0.15,
        "ron_w_ohm_um": ron_w,
        "cgg_on_per_w_ff": 1e15 * cg,
        "cgg_off_per_w_ff": 1e15 * cgg_off / SWITCH_WIDTH,
        "cdd_on_per_w_ff": 1e15 * cdd_on / SWITCH_WIDTH,
        "ron_cg_ps": 1e12 * ron_w * cg,
        "vdd": vdd,
    }


def inverter_delay(corner, folder):
    """Mean of rise and fall delay of a 1/2 um inverter into fan-out 1 and 4 copies of itself."""
    process, vdd, temp = CORNERS[corner]
    stage = "xn{o} {o} {i} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 " + junctions(1) + "\n" + \
            "xp{o} {o} {i} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 " + junctions(2) + "\n"
    lines = [f"inverter delay", f".lib {LIBRARY} {process}", f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vin in 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)"]
    for fanout in (1, 4):
        # shaping stage, measured stage, then the fan-out
        lines.append(stage.format(i="in", o=f"s{fanout}"))
        lines.append(stage.format(i=f"s{fanout}", o=f"d{fanout}"))
        for copy in range(fanout):
            lines.append(stage.format(i=f"d{fanout}", o=f"l{fanout}_{copy}"))
            lines.append(f"c{fanout}_{copy} l{fanout}_{copy} 0 1f")
    half = vdd / 2
    for fanout in (1, 4):
        lines.append(f".meas tran fall{fanout} trig v(s{fanout}) val={half} rise=2 targ v(d{fanout}) val={half} fall=2")
        lines.append(f".meas tran rise{fanout} trig v(s{fanout}) val={half} fall=2 targ v(d{fanout}) val={half} rise=2")
    lines += [".tran 1p 5n", ".control", "set num_threads=1", "run", ".endc", ".end"]
    out = run_deck("\n".join(lines) + "\n", folder)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(rise\d|fall\d)\s*=\s*([-+0-9.eE]+)", out)}
    if len(found) != 4:
        raise RuntimeError(f"inverter run at {corner}: measures missing ({found})")
    return {"corner": corner, "vdd": vdd,
            "fo1_ps": 1e12 * (found["rise1"] + found["fall1"]) / 2,
            "fo4_ps": 1e12 * (found["rise4"] + found["fall4"]) / 2,
            "fo4_rise_ps": 1e12 * found["rise4"], "fo4_fall_ps": 1e12 * found["fall4"]}


def write(path, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by sizing/device_tables.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="sizing/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="tables", dir=os.environ.get("TMPDIR", "/tmp")))

    jobs = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for corner in CORNERS:
            for device, polarity, lengths in DEVICES:
                for length in lengths:
                    folder = work / f"gmid_{corner}_{device}_{length}"
                    folder.mkdir()
                    jobs.append(("gmid", pool.submit(gmid_sweep, corner, device, polarity, length, folder)))
            for device in SWITCHES:
                folder = work / f"switch_{corner}_{device}"
                folder.mkdir()
                jobs.append(("switch", pool.submit(switch_point, corner, device, folder)))
            folder = work / f"inverter_{corner}"
            folder.mkdir()
            jobs.append(("inverter", pool.submit(inverter_delay, corner, folder)))
        tables = {"gmid": [], "switch": [], "inverter": []}
        for kind, job in jobs:
            result = job.result()
            tables[kind] += result if isinstance(result, list) else [result]
    for kind, rows in tables.items():
        write(out / f"{kind}.csv", rows)
    print(f"wrote {', '.join(str(out / f'{kind}.csv') for kind in tables)}")


if __name__ == "__main__":
    main()
