"""Four paths of the bridge as a piecewise-linear state model.

Each path is a floating capacitor that the code connects to rf with one polarity or the other
through the switch resistance, during its 25% phase. With u = s v_C for code sign s, a path
that conducts obeys C du/dt = (v_rf - u) / R_sw, and rf is the node between the source's
Thevenin equivalent (v_th behind R = R_s || R_L) and every conducting path (Direct-Sequence
Spread-Spectrum Techniques at the Antenna with CMOS SOI, Chapter 2.2 and Appendix A).
"""

import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import rfmeasure  # noqa: E402

from model import codes  # noqa: E402

PATHS = 4
CHIP_CYCLES = rfmeasure.CHIP_CYCLES
CODE_CHIPS = rfmeasure.CODE_CHIPS


@dataclass
class Paths:
    f_lo: float = 433.92e6
    source_ohm: float = 50.0
    load_ohm: float = 50.0
    switch_ohm: list = field(default_factory=lambda: [2.7] * PATHS)
    cap_f: list = field(default_factory=lambda: [400e-12] * PATHS)
    # gap between the end of phase i and the start of phase i+1 (negative for an overlap)
    gap_s: float = 0.0
    # delay of each path's phase from its slot
    skew_s: list = field(default_factory=lambda: [0.0] * PATHS)
    # measured conduction windows (start after ph1's slot, width), which take the place of gap and skew
    window_start_s: list = None
    window_width_s: list = None
    # conductance of each path's loop over one LO cycle from ph1's slot (siemens, paths x samples),
    # from the rf gate waveforms; it takes the place of windows, gap and skew
    cycle_conductance: object = None
    # step in each path's voltage v_a - v_b at a plate swap, as (up, down) volts: up where the code turns
    # to 1 and rf then meets plate a, down where it turns to 0 (the charge that the plate switches inject)
    swap_kick_v: object = None
    steps_per_cycle: int = 256

    def check(self):
        values = [self.f_lo, self.source_ohm, self.load_ohm, *self.switch_ohm, *self.cap_f]
        if len(self.switch_ohm) != PATHS or len(self.cap_f) != PATHS or len(self.skew_s) != PATHS:
            raise ValueError("every path needs its switch resistance, capacitance and skew")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"parameters must be positive and finite: {values}")
        if abs(self.gap_s) >= 0.25 / self.f_lo:
            raise ValueError("the gap must be shorter than a phase")
        if self.cycle_conductance is not None:
            table = np.asarray(self.cycle_conductance, dtype=float)
            if table.ndim != 2 or table.shape[0] != PATHS or table.shape[1] < 16:
                raise ValueError(f"the cycle conductance must hold paths x samples, not {table.shape}")
            if not np.all(np.isfinite(table)) or np.any(table < 0):
                raise ValueError("the cycle conductance must be finite and not negative")
        if self.swap_kick_v is not None:
            kicks = np.asarray(self.swap_kick_v, dtype=float)
            if kicks.shape != (PATHS, 2) or not np.all(np.isfinite(kicks)):
                raise ValueError(f"the swap steps must hold paths x (up, down) finite volts, not {kicks.tolist()}")
        if (self.window_start_s is None) != (self.window_width_s is None):
            raise ValueError("a window needs its start and its width")
        if self.window_width_s is not None:
            if len(self.window_start_s) != PATHS or len(self.window_width_s) != PATHS:
                raise ValueError("every path needs its window")
            if not all(0 < w < 1 / self.f_lo for w in self.window_width_s):
                raise ValueError(f"window widths must lie inside one LO cycle: {self.window_width_s}")

    @property
    def thevenin_ohm(self):
        return self.source_ohm * self.load_ohm / (self.source_ohm + self.load_ohm)


def shunt_impedance_at_lo(thevenin_ohm, switch_ohm):
    """Input impedance of an ideal shunt 4-path at f_LO, R_sw + R_sh with R_sh = 8 R / (pi^2 - 8)
    (Appendix A, Derivation of Rsh)."""
    return (8 * thevenin_ohm + math.pi ** 2 * switch_ohm) / (math.pi ** 2 - 8)


def conducting(paths, time):
    """Boolean array (time, path): path i conducts in its phase, ph1 starting at t = 0, less half the gap at each end."""
    period = 1.0 / paths.f_lo
    on = np.zeros((len(time), PATHS), dtype=bool)
    for path in range(PATHS):
        if paths.window_start_s is not None:
            start = paths.window_start_s[path] % period
            width = paths.window_width_s[path]
        else:
            start = (path * 0.25 * period + paths.skew_s[path] + paths.gap_s / 2) % period
            width = 0.25 * period - paths.gap_s
        # phase in cycles, rounded so that a sample on a phase edge falls the same way in every cycle
        cycles = np.round((time - start) / period, 9) % 1.0
        on[:, path] = cycles < round(width / period, 9)
    return on


def loop_conductance(paths, time):
    """Conductance of every path's loop at each time (time, path), zero while a path is off."""
    if paths.cycle_conductance is not None:
        table = np.asarray(paths.cycle_conductance, dtype=float)
        samples = table.shape[1]
        index = np.floor((time * paths.f_lo % 1.0) * samples).astype(int) % samples
        return table[:, index].T
    return conducting(paths, time) / np.array(paths.switch_ohm, dtype=float)


def chip_of(paths, time):
    """Chip index at each time: chip 0 starts with path 3's phase, at half a LO cycle."""
    period = 1.0 / paths.f_lo
    return np.floor((time - 0.5 * period) / (CHIP_CYCLES * period)).astype(int) % CODE_CHIPS


def code_signs(row, chips):
    table = np.array(codes.signs(row))
    return table[chips]


def source(paths, time, kind, row=0, amplitude=1.0):
    """Thevenin voltage at rf: a matched BPSK signal spread by row, or CW, both at f_LO."""
    time = np.asarray(time, dtype=float)
    carrier = amplitude * np.sin(2 * np.pi * paths.f_lo * time)
    scale = paths.load_ohm / (paths.source_ohm + paths.load_ohm)
    if kind == "cw":
        return scale * carrier
    if kind == "code":
        return scale * carrier * code_signs(row, chip_of(paths, time))
    raise ValueError(f"unknown source kind {kind!r}")


def simulate(paths, row, drive, duration):
    """Voltage at rf for the Thevenin drive(time), with the filter coded by row; backward Euler on a uniform grid."""
    paths.check()
    dt = 1.0 / (paths.f_lo * paths.steps_per_cycle)
    time = np.arange(int(round(duration / dt)) + 1) * dt
    v_th = drive(time)
    conductance = loop_conductance(paths, time)
    sign = code_signs(row, chip_of(paths, time))
    cap = np.array(paths.cap_f, dtype=float)
    g_source = 1.0 / paths.thevenin_ohm

    # plain floats per step, since numpy's call overhead on four paths dominates the loop
    v_cap = [0.0] * PATHS
    v_rf = np.empty_like(time)
    conductance = conductance.tolist()
    sign = sign.tolist()
    v_th = np.asarray(v_th, dtype=float)
    thevenin = v_th.tolist()
    a = [c / dt for c in cap.tolist()]
    kicks = np.zeros((PATHS, 2)) if paths.swap_kick_v is None else np.asarray(paths.swap_kick_v, dtype=float)
    kick_up, kick_down = kicks[:, 0].tolist(), kicks[:, 1].tolist()
    for k in range(len(time)):
        g_row = conductance[k]
        s = sign[k]
        # a plate swap, which falls while the path is off, steps its voltage by the charge it injects
        if k and s != sign[k - 1]:
            kick = kick_up if s > 0 else kick_down
            v_cap = [v_cap[path] + kick[path] for path in range(PATHS)]
        # a path below a microsiemens is taken as off
        active = [path for path in range(PATHS) if g_row[path] > 1e-6]
        if not active:
            v_rf[k] = thevenin[k]
            continue
        # capacitor voltages as rf sees them, with the polarity that the code gives
        # implicit step: (a + g) u' - g v = a u and (g_source + sum g) v - sum g u' = g_source v_th
        numerator = g_source * thevenin[k]
        denominator = g_source
        for path in active:
            g = g_row[path]
            u = s * v_cap[path]
            numerator += g * a[path] * u / (a[path] + g)
            denominator += g - g * g / (a[path] + g)
        v = numerator / denominator
        for path in active:
            g = g_row[path]
            u = s * v_cap[path]
            v_cap[path] = s * (a[path] * u + g * v) / (a[path] + g)
        v_rf[k] = v
    return time, v_rf, v_th


def loss_db(paths, row, kind, source_row=None, periods=6):
    """Loss of the filter coded by row against the thru, over the last whole code period."""
    duration = periods * CODE_CHIPS * CHIP_CYCLES / paths.f_lo
    source_row = row if source_row is None else source_row
    time, v_rf, v_th = simulate(paths, row, lambda t: source(paths, t, kind, source_row), duration)
    grid = 0.5 / paths.f_lo
    loss, _ = rfmeasure.last_period_loss_db({"rf": (time, v_rf), "thru": (time, v_th)}, grid, paths.f_lo)
    return float(loss)


def figures(paths, row=2):
    """Insertion loss, CW rejection and the rejection of every other code of the set, in dB."""
    matched = loss_db(paths, row, "code")
    result = {"insertion_loss_db": matched, "cw_rejection_db": loss_db(paths, row, "cw") - matched}
    for name, other in (("a", 2), ("b", 5), ("c", 7)):
        if other != row:
            result[f"rejection_{name}_db"] = loss_db(paths, row, "code", source_row=other) - matched
    return result


def main():
    for name, value in figures(Paths()).items():
        print(f"model_{name} = {value:.3f}")


if __name__ == "__main__":
    main()
