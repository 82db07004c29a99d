import pytest

import loop
import loopcost
from spice import SimulationError

from test_loop_bench import CASES


@pytest.fixture
def restore(monkeypatch):
    for name in ("SPARSE", "OPTIONS", "STEP_LIMIT", "PACE", "PACE_WINDOW"):
        monkeypatch.setattr(loop, name, getattr(loop, name))


def test_bench_setting_keeps_the_bench_values(restore):
    limit, pace, window = loop.STEP_LIMIT, loop.PACE, loop.PACE_WINDOW
    loopcost.apply("bench")
    assert loop.SPARSE == loopcost.BASE
    assert loop.OPTIONS == "method=gear klu chgtol=1e-16 itl1=1000 itl6=1000"
    assert (loop.STEP_LIMIT, loop.PACE, loop.PACE_WINDOW) == (limit, pace, window)


def test_fine_setting_tightens_both_orders(restore):
    loopcost.apply("fine")
    assert loop.SPARSE.endswith("reltol=3e-4") and "klu" not in loop.SPARSE
    assert loop.OPTIONS.endswith("reltol=3e-4") and "klu" in loop.OPTIONS
    assert (loop.STEP_LIMIT, loop.PACE) == ("50p", 5e-12)


def test_pacing_setting_sets_pace_and_window(restore):
    loopcost.apply("pace25narrow")
    assert (loop.PACE, loop.PACE_WINDOW) == (25e-12, (-75e-12, 50e-12))
    assert loop.STEP_LIMIT == "100p"


def test_counts_of_a_settling_log():
    counts = loopcost.log_counts((CASES / "usage_settle.log").read_text())
    assert (counts["points"], counts["rejected"], counts["iterations"]) == (43181, 7958, 129491)
    assert counts["transient_iterations"] == 127834
    assert counts["load_s"] == pytest.approx(1394.92)


@pytest.mark.parametrize("line", ["Transient load time", "Transient iterations"])
def test_a_missing_or_garbled_count_fails(line):
    text = (CASES / "usage_settle.log").read_text()
    cut = "\n".join(row for row in text.splitlines() if not row.startswith(line))
    with pytest.raises(SimulationError):
        loopcost.log_counts(cut)
    garbled = text.replace(f"{line} = ", f"{line} = x")
    with pytest.raises(SimulationError):
        loopcost.log_counts(garbled)


def test_no_settling_log_fails(tmp_path):
    with pytest.raises(SimulationError):
        loopcost.settle_counts(tmp_path)
