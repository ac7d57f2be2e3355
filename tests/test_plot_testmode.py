import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_testmode  # noqa: E402

LOG = """read1               =  1.986069e-01 from=  9.000000e-07 to=  1.000005e-06
read2               =  2.012000e-01 from=  1.100000e-06 to=  1.200024e-06
read3               =  2.000000e-01
read4               =  1.990000e-01
step_read4          =  2.020861e-01
step_read3          =  2.059583e-01
step_read2          =  1.954391e-01
step_read1          =  1.915845e-01
"""


def test_readings_are_taken_against_their_own_levels():
    errors = plot_testmode.readings_mv(LOG)
    assert errors["read1"] == pytest.approx(-1.3931, abs=1e-3)
    assert errors["read2"] == pytest.approx(1.2, abs=1e-3)
    assert errors["step_read1"] == pytest.approx(0.5845, abs=1e-3)
    assert errors["step_read3"] == pytest.approx(-3.0417, abs=1e-3)


def test_a_missing_or_repeated_reading_fails():
    with pytest.raises(plot_testmode.ReadingError):
        plot_testmode.readings_mv(LOG.replace("step_read2", "step_readx"))
    with pytest.raises(plot_testmode.ReadingError):
        plot_testmode.readings_mv(LOG + "read3 = 0.2\n")


def test_runs_are_grouped_by_corner(tmp_path):
    for folder in ("tt", "tt_sample_1", "ss_hot_sample_2"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "run.log").write_text(LOG)
    found = plot_testmode.collect(tmp_path)
    assert sorted(found) == ["ss_hot", "tt"]
    assert len(found["tt"]) == 2


def test_no_run_fails(tmp_path):
    with pytest.raises(plot_testmode.ReadingError):
        plot_testmode.collect(tmp_path)
