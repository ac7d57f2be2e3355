#!/usr/bin/env python3
"""Figures of benches/orthogonal.sp from the files its run left in $SIGNOFF_DIR (or the folder given)."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure as rf  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import codes  # noqa: E402

# gate voltage at which an rf switch starts to conduct
CONDUCTION_THRESHOLD = 0.5

# blocks with a 0 V source in their supply in circuits/olesift.spice
BLOCKS = ["clockgen", "sequencer", "bridge", "capbank", "test"]


def parameters(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^p_(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    if missing := {"flo", "tgrid", "vdd", "code_sel0", "code_sel1"} - set(found):
        raise rf.MeasureError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        values = parameters((folder / "run.log").read_text())
        f_lo, grid, vdd = values["flo"], values["tgrid"], values["vdd"]
        matched = rf.read_waveforms(folder / "orthogonal_b.txt", ["rf", "thru", "supply"])
        losses = {"B": rf.last_period_loss_db(matched, grid, f_lo)[0]}
        for name in ("C", "A"):
            waves = rf.read_waveforms(folder / f"orthogonal_{name.lower()}.txt", ["rf", "thru"])
            losses[name] = rf.last_period_loss_db(waves, grid, f_lo)[0]
        rejection, worst = rf.worst_rejection_db({name: rf.rejection_db(losses[name], losses["B"]) for name in ("C", "A")})

        # supply power over the last code period of the matched run, whole and by block
        _, start = rf.last_period_loss_db(matched, grid, f_lo)
        period = rf.CODE_CHIPS * rf.CHIP_CYCLES / f_lo
        time, current = matched["supply"]
        power = rf.mean_power(time, -current, start, period, vdd)
        supplies = rf.read_waveforms(folder / "orthogonal_blocks.txt", BLOCKS)
        block_power = {name: rf.mean_power(*supplies[name], start, period, vdd) for name in BLOCKS}

        names = [f"{gate}{path}" for path in range(1, 5) for gate in ("ga", "gb", "gpa", "gpb")]
        gates = rf.read_waveforms(folder / "orthogonal_gates.txt", names)
        make, brake, swaps = rf.switch_margins(gates, vdd, grid)
        gap, overlap = rf.phase_gap_and_overlap(gates, vdd, CONDUCTION_THRESHOLD, start)
        skew = rf.phase_skew(gates, vdd, f_lo, start)

        # the code each path applies, against the filter's own code on the chip grid of ph3
        phases = rf.read_waveforms(folder / "orthogonal_phases.txt", [f"ph{path}" for path in range(1, 5)])
        code_sel = int(round(values["code_sel0"])) + 2 * int(round(values["code_sel1"]))
        slips, slipped = rf.code_slips(gates, phases, vdd, f_lo, codes.code_bits(codes.ROWS[code_sel]))

        # setup and hold of the retimed code lines at the path flops over the last code period:
        # ra is taken first by path 1 on ph2 and held by path 2 on ph3, rb by path 3 on ph4 and path 4 on ph1
        lines = rf.read_waveforms(folder / "orthogonal_retime.txt", ["ra", "rb"])
        rises = {name: rf.crossings(*wave, vdd / 2) for name, wave in phases.items()}
        margins = {}
        for line, take, keep in (("ra", "ph2", "ph3"), ("rb", "ph4", "ph1")):
            time, value = lines[line]
            settled = time >= start
            margins[line] = rf.retime_margins(time[settled], value[settled], vdd, rises[take], rises[keep])
    except (rf.MeasureError, OSError, KeyError) as error:
        print(f"orthogonal post failed: {error}", file=sys.stderr)
        return 1
    print(f"rejection_db = {rejection:.4f}")
    print(f"rejection_c_db = {rf.rejection_db(losses['C'], losses['B']):.4f}")
    print(f"rejection_a_db = {rf.rejection_db(losses['A'], losses['B']):.4f}")
    print(f"matched_loss_db = {losses['B']:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    for name, value in block_power.items():
        print(f"power_{name}_mw = {value * 1e3:.4f}")
    print(f"make_margin_ps = {make * 1e12:.1f}")
    print(f"break_margin_ps = {brake * 1e12:.1f}")
    print(f"plate_swaps = {swaps}")
    print(f"phase_gap_ps = {gap * 1e12:.1f}")
    print(f"phase_overlap_ps = {overlap * 1e12:.1f}")
    print(f"phase_skew_ps = {skew * 1e12:.1f}")
    print(f"code_slips = {slips}")
    for path, count in slipped.items():
        print(f"code_slips_path{path} = {count}")
    print(f"code_setup_ps = {min(setup for setup, _ in margins.values()) * 1e12:.1f}")
    print(f"code_hold_ps = {min(hold for _, hold in margins.values()) * 1e12:.1f}")
    for line, (setup, hold) in margins.items():
        print(f"code_setup_{line}_ps = {setup * 1e12:.1f}")
        print(f"code_hold_{line}_ps = {hold * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
