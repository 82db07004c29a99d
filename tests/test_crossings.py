import math
import re
from pathlib import Path

import pytest

import crossings
from crossings import (CrossingError, Rule, Scaled, crossing_deck, failed_measurements, judge,
                       log_failure, parse_figures)
from spice import CROSSINGS, DESIGN_CORNERS, Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SETTLE = r"settle_(?:up|down)_ps = (\S+)"
STARTED = r"^latched_start(?:_200ua)? (?:oscillates f_ghz = (\S+)|does not oscillate)"


def text(name):
    return (CASES / name).read_text()


def rule(pattern, count=1, lowest=None, highest=None, source="deck.sp"):
    return Rule("tsp_test", source, "figure", pattern, count, lowest, highest, "basis")


# BENCH FIGURES
def test_bench_figures_are_read():
    figures = parse_figures(text("crossings_osc.log"))
    assert figures == {"fmin_ghz": 2.3611, "fmax_ghz": 6.048, "overlap_pct": 38.51,
                       "divider_margin_pct": 100.0}


def test_garbled_figure_fails():
    with pytest.raises(CrossingError, match="fmax_ghz"):
        parse_figures("fmin_ghz = 2.36\nfmax_ghz = 6.0x4\n")


def test_figure_that_is_not_finite_fails():
    with pytest.raises(CrossingError, match="nan"):
        parse_figures("overlap_pct = nan\n")


# JUDGMENT
def test_worst_settling_is_judged():
    logs = {"deck.sp": text("crossings_mirror.log")}
    assert judge(rule(SETTLE, 4, highest=2000.0), logs) == (115.093, None, 2000.0, "met")
    assert judge(rule(SETTLE, 4, highest=100.0), logs)[3] == "missed"


@pytest.mark.parametrize("lines", [("a = 1.5", "a = 3.0"), ("a = 3.0", "a = 1.5")])
def test_worst_is_taken_in_either_order(lines):
    logs = {"deck.sp": "\n".join(lines)}
    assert judge(rule(r"^a = (\S+)$", 2, highest=2.0), logs)[0] == 3.0
    assert judge(rule(r"^a = (\S+)$", 2, lowest=2.0), logs)[0] == 1.5


def test_both_bounds():
    logs = {"deck.sp": "iout_vdd = 1.85e-05\n"}
    assert judge(rule(r"^iout_vdd = (\S+)$", 1, 14e-6, 26e-6), logs)[3] == "met"
    assert judge(rule(r"^iout_vdd = (\S+)$", 1, 20e-6, 26e-6), logs)[3] == "missed"
    assert judge(rule(r"^iout_vdd = (\S+)$", 1, 14e-6, 17e-6), logs)[3] == "missed"


def test_negative_offset_against_a_symmetric_limit():
    logs = {"deck.sp": "static_offset_ps = -1.21\n"}
    assert judge(rule(r"^static_offset_ps = (\S+)$", 1, -1.0, 1.0), logs)[3] == "missed"
    logs = {"deck.sp": "static_offset_ps = -0.6\n"}
    assert judge(rule(r"^static_offset_ps = (\S+)$", 1, -1.0, 1.0), logs)[3] == "met"


@pytest.mark.parametrize("lines", [("a = 1.5", "a = 3.0"), ("a = 3.0", "a = 1.5")])
def test_figure_outside_the_loop_is_recorded_at_its_largest(lines):
    assert judge(rule(r"^a = (\S+)$", 2), {"deck.sp": "\n".join(lines)}) == (3.0, None, None,
                                                                            "recorded")


def test_case_that_printed_no_number_misses():
    worst, _, _, verdict = judge(rule(STARTED, 2, lowest=0.0), {"deck.sp": text("crossings_ring.log")})
    assert math.isnan(worst) and verdict == "missed"


def test_ring_that_starts_meets():
    log = text("crossings_ring.log").replace(
        "latched_start_200ua does not oscillate", "latched_start_200ua oscillates f_ghz = 8.34 x")
    assert judge(rule(STARTED, 2, lowest=0.0), {"deck.sp": log}) == (6.37416, 0.0, None, "met")


def test_bound_from_another_log():
    top = Scaled("osc", r"^# ring top with vprop at vcm \+ \S+ V: (\S+) GHz$", 1.1)
    logs = {"deck.sp": "div2_fmax_ghz = 7\n", "osc": text("crossings_osc.log")}
    worst, lowest, _, verdict = judge(rule(r"^div2_fmax_ghz = (\S+)$", 1, top), logs)
    assert (worst, verdict) == (7.0, "met") and lowest == pytest.approx(6.875)
    logs["deck.sp"] = "div2_fmax_ghz = 6.5\n"
    assert judge(rule(r"^div2_fmax_ghz = (\S+)$", 1, top), logs)[3] == "missed"


def test_missing_reference_log_fails():
    top = Scaled("osc", r"^# ring top .*: (\S+) GHz$", 1.1)
    with pytest.raises(CrossingError, match="no log of osc"):
        judge(rule(r"^div2_fmax_ghz = (\S+)$", 1, top), {"deck.sp": "div2_fmax_ghz = 18\n"})


def test_missing_figure_fails():
    with pytest.raises(CrossingError, match="found 0 times"):
        judge(rule(r"^reset_pulse_ps = (\S+)$", 1, 30.0, 50.0), {"deck.sp": "power_uw = 3\n"})


def test_figure_printed_too_few_times_fails():
    log = text("crossings_mirror.log").splitlines()[:-1]
    with pytest.raises(CrossingError, match="found 2 times"):
        judge(rule(SETTLE, 4, highest=2000.0), {"deck.sp": "\n".join(log)})


def test_figure_printed_too_many_times_fails():
    log = text("crossings_mirror.log") + "vbp low = 0.3 high = 0.2 settle_up_ps = 40 settle_down_ps = 60\n"
    with pytest.raises(CrossingError, match="found 6 times"):
        judge(rule(SETTLE, 4, highest=2000.0), {"deck.sp": log})


def test_garbled_value_fails():
    with pytest.raises(CrossingError, match="not a number"):
        judge(rule(r"^startup_ns = (\S+)$", 1, highest=200.0), {"deck.sp": "startup_ns = 1o4.2\n"})


def test_missing_deck_log_fails():
    with pytest.raises(CrossingError, match="no log of deck.sp"):
        judge(rule(r"^startup_ns = (\S+)$", 1, highest=200.0), {})


def test_every_rule_names_a_deck_that_runs():
    sources = {deck for _, deck in crossings.DECKS}
    assert all(item.source in sources for item in crossings.RULES)
    assert all((ROOT / "bench" / "blocks" / deck).is_file() for deck in sources)


# DECK COPY
def test_deck_takes_the_crossing_header():
    deck = crossing_deck(text("crossings_deck.sp"), "/x/build/corners/ss_cold.inc").splitlines()
    assert deck[2] == ".include /x/build/corners/ss_cold.inc"
    assert deck[3] == f".include {ROOT}/build/netlist/kit_cells.spice"
    assert deck[0] == "tsp_bias operating point at the design corners"
    assert not any("tt.inc" in line for line in deck[2:])


def test_deck_without_the_tt_header_fails():
    deck = text("crossings_deck.sp").replace("corners/tt.inc", "corners/ss.inc")
    with pytest.raises(CrossingError, match="exactly once"):
        crossing_deck(deck, "/x/ss_cold.inc")


def test_deck_with_two_tt_headers_fails():
    deck = text("crossings_deck.sp") + ".include ../../build/corners/tt.inc\n"
    with pytest.raises(CrossingError, match="exactly once"):
        crossing_deck(deck, "/x/ss_cold.inc")


def test_failed_run_is_seen_in_the_log():
    assert log_failure("Doing analysis\ntran: Timestep too small; time = 2e-9\n")
    assert log_failure("Error: no such vector v(x)\n")
    assert log_failure(text("crossings_mirror.log")) is None


def test_measurement_without_a_crossing_is_counted_not_failed():
    log = text("crossings_mirror.log") + "Error: measure  tb  when(WHEN) : out of interval\n"
    assert log_failure(log) is None
    assert failed_measurements(log) == 1
    assert log_failure(log + "Error: no such vector v(isum)\n") == "Error: no such vector v(isum)"
    assert failed_measurements(log + "Error: no such vector v(isum)\n") == 1


# WHOLE CROSSING
@pytest.fixture
def offline(tmp_path, monkeypatch):
    """The runner with a header in a scratch tree and no simulator."""
    header = tmp_path / "build" / "corners" / "ss_cold.inc"
    header.parent.mkdir(parents=True)
    header.write_text("* corner ss_cold\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "osdi_path", lambda: tmp_path / "bsimcmg.osdi")
    return tmp_path


def test_failed_runs_fail_the_crossing(offline, monkeypatch):
    def stopped(*args):
        raise CrossingError("ngspice exited with 1")

    monkeypatch.setattr(crossings, "run_deck", stopped)
    monkeypatch.setattr(crossings, "run_bench", stopped)
    assert crossings.main(["ss_cold", "--rundir", str(offline / "run")]) == 1
    summary = (offline / "run" / "summary.txt").read_text()
    assert "failed: ngspice exited with 1" in summary


def test_missing_figure_fails_the_crossing(offline, monkeypatch):
    monkeypatch.setattr(crossings, "run_deck", lambda *args: ("power_uw = 3\n", 1.0))
    monkeypatch.setattr(crossings, "run_bench",
                        lambda *args: (text("crossings_osc.log"), {"fmin_ghz": 2.4}, 1.0))
    assert crossings.main(["ss_cold", "--rundir", str(offline / "run")]) == 1
    assert "found 0 times" in (offline / "run" / "summary.txt").read_text()


def test_missing_header_fails_before_any_run(offline, monkeypatch):
    runs = []
    monkeypatch.setattr(crossings, "run_deck", lambda *args: runs.append(args))
    monkeypatch.setattr(crossings, "run_bench", lambda *args: runs.append(args))
    (offline / "build" / "corners" / "ss_cold.inc").unlink()
    assert crossings.main(["ss_cold", "--rundir", str(offline / "run")]) == 1
    assert runs == []


# CORNERS

def test_crossings_are_corners(kit, tmp_path):
    cold = Corner("ss_cold", tmp_path / "cold")
    hot = Corner("ff_hot", tmp_path / "hot")
    assert (cold.process, cold.vdd, cold.temp, cold.kres) == ("ss", 0.665, 0, 0.85)
    assert (hot.process, hot.vdd, hot.temp, hot.kres) == ("ff", 0.665, 100, 1.15)
    assert cold.includes[0].endswith("build/corners/ss_cold.inc")


def test_design_corners_are_unchanged(kit, tmp_path):
    assert DESIGN_CORNERS == {"tt": ("tt", 0.70, 25, 1.0), "ss": ("ss", 0.665, 100, 1.15),
                              "ff": ("ff", 0.735, 0, 0.85)}


def test_unknown_corner_fails(kit, tmp_path):
    with pytest.raises(SimulationError, match="unknown corner nokit"):
        Corner("nokit", tmp_path / "run")


def test_make_headers_match_the_benches():
    rules = re.findall(r"^\$\(BUILD\)/corners/(\w+)\.inc: CORNER = (\S+) (\S+) (\S+) (\S+)$",
                       (ROOT / "Makefile").read_text(), re.M)
    found = {name: (process.lower(), float(vdd), float(temp), float(k))
             for name, process, vdd, temp, k in rules}
    assert found == {**DESIGN_CORNERS, **CROSSINGS}
