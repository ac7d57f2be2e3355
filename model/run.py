#!/usr/bin/env python3
"""Runs the model at one corner from block runs and prints its figures.

Under signoff, $SIGNOFF_HEADER holds the corner's models and $SIGNOFF_NETLIST the cells, and the
run works in $SIGNOFF_DIR.
"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import blocks, paths  # noqa: E402

F_LO = 433.92e6


def cycle_conductance(values):
    """Each loop over one LO cycle: the rf switch at its gate voltage, the plate switch and the drawn wiring."""
    gate = np.asarray(values["gate_v"])
    rf_ohm = np.interp(gate, values["curve_gate_v"], values["curve_ohm"])
    return 1.0 / (np.abs(rf_ohm) + values["plate_switch_ohm"] + values["wiring_ohm"])


def model_paths(values, f_lo=F_LO):
    """The four paths from the block runs."""
    loop = values["rf_switch_ohm"] + values["plate_switch_ohm"] + values["wiring_ohm"]
    return paths.Paths(
        f_lo=f_lo,
        switch_ohm=[loop] * paths.PATHS,
        cap_f=[values["path_cap_f"]] * paths.PATHS,
        cycle_conductance=cycle_conductance(values),
        steps_per_cycle=128,
    )


def drive_power_w(values, vdd, f_lo=F_LO):
    """P = N Cg VDD^2 fLO for the four rf switches, each charging one gate per LO cycle."""
    return paths.PATHS * values["rf_gate_f"] * vdd ** 2 * f_lo


def corner_figures(folder, header, netlist, vdd):
    """Block runs at the corner in folder, then the model's figures and the parameters they came from."""
    values = blocks.parameters(Path(folder), header, netlist)
    figures = paths.figures(model_paths(values))
    Path(folder, "parameters.json").write_text(json.dumps(values, indent=1))
    result = {
        "loop_ohm": values["rf_switch_ohm"] + values["plate_switch_ohm"] + values["wiring_ohm"],
        "path_cap_pf": values["path_cap_f"] * 1e12,
        "drive_power_mw": drive_power_w(values, vdd) * 1e3,
    }
    result.update(figures)
    return result


ERRORS = (blocks.BlockError, paths.rfmeasure.MeasureError, ValueError, OSError)
ROOT = Path(__file__).resolve().parents[1]

# the specification's limits that the model's own figures must meet
BOUNDS = {"cw_rejection_db": (10.0, None), "insertion_loss_db": (None, 4.5),
          "rejection_b_db": (10.0, None), "rejection_c_db": (10.0, None)}


def agreement_db(model_db, transistors_db):
    """Distance of the model's CW rejection from the transistors', as a magnitude."""
    return abs(model_db - transistors_db)


def missed_bounds(figures):
    missed = []
    for name, (low, high) in BOUNDS.items():
        value = figures[name]
        if low is not None and not value >= low:
            missed.append(f"{name} {value:.2f} is below the specification's {low:g}")
        if high is not None and not value <= high:
            missed.append(f"{name} {value:.2f} is above the specification's {high:g}")
    return missed


def typical_files(folder):
    """The typical corner's models and the cells the block runs need, for a run outside signoff."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    bridge = ROOT / "build/layout/bridge_extracted.spice"
    if not bridge.exists():
        raise OSError(f"{bridge} is missing; make extraction writes it")
    netlist = folder / "cells.spice"
    cells = [ROOT / "circuits/clockgen.spice", ROOT / "circuits/capbank.spice", bridge]
    netlist.write_text("".join(f".include {cell}\n" for cell in cells))
    return header, netlist


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    try:
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
        else:
            header, netlist = typical_files(folder)
            vdd = 1.8
        figures = corner_figures(folder, header, netlist, vdd)
    except ERRORS as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"model_{name} = {value:.4f}")
    missed = missed_bounds(figures)
    for line in missed:
        print(f"model: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
