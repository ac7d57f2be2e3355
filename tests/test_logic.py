import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_run():
    assert logic.read_summary(case("logic_pass.log")) == {"failures": 0, "reset_unknowns": 0}


def test_counts_are_read_as_printed():
    figures = logic.read_summary(case("logic_two_failures.log"))
    assert figures["failures"] == 2
    assert figures["reset_unknowns"] == 1


@pytest.mark.parametrize("name", ["logic_stopped.log", "logic_cut.log", "logic_garbled.log", "logic_no_checks.log"])
def test_a_run_without_a_whole_summary_cannot_be_judged(name):
    with pytest.raises(logic.BenchError):
        logic.read_summary(case(name))


def test_two_summaries_cannot_be_judged():
    with pytest.raises(logic.BenchError):
        logic.read_summary(case("logic_pass.log") * 2)


def test_missing_icarus_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "iverilog" in capsys.readouterr().err
