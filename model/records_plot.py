#!/usr/bin/env python3
"""Rejection against fLO from the sweep that `make records` wrote, as a small PNG."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build/records/records.json"
TARGET = ROOT / "doc/records_rejection.png"
LIMIT_DB = 10.0


def sweep_points(results):
    """fLO in MHz with the CW and worst other-code rejections, in rising fLO."""
    sweep = results["sweep"]
    if len(sweep) < 2:
        raise ValueError(f"the sweep holds {len(sweep)} fLO, too few to draw")
    points = sorted((float(f_lo), float(figures["cw_rejection_db"]), float(figures["orthogonal_rejection_db"]))
                    for f_lo, figures in sweep.items())
    return [list(column) for column in zip(*points)]


def main():
    try:
        results = json.loads(SOURCE.read_text())
        f_lo, cw, other = sweep_points(results)
        bridge = "extracted" if results["extracted"] else "schematic"
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"records plot: {SOURCE}: {error!r}; make records writes it", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(f_lo, cw, "o-", label="CW through code A")
    axes.plot(f_lo, other, "s-", label="worst pair of codes A, B, C")
    axes.axhline(LIMIT_DB, color="grey", linestyle="--", label=f"limit, {LIMIT_DB:g} dB")
    axes.set_xlabel("fLO (MHz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(f"model at tt, block runs with the {bridge} bridge (make records)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(TARGET)
    print(f"records plot: {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
