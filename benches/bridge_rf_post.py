#!/usr/bin/env python3
"""Figures of benches/bridge_rf.sp from the files its run left in $SIGNOFF_DIR (or the folder given)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure as rf  # noqa: E402

PATHS = range(1, 5)

# gate voltage at which an rf switch starts to conduct
CONDUCTION_THRESHOLD = 0.5


def parameters(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^p_(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    if missing := {"flo", "vdd", "trun", "tgrid"} - set(found):
        raise rf.MeasureError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        values = parameters((folder / "run.log").read_text())
        f_lo, vdd, grid, run = values["flo"], values["vdd"], values["tgrid"], values["trun"]

        matched = rf.read_waveforms(folder / "bridge_rf_matched.txt", ["rf", "thru", "ph3"])
        cw = rf.read_waveforms(folder / "bridge_rf_cw.txt", ["rf", "thru"])
        matched_loss, start = rf.last_period_loss_db(matched, grid, f_lo)
        cw_loss, _ = rf.last_period_loss_db(cw, grid, f_lo)

        names = [f"{gate}{path}" for path in PATHS for gate in ("ga", "gb", "gpa", "gpb")]
        gates = rf.read_waveforms(folder / "bridge_rf_gates.txt", names)
        make, brake, swaps = rf.switch_margins(gates, vdd, run)
        wake_make = rf.wake_make_margin(gates, vdd, run)
        gap, overlap = rf.phase_gap_and_overlap(gates, vdd, CONDUCTION_THRESHOLD, start)
    except (rf.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"bridge_rf post failed: {error}", file=sys.stderr)
        return 1
    print(f"cw_rejection_db = {rf.rejection_db(cw_loss, matched_loss):.4f}")
    print(f"insertion_loss_db = {matched_loss:.4f}")
    print(f"cw_loss_db = {cw_loss:.4f}")
    print(f"make_margin_ps = {make * 1e12:.1f}")
    print(f"break_margin_ps = {brake * 1e12:.1f}")
    print(f"plate_swaps = {swaps}")
    print(f"wake_make_margin_ps = {wake_make * 1e12:.1f}")
    print(f"phase_gap_ps = {gap * 1e12:.1f}")
    print(f"phase_overlap_ps = {overlap * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
