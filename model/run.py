#!/usr/bin/env python3
"""Runs the model at one corner from block runs and prints its figures.

Under signoff, $SIGNOFF_HEADER holds the corner's models and $SIGNOFF_NETLIST the cells, and the
run works in $SIGNOFF_DIR.
"""

import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import blocks, paths  # noqa: E402

F_LO = 433.92e6
BOLTZMANN = 1.380649e-23
# reference temperature of the noise figure
T0 = 290.0
# sign of each path's spread, two paths high and two low
SPREAD_PATTERNS = ((1, 1, -1, -1), (1, -1, 1, -1), (1, -1, -1, 1))
# gate voltage at which an rf switch starts to conduct
CONDUCTION_THRESHOLD = 0.5


def cycle_conductance(values):
    """Each loop over one LO cycle: the rf switch at its gate voltage, the plate switch and the drawn wiring."""
    gate = np.asarray(values["gate_v"])
    rf_ohm = np.interp(gate, values["curve_gate_v"], values["curve_ohm"])
    return 1.0 / (np.abs(rf_ohm) + values["plate_switch_ohm"] + values["wiring_ohm"])


def without_overlap(gate_v, threshold=CONDUCTION_THRESHOLD):
    """The rf gate voltages (paths x samples) with every overlap removed: where more than one gate stands above
    the switch's conduction threshold, only the highest keeps its voltage and the others are taken to 0 V."""
    gate = np.array(gate_v, dtype=float)
    if gate.ndim != 2 or gate.shape[0] != paths.PATHS or not np.all(np.isfinite(gate)):
        raise ValueError(f"the gate voltages must be finite paths x samples, not {gate.shape}")
    above = gate > threshold
    shared = np.count_nonzero(above, axis=0) > 1
    strongest = np.argmax(gate, axis=0)
    for path in range(paths.PATHS):
        gate[path, shared & (strongest != path)] = 0.0
    return gate


def overlap_s(gate_v, f_lo=F_LO, threshold=CONDUCTION_THRESHOLD):
    """Time in one LO cycle during which two or more rf gates stand above the conduction threshold."""
    gate = np.asarray(gate_v, dtype=float)
    shared = np.count_nonzero(gate > threshold, axis=0) > 1
    return float(np.count_nonzero(shared)) / gate.shape[1] / f_lo


def model_paths(values, f_lo=F_LO, cap_f=None, overlap=True, steps_per_cycle=128):
    """The four paths from the block runs, with the capacitance of each path when given, and with the
    overlap of adjacent rf gates removed when overlap is False."""
    loop = values["rf_switch_ohm"] + values["plate_switch_ohm"] + values["wiring_ohm"]
    if not overlap:
        values = dict(values, gate_v=without_overlap(values["gate_v"]).tolist())
    return paths.Paths(
        f_lo=f_lo,
        switch_ohm=[loop] * paths.PATHS,
        cap_f=list(cap_f) if cap_f is not None else [values["path_cap_f"]] * paths.PATHS,
        cycle_conductance=cycle_conductance(values),
        swap_kick_v=values["swap_kick_v"],
        steps_per_cycle=steps_per_cycle,
    )


def drive_power_w(values, vdd, f_lo=F_LO):
    """P = N Cg VDD^2 fLO for the four rf switches, each charging one gate per LO cycle."""
    return paths.PATHS * values["rf_gate_f"] * vdd ** 2 * f_lo


def mim_sigma(matching, width_um, length_um, units, offset_um=0.0):
    """Relative sigma of a capacitor of parallel MIM units, sw_mm_cmim / sqrt(wc lc m) with wc = w + dw and
    lc = l + dw in um, as the kit's MIM model writes it."""
    values = (matching, width_um + offset_um, length_um + offset_um, units)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"MIM matching and sizes must be positive and finite: {values}")
    return matching / math.sqrt((width_um + offset_um) * (length_um + offset_um) * units)


def mismatch_cost_db(rejection_db, cap_f, sigma, nominal_db, spread=3.0):
    """Worst CW rejection over SPREAD_PATTERNS with the paths at cap_f (1 + spread sigma s), less the nominal.
    It is negative when mismatch costs rejection."""
    if not (math.isfinite(sigma) and sigma > 0 and math.isfinite(nominal_db)):
        raise ValueError(f"mismatch needs a positive sigma and a nominal rejection: {sigma}, {nominal_db}")
    spreads = [[cap_f * (1 + spread * sigma * sign) for sign in pattern] for pattern in SPREAD_PATTERNS]
    worst = min(rejection_db(caps) for caps in spreads)
    if not math.isfinite(worst):
        raise ValueError("a spread gave no rejection")
    return worst - nominal_db


def cw_rejection_db(path_model, row=2):
    return paths.loss_db(path_model, row, "cw") - paths.loss_db(path_model, row, "code")


def noise_figure_db(insertion_loss_db, switch_ohm, switch_v2, bias_a2, source_ohm=50.0, load_ohm=50.0):
    """Noise figure at f_lo of the filter between source and load, as a model estimate.

    The matched code's insertion loss IL gives the filter's shunt impedance at f_lo,
    Zf = R / (10^(IL/20) - 1) with R = Rs || RL, which in the ideal 4-path is Rsw + Rsh with
    Rsh = 8R / (pi^2 - 8). The loss is the main contributor: Rsh stands for the source's and the
    load's noise folded from the LO harmonics, taken at T0, and the conducting switches replace their
    share Rsw with their own open-circuit noise e_sw^2. rfbias adds its noise current i_b^2. Against the
    source's 4kT0/Rs, with the load's own noise left out,

        F = 1 + Rs (4kT0 (Zf - Rsw) + e_sw^2) / (4kT0 Zf^2) + Rs i_b^2 / (4kT0)

    (Direct-Sequence Spread-Spectrum Techniques at the Antenna with CMOS SOI, Chapter 2.2, Appendix A
    and Chapter 2.5.4, IIP3 and NF). For a plain resistor Zf at T0 this is 1 + Rs / Zf. The
    measured 6 dB there with Walsh-16, 1.6 to 2.7 dB above the IL, also carries baluns and lines,
    which this estimate does not.
    """
    values = (insertion_loss_db, switch_ohm, switch_v2, bias_a2, source_ohm, load_ohm)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"the noise figure needs positive and finite inputs: {values}")
    thevenin_ohm = source_ohm * load_ohm / (source_ohm + load_ohm)
    shunt_ohm = thevenin_ohm / (10 ** (insertion_loss_db / 20) - 1)
    if switch_ohm > shunt_ohm:
        raise ValueError(f"the switches ({switch_ohm:.2f} ohm) exceed the shunt impedance ({shunt_ohm:.2f} ohm)")
    thermal = 4 * BOLTZMANN * T0
    factor = (1 + source_ohm * (thermal * (shunt_ohm - switch_ohm) + switch_v2) / (thermal * shunt_ohm ** 2)
              + source_ohm * bias_a2 / thermal)
    return 10 * math.log10(factor)


def corner_figures(folder, header, netlist, vdd):
    """Block runs at the corner in folder, then the model's figures and the parameters they came from."""
    values = blocks.parameters(Path(folder), header, netlist)
    Path(folder, "parameters.json").write_text(json.dumps(values, indent=1))
    figures = paths.figures(model_paths(values))

    sigma = mim_sigma(values["mim_matching"], values["mim_w_um"], values["mim_l_um"], values["mim_units"],
                      values["mim_dw_um"])
    mismatch = mismatch_cost_db(lambda caps: cw_rejection_db(model_paths(values, cap_f=caps)),
                                values["path_cap_f"], sigma, figures["cw_rejection_db"])
    low_mim = cw_rejection_db(model_paths(values, cap_f=[values["path_cap_low_mim_f"]] * paths.PATHS))
    # the cost of the overlap is what removing it from the gate conductance gains, with a step for
    # every sample of the gate waveforms so that no overlap falls between steps
    fine = len(values["gate_v"][0])
    overlap_cost = (cw_rejection_db(model_paths(values, overlap=False, steps_per_cycle=fine))
                    - cw_rejection_db(model_paths(values, steps_per_cycle=fine)))
    kick_v = float(np.mean(np.abs(values["swap_kick_v"])))
    noise = noise_figure_db(figures["insertion_loss_db"], values["noise_switch_ohm"], values["noise_switch_v2"],
                            values["noise_bias_a2"])

    result = {
        "loop_ohm": values["rf_switch_ohm"] + values["plate_switch_ohm"] + values["wiring_ohm"],
        "path_cap_pf": values["path_cap_f"] * 1e12,
        "path_cap_low_mim_pf": values["path_cap_low_mim_f"] * 1e12,
        "drive_power_mw": drive_power_w(values, vdd) * 1e3,
        # the plate swaps' step in a path's voltage and the charge across its capacitor that makes it
        "swap_kick_mv": kick_v * 1e3,
        "swap_charge_pc": kick_v * values["path_cap_f"] * 1e12,
        "swap_dip_mv": float(np.mean(values["swap_dip_v"])) * 1e3,
    }
    result.update(figures)
    result.update({
        "mim_sigma_ppm": sigma * 1e6,
        "mismatch_cost_db": mismatch,
        "cw_rejection_low_mim_db": low_mim,
        "phase_overlap_ps": overlap_s(values["gate_v"]) * 1e12,
        "overlap_cost_db": overlap_cost,
        "noise_figure_db": noise,
    })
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
    cells = [ROOT / "circuits/clockgen.spice", ROOT / "circuits/capbank.spice", ROOT / "circuits/rfbias.spice", bridge]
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
