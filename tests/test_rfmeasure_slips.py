import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeasure as rf  # noqa: E402

F_LO = 433.92e6
T = 1 / F_LO
VDD = 1.8
STEP = 10e-12
# code b, Hadamard row 5, as the code pin gives it (1 for a +1 chip)
CODE_B = [0 if bin(5 & n).count("1") % 2 else 1 for n in range(16)]
# chips of code b whose bit rises from the chip before (cyclic): 2, 5, 7, 10, 13 and 15
RISING_CHIPS = [n for n in range(16) if CODE_B[n] == 1 and CODE_B[n - 1] == 0]


def pulse(time, start, width=T / 4 - 20e-12, edge=30e-12):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((start + width + edge - time) / edge, 0, 1)
    return VDD * np.minimum(rise, fall)


def waves(cycles=70, first_ph3=10e-9, delay=0.4e-9, bits=CODE_B, late_path=None, late_until=None, gate_of_one="ga",
          both=None):
    """Phases and RF gates of a filter whose chip 0 starts at the first ph3 rise; ph1 and ph2 run half a
    cycle before it, as after a wake. late_path takes each rising code bit one cycle late (in cycles before
    late_until only, when given); both names a (cycle, path) whose pulse shows on both gates."""
    time = np.arange(0, first_ph3 + (cycles + 1) * T, STEP)
    phases = {f"ph{path}": np.zeros_like(time) for path in range(1, 5)}
    gates = {f"{gate}{path}": np.zeros_like(time) for path in range(1, 5) for gate in ("ga", "gb")}
    offsets = {3: 0.0, 4: T / 4, 1: T / 2, 2: 3 * T / 4}
    for path in (1, 2):
        start = first_ph3 - T + offsets[path]
        phases[f"ph{path}"] += pulse(time, start)
        gates[f"{gate_of_one}{path}"] += pulse(time, start + delay)
    for n in range(cycles):
        chip = n // 4
        for path, offset in offsets.items():
            start = first_ph3 + n * T + offset
            phases[f"ph{path}"] += pulse(time, start)
            bit = bits[chip % 16]
            late = path == late_path and (late_until is None or n < late_until)
            if late and n % 4 == 0 and bit == 1 and bits[(chip - 1) % 16] == 0:
                bit = 0
            gate = gate_of_one if bit else ("gb" if gate_of_one == "ga" else "ga")
            gates[f"{gate}{path}"] += pulse(time, start + delay)
            if both == (n, path):
                other = "gb" if gate == "ga" else "ga"
                gates[f"{other}{path}"] += pulse(time, start + delay)
    return ({name: (time, value) for name, value in gates.items()},
            {name: (time, value) for name, value in phases.items()})


def test_a_filter_on_its_code_slips_nowhere():
    gates, phases = waves()
    assert rf.code_slips(gates, phases, VDD, F_LO, CODE_B) == (0, {1: 0, 2: 0, 3: 0, 4: 0})


def test_path_3_late_on_each_rising_bit_slips_once_a_rising_chip():
    gates, phases = waves(late_path=3)
    count, by_path = rf.code_slips(gates, phases, VDD, F_LO, CODE_B)
    assert len(RISING_CHIPS) == 6
    assert count == 6
    assert by_path == {1: 0, 2: 0, 3: 6, 4: 0}


def test_a_driver_delay_of_most_of_a_quarter_still_reads_the_right_pulse():
    gates, phases = waves(delay=0.5 * T / 2 - 10e-12, late_path=4)
    assert rf.code_slips(gates, phases, VDD, F_LO, CODE_B) == (6, {1: 0, 2: 0, 3: 0, 4: 6})


def test_swapped_plates_slip_in_every_cycle():
    gates, phases = waves(gate_of_one="gb")
    count, by_path = rf.code_slips(gates, phases, VDD, F_LO, CODE_B)
    assert count == 64
    assert by_path == {1: 64, 2: 64, 3: 64, 4: 64}


def test_a_code_one_chip_off_the_ph3_grid_slips():
    shifted = CODE_B[1:] + CODE_B[:1]
    gates, phases = waves(bits=shifted)
    count, _ = rf.code_slips(gates, phases, VDD, F_LO, CODE_B)
    # code b changes sign at 12 of its 16 chip boundaries (cyclic), so 12 chips slip in all four cycles
    assert sum(CODE_B[n] != CODE_B[n - 1] for n in range(16)) == 12
    assert count == 12 * 4


def test_a_pulse_on_both_gates_is_a_slip():
    gates, phases = waves(both=(60, 1))
    assert rf.code_slips(gates, phases, VDD, F_LO, CODE_B) == (1, {1: 1, 2: 0, 3: 0, 4: 0})


def test_only_the_last_code_period_counts():
    # 80 cycles: the last whole code period is cycles 15 to 78; a slip at chip 2 (cycle 8) is before it
    gates, phases = waves(cycles=80, late_path=3, late_until=12)
    assert rf.code_slips(gates, phases, VDD, F_LO, CODE_B) == (0, {1: 0, 2: 0, 3: 0, 4: 0})
    gates, phases = waves(cycles=80, late_path=3)
    assert rf.code_slips(gates, phases, VDD, F_LO, CODE_B)[0] == 6


def test_a_run_shorter_than_a_code_period_fails():
    gates, phases = waves(cycles=60)
    with pytest.raises(rf.MeasureError, match="short of a code period"):
        rf.code_slips(gates, phases, VDD, F_LO, CODE_B)


def test_a_missing_phase_fails():
    gates, phases = waves()
    del phases["ph4"]
    with pytest.raises(rf.MeasureError, match="ph4"):
        rf.code_slips(gates, phases, VDD, F_LO, CODE_B)


def test_a_phase_that_stops_fails():
    gates, phases = waves()
    time, value = phases["ph1"]
    phases["ph1"] = (time, np.where(time > 100e-9, 0.0, value))
    with pytest.raises(rf.MeasureError, match="ph1 rises 0 times"):
        rf.code_slips(gates, phases, VDD, F_LO, CODE_B)


@pytest.mark.parametrize("bits", [CODE_B[:15], [2] + CODE_B[1:]])
def test_a_garbled_code_fails(bits):
    gates, phases = waves()
    with pytest.raises(rf.MeasureError, match="16 bits"):
        rf.code_slips(gates, phases, VDD, F_LO, bits)


def line_and_phases(edge_delays, period=T):
    """A retimed line that toggles after each of the given delays from successive keep rises (at whole
    periods from 5 ns), and the take phase three quarters of a period after each keep rise."""
    time = np.arange(0, 5e-9 + (len(edge_delays) + 2) * period, 1e-12)
    keep = 5e-9 + period * np.arange(len(edge_delays) + 2)
    take = keep + 0.75 * period
    level = np.zeros_like(time)
    for k, delay in enumerate(edge_delays):
        level = np.where(time > keep[k] + delay, (k + 1) % 2, level)
    return time, VDD * level, take, keep


def test_retime_margins_of_a_known_line():
    time, value, take, keep = line_and_phases([0.4e-9, 0.4e-9, 0.4e-9])
    setup, hold = rf.retime_margins(time, value, VDD, take, keep)
    assert setup == pytest.approx(0.75 * T - 0.4e-9, abs=3e-12)
    assert hold == pytest.approx(0.4e-9, abs=3e-12)


@pytest.mark.parametrize("delays", [[0.3e-9, 1.2e-9], [1.2e-9, 0.3e-9]])
def test_retime_margins_pick_the_worst_edge_in_either_order(delays):
    time, value, take, keep = line_and_phases(delays)
    setup, hold = rf.retime_margins(time, value, VDD, take, keep)
    assert setup == pytest.approx(0.75 * T - 1.2e-9, abs=3e-12)
    assert hold == pytest.approx(0.3e-9, abs=3e-12)


def test_a_line_past_its_take_phase_reads_a_negative_setup():
    # the edge comes 0.2 ns after the take rise that should have taken it, not a period before the next
    time, value, take, keep = line_and_phases([0.75 * T + 0.2e-9])
    setup, _ = rf.retime_margins(time, value, VDD, take, keep)
    assert setup == pytest.approx(-0.2e-9, abs=3e-12)


def test_a_line_that_never_moves_fails():
    time, value, take, keep = line_and_phases([])
    with pytest.raises(rf.MeasureError, match="no edge"):
        rf.retime_margins(time, np.zeros_like(time), VDD, take, keep)
