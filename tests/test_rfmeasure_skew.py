import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import rfmeasure as rf  # noqa: E402

F_LO = 433.92e6
PERIOD = 1 / F_LO
VDD = 1.8
EDGE = 50e-12


def pulses(rise_offsets, fall_offsets, cycles=12, step=1e-12):
    """RF gates of the four paths: path i rises at its quarter-period slot plus its offset and stays up
    for a quarter period; its falling edge moves by its own fall offset. gb carries every other cycle."""
    time = np.arange(0, cycles * PERIOD, step)
    gates = {}
    for path in range(1, 5):
        gate_a = np.zeros_like(time)
        gate_b = np.zeros_like(time)
        for cycle in range(1, cycles - 1):
            rise = cycle * PERIOD + (path - 1) * PERIOD / 4 + rise_offsets[path - 1]
            fall = cycle * PERIOD + path * PERIOD / 4 + fall_offsets[path - 1]
            up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
            down = np.clip((fall - time) / EDGE + 0.5, 0, 1)
            target = gate_a if cycle % 2 else gate_b
            target += VDD * np.minimum(up, down)
        gates[f"ga{path}"] = (time, gate_a)
        gates[f"gb{path}"] = (time, gate_b)
    return gates


def test_known_skew():
    gates = pulses([0, 4e-12, -2e-12, 1e-12], [0, 0, 0, 0])
    assert rf.phase_skew(gates, VDD, F_LO, PERIOD) == pytest.approx(6e-12, abs=0.3e-12)


def test_either_order_gives_the_same_skew():
    forward = pulses([0, 4e-12, -2e-12, 1e-12], [0, 0, 0, 0])
    backward = pulses([1e-12, -2e-12, 4e-12, 0], [0, 0, 0, 0])
    assert rf.phase_skew(forward, VDD, F_LO, PERIOD) == pytest.approx(6e-12, abs=0.3e-12)
    assert rf.phase_skew(backward, VDD, F_LO, PERIOD) == pytest.approx(6e-12, abs=0.3e-12)


def test_falling_edges_are_not_counted():
    # rises aligned, falls spread by 20 ps: a skew taken on the wrong edge reads 20 ps
    gates = pulses([0, 0, 0, 0], [0, 20e-12, -5e-12, 10e-12])
    assert rf.phase_skew(gates, VDD, F_LO, PERIOD) == pytest.approx(0, abs=0.3e-12)


def test_missing_gate_fails():
    gates = pulses([0, 0, 0, 0], [0, 0, 0, 0])
    del gates["gb3"]
    with pytest.raises(rf.MeasureError):
        rf.phase_skew(gates, VDD, F_LO, PERIOD)


def test_garbled_gate_fails():
    gates = pulses([0, 0, 0, 0], [0, 0, 0, 0])
    time, value = gates["ga2"]
    value = value.copy()
    value[len(value) // 2] = np.nan
    gates["ga2"] = (time, value)
    with pytest.raises(rf.MeasureError):
        rf.phase_skew(gates, VDD, F_LO, PERIOD)


def test_path_with_no_edges_fails():
    gates = pulses([0, 0, 0, 0], [0, 0, 0, 0])
    time, value = gates["ga4"]
    gates["ga4"] = (time, np.zeros_like(value))
    gates["gb4"] = (time, np.zeros_like(value))
    with pytest.raises(rf.MeasureError):
        rf.phase_skew(gates, VDD, F_LO, PERIOD)


def test_swapped_paths_read_half_a_period():
    # path 3's gates in path 2's place: its rises sit a quarter period off the slot
    gates = pulses([0, 0, 0, 0], [0, 0, 0, 0])
    gates["ga2"], gates["ga3"] = gates["ga3"], gates["ga2"]
    gates["gb2"], gates["gb3"] = gates["gb3"], gates["gb2"]
    skew = rf.phase_skew(gates, VDD, F_LO, PERIOD)
    assert skew == pytest.approx(PERIOD / 2, rel=0.01)
