import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import paths as model


def quick(**values):
    return model.Paths(steps_per_cycle=128, **values)


def closed_form_loss_db(thevenin_ohm, switch_ohm):
    impedance = model.shunt_impedance_at_lo(thevenin_ohm, switch_ohm)
    return 20 * math.log10((impedance + thevenin_ohm) / impedance)


@pytest.mark.parametrize("switch_ohm", [2.7, 10.0, 20.0])
def test_four_path_at_lo_meets_the_closed_form(switch_ohm):
    # row 0 leaves every plate in place, so CW at f_LO sees the plain 4-path filter
    paths = quick(switch_ohm=[switch_ohm] * 4)
    loss = model.loss_db(paths, 0, "cw", periods=4)
    assert loss == pytest.approx(closed_form_loss_db(25.0, switch_ohm), abs=0.05)


def test_closed_form_values():
    assert model.shunt_impedance_at_lo(25.0, 0.0) == pytest.approx(106.97, abs=0.01)
    assert closed_form_loss_db(25.0, 10.0) - closed_form_loss_db(25.0, 20.0) == pytest.approx(0.298, abs=0.005)


def test_matched_passes_and_cw_is_rejected():
    paths = quick()
    matched = model.loss_db(paths, 2, "code", periods=4)
    cw = model.loss_db(paths, 2, "cw", periods=4)
    assert matched == pytest.approx(closed_form_loss_db(25.0, 2.7), abs=0.3)
    assert cw - matched > 12.0


def test_orthogonal_code_is_rejected_like_cw():
    paths = quick()
    matched = model.loss_db(paths, 2, "code", periods=4)
    other = model.loss_db(paths, 2, "code", source_row=5, periods=4)
    assert other - matched > 12.0


def test_gap_passes_cw_and_overlap_costs_loss():
    # nothing loads rf in a gap, so CW leaks through, while an overlap shorts two plates together
    def rejection(paths):
        return model.loss_db(paths, 2, "cw", periods=4) - model.loss_db(paths, 2, "code", periods=4)
    assert rejection(quick(gap_s=60e-12)) < rejection(quick()) - 0.5
    assert model.loss_db(quick(gap_s=-30e-12), 0, "cw", periods=4) > model.loss_db(quick(), 0, "cw", periods=4) + 0.05


@pytest.mark.parametrize("values", [
    {"switch_ohm": [-1.0] * 4},
    {"cap_f": [400e-12] * 3},
    {"source_ohm": float("nan")},
    {"gap_s": 1e-9},
])
def test_bad_parameters_fail(values):
    with pytest.raises(ValueError):
        quick(**values).check()


def test_unknown_source_fails():
    with pytest.raises(ValueError):
        model.source(quick(), [0.0], "noise")


def test_agreement_is_a_magnitude():
    from model import run
    assert run.agreement_db(12.5, 11.0) == pytest.approx(1.5)
    assert run.agreement_db(11.0, 12.5) == pytest.approx(1.5)


def test_bounds_catch_a_low_rejection():
    from model import run
    good = {"cw_rejection_db": 12.0, "insertion_loss_db": 2.0, "rejection_b_db": 11.0, "rejection_c_db": 11.0}
    assert run.missed_bounds(good) == []
    assert len(run.missed_bounds(dict(good, cw_rejection_db=9.9))) == 1
    assert len(run.missed_bounds(dict(good, insertion_loss_db=4.6))) == 1
    assert len(run.missed_bounds(dict(good, rejection_c_db=float("nan")))) == 1


def test_conductance_table_drives_the_paths():
    # a table that gives every path 1/2.7 S in its own quarter reproduces the windowed model
    import numpy as np
    samples = 128
    table = np.zeros((4, samples))
    for path in range(4):
        table[path, path * samples // 4:(path + 1) * samples // 4] = 1 / 2.7
    windowed = model.loss_db(quick(), 0, "cw", periods=4)
    tabled = model.loss_db(quick(cycle_conductance=table), 0, "cw", periods=4)
    assert tabled == pytest.approx(windowed, abs=0.05)


def test_garbled_table_fails():
    import numpy as np
    with pytest.raises(ValueError):
        quick(cycle_conductance=np.full((3, 64), 0.1)).check()
    with pytest.raises(ValueError):
        quick(cycle_conductance=np.full((4, 64), -0.1)).check()
