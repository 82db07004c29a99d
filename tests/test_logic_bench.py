from pathlib import Path

import pytest

import logic
from logic import BenchError, read_figures

CASES = Path(__file__).resolve().parent / "cases"
LOOP = ("failures", "cases")


def text(name):
    return (CASES / name).read_text()


# FIGURES
def test_passing_bench_gives_its_figures():
    assert read_figures(text("logic_passed.log"), LOOP) == {"failures": 0, "cases": 17}


def test_failed_cases_are_counted():
    assert read_figures(text("logic_fault.log"), LOOP) == {"failures": 3, "cases": 17}


def test_reset_bench_figure():
    assert read_figures(text("reset_passed.log"), ("unknown_outputs",)) == {"unknown_outputs": 0}


def test_figures_are_taken_from_the_end():
    early = "failures = 5\ncases = 2\n"
    assert read_figures(early + text("logic_passed.log"), LOOP) == {"failures": 0, "cases": 17}


# BROKEN OUTPUT
def test_bench_that_stopped_early_fails():
    with pytest.raises(BenchError):
        read_figures(text("logic_stopped.log"), LOOP)


def test_figures_in_the_wrong_order_fail():
    with pytest.raises(BenchError):
        read_figures("cases = 17\nfailures = 0\n", LOOP)


@pytest.mark.parametrize("output", ["failures = 0\n", "failures = 0\ncases = many\n", ""])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(BenchError):
        read_figures(output, LOOP)


def test_a_figure_after_the_last_pair_fails():
    with pytest.raises(BenchError):
        read_figures("failures = 0\ncases = 17\nfailures = 1\n", LOOP)


# COMMAND
def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main(["reset"]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
