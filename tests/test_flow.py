import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/flow"


def test_known_slack_is_read_exactly():
    assert flow.read_slack(CASES / "timing_met.rpt") == (0.1234, 0.5678)


def test_negative_slack_stays_negative():
    setup, hold = flow.read_slack(CASES / "timing_violated.rpt")
    assert setup == -0.3142
    assert hold == 0.6831


@pytest.mark.parametrize("order", [1, -1])
def test_worse_view_is_picked_in_either_order(order):
    reports = [CASES / "timing_met.rpt", CASES / "timing_violated.rpt"][::order]
    assert flow.worst_slack(reports) == (-0.3142, 0.5678)


@pytest.mark.parametrize("name", ["timing_truncated.rpt", "timing_unconstrained.rpt", "missing.rpt"])
def test_unread_slack_fails(name):
    with pytest.raises(flow.ReportError):
        flow.read_slack(CASES / name)


def test_one_unread_view_fails_the_worst():
    with pytest.raises(flow.ReportError):
        flow.worst_slack([CASES / "timing_met.rpt", CASES / "timing_truncated.rpt"])


def test_router_records_are_counted(tmp_path):
    assert flow.route_violations(CASES / "route_drc.rpt") == 2
    clean = tmp_path / "5_route_drc.rpt"
    clean.write_text("")
    assert flow.route_violations(clean) == 0


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "missing.rpt"])
def test_unread_router_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / name)


def test_drc_items_are_counted():
    assert flow.drc_violations(CASES / "drc.lyrdb") == 2
    assert flow.drc_violations(CASES / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "route_drc.rpt", "missing.lyrdb"])
def test_unread_drc_database_fails(name):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(CASES / name)


def test_last_antenna_check_counts():
    assert flow.antenna_violations(CASES / "route.log") == 1


def test_missing_antenna_check_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(CASES / "route_drc.rpt")
