import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks, run

THERMAL = 4 * run.BOLTZMANN * run.T0


def loss_of_shunt_db(shunt_ohm, thevenin_ohm=25.0):
    return 20 * math.log10((shunt_ohm + thevenin_ohm) / shunt_ohm)


# mim sigma

def test_sigma_of_the_capbank_path():
    assert run.mim_sigma(4.7e-3, 30, 30, 220) == pytest.approx(10.5625e-6, rel=1e-4)
    assert run.mim_sigma(4.7e-3, 30, 30, 1) == pytest.approx(156.67e-6, rel=1e-4)
    assert run.mim_sigma(4.7e-3, 29.85, 29.85, 220, offset_um=0.15) == pytest.approx(10.5625e-6, rel=1e-4)


@pytest.mark.parametrize("values", [(4.7e-3, 30, 30, 0), (0.0, 30, 30, 220), (float("nan"), 30, 30, 220),
                                    (4.7e-3, 30, -30, 220)])
def test_bad_sigma_inputs_fail(values):
    with pytest.raises(ValueError):
        run.mim_sigma(*values)


def test_capbank_units_are_read():
    assert blocks.mim_units() == (30.0, 30.0, 220.0)
    line = "xc a b sky130_fd_pr__cap_mim_m3_1 w=20 l=25 mult=4\n"
    assert blocks.mim_units(line) == (20.0, 25.0, 4.0)


@pytest.mark.parametrize("text", ["xc a b sky130_fd_pr__cap_mim_m3_1 w=30 m=220\n",
                                  "xc a b sky130_fd_pr__cap_mim_m3_1 w=30 l=thirty m=220\n",
                                  "xc a b sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=220\n"])
def test_garbled_capbank_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.mim_units(text)


# mismatch cost

def rejection_by_pattern(worst_pattern, worst_db=11.0, other_db=12.5):
    def rejection(caps):
        signs = tuple(1 if cap > 400e-12 else -1 for cap in caps)
        return worst_db if signs == run.SPREAD_PATTERNS[worst_pattern] else other_db
    return rejection


@pytest.mark.parametrize("worst_pattern", [0, 2])
def test_mismatch_picks_the_worst_pattern(worst_pattern):
    cost = run.mismatch_cost_db(rejection_by_pattern(worst_pattern), 400e-12, 1e-3, 12.0)
    assert cost == pytest.approx(-1.0)


def test_mismatch_spreads_by_three_sigma():
    seen = []
    run.mismatch_cost_db(lambda caps: seen.append(caps) or 12.0, 400e-12, 1e-3, 12.0)
    assert len(seen) == len(run.SPREAD_PATTERNS)
    assert max(max(caps) for caps in seen) == pytest.approx(400e-12 * 1.003)
    assert min(min(caps) for caps in seen) == pytest.approx(400e-12 * 0.997)


def test_mismatch_without_sigma_fails():
    with pytest.raises(ValueError):
        run.mismatch_cost_db(lambda caps: 12.0, 400e-12, 0.0, 12.0)
    with pytest.raises(ValueError):
        run.mismatch_cost_db(lambda caps: float("nan"), 400e-12, 1e-5, 12.0)


# noise figure

def test_noise_figure_of_a_plain_shunt_resistor():
    # 25 ohm across 50 ohm source and load: F = 1 + Rs / Zf = 3, and a 50 ohm bias resistor adds Rs / Rb = 1
    loss = loss_of_shunt_db(25.0)
    assert loss == pytest.approx(6.0206, abs=1e-4)
    tiny = 1e-40
    assert run.noise_figure_db(loss, 25.0, THERMAL * 25.0, tiny) == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert run.noise_figure_db(loss, 25.0, THERMAL * 25.0, THERMAL / 50.0) == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_noise_figure_counts_the_switch_excess():
    # a switch of 5 ohm with twice its thermal noise adds Rs Rsw / Zf^2 = 0.4
    loss = loss_of_shunt_db(25.0)
    thermal_switch = run.noise_figure_db(loss, 5.0, THERMAL * 5.0, 1e-40)
    noisy_switch = run.noise_figure_db(loss, 5.0, 2 * THERMAL * 5.0, 1e-40)
    assert thermal_switch == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert noisy_switch == pytest.approx(10 * math.log10(3.4), abs=1e-6)


def test_noise_figure_of_the_ideal_four_path_follows_its_loss():
    # Rsh = 8R / (pi^2 - 8) with noiseless switches lies just below the loss, as a lossy shunt does
    shunt = 8 * 25.0 / (math.pi ** 2 - 8)
    loss = loss_of_shunt_db(shunt)
    figure = run.noise_figure_db(loss, 1e-6, 1e-40, 1e-40)
    assert figure == pytest.approx(10 * math.log10(1 + 50 / shunt), abs=1e-6)
    assert 0 < loss - figure < 0.3


@pytest.mark.parametrize("values", [(0.0, 3.0, 1e-19, 1e-24), (1.5, 3.0, 1e-19, 0.0), (1.5, 3.0, 0.0, 1e-24),
                                    (1.5, float("nan"), 1e-19, 1e-24), (6.0206, 30.0, 1e-19, 1e-24)])
def test_bad_noise_inputs_fail(values):
    with pytest.raises(ValueError):
        run.noise_figure_db(*values)


# low mim header

def kit(tmp_path):
    for name in ("continuous/parameters_cap_high.spice", "continuous/parameters_cap_low.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_capacitors.spice",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_low.spice",
                 "rescap/res_typical__cap_typical.spice"):
        (tmp_path / "kit" / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "kit" / name).write_text("* kit\n")
    return tmp_path / "kit"


def test_low_mim_header_from_includes(tmp_path):
    root = kit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f".include {root}/continuous/parameters_cap_high.spice\n"
                      f".include {root}/continuous/models_capacitors.spice\n"
                      f".include {root}/rescap/res_high__cap_high.spice\n.temp 85\n")
    text = blocks.low_mim_header(header, tmp_path / "run").read_text()
    assert f".include {root}/continuous/parameters_cap_low.spice" in text
    assert f".include {root}/rescap/res_high__cap_low.spice" in text
    assert "cap_high" not in text
    assert ".temp 85" in text


def test_low_mim_header_from_a_library_section(tmp_path):
    root = kit(tmp_path)
    (root / "kit.lib.spice").write_text(".lib ss\n.include continuous/parameters_cap_high.spice\n.endl ss\n"
                                        ".lib tt\n.param corner_factor=1\n.include continuous/parameters_cap_nom.spice\n"
                                        ".include rescap/res_typical__cap_typical.spice\n.endl tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {root}/kit.lib.spice tt\n.temp 27\n")
    text = blocks.low_mim_header(header, tmp_path / "run").read_text()
    assert text.split("\n")[:3] == [".param corner_factor=1", f".include {root}/continuous/parameters_cap_low.spice",
                                    f".include {root}/rescap/res_typical__cap_typical.spice"]


def test_low_mim_header_without_capacitors_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(blocks.BlockError):
        blocks.low_mim_header(header, tmp_path / "run")


def test_low_mim_header_with_a_missing_kit_file_fails(tmp_path):
    root = kit(tmp_path)
    (root / "continuous/parameters_cap_low.spice").unlink()
    header = tmp_path / "header.spice"
    header.write_text(f".include {root}/continuous/parameters_cap_high.spice\n")
    with pytest.raises(blocks.BlockError):
        blocks.low_mim_header(header, tmp_path / "run")


def test_missing_library_section_fails(tmp_path):
    root = kit(tmp_path)
    (root / "kit.lib.spice").write_text(".lib tt\n.include continuous/parameters_cap_nom.spice\n.endl tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {root}/kit.lib.spice ff\n")
    with pytest.raises(blocks.BlockError):
        blocks.low_mim_header(header, tmp_path / "run")


# overlap of adjacent rf gates

def overlapping_gates(first, second, samples=400):
    """Paths 1 and 2 overlap over samples 90 to 109, with the given peak of each there."""
    gate = np.zeros((4, samples))
    gate[0, 0:110] = first
    gate[1, 90:200] = second
    gate[2, 200:300] = 1.8
    gate[3, 300:400] = 1.8
    return gate


@pytest.mark.parametrize("first, second", [(1.8, 1.2), (1.2, 1.8)])
def test_overlap_removal_keeps_the_higher_gate_in_either_order(first, second):
    cleaned = run.without_overlap(overlapping_gates(first, second))
    weaker, stronger = (1, 0) if first > second else (0, 1)
    assert np.all(cleaned[weaker, 90:110] == 0.0)
    assert np.all(cleaned[stronger, 90:110] > 1.0)
    # nothing outside the overlap moves
    original = overlapping_gates(first, second)
    assert np.array_equal(cleaned[:, :90], original[:, :90])
    assert np.array_equal(cleaned[:, 110:], original[:, 110:])


def test_gates_below_the_threshold_are_no_overlap():
    gate = overlapping_gates(1.8, 0.4)
    assert np.array_equal(run.without_overlap(gate), gate)
    assert run.overlap_s(gate, f_lo=1e9) == 0.0


def test_overlap_time_of_a_known_table():
    # 20 of 400 samples of a 1 ns cycle: 50 ps
    assert run.overlap_s(overlapping_gates(1.8, 1.8), f_lo=1e9) == pytest.approx(50e-12, rel=1e-9)


@pytest.mark.parametrize("gate", [np.zeros((3, 100)), np.full((4, 100), np.nan), np.zeros(100)])
def test_overlap_removal_of_a_bad_table_fails(gate):
    with pytest.raises(ValueError):
        run.without_overlap(gate)
