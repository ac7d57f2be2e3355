"""The plate swaps' step: measured from a bridge run's waveforms, and carried by the state model."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks, paths  # noqa: E402

VDD = 1.8
PERIOD = 2.3e-9


def swap_waves(up, down, swaps=(10e-9, 15e-9, 20e-9, 25e-9), dip=-0.08):
    """A path's phase, its plates and its a plate gate: the code turns 0, 1, 0, 1 at swaps, each swap half a
    cycle after a phase rise, stepping v_a - v_b by down or up, with both plates at dip for 0.2 ns; a small
    drift runs between swaps."""
    time = np.arange(0, 30e-9, 1e-12)
    phase = np.where((time % PERIOD) < PERIOD / 4, VDD, 0.0)
    gate = np.zeros_like(time)
    differential = 2e-5 * time / 30e-9
    level = 1
    for n, nominal in enumerate(swaps):
        moment = (np.floor(nominal / PERIOD) + 0.5) * PERIOD
        level = 1 - level
        # the a plate's switch closes when the code turns to 0 and opens when it turns to 1
        gate = np.where(time >= moment, VDD if level == 0 else 0.0, gate)
        differential = differential + np.where(time >= moment, down if level == 0 else up, 0.0)
    plate_a = differential.copy()
    plate_b = np.zeros_like(time)
    for nominal in swaps:
        moment = (np.floor(nominal / PERIOD) + 0.5) * PERIOD
        floating = (time >= moment) & (time < moment + 0.2e-9)
        plate_a[floating] = dip + 0.01 * (moment < 18e-9)
        plate_b[floating] = dip
    return time, phase, plate_a, plate_b, gate


def test_steps_of_a_known_swap():
    up, down, dip = blocks.swap_kicks(*swap_waves(up=-0.5e-3, down=0.8e-3), VDD)
    assert up == pytest.approx(-0.5e-3, abs=2e-6)
    assert down == pytest.approx(0.8e-3, abs=2e-6)
    # both plates at -80 mV in every swap, plate a 10 mV above it in the first two
    assert dip == pytest.approx(-0.08, abs=1e-6)


def test_steps_keep_their_direction_in_both_orders():
    up, down, _ = blocks.swap_kicks(*swap_waves(up=0.8e-3, down=-0.5e-3), VDD)
    assert (up, down) == (pytest.approx(0.8e-3, abs=2e-6), pytest.approx(-0.5e-3, abs=2e-6))


def test_the_dip_is_the_lower_plate_in_either_order():
    time, phase, plate_a, plate_b, gate = swap_waves(0.5e-3, 0.5e-3, dip=-0.05)
    _, _, dip = blocks.swap_kicks(time, phase, plate_b, plate_a, gate, VDD)
    assert dip == pytest.approx(-0.05, abs=1e-6)


def test_one_way_swaps_fail():
    waves = swap_waves(0.5e-3, 0.5e-3, swaps=(10e-9,))
    with pytest.raises(blocks.BlockError):
        blocks.swap_kicks(*waves, VDD)


def test_garbled_swap_waves_fail():
    time, phase, plate_a, plate_b, gate = swap_waves(0.5e-3, 0.5e-3)
    with pytest.raises(blocks.BlockError):
        blocks.swap_kicks(time, phase, np.where(time > 12e-9, np.nan, plate_a), plate_b, gate, VDD)
    with pytest.raises(blocks.BlockError):
        blocks.swap_kicks(time, phase[:-5], plate_a, plate_b, gate, VDD)
    with pytest.raises(blocks.BlockError):
        blocks.swap_kicks(time, np.zeros_like(phase), plate_a, plate_b, gate, VDD)


def one_path_always_on(kicks, switch_ohm=2.0):
    table = np.zeros((paths.PATHS, 64))
    table[0, :] = 1 / switch_ohm
    return paths.Paths(steps_per_cycle=64, cycle_conductance=table, swap_kick_v=kicks)


def first_change_rf(kicks):
    """rf at the first sign change of code A with no drive: the kick across a conducting path."""
    model = one_path_always_on(kicks)
    time, v_rf, _ = paths.simulate(model, 2, lambda t: np.zeros_like(t), 16 * paths.CHIP_CYCLES / model.f_lo)
    sign = paths.code_signs(2, paths.chip_of(model, time))
    first = int(np.nonzero(sign[1:] != sign[:-1])[0][0]) + 1
    return v_rf[first], sign[first]


def test_a_kick_reaches_rf_through_the_conducting_path():
    # the record starts in chip 15 of code A (-1), so the first change is up, to chip 0, and the up step
    # shows, divided between the switch and the source's Thevenin resistance: v_rf = up R / (R + R_sw)
    kicks = [[0.3e-3, 0.8e-3]] + [[0.0, 0.0]] * 3
    v_rf, sign = first_change_rf(kicks)
    assert sign == 1
    assert v_rf == pytest.approx(0.3e-3 * 25 / (25 + 2.0), rel=0.02)


def test_a_down_kick_shows_with_the_new_sign():
    # with no up step, the next change, down to -1, shows -down once the path has let the first go
    model = one_path_always_on([[0.0, 0.8e-3]] + [[0.0, 0.0]] * 3)
    time, v_rf, _ = paths.simulate(model, 2, lambda t: np.zeros_like(t), 16 * paths.CHIP_CYCLES / model.f_lo)
    sign = paths.code_signs(2, paths.chip_of(model, time))
    down = int(np.nonzero((sign[1:] < 0) & (sign[:-1] > 0))[0][0]) + 1
    assert v_rf[down] == pytest.approx(-0.8e-3 * 25 / (25 + 2.0), rel=0.02)


def test_no_kick_leaves_rf_quiet():
    v_rf, _ = first_change_rf(None)
    assert v_rf == 0.0


def test_garbled_kicks_fail():
    with pytest.raises(ValueError):
        one_path_always_on([[0.1e-3, 0.1e-3]] * 3).check()
    with pytest.raises(ValueError):
        one_path_always_on([[float("nan"), 0.1e-3]] * 4).check()
