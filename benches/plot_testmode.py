#!/usr/bin/env python3
"""Draws every test-mode reading against its level, from the testmode runs of a sign-off run.

Each run folder under the bench's folder (tt, ss_hot_sample_3, ...) holds its run.log.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/olesift/spec/testmode"
PNG = ROOT / "doc/testmode_readings.png"
LIMIT_MV = 15.0
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# readings and their levels in mV, as in benches/testmode.sp
LEVELS = {
    "read1": 200, "read2": 200, "read3": 200, "read4": 200,
    "step_read1": 191, "step_read2": 197, "step_read3": 209, "step_read4": 203,
}


class ReadingError(Exception):
    pass


def readings_mv(log):
    """Each reading of one run less its level, in mV."""
    errors = {}
    for name, level in LEVELS.items():
        found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})", log)
        if len(found) != 1:
            raise ReadingError(f"the run printed {len(found)} values of {name}")
        errors[name] = 1000 * float(found[0]) - level
    return errors


def corner_of(folder):
    return re.sub(r"_sample_\d+$", "", folder.name)


def collect(runs):
    """Reading errors of every run folder, by corner."""
    logs = sorted(runs.glob("*/run.log"))
    if not logs:
        raise ReadingError(f"no testmode run under {runs}")
    by_corner = {}
    for log in logs:
        try:
            errors = readings_mv(log.read_text())
        except ReadingError as error:
            raise ReadingError(f"{log}: {error}") from None
        by_corner.setdefault(corner_of(log.parent), []).append(errors)
    return by_corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=PNG)
    arguments = parser.parse_args()
    try:
        by_corner = collect(arguments.runs)
    except (OSError, ReadingError) as error:
        print(f"plot_testmode: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(LEVELS)
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for offset, (corner, runs) in enumerate(sorted(by_corner.items())):
        for number, errors in enumerate(runs):
            axes.plot([index + 0.15 * (offset - 1.5) for index in range(len(names))],
                      [errors[name] for name in names], "o", markersize=3,
                      color=f"C{offset}", label=corner if number == 0 else None)
    for limit in (-LIMIT_MV, LIMIT_MV):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels([f"{name}\n{LEVELS[name]} mV" for name in names], fontsize=7)
    axes.set_ylabel("reading less level (mV)")
    axes.set_title(f"testmode, {sum(len(runs) for runs in by_corner.values())} runs")
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"{arguments.out}: {arguments.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
