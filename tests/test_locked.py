import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from locked import (CYCLES, EARLY_FROM, LATE_FROM, PHASE_STEP, TREF, check_alignment, locked_deck,
                    reference_edges, static_level, supply_power_mw, train_points)
from measure import (MeasureError, correction_ok, count_error, cycle_counts, cycle_means,
                     cycle_periods, reference_spur)
from spice import SimulationError, read_data

CASES = Path(__file__).resolve().parent / "cases"

T_VCO = 250e-12
N = 16


def vco_edges(cycles, start=0.0, deviation=None):
    """Edges of a 4 GHz VCO over whole reference cycles, with an optional deviation(k) in s."""
    return [start + k * T_VCO + (deviation(k) if deviation else 0.0) for k in range(cycles * N)]


# COUNT

def test_sixteen_edges_a_cycle_with_the_feedback_between_edges():
    vco = vco_edges(12)
    feedback = [k * N * T_VCO + 110e-12 for k in range(11)]
    counts = cycle_counts(feedback, vco, guard=20e-12)
    assert counts == [16] * 10
    assert count_error(counts, 16) == 0
    assert count_error(counts, 8) == 8


def test_a_swallowed_edge_counts_in_both_orders():
    vco = vco_edges(12)
    feedback = [k * N * T_VCO + 110e-12 for k in range(11)]
    feedback[4] += T_VCO
    counts = cycle_counts(feedback, vco, guard=20e-12)
    assert counts[3] == 17 and counts[4] == 15
    assert count_error(counts, 16) == 1
    assert count_error(list(reversed(counts)), 16) == 1
    assert count_error([16, 18, 15], 16) == 2
    assert count_error([15, 18, 16], 16) == 2


def test_counts_of_a_divide_by_eight_are_half():
    vco = vco_edges(12)
    feedback = [k * 8 * T_VCO + 110e-12 for k in range(21)]
    assert count_error(cycle_counts(feedback, vco, guard=20e-12), 16) == 8


def test_a_feedback_edge_on_a_vco_edge_is_refused():
    vco = vco_edges(12)
    feedback = [k * N * T_VCO + 5e-12 for k in range(11)]
    with pytest.raises(MeasureError):
        cycle_counts(feedback, vco, guard=20e-12)


def test_short_swapped_or_uncovered_edges_fail():
    vco = vco_edges(12)
    feedback = [k * N * T_VCO + 110e-12 for k in range(11)]
    with pytest.raises(MeasureError):
        cycle_counts(feedback[:1], vco, guard=20e-12)
    swapped = list(feedback)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasureError):
        cycle_counts(swapped, vco, guard=20e-12)
    with pytest.raises(MeasureError):
        cycle_counts(feedback, vco[:100], guard=20e-12)
    with pytest.raises(MeasureError):
        cycle_counts(feedback, vco[:50] + [math.nan] + vco[51:], guard=20e-12)
    with pytest.raises(MeasureError):
        count_error([], 16)


# CYCLE MEANS AND PERIODS

def test_cycle_mean_of_a_pulse_and_a_ramp():
    times = [0.0, 1e-9, 1e-9, 1.5e-9, 1.5e-9, 4e-9, 8e-9]
    values = [0.0, 0.0, 0.1, 0.1, 0.0, 0.0, 0.4]
    means = cycle_means(times, values, [0.0, 4e-9, 8e-9])
    assert means == pytest.approx([0.1 * 0.5 / 4, 0.2], abs=1e-12)


def test_cycle_mean_of_edges_off_the_samples():
    times = [k * 1e-9 for k in range(11)]
    values = [t * 1e8 for t in times]
    means = cycle_means(times, values, [0.5e-9, 2.5e-9, 9.0e-9])
    assert means == pytest.approx([0.15, 0.575], rel=1e-9)


def test_cycle_means_outside_or_garbled_fail():
    times, values = [0.0, 1e-9, 2e-9], [0.0, 0.1, 0.2]
    with pytest.raises(MeasureError):
        cycle_means(times, values, [0.5e-9, 3e-9])
    with pytest.raises(MeasureError):
        cycle_means(times, values[:2], [0.5e-9, 1e-9])
    with pytest.raises(MeasureError):
        cycle_means(times, values, [1.5e-9, 0.5e-9])


def test_periods_in_each_cycle():
    vco = [k * 250e-12 for k in range(16)] + [4e-9 + k * 260e-12 for k in range(16)]
    periods = cycle_periods(vco, [0.0, 4e-9, 8.2e-9])
    assert periods == pytest.approx([250e-12, 260e-12], rel=1e-9)
    with pytest.raises(MeasureError):
        cycle_periods(vco, [0.0, 4e-9, 8.2e-9, 9e-9])


# SIGN OF THE CORRECTION

def response(level_steps, period_steps):
    """Cycle means that hold still over four quiet cycles and then move by the given steps."""
    levels = [1e-5 * (k % 2) for k in range(4)]
    periods = [250e-12 + 1e-15 * (k % 2) for k in range(4)]
    for level_step, period_step in zip(level_steps, period_steps):
        levels.append(levels[-1] + level_step)
        periods.append(periods[-1] + period_step)
    return levels, periods


def test_late_then_early_reference_with_the_right_response():
    levels, periods = response([-5e-4, 1e-4, 1e-4, 6e-4], [5e-14, -1e-14, -1e-14, -6e-14])
    assert correction_ok(levels, periods, quiet=range(4), steps={4: 1, 7: -1})


def test_a_wrong_sign_on_either_step_or_either_signal_fails():
    good = ([-5e-4, 1e-4, 1e-4, 6e-4], [5e-14, -1e-14, -1e-14, -6e-14])
    for signal in (0, 1):
        for place in (0, 3):
            bad = [list(good[0]), list(good[1])]
            bad[signal][place] = -bad[signal][place]
            levels, periods = response(*bad)
            assert not correction_ok(levels, periods, quiet=range(4), steps={4: 1, 7: -1})
    levels, periods = response(*good)
    assert not correction_ok(levels, periods, quiet=range(4), steps={4: -1, 7: 1})


def test_a_response_inside_the_quiet_drift_fails():
    levels, periods = response([-2e-5, 0, 0, 2e-5], [5e-14, 0, 0, -5e-14])
    assert not correction_ok(levels, periods, quiet=range(4), steps={4: 1, 7: -1})
    levels, periods = response([-5e-4, 0, 0, 5e-4], [2e-15, 0, 0, -2e-15])
    assert not correction_ok(levels, periods, quiet=range(4), steps={4: 1, 7: -1})


def test_sign_needs_whole_inputs():
    levels, periods = response([-5e-4], [5e-14])
    with pytest.raises(MeasureError):
        correction_ok(levels, periods[:-1], quiet=range(4), steps={4: 1})
    with pytest.raises(MeasureError):
        correction_ok(levels, periods, quiet=range(4), steps={5: 1})
    with pytest.raises(MeasureError):
        correction_ok(levels, periods, quiet=[0], steps={4: 1})
    with pytest.raises(MeasureError):
        correction_ok(levels, periods, quiet=range(4), steps={4: 2})
    levels[2] = math.nan
    with pytest.raises(MeasureError):
        correction_ok(levels, periods, quiet=range(4), steps={4: 1})


# REFERENCE SPUR

def test_two_picoseconds_at_4ghz_is_minus_32_dbc():
    sine = lambda k: 2e-12 * math.sin(2 * math.pi * k / N + 0.3)
    spur = reference_spur(vco_edges(4, 1e-9, sine), N)
    assert spur == pytest.approx(20 * math.log10(math.pi * 4e9 * 2e-12), abs=1e-6)
    assert spur == pytest.approx(-32.0, abs=0.05)


def test_spur_ignores_a_frequency_offset_and_other_harmonics():
    offset = lambda k: 1e-14 * k + 1e-12 * math.cos(2 * math.pi * k / N)
    harmonic = lambda k: offset(k) + 3e-12 * math.sin(4 * math.pi * k / N)
    single = reference_spur(vco_edges(4, deviation=offset), N)
    assert reference_spur(vco_edges(4, deviation=harmonic), N) == pytest.approx(single, abs=1e-3)
    doubled = lambda k: 2e-12 * math.cos(2 * math.pi * k / N)
    assert reference_spur(vco_edges(4, deviation=doubled), N) == pytest.approx(single + 6.0206, abs=1e-3)


def test_spur_of_a_perfect_clock_or_part_cycles_fails():
    with pytest.raises(MeasureError):
        reference_spur([k * 0.25 for k in range(64)], N)
    with pytest.raises(MeasureError):
        reference_spur(vco_edges(4)[:-1], N)
    with pytest.raises(MeasureError):
        reference_spur(vco_edges(1), N)
    edges = vco_edges(4)
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(MeasureError):
        reference_spur(edges, N)


# REFERENCE AND ENABLE

def test_reference_moves_late_then_back():
    edges = reference_edges()
    assert len(edges) == CYCLES + 1
    assert edges[0] == pytest.approx(TREF, abs=1e-15)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    for index, gap in enumerate(gaps, start=1):
        wanted = TREF + PHASE_STEP if index == LATE_FROM else \
            TREF - PHASE_STEP if index == EARLY_FROM else TREF
        assert gap == pytest.approx(wanted, abs=1e-15)


def test_train_falls_half_a_period_before_each_edge_and_enables_once():
    reference, enable = train_points(0.7, [4e-9, 8.03e-9], 3e-9)
    inside = reference[1:-1]
    assert [x for x, _ in inside] == pytest.approx([1.99, 2.01, 3.99, 4.01, 6.02, 6.04, 8.02, 8.04])
    assert [y for _, y in inside] == [0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0]
    assert reference[0][1] == reference[-1][1] == 0.0
    assert [x for x, _ in enable] == pytest.approx([-1e3, 2.99, 3.01, 1e3])
    assert [y for _, y in enable] == [0.7, 0.7, 0.0, 0.0]


# SUPPLY POWER
# The record draws 1 mA for the first ns of every 4 ns cycle and 0.2 mA for the
# rest, 0.4 mA on average, so 0.28 mW at 0.7 V.

def supply(name):
    data = read_data(CASES / name)
    return data["time"], data["i(vdd_loop)"]


def test_power_of_a_known_supply_record():
    times, current = supply("locked_supply.data")
    power = supply_power_mw(times, current, 0.7, [0.0, 4e-9, 8e-9, 12e-9, 16e-9])
    assert power == pytest.approx(0.28, rel=1e-9)
    assert supply_power_mw(times, current, 0.7, [2e-9, 6e-9, 10e-9]) == pytest.approx(0.28, rel=1e-9)


def test_power_is_taken_over_the_window_alone():
    times, current = supply("locked_supply.data")
    assert supply_power_mw(times, current, 0.7, [0.0, 1e-9]) == pytest.approx(0.7, rel=1e-9)
    assert supply_power_mw(times, current, 0.7, [1e-9, 4e-9]) == pytest.approx(0.14, rel=1e-9)
    assert supply_power_mw(times, current, 0.665, [0.0, 8e-9]) == pytest.approx(0.266, rel=1e-9)


def test_power_needs_a_whole_record():
    times, current = supply("locked_supply_cut.data")
    with pytest.raises(MeasureError):
        supply_power_mw(times, current, 0.7, [0.0, 4e-9, 8e-9, 12e-9])
    with pytest.raises(MeasureError):
        supply_power_mw(times, current, 0.7, [4e-9])
    with pytest.raises(MeasureError):
        supply_power_mw(times, current[:-1], 0.7, [0.0, 4e-9])
    with pytest.raises(SimulationError):
        read_data(CASES / "locked_supply_garbled.data")


# ALIGNMENT CHECK
# A run sampled every 1 ps: the ring at 4 GHz from its start, the probe pulse on
# the reference with an 8 ps driver, the first fb edge at 4.6 ns and the
# reference's first edge one period later.

def square(times, rises, high, width):
    def level(t):
        for rise in rises:
            if rise - 5e-12 <= t < rise + 5e-12:
                return high * (t - rise + 5e-12) / 10e-12
            if rise + 5e-12 <= t < rise + width - 5e-12:
                return high
            if rise + width - 5e-12 <= t < rise + width + 5e-12:
                return high * (rise + width + 5e-12 - t) / 10e-12
        return 0.0
    return [level(t) for t in times]


def aligned_run(fb_held=4.6e-9, first_edge=8.6e-9, ring=4e9):
    vdd = 0.7
    times = [k * 1e-12 for k in range(9001)]
    ph0 = [0.3e-9 + k / ring for k in range(int(8.6e-9 * ring))]
    probe = square(times, [0.508e-9], vdd, 0.2e-9)
    train = square(times, [first_edge - 2e-9], vdd, 2e-9)
    return {
        "time": times,
        "v(xtop.xloop.ph0)": square(times, ph0, vdd, 0.5 / ring),
        "v(xtop.fb)": square(times, [4.6e-9], vdd, 2e-9),
        "v(ref)": [vdd - a - b for a, b in zip(probe, train)],
        "v(ref_src)": square(times, [0.5e-9, first_edge - 2.008e-9], vdd, 0.2e-9),
        "v(xtop.xctrl.first_fb)": [min(t, fb_held - 0.5e-12) * 1e9 for t in times],
        "v(xtop.xctrl.driver_delay)": [max(0.0, min(t - 0.7e-9, 8e-12)) * 1e9 for t in times],
    }


def test_alignment_of_a_good_run():
    assert check_alignment(aligned_run(), 0.7, lambda text: None) == pytest.approx(4.6e-9, abs=1e-14)
    assert check_alignment(aligned_run(first_edge=8.6008e-9), 0.7, lambda text: None) == \
        pytest.approx(4.6e-9, abs=1e-14)


def test_alignment_refuses_a_held_time_edge_or_ring_that_is_off():
    for run in (aligned_run(fb_held=4.602e-9), aligned_run(fb_held=4.598e-9),
                aligned_run(first_edge=8.602e-9), aligned_run(first_edge=8.598e-9),
                aligned_run(ring=4.02e9), aligned_run(ring=3.98e9)):
        with pytest.raises(MeasureError):
            check_alignment(run, 0.7, lambda text: None)


def test_alignment_needs_its_edges():
    run = aligned_run()
    run["v(xtop.fb)"] = [0.0] * len(run["time"])
    with pytest.raises(MeasureError):
        check_alignment(run, 0.7, lambda text: None)
    run = aligned_run()
    run["v(xtop.xctrl.first_fb)"] = run["v(xtop.xctrl.first_fb)"][:-1]
    with pytest.raises(MeasureError):
        check_alignment(run, 0.7, lambda text: None)
    run = aligned_run()
    run["v(ref)"] = [0.7] * len(run["time"])
    with pytest.raises(MeasureError):
        check_alignment(run, 0.7, lambda text: None)


# STATIC INPUTS

def static_inputs(trim, vdd=0.7):
    levels = {k: (0.5, "hi") for k in range(1, 9)}
    deck = locked_deck(SimpleNamespace(vdd=vdd), 5, levels, trim, reference_edges())
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if line.startswith("V") and len(fields) == 4 and fields[2] == "0":
            found[fields[1]] = float(fields[3])
    return deck, found


def test_static_levels_are_sources_at_the_rails():
    assert static_level("guard", "guard", False, 0.7) == "Vguard guard 0 0.0"
    assert static_level("int_en", "int_en", True, 0.665) == "Vint_en int_en 0 0.665"
    assert static_level("trim1", "trim1", 22 >> 1 & 1, 0.7).endswith(" 0.7")
    assert static_level("trim0", "trim0", 22 & 1, 0.7).endswith(" 0.0")


def test_the_deck_drives_the_trim_code_and_the_roles_it_is_given():
    for trim in (22, 9):
        deck, found = static_inputs(trim)
        code = sum(1 << bit for bit in range(5) if found[f"trim{bit}"] == 0.7)
        assert code == trim
        assert "drv_trim" not in deck
    _, found = static_inputs(22, vdd=0.735)
    assert [found[f"cell_hi{k}"] for k in range(1, 9)] == [0.735] * 4 + [0.0] * 4
    assert [found[f"cell_lo{k}"] for k in range(1, 9)] == [0.0] * 6 + [0.735] * 2
    assert found["int_en"] == 0.735 and found["guard"] == 0.0
    assert found["div_sel1"] == 0.735 and found["div_sel0"] == 0.0


def test_the_spine_is_held_at_the_presets_levels():
    from locked import spine_levels
    held = spine_levels(0.665)
    assert len(held) == 8 * 10
    assert held["xtop.xloop.ckdiv"] == held["xtop.xloop.dummy3"] == 0.665 and held["xtop.xloop.dummy4"] == 0.0
    assert held["xtop.out0"] == held["xtop.xspine.seg2_3"] == held["lane3_3"] == 0.665
    assert held["xtop.out4"] == held["xtop.xspine.end7"] == held["lane0_4"] == 0.0
    deck, _ = static_inputs(16)
    assert "v(lane3_0)=0.7" in deck and "v(xtop.xspine.seg1_7)=0" in deck


# SOLVER

def test_every_locked_run_takes_the_sparse_solver():
    from locked import FALLBACKS, REFERENCE, SETTINGS
    options = [SETTINGS[0], REFERENCE[0]] + [fallback[0] for fallback in FALLBACKS]
    assert all("method=" in option for option in options)
    assert not any("klu" in option.lower().split() for option in options)
    assert SETTINGS[1] == "1.5p" and REFERENCE[1] == "0.75p"
