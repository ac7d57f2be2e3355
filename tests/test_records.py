import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import paths, records, records_plot  # noqa: E402

F_LO = 433.92e6
PERIOD = 64 / F_LO


def quick():
    # each path on for its own quarter, with the edges between time samples so that rounding never moves one
    table = np.zeros((4, 256))
    for path in range(4):
        table[path, 64 * path:64 * path + 64] = 1 / 2.7
    return paths.Paths(steps_per_cycle=64, cycle_conductance=np.roll(table, 2, axis=1))


def test_data_bits_are_fixed_and_signed():
    bits = records.data_bits()
    assert np.array_equal(bits, records.data_bits())
    assert set(np.unique(bits)) == {-1, 1}
    assert not np.array_equal(bits, records.data_bits(seed=records.DATA_SEED + 1))


def test_data_bit_turns_the_code_over():
    model = quick()
    time = 0.5 / F_LO + PERIOD + np.arange(0, PERIOD, 0.1e-9)
    plain = paths.source(model, time, "code", 2)
    assert np.allclose(records.data_source(model, time, 2, [1, -1, 1]), -plain)
    assert np.allclose(records.data_source(model, time - PERIOD, 2, [1, -1, 1]), paths.source(model, time - PERIOD, "code", 2))


def test_record_loss_reads_a_halved_record_as_6_db():
    time = np.arange(0, 0.5 / F_LO + 4 * PERIOD + 1e-9, 10e-12)
    thru = np.sin(2 * np.pi * F_LO * time)
    device = thru / 2
    # the last period at a quarter, 12 dB down, is the worst
    device[time >= 0.5 / F_LO + 3 * PERIOD] /= 2
    loss, worst = records.record_loss_db(time, device, thru, F_LO, 1, 3)
    assert worst == pytest.approx(12.04, abs=0.05)
    assert loss == pytest.approx(10 * math.log10(3 / (2 * 0.25 + 0.0625)), abs=0.05)
    loss, worst = records.record_loss_db(time, device, thru, F_LO, 1, 2)
    assert loss == pytest.approx(6.02, abs=0.05) and worst == pytest.approx(6.02, abs=0.05)


def test_record_past_the_run_fails():
    time = np.arange(0, 2 * PERIOD, 10e-12)
    wave = np.sin(2 * np.pi * F_LO * time)
    with pytest.raises(paths.rfmeasure.MeasureError):
        records.record_loss_db(time, wave, wave, F_LO, 0, 3)


def test_steady_data_is_the_repeated_code():
    model = quick()
    loss, _ = records.random_data_loss(model, 2, bits=[1] * 8)
    assert loss == pytest.approx(paths.loss_db(model, 2, "code", periods=8), abs=0.05)
    flipping, worst = records.random_data_loss(model, 2, bits=[1, -1] * 4)
    assert flipping > loss + 0.3 and worst >= flipping


def test_lag_of_nothing_is_the_aligned_loss_and_half_a_cycle_costs():
    model = quick()
    aligned = paths.loss_db(model, 2, "code")
    assert records.lagged_loss_db(model, 2, 2, lag_cycles=0.0) == pytest.approx(aligned, abs=1e-9)
    assert records.lagged_loss_db(model, 2, 2) > aligned + 0.2
    # CW is the same after half a cycle, with its sign turned over
    assert records.lagged_loss_db(model, 2, 0) == pytest.approx(paths.loss_db(model, 2, "cw"), abs=0.05)


def test_rejection_is_the_loss_less_the_matched_loss():
    losses = {0: {0: 2.0, 2: 5.0}, 2: {0: 15.0, 2: 3.0}}
    matrix = records.rejection_matrix(losses, rows=(0, 2))
    assert matrix[2][0] == pytest.approx(12.0) and matrix[0][2] == pytest.approx(3.0)
    assert matrix[0][0] == 0.0 and matrix[2][2] == 0.0


def code_matrix(b_through_a, a_through_b):
    matrix = {row: {signal: 20.0 for signal in records.ROWS} for row in records.ROWS}
    matrix[2][5] = b_through_a
    matrix[5][2] = a_through_b
    return matrix


def test_worst_other_code_in_both_orders():
    assert records.worst_other_code(code_matrix(11.0, 12.0)) == (11.0, (2, 5))
    assert records.worst_other_code(code_matrix(12.0, 11.0)) == (11.0, (5, 2))


def test_worst_other_code_leaves_out_row_0():
    matrix = code_matrix(15.0, 15.0)
    matrix[0][2] = 1.0
    matrix[2][0] = 2.0
    assert records.worst_other_code(matrix)[0] == 15.0


def test_sweep_figures_take_code_a():
    matrix = code_matrix(11.0, 12.0)
    matrix[2][0] = 13.0
    losses = {2: {2: 2.5}}
    figures = records.sweep_figures(matrix, losses)
    assert figures["insertion_loss_db"] == 2.5 and figures["cw_rejection_db"] == 13.0
    assert figures["orthogonal_rejection_db"] == 11.0 and figures["worst_pair"] == "B through A"


def results(changes=None):
    matrix = code_matrix(12.0, 12.0)
    figures = {"insertion_loss_db": 2.0, "cw_rejection_db": 12.0, "orthogonal_rejection_db": 12.0}
    sweep = {"300": dict(figures), "450": dict(figures)}
    for (f_lo, name), value in (changes or {}).items():
        sweep[f_lo][name] = value
    return {"random_data": {"loss_db": 2.5}, "sweep": sweep, "matrix": matrix}


def test_limits_pass_and_miss():
    assert records.missed_limits(results()) == []
    assert len(records.missed_limits(results({("300", "cw_rejection_db"): 9.9}))) == 1
    assert len(records.missed_limits(results({("450", "insertion_loss_db"): 4.6}))) == 1
    assert len(records.missed_limits(results({("450", "orthogonal_rejection_db"): float("nan")}))) == 1
    low = results()
    low["matrix"][7][2] = 9.0
    low["random_data"]["loss_db"] = 4.51
    assert len(records.missed_limits(low)) == 2


def test_unknown_job_fails():
    with pytest.raises(ValueError):
        records.loss_job((quick(), "noise", 2, 2))


def test_plot_points_are_sorted_by_flo():
    sweep = {"450": {"cw_rejection_db": 11.0, "orthogonal_rejection_db": 12.0},
             "300": {"cw_rejection_db": 13.0, "orthogonal_rejection_db": 14.0}}
    assert records_plot.sweep_points({"sweep": sweep}) == [[300.0, 450.0], [13.0, 11.0], [14.0, 12.0]]


def test_plot_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setattr(records_plot, "SOURCE", tmp_path / "records.json")
    monkeypatch.setattr(records_plot, "TARGET", tmp_path / "plot.png")
    assert records_plot.main() == 1
    (tmp_path / "records.json").write_text(json.dumps({"sweep": {"300": {"cw_rejection_db": 12.0}}}))
    assert records_plot.main() == 1
    (tmp_path / "records.json").write_text("{")
    assert records_plot.main() == 1
    sweep = {"300": {"cw_rejection_db": 12.0, "orthogonal_rejection_db": 12.0},
             "450": {"cw_rejection_db": 12.0, "orthogonal_rejection_db": 12.0}}
    (tmp_path / "records.json").write_text(json.dumps({"sweep": sweep}))
    assert records_plot.main() == 1
    assert not (tmp_path / "plot.png").exists()
