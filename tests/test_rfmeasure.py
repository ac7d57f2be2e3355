import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeasure as rf  # noqa: E402

F_LO = 433.92e6
CHIP = 4 / F_LO
PERIOD = 16 * CHIP
STEP = 10e-12
CODE_A = [1 - 2 * (bin(2 & n).count("1") % 2) for n in range(16)]


def carrier(time, amplitude=0.05):
    return amplitude * np.sin(2 * np.pi * F_LO * time)


def bpsk(time, code, amplitude=0.05, start=0.0):
    chip = np.floor((time - start) / CHIP).astype(int) % 16
    return amplitude * np.array(code)[chip] * np.sin(2 * np.pi * F_LO * time)


def time_axis(length):
    return np.arange(0, length, STEP)


def test_cw_through_half_amplitude_loses_6_db():
    time = time_axis(2 * PERIOD + CHIP)
    thru = rf.band_power(time, carrier(time), PERIOD, F_LO)
    device = rf.band_power(time, carrier(time) / 2, PERIOD, F_LO)
    assert rf.loss_db(thru, device) == pytest.approx(6.02, abs=0.02)


def test_bpsk_through_quarter_amplitude_loses_12_db():
    time = time_axis(2 * PERIOD + CHIP)
    wave = bpsk(time, CODE_A)
    thru = rf.band_power(time, wave, PERIOD, F_LO)
    device = rf.band_power(time, wave / 4, PERIOD, F_LO)
    assert rf.loss_db(thru, device) == pytest.approx(12.04, abs=0.02)


def test_band_power_of_a_carrier_is_its_mean_square():
    time = time_axis(2 * PERIOD + CHIP)
    assert rf.band_power(time, carrier(time, 0.1), 0.5 * PERIOD, F_LO) == pytest.approx(0.1 ** 2 / 2, rel=0.01)


def test_band_power_leaves_out_a_tone_outside_the_band():
    time = time_axis(2 * PERIOD + CHIP)
    outside = 0.1 * np.sin(2 * np.pi * 2 * F_LO * time)
    assert rf.band_power(time, carrier(time) + outside, PERIOD, F_LO) == pytest.approx(0.05 ** 2 / 2, rel=0.01)


def test_rejection_is_other_loss_less_matched_loss():
    # cw attenuated by 5, matched by 1.25: 13.98 dB against 1.94 dB
    time = time_axis(2 * PERIOD + CHIP)
    cw_thru = rf.band_power(time, carrier(time), PERIOD, F_LO)
    cw_device = rf.band_power(time, carrier(time) / 5, PERIOD, F_LO)
    matched = bpsk(time, CODE_A)
    matched_thru = rf.band_power(time, matched, PERIOD, F_LO)
    matched_device = rf.band_power(time, matched / 1.25, PERIOD, F_LO)
    rejection = rf.rejection_db(rf.loss_db(cw_thru, cw_device), rf.loss_db(matched_thru, matched_device))
    assert rejection == pytest.approx(12.04, abs=0.03)


@pytest.mark.parametrize("rejections", [{"A": 12.0, "C": 10.5}, {"C": 10.5, "A": 12.0}])
def test_worst_rejection_is_the_least_in_either_order(rejections):
    assert rf.worst_rejection_db(rejections) == (10.5, "C")


def test_worst_rejection_of_nothing_fails():
    with pytest.raises(rf.MeasureError):
        rf.worst_rejection_db({})


def settling(time, tau, start, settled=0.5):
    gain = np.where(time < start, 1.0, settled + (1 - settled) * np.exp(-(time - start) / tau))
    return gain


def test_wake_time_of_a_known_settling():
    # gain falls from 1 to 0.5 with tau 20 ns; 1 dB above 0.5 is 0.561, reached at 20 ns * ln(0.5/0.061) = 42 ns
    start = 10 * CHIP
    time = time_axis(start + 6 * PERIOD)
    thru = bpsk(time, CODE_A)
    device = thru * settling(time, 20e-9, start)
    envelope = rf.envelope_db((time, device), (time, thru), start, int(5 * 16), F_LO)
    wake = rf.wake_time(envelope, start, start, F_LO)
    assert 42e-9 < wake < 42e-9 + 2 * CHIP + 1e-12


def test_wake_fails_on_an_envelope_that_settles_too_slowly():
    start = 10 * CHIP
    time = time_axis(start + 3 * PERIOD)
    thru = bpsk(time, CODE_A)
    device = thru * settling(time, 230e-9, start)
    envelope = rf.envelope_db((time, device), (time, thru), start, 2 * 16, F_LO)
    with pytest.raises(rf.MeasureError, match="not settled"):
        rf.wake_time(envelope, start, start, F_LO)


def test_envelope_of_half_amplitude_is_minus_6_db():
    time = time_axis(PERIOD + CHIP)
    thru = bpsk(time, CODE_A)
    envelope = rf.envelope_db((time, thru / 2), (time, thru), 0.0, 16, F_LO)
    assert np.allclose(envelope, -6.02, atol=0.05)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time > 2e-9) & (time < 5e-9), 1.8, 0.0)
    assert rf.first_edge_after(time, pulse, 0.9, 0, rising=True) == pytest.approx(2e-9, abs=2e-12)
    assert rf.first_edge_after(time, pulse, 0.9, 0, rising=False) == pytest.approx(5e-9, abs=2e-12)
    with pytest.raises(rf.MeasureError):
        rf.first_edge_after(time, pulse, 0.9, 6e-9, rising=True)


def test_window_outside_the_run_fails():
    time = time_axis(PERIOD / 2)
    with pytest.raises(rf.MeasureError, match="outside"):
        rf.band_power(time, carrier(time), 0.0, F_LO)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rf.MeasureError):
        rf.read_waveforms(tmp_path / "absent.txt", ["rf"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(rf.MeasureError):
        rf.read_waveforms(path, ["rf", "thru"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 3\n")
    with pytest.raises(rf.MeasureError, match="columns"):
        rf.read_waveforms(path, ["rf", "thru", "en"])


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(rf.MeasureError, match="finite"):
        rf.read_waveforms(path, ["rf", "thru"])


def test_last_period_ends_within_a_chip_of_the_run():
    grid = 18.3e-9
    start = rf.last_period_start(300e-9, grid, F_LO)
    assert 300e-9 - CHIP < start + PERIOD <= 300e-9
    assert (start - grid) / CHIP == pytest.approx(round((start - grid) / CHIP), abs=1e-6)


def test_last_period_of_a_run_shorter_than_a_period_fails():
    with pytest.raises(rf.MeasureError, match="short"):
        rf.last_period_start(100e-9, 18.3e-9, F_LO)


TCK = 0.5 / F_LO


def settled_phase_edges(delay, start=300e-9):
    # ph1 every lo period, a clock-to-phase delay after a falling ckp edge
    return np.array([(k + 0.5) * TCK + delay for k in range(int(start / TCK), int(start / TCK) + 40, 2)])


@pytest.mark.parametrize("delay", [0.15e-9, 0.35e-9])
def test_wake_on_its_slot_reads_no_error_at_any_delay(delay):
    enable = 12.25 * TCK
    first = 12.5 * TCK + 2 * TCK + delay
    assert rf.wake_grid_error(first, enable, settled_phase_edges(delay), TCK, 2) == pytest.approx(0, abs=1e-13)


@pytest.mark.parametrize("enable_phase", [0.25, 0.75])
def test_wake_slipped_by_one_clock_period_reads_one_period(enable_phase):
    delay = 0.2e-9
    enable = (12 + enable_phase) * TCK
    sampling = 12.5 * TCK if enable_phase < 0.5 else 13.5 * TCK
    late = sampling + 3 * TCK + delay
    early = sampling + 1 * TCK + delay
    assert rf.wake_grid_error(late, enable, settled_phase_edges(delay), TCK, 2) == pytest.approx(TCK, abs=1e-13)
    assert rf.wake_grid_error(early, enable, settled_phase_edges(delay), TCK, 2) == pytest.approx(-TCK, abs=1e-13)


def test_wake_without_settled_edges_fails():
    with pytest.raises(rf.MeasureError):
        rf.wake_grid_error(20e-9, 14e-9, np.array([]), TCK, 2)


def test_last_period_loss_reads_the_last_period_only():
    # the device passes half the amplitude in the last period and a quarter before it
    time = time_axis(3 * PERIOD + CHIP / 2)
    thru = bpsk(time, CODE_A)
    device = np.where(time < 2 * PERIOD, thru / 4, thru / 2)
    loss, start = rf.last_period_loss_db({"rf": (time, device), "thru": (time, thru)}, 0.0, F_LO)
    assert start == pytest.approx(2 * PERIOD, abs=1e-12)
    assert loss == pytest.approx(6.02, abs=0.05)


def test_last_period_loss_without_a_thru_fails():
    time = time_axis(2 * PERIOD)
    with pytest.raises(KeyError):
        rf.last_period_loss_db({"rf": (time, carrier(time))}, 0.0, F_LO)


def plate_swap_gates(margins):
    """Gates of four paths, each with one plate swap: rf pulses at 2 to 3 ns and 6 to 7 ns, break and make around them."""
    time = np.arange(0, 10e-9, 1e-12)
    gates = {}
    for path in range(1, 5):
        make, brake = margins.get(path, (1.0e-9, 1.0e-9))
        rf_pulse = ((time > 2e-9) & (time < 3e-9)) | ((time > 6e-9) & (time < 7e-9))
        gates[f"ga{path}"] = (time, np.where(rf_pulse, 1.8, 0.0))
        gates[f"gb{path}"] = (time, np.zeros_like(time))
        gates[f"gpa{path}"] = (time, np.where(time < 3e-9 + brake, 1.8, 0.0))
        gates[f"gpb{path}"] = (time, np.where(time > 6e-9 - make, 1.8, 0.0))
    return gates


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_switch_margins_pick_the_least_in_either_order(first, second):
    gates = plate_swap_gates({first: (0.7e-9, 0.4e-9), second: (0.2e-9, 0.9e-9)})
    make, brake, swaps = rf.switch_margins(gates, 1.8, 0.0)
    assert make == pytest.approx(0.2e-9, abs=2e-12)
    assert brake == pytest.approx(0.4e-9, abs=2e-12)
    assert swaps == 4


def test_switch_margins_without_a_swap_fail():
    time = np.arange(0, 10e-9, 1e-12)
    flat = {f"{gate}{path}": (time, np.zeros_like(time)) for path in range(1, 5) for gate in ("ga", "gb", "gpa", "gpb")}
    with pytest.raises(rf.MeasureError, match="no plate-switch swap"):
        rf.switch_margins(flat, 1.8, 0.0)


def four_phase_gates(widths, period=2.3e-9, cycles=4, step=0.5e-12, edge=40e-12):
    """RF gates of four paths with trapezoid pulses; widths[path] stretches that path's pulse past its quarter."""
    time = np.arange(0, cycles * period, step)
    gates = {}
    for path in range(1, 5):
        value = np.zeros_like(time)
        for cycle in range(cycles):
            start = cycle * period + (path - 1) * period / 4
            stop = start + widths.get(path, period / 4 - 30e-12)
            rise = np.clip((time - start) / edge, 0, 1)
            fall = np.clip((stop + edge - time) / edge, 0, 1)
            value = np.maximum(value, 1.8 * np.minimum(rise, fall))
        gates[f"ga{path}"] = (time, value)
        gates[f"gb{path}"] = (time, np.zeros_like(time))
    return gates


def test_phase_gap_of_a_known_timing():
    # each pulse holds 30 ps short of its quarter; at vdd/2 the gap is 30 ps, at 0.5 V it shrinks by 2 x 40 ps x 0.4/1.8
    gap, overlap = rf.phase_gap_and_overlap(four_phase_gates({}), 1.8, 0.5, 1e-9)
    assert gap == pytest.approx(30e-12, abs=1e-12)
    assert overlap == pytest.approx(-(30e-12 - 2 * 40e-12 * (0.9 - 0.5) / 1.8), abs=1e-12)


@pytest.mark.parametrize("late, short", [(1, 3), (3, 1)])
def test_phase_gap_picks_the_worst_pair_in_either_order(late, short):
    quarter = 2.3e-9 / 4
    gates = four_phase_gates({late: quarter + 10e-12, short: quarter - 60e-12})
    gap, overlap = rf.phase_gap_and_overlap(gates, 1.8, 0.5, 1e-9)
    assert gap == pytest.approx(-10e-12, abs=1e-12)
    assert overlap == pytest.approx(10e-12 + 2 * 40e-12 * 0.4 / 1.8, abs=1e-12)


def test_phase_gap_without_edges_fails():
    time = np.arange(0, 5e-9, 1e-12)
    flat = {f"{gate}{path}": (time, np.zeros_like(time)) for path in range(1, 5) for gate in ("ga", "gb")}
    with pytest.raises(rf.MeasureError, match="no rf gate edge"):
        rf.phase_gap_and_overlap(flat, 1.8, 0.5, 0.0)


@pytest.mark.parametrize("late_path", [1, 4])
def test_wake_make_margin_sees_a_plate_made_after_its_switch(late_path):
    # plates made at 1.0 ns, or 2.8 ns on one path, and rf switches on at 2.0 + path * 0.5 ns
    time = np.arange(0, 6e-9, 1e-12)
    gates = {}
    for path in range(1, 5):
        make = 2.8e-9 if path == late_path else 1.0e-9
        gates[f"ga{path}"] = (time, np.where(time > 2.0e-9 + path * 0.5e-9, 1.8, 0.0))
        gates[f"gb{path}"] = (time, np.zeros_like(time))
        gates[f"gpa{path}"] = (time, np.zeros_like(time))
        gates[f"gpb{path}"] = (time, np.where(time > make, 1.8, 0.0))
    expected = 2.0e-9 + late_path * 0.5e-9 - 2.8e-9
    assert rf.wake_make_margin(gates, 1.8, 0.5e-9) == pytest.approx(expected, abs=2e-12)


def test_wake_make_margin_without_a_make_fails():
    time = np.arange(0, 6e-9, 1e-12)
    gates = {f"{gate}{path}": (time, np.where(time > 3e-9, 1.8, 0.0) if gate == "ga" else np.zeros_like(time))
             for path in range(1, 5) for gate in ("ga", "gb", "gpa", "gpb")}
    with pytest.raises(rf.MeasureError):
        rf.wake_make_margin(gates, 1.8, 0.5e-9)


def wake_log(edges):
    return "\n".join(f"wake_edge_{name} = {value}" for name, value in edges.items()) + "\n"


def made_edges(plate_make, switch_on):
    edges = {}
    for path in range(1, 5):
        edges.update({f"ga{path}": switch_on[path - 1], f"gb{path}": switch_on[path - 1] + 1.1e-9,
                      f"gpa{path}": plate_make[path - 1], f"gpb{path}": plate_make[path - 1] + 2e-9})
    return edges


def test_wake_edges_read_the_deck_lines():
    edges = rf.wake_edges("x\nwake_edge_ga1 = 2.5e-07\nwake_edge_gpb4 = -1\n")
    assert edges == {"ga1": 2.5e-7, "gpb4": -1.0}


def test_wake_edges_garbled_value_fails():
    with pytest.raises(rf.MeasureError):
        rf.wake_edges("wake_edge_ga1 = failed\n")


@pytest.mark.parametrize("late_path", [1, 4])
def test_wake_make_margin_from_edges_picks_the_late_plate(late_path):
    # every plate made 800 ps ahead of its switch, except one made 300 ps after it
    switch_on = [400e-9 + k * 0.576e-9 for k in range(4)]
    plate_make = [t - 800e-12 for t in switch_on]
    plate_make[late_path - 1] = switch_on[late_path - 1] + 300e-12
    margin = rf.wake_make_margin_from_edges(rf.wake_edges(wake_log(made_edges(plate_make, switch_on))))
    assert margin == pytest.approx(-300e-12, abs=1e-15)


def test_wake_make_margin_from_edges_takes_the_earlier_gate_of_each_pair():
    switch_on = [400e-9] * 4
    edges = made_edges([399e-9] * 4, switch_on)
    edges["gb2"] = 399.5e-9
    edges["gpb3"] = 398e-9
    assert rf.wake_make_margin_from_edges(edges) == pytest.approx(0.5e-9, abs=1e-15)


def test_wake_make_margin_from_edges_without_an_edge_fails():
    edges = made_edges([399e-9] * 4, [400e-9] * 4)
    edges["gpa2"] = -1.0
    with pytest.raises(rf.MeasureError):
        rf.wake_make_margin_from_edges(edges)
    del edges["gpa2"]
    with pytest.raises(rf.MeasureError):
        rf.wake_make_margin_from_edges(edges)


def test_mean_power_of_a_known_current():
    # 2 mA for the first half of 10 ns and 0 after, from 1.8 V: 1.8 mW
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 5e-9, 2e-3, 0.0)
    assert rf.mean_power(time, current, 0.0, 10e-9, 1.8) == pytest.approx(1.8e-3, rel=0.02)
    assert rf.mean_power(time, current, 10e-9, 10e-9, 1.8) == pytest.approx(0.0, abs=1e-9)


def test_mean_power_follows_the_sign_of_the_current():
    time = np.linspace(0, 10e-9, 101)
    assert rf.mean_power(time, np.full(101, -1e-3), 0.0, 10e-9, 1.8) == pytest.approx(-1.8e-3, rel=1e-3)


def test_mean_power_past_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(rf.MeasureError):
        rf.mean_power(time, np.ones(101), 5e-9, 10e-9, 1.8)


def test_power_from_charge_of_a_known_ramp():
    # 2 mA into 1 nF charges the node at 2 V/us; over 10 ns from 1.8 V that is 3.6 mW
    time = np.linspace(0, 40e-9, 401)
    charge = 2e-3 / 1e-9 * time
    assert rf.power_from_charge(time, charge, 10e-9, 10e-9, 1.8, 1e-9) == pytest.approx(3.6e-3, rel=1e-6)
    # a halved capacitor reads half the power for the same node voltage
    assert rf.power_from_charge(time, charge, 10e-9, 10e-9, 1.8, 0.5e-9) == pytest.approx(1.8e-3, rel=1e-6)


def test_power_from_charge_takes_only_its_window():
    time = np.linspace(0, 40e-9, 401)
    charge = np.where(time < 20e-9, 0.0, (time - 20e-9) * 1e6)
    assert rf.power_from_charge(time, charge, 0.0, 10e-9, 1.8, 1e-9) == pytest.approx(0.0, abs=1e-12)
    assert rf.power_from_charge(time, charge, 25e-9, 10e-9, 1.8, 1e-9) > 0


def test_power_from_charge_past_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(rf.MeasureError):
        rf.power_from_charge(time, time, 5e-9, 10e-9, 1.8, 1e-9)
