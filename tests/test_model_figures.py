import json
from dataclasses import replace
from pathlib import Path

import pytest

from model.figures import (calibrate, calibration_count, evaluate, lock_point, move_hit, relock,
                           worst_band, worst_high)
from model.loop import lock_time
from model.oscillator import frequency_of_levels
from model.params import load, loop_from, scenario_from

CASE = Path(__file__).parent / "cases" / "model_loop.json"
SHORT = Path(__file__).parent / "cases" / "model_short.json"


# WORST OF

def test_worst_high_in_both_orders():
    assert worst_high([("a", 1.0), ("b", 3.0)]) == ("b", 3.0)
    assert worst_high([("b", 3.0), ("a", 1.0)]) == ("b", 3.0)
    assert worst_high([("a", -5.0), ("b", -1.0)]) == ("b", -1.0)


def test_worst_band_picks_the_figure_nearest_a_bound_in_both_orders():
    # 8.5 MHz sits 0.5 from the lower bound, 15 MHz 1.0 from the upper one.
    assert worst_band([("x", 8.5e6), ("y", 15e6)], 8e6, 16e6) == ("x", 8.5e6)
    assert worst_band([("y", 15e6), ("x", 8.5e6)], 8e6, 16e6) == ("x", 8.5e6)
    assert worst_band([("x", 9e6), ("y", 15.5e6)], 8e6, 16e6) == ("y", 15.5e6)
    assert worst_band([("y", 15.5e6), ("x", 9e6)], 8e6, 16e6) == ("y", 15.5e6)
    assert worst_band([("x", 11e6), ("y", 17e6), ("z", 7.9e6)], 8e6, 16e6) == ("y", 17e6)


# LOCK TIME

def test_lock_time_is_the_start_of_the_last_run_within_tolerance():
    errors = [(k * 1.0, e) for k, e in enumerate([9, 7, 4, 6, 3, -2, 1, -4, 2, 1])]
    assert lock_time(errors, 5, 0.0, 3) == 4.0
    assert lock_time(errors, 5, 0.0, 7) is None
    assert lock_time(errors, 2.5, 0.0, 2) == 8.0
    assert lock_time(errors, 5, 6.0, 2) == 6.0


def test_lock_time_fails_when_the_last_error_is_out():
    errors = [(0.0, 1.0), (1.0, 1.0), (2.0, 9.0)]
    assert lock_time(errors, 5, 0.0, 1) is None
    assert lock_time([], 5, 0.0, 1) is None


# CALIBRATION

@pytest.mark.parametrize("trim", [0, 10, 30])
def test_count_difference_is_kp_over_n_times_the_window(trim):
    loop, _ = load(CASE)
    n = 16
    expected = loop.k_prop(trim) / n * 256 * loop.tref
    # Each window's count drops or gains a fraction of an edge, so two counts of slack.
    assert abs(calibration_count(loop, n, trim, n / loop.tref) - expected) <= 2


def test_search_lands_on_the_target():
    loop, _ = load(CASE)
    for n in (12, 16, 18):
        trim, count, fail = calibrate(loop, n, n / loop.tref)
        assert not fail
        assert count <= loop.cal_target < calibration_count(loop, n, trim + 1, n / loop.tref)
        assert loop.k_prop(trim) / n == pytest.approx(50e6, rel=0.06)


@pytest.mark.parametrize("scale, end", [(3.0, 0), (1 / 3, 31)])
def test_search_out_of_range_sets_cal_fail(scale, end):
    loop, _ = load(CASE)
    loop = replace(loop, kp=loop.kp * scale)
    trim, _, fail = calibrate(loop, 16, 16 / loop.tref)
    assert fail and trim == end


# LOCK POINTS

@pytest.mark.parametrize("tuning", [1, 2])
def test_lock_points_run_at_the_target(tuning):
    loop, _ = load(CASE)
    for n in (12, 16, 18):
        p, levels = lock_point(loop, n, tuning)
        assert frequency_of_levels(loop.frequency, p, levels, loop.vdd) == pytest.approx(
            n / loop.tref, rel=1e-9)
        inside = [loop.cells[0].compliance_low < v < loop.cells[0].compliance_high
                  for v in levels[p - 1:p + 1]]
        assert sum(inside) == tuning


# RELOCK AND MOVES

def test_relock_is_timed_from_the_returned_reference():
    loop, scenario = load(SHORT)
    time, fraction = relock(loop, scenario, 16, 10, 2)
    # Eight edges validate the reference before the restart.
    assert 8 * loop.tref < time < scenario.relock_cycles * loop.tref
    assert fraction in (0.0, 0.5)


def test_relock_is_slower_without_integral_hold():
    loop, scenario = load(SHORT)
    scenario = replace(scenario, restart_points=4)
    held = relock(loop, scenario, 12, 5, 2)[0]
    unheld = relock(replace(loop, restart_hold_cycles=0), scenario, 12, 5, 2)[0]
    assert unheld > held


def test_move_hit_grows_with_a_sloped_cell_end():
    loop, scenario = load(SHORT)
    flat, moves = move_hit(loop, scenario, 16, 10, 1)
    assert moves > 0 and flat < 0.5e-12
    # Without keepers the latched cell stays where the drift left it, inside the slope.
    oscillator = loop.frequency
    sloped = replace(loop, keeper=0.0, frequency=type(oscillator)(
        list(zip(oscillator.currents, oscillator.frequencies)), oscillator.base_current,
        oscillator.cell_current, oscillator.knee_low, 0.66, loop.vdd))
    hit, moves = move_hit(sloped, scenario, 16, 10, 1)
    assert moves > 0 and hit > 1e-12


def test_relock_counts_validation_and_the_first_compare():
    # With a loose tolerance the loop counts as relocked at its first divider edge
    # after the restart: eight validating edges, the restart edge, then N cycles
    # from the VCO edge that the restart waited for (3/4 of a period at worst of four).
    loop, scenario = load(SHORT)
    scenario = replace(scenario, lock_tolerance=0.3e-9, restart_points=4)
    time, fraction = relock(loop, scenario, 16, 10, 2)
    assert fraction == 0.75
    assert time == pytest.approx(9 * loop.tref + 0.75 * loop.tref / 16, abs=20e-12)


@pytest.mark.parametrize("tuning", [1, 2])
@pytest.mark.parametrize("n", [12, 16, 18])
def test_lock_point_is_no_state_that_moves_the_pointer(n, tuning):
    loop, _ = load(Path(__file__).parent / "cases" / "model_loop.json")
    # A trip window narrower than the pair's split in the case file, as in a cell
    # whose Vu and Vd sit close together inside its linear span.
    loop = replace(loop, cells=tuple(replace(c, trip_high=0.40, trip_low=0.30)
                                     for c in loop.cells))
    p, levels = lock_point(loop, n, tuning)
    assert levels[p - 1] > 0.30 and levels[p] < 0.40


# FAILED CALIBRATION

def short_with_tables(scale):
    """The short case at N = 12 on proportional tables, with every pump code scaled."""
    table = json.loads(SHORT.read_text())
    table["scenario"].update(dividers=[12], cold_cycles=100, relock_cycles=50, restart_points=1,
                             long_lock_cycles=1000)
    table.pop("kp")
    table["prop"] = {str(n): [[x, n / 4e-9 + 6.7e9 * x] for x in (-0.16, -0.04, 0.0, 0.04, 0.16)]
                     for n in (12, 16)}
    table["icp_prop"] = [scale * current for current in table["icp_prop"]]
    return loop_from(table), scenario_from(table)


def test_a_calibrated_loop_has_no_failed_calibration():
    loop, scenario = short_with_tables(1.0)
    assert not calibrate(loop, 12, 3e9)[2]
    figures, _ = evaluate(loop, scenario, lambda text: None)
    assert figures["cal_failures"] == 0


@pytest.mark.parametrize("scale, end", [(2.0, 0), (0.3, 31)])
def test_a_failed_calibration_is_a_failed_figure(scale, end):
    # At twice the currents code 0 gives K_P/N = 69 MHz at N = 12, a count of
    # about 70 against 51; at 0.3 times code 31 gives about 42.
    planted, scenario = short_with_tables(scale)
    trim, _, fail = calibrate(planted, 12, 3e9)
    assert fail and trim == end
    figures, _ = evaluate(planted, scenario, lambda text: None)
    # one for each cell state at N = 12
    assert figures["cal_failures"] == 2
