#!/usr/bin/env python3
"""Runs benches/rf.sp on the configured cells at one corner and prints the rf figures.

Under signoff, $SIGNOFF_HEADER holds the corner's models and $SIGNOFF_NETLIST the cells. By hand,
`python3 benches/rf.py --measure DIR` measures the files that a plain run of rf.sp left in DIR.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure as rf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import run as model  # noqa: E402
LEAVES = ("clockgen", "bridge", "capbank", "rfbias", "testmux", "testbuf")
GRID_TOLERANCE = 50e-12
# ckp periods from the sampling edge to the first ph1
WAKE_PERIODS = 4


def top_netlist():
    """circuits/olesift.spice without its leaf blocks, which come from $SIGNOFF_NETLIST."""
    lines = []
    for line in (ROOT / "circuits/olesift.spice").read_text().split("\n"):
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and Path(include[1]).stem in LEAVES:
            continue
        if include:
            line = f".include {(ROOT / 'circuits' / include[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines)


def signoff_deck(deck):
    """The plain deck with the corner's header and cells in place of its own models, cells and vdd."""
    body = []
    for line in deck.split("\n")[1:]:
        if re.match(r"\.(lib|include)\b", line, re.I) or re.match(r"\.param\s+vdd\s*=", line, re.I):
            continue
        body.append(line)
    header = [deck.split("\n")[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", top_netlist()]
    return "\n".join(header + body)


def simulate(folder):
    deck = signoff_deck((ROOT / "benches/rf.sp").read_text())
    (folder / "rf.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rf.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "rf.log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise rf.MeasureError(f"ngspice failed in {folder}: {errors[:2] or done.returncode}")
    return log


def parameters(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^p_(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    missing = {"flo", "ten2", "tgrid1", "tgrid2", "ddrive"} - set(found)
    if missing:
        raise rf.MeasureError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def measure(folder, log):
    values = parameters(log)
    f_lo = values["flo"]
    chip = rf.CHIP_CYCLES / f_lo
    period = rf.CODE_CHIPS * chip
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))

    matched = rf.read_waveforms(folder / "rf_matched.txt", ["rf", "thru", "en", "ph1"])
    cw = rf.read_waveforms(folder / "rf_cw.txt", ["rf", "thru"])

    matched_loss, matched_start = rf.last_period_loss_db(matched, values["tgrid2"], f_lo)
    cw_loss, _ = rf.last_period_loss_db(cw, values["tgrid1"], f_lo)

    # second wake
    enable = rf.first_edge_after(*matched["en"], vdd / 2, values["ten2"] - 1e-9)
    first_chip = values["tgrid2"] - math.floor((values["tgrid2"] - enable) / chip) * chip
    count = int((matched_start + period - first_chip) / chip + 1e-6)
    envelope = rf.envelope_db(matched["rf"], matched["thru"], first_chip, count, f_lo)
    wake = rf.wake_time(envelope, first_chip, enable, f_lo)

    # the first ph1 after the wake must come a fixed number of ckp periods after the sampling edge
    first_ph1 = rf.first_edge_after(*matched["ph1"], vdd / 2, enable)
    settled = rf.crossings(*matched["ph1"], vdd / 2, rising=True)
    settled = settled[settled > matched_start]
    grid_error = rf.wake_grid_error(first_ph1, enable, settled, 0.5 / f_lo, WAKE_PERIODS)
    if abs(grid_error) > GRID_TOLERANCE:
        raise rf.MeasureError(f"the first ph1 after the wake is {grid_error * 1e12:.0f} ps off the stimulus grid")

    # each path's first plate make after the second wake against its first rf switch turn-on
    wake_make = rf.wake_make_margin_from_edges(rf.wake_edges(log))

    return {
        "insertion_loss_db": matched_loss,
        "cw_rejection_db": rf.rejection_db(cw_loss, matched_loss),
        "cw_loss_db": cw_loss,
        "wake_ns": wake * 1e9,
        "first_ph1_grid_error_ps": grid_error * 1e12,
        "wake_make_margin_ps": wake_make * 1e12,
    }


def model_figures(folder, cw_rejection_db):
    """The model at the same corner from its own block runs, and its distance from the transistors' CW rejection."""
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    found = model.corner_figures(folder / "model", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    return {
        "model_cw_rejection_db": found["cw_rejection_db"],
        "model_agreement_db": model.agreement_db(found["cw_rejection_db"], cw_rejection_db),
        "model_insertion_loss_db": found["insertion_loss_db"],
        "model_rejection_b_db": found["rejection_b_db"],
        "model_rejection_c_db": found["rejection_c_db"],
        "model_drive_power_mw": found["drive_power_mw"],
        "model_swap_kick_mv": found["swap_kick_mv"],
        "model_swap_dip_mv": found["swap_dip_mv"],
        "model_mim_sigma_ppm": found["mim_sigma_ppm"],
        "model_mismatch_cost_db": found["mismatch_cost_db"],
        "model_cw_rejection_low_mim_db": found["cw_rejection_low_mim_db"],
        "model_phase_overlap_ps": found["phase_overlap_ps"],
        "model_overlap_cost_db": found["overlap_cost_db"],
        "model_noise_figure_db": found["noise_figure_db"],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--measure", type=Path, help="measure the files of a plain run in this folder, whose log is rf.log")
    args = parser.parse_args()
    try:
        if args.measure:
            folder = args.measure
            log = (folder / "rf.log").read_text()
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            log = simulate(folder)
        figures = measure(folder, log)
        if not args.measure:
            figures.update(model_figures(folder, figures["cw_rejection_db"]))
    except (rf.MeasureError, OSError, KeyError, *model.ERRORS) as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
