#!/usr/bin/env python3
"""Figures of benches/capbank_rf.sp from the files its run left in $SIGNOFF_DIR (or the folder given)."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure as rf  # noqa: E402


def parameters(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^p_(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    if missing := {"flo", "tgrid"} - set(found):
        raise rf.MeasureError(f"the run printed no {', '.join(sorted(missing))}")
    return found


def figures(folder):
    values = parameters((folder / "run.log").read_text())
    matched = rf.read_waveforms(folder / "capbank_rf_matched.txt", ["rf", "thru"])
    cw = rf.read_waveforms(folder / "capbank_rf_cw.txt", ["rf", "thru"])
    matched_loss, _ = rf.last_period_loss_db(matched, values["tgrid"], values["flo"])
    cw_loss, _ = rf.last_period_loss_db(cw, values["tgrid"], values["flo"])
    return {
        "cw_rejection_db": rf.rejection_db(cw_loss, matched_loss),
        "insertion_loss_db": matched_loss,
        "cw_loss_db": cw_loss,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        found = figures(folder)
    except (rf.MeasureError, OSError) as error:
        print(f"capbank_rf post failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
