import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake_window as wake  # noqa: E402

PERIOD = wake.CLOCK_PERIOD
PS = 1e-12


def stepped_delay(jump, opening, closing, early=2.65 * PERIOD):
    """First ph1 against en offset: pushed out linearly over opening before the jump and closing after it."""
    def delay(offset):
        if offset < jump - opening:
            return early
        if offset < jump:
            return early + 40 * PS * (offset - jump + opening) / opening
        if offset < jump + closing:
            return early + PERIOD + 30 * PS * (jump + closing - offset) / closing
        return early + PERIOD
    return delay


def test_window_finds_its_edges_and_jump():
    result = wake.window(stepped_delay(600 * PS, 8 * PS, 4 * PS), 430 * PS, 720 * PS, PERIOD)
    # 10 ps from the slot a quarter into the 40 ps pushout and two thirds into the 30 ps one
    assert result["jump"] == pytest.approx(600 * PS, abs=0.5 * PS)
    assert result["start"] == pytest.approx(594 * PS, abs=1 * PS)
    assert result["end"] == pytest.approx(602.67 * PS, abs=1 * PS)
    assert result["late_slot"] - result["early_slot"] == pytest.approx(PERIOD)


def test_window_without_pushout_is_narrow():
    result = wake.window(stepped_delay(500 * PS, 1e-18, 1e-18), 430 * PS, 720 * PS, PERIOD)
    assert result["end"] - result["start"] < 2 * result["resolution"]
    assert result["start"] - result["resolution"] <= result["jump"] <= result["end"] + result["resolution"]


def test_a_slot_that_moves_back_fails():
    def backwards(offset):
        return 3.65 * PERIOD if offset < 600 * PS else 2.65 * PERIOD
    with pytest.raises(wake.WindowError):
        wake.window(backwards, 430 * PS, 720 * PS, PERIOD)


def test_a_jump_of_half_a_period_fails():
    def half(offset):
        return 2.65 * PERIOD if offset < 600 * PS else 3.15 * PERIOD
    with pytest.raises(wake.WindowError):
        wake.window(half, 430 * PS, 720 * PS, PERIOD)


def test_bracket_picks_the_one_jump():
    offsets = [fraction * PERIOD for fraction in wake.SCAN]
    delays = [2.65 * PERIOD, 2.65 * PERIOD, 3.65 * PERIOD, 3.65 * PERIOD, 3.65 * PERIOD]
    assert wake.bracket(offsets, delays, PERIOD) == (offsets[1], offsets[2])


@pytest.mark.parametrize("delays", [
    [2.65, 2.65, 2.65, 2.65, 2.65],
    [2.65, 3.65, 2.65, 3.65, 3.65],
    [2.65, 2.65, 3.65, 3.65, 4.65],
])
def test_bracket_fails_without_exactly_one_jump(delays):
    offsets = [fraction * PERIOD for fraction in wake.SCAN]
    with pytest.raises(wake.WindowError):
        wake.bracket(offsets, [value * PERIOD for value in delays], PERIOD)


def test_first_ph1_is_read_from_the_reference_edge():
    edge = wake.reference_edge()
    assert edge == pytest.approx(0.225e-9 + PERIOD)
    lines = ["ngspice 3 -> meas tran first_ph1 when v(ph1)=0.9 rise=1\n", f"first_ph1           =  {edge + 3e-9:e}\n"]
    assert wake.first_ph1_delay(lines) == pytest.approx(3e-9, rel=1e-5)


@pytest.mark.parametrize("lines", [
    [],
    ["first_ph1 = 1e-9\n", "first_ph1 = 2e-9\n"],
    ["Error: measure  first_ph1  :  failed\n"],
    ["first_ph1 = 4e-9\n", "doAnalyses: TRAN:  Timestep too small\n"],
])
def test_a_missing_or_failed_run_fails(lines):
    with pytest.raises(wake.WindowError):
        wake.first_ph1_delay(lines)


def test_enable_reaches_half_swing_at_its_offset():
    fields = wake.enable_pulse(100 * PS, 1.7).split()
    assert float(fields[1]) == 1.7
    # the 50 ps edge starts 25 ps ahead of half swing
    assert float(fields[2]) == pytest.approx(wake.reference_edge() + 75 * PS)


def test_deck_sets_each_corner():
    deck = wake.deck("ss_cold")
    assert "sky130.lib.spice ss" in deck and ".temp -40" in deck and ".param vdd=1.7" in deck
    assert "crun run 0 150f" in deck and deck.startswith("olesift wake window")
    with pytest.raises(KeyError):
        wake.deck("sf")
