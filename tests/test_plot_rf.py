import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_rf  # noqa: E402
import rfmeasure as rf  # noqa: E402

F_LO = 433.92e6
CHIP = 4 / F_LO


def test_chip_trace_follows_a_step_in_amplitude():
    time = np.arange(0, 12 * CHIP, 5e-12)
    amplitude = np.where(time < 6 * CHIP, 0.02, 0.04)
    waves = {"rf": (time, amplitude * np.sin(2 * np.pi * F_LO * time))}
    centres, amplitudes = plot_rf.chip_trace(waves, "rf", 0.0, F_LO)
    assert len(centres) == 11
    assert centres[0] == pytest.approx(0.5 * CHIP)
    assert amplitudes[:5] == pytest.approx([0.02] * 5, rel=0.01)
    assert amplitudes[6:] == pytest.approx([0.04] * 5, rel=0.01)


def test_chip_trace_needs_a_whole_chip():
    time = np.arange(0, 0.5 * CHIP, 5e-12)
    with pytest.raises(rf.MeasureError):
        plot_rf.chip_trace({"rf": (time, np.sin(2 * np.pi * F_LO * time))}, "rf", 0.0, F_LO)


def test_printed_takes_one_value_and_refuses_two():
    assert plot_rf.printed("p_flo = 4.3392e+08\nx\np_flo = 4.3392e+08\n", "flo") == pytest.approx(433.92e6)
    with pytest.raises(rf.MeasureError):
        plot_rf.printed("p_flo = 4.3392e+08\np_flo = 4.5e+08\n", "flo")
    with pytest.raises(rf.MeasureError):
        plot_rf.printed("p_tgrid1 = 1e-9\n", "flo")
