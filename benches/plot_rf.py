#!/usr/bin/env python3
"""Draws the per-chip amplitude at rf through the rf bench's two wakes and its CW run.

The bench's run folder holds rf_matched.txt, rf_cw.txt and rf.log (by default the one that
`make rf` leaves at tt).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeasure as rf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/olesift.sim.rf/spec/rf/tt"
PNG = ROOT / "doc/rf_envelopes.png"


def printed(log, name):
    # the matched and the CW run each print it
    found = {float(value) for value in re.findall(rf"(?m)^p_{name}\s*=\s*([-+0-9.eE]+)", log)}
    if len(found) != 1:
        raise rf.MeasureError(f"the run printed {len(found)} different values of {name}")
    return found.pop()


def chip_trace(waves, name, grid, f_lo):
    """Amplitude of each whole chip on the stimulus grid, with the time at its centre."""
    time = waves[name][0]
    chip = rf.CHIP_CYCLES / f_lo
    first = grid - np.floor((grid - time[0]) / chip) * chip
    count = int((time[-1] - first) / chip)
    if count < 1:
        raise rf.MeasureError(f"{name} holds no whole chip")
    centres = first + (np.arange(count) + 0.5) * chip
    return centres, rf.chip_amplitudes(*waves[name], first, count, f_lo)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--out", type=Path, default=PNG)
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        log = (arguments.run / "rf.log").read_text()
        f_lo = printed(log, "flo")
        matched = rf.read_waveforms(arguments.run / "rf_matched.txt", ["rf", "thru", "en", "ph1"])
        cw = rf.read_waveforms(arguments.run / "rf_cw.txt", ["rf", "thru"])
        traces = {
            "matched code A": chip_trace(matched, "rf", printed(log, "tgrid2"), f_lo),
            "thru": chip_trace(matched, "thru", printed(log, "tgrid2"), f_lo),
            "CW": chip_trace(cw, "rf", printed(log, "tgrid1"), f_lo),
        }
    except (OSError, rf.MeasureError) as error:
        print(f"plot_rf: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for label, (centres, amplitudes) in traces.items():
        axes.plot(centres * 1e9, amplitudes * 1e3, label=label, linewidth=1.2)
    enable = matched["en"]
    axes.plot(enable[0] * 1e9, enable[1] / np.max(enable[1]) * 10, color="grey", linewidth=0.8, label="en (scaled)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("amplitude per chip (mV)")
    axes.set_title(f"rf bench, {arguments.run.name}")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"{arguments.out}: {arguments.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
