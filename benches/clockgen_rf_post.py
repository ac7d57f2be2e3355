#!/usr/bin/env python3
"""Figures of benches/clockgen_rf.sp from the files its run left in $SIGNOFF_DIR (or the folder given)."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure as rf  # noqa: E402

PATHS = range(1, 5)

# gate voltage at which an rf switch starts to conduct
CONDUCTION_THRESHOLD = 0.5
GRID_TOLERANCE = 50e-12
# the bench integrates clockgen's supply current into 1 nF
CHARGE_SCALE = 1e-9


def parameters(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^p_(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    if missing := {"flo", "vdd", "ten", "tgrid", "wake_periods"} - set(found):
        raise rf.MeasureError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        values = parameters((folder / "run.log").read_text())
        f_lo, vdd, grid, enable = values["flo"], values["vdd"], values["tgrid"], values["ten"]
        clock_period = 0.5 / f_lo

        matched = rf.read_waveforms(folder / "clockgen_rf_matched.txt",
                                    ["rf", "thru", "ph1", "ph2", "ph3", "ph4", "run", "charge"])
        cw = rf.read_waveforms(folder / "clockgen_rf_cw.txt", ["rf", "thru"])
        matched_loss, start = rf.last_period_loss_db(matched, grid, f_lo)
        cw_loss, _ = rf.last_period_loss_db(cw, grid, f_lo)

        # the first ph1 against the stimulus grid, which the deck takes from clockgen's block run
        time, ph1 = matched["ph1"]
        edges = rf.crossings(time, ph1, vdd / 2)
        grid_error = rf.wake_grid_error(edges[0], enable, edges[edges > start], clock_period,
                                        round(values["wake_periods"]))
        if abs(grid_error) > GRID_TOLERANCE:
            raise rf.MeasureError(f"the first ph1 is {grid_error * 1e12:.0f} ps off the stimulus grid")

        run = rf.first_edge_after(*matched["run"], vdd / 2, 0.0)
        names = [f"{gate}{path}" for path in PATHS for gate in ("ga", "gb", "gpa", "gpb")]
        gates = rf.read_waveforms(folder / "clockgen_rf_gates.txt", names)
        make, brake, swaps = rf.switch_margins(gates, vdd, run)
        wake_make = rf.wake_make_margin(gates, vdd, run)
        gap, overlap = rf.phase_gap_and_overlap(gates, vdd, CONDUCTION_THRESHOLD, start)
        skew = rf.phase_skew(gates, vdd, f_lo, start)
        # the same skew at clockgen's own outputs, each phase standing for both gates of its path
        outputs = {f"{gate}{path}": matched[f"ph{path}"] for path in PATHS for gate in ("ga", "gb")}
        output_skew = rf.phase_skew(outputs, vdd, f_lo, start)

        period = rf.CODE_CHIPS * rf.CHIP_CYCLES / f_lo
        power = rf.power_from_charge(*matched["charge"], start, period, vdd, CHARGE_SCALE)
    except (rf.MeasureError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"clockgen_rf post failed: {error}", file=sys.stderr)
        return 1
    print(f"cw_rejection_db = {rf.rejection_db(cw_loss, matched_loss):.4f}")
    print(f"insertion_loss_db = {matched_loss:.4f}")
    print(f"cw_loss_db = {cw_loss:.4f}")
    print(f"wake_make_margin_ps = {wake_make * 1e12:.1f}")
    print(f"make_margin_ps = {make * 1e12:.1f}")
    print(f"break_margin_ps = {brake * 1e12:.1f}")
    print(f"plate_swaps = {swaps}")
    print(f"phase_gap_ps = {gap * 1e12:.1f}")
    print(f"phase_overlap_ps = {overlap * 1e12:.1f}")
    print(f"phase_skew_ps = {skew * 1e12:.2f}")
    print(f"output_skew_ps = {output_skew * 1e12:.2f}")
    print(f"first_ph1_grid_error_ps = {grid_error * 1e12:.1f}")
    print(f"clockgen_power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
