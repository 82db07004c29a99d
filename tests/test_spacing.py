import math
import random

import pytest

import measure
import spacing
from measure import MeasureError
from signals import clock_points, sample

PERIOD = 250e-12
SHARE = PERIOD / 8
VDD = 0.665
CASES = spacing.ROOT / "tests" / "cases"


def phase_edges(offsets, cycles=4, start=1e-9):
    """Rising edges of each phase, phase k at start + k * SHARE + offsets[k] in every period."""
    return [[start + n * PERIOD + k * SHARE + offset for n in range(cycles)]
            for k, offset in enumerate(offsets)]


# SPACINGS

def test_a_late_phase_widens_the_spacing_before_it_and_narrows_the_one_after():
    offsets = [0.0] * 8
    offsets[3] = 2e-12
    spacings, period = measure.phase_spacings(phase_edges(offsets), 1e-9, 2)
    deviations = measure.spacing_deviations(spacings, period)
    expected = [0.0, 0.0, 2e-12, -2e-12, 0.0, 0.0, 0.0, 0.0]
    assert period == pytest.approx(PERIOD, abs=1e-18)
    assert deviations == pytest.approx(expected, abs=1e-17)
    assert measure.worst_deviation(spacings, period) == pytest.approx(2e-12, abs=1e-17)


def test_the_last_spacing_closes_on_phase_0_of_the_next_period():
    offsets = [0.0] * 8
    offsets[7] = -1.5e-12
    spacings, period = measure.phase_spacings(phase_edges(offsets), 1e-9, 2)
    deviations = measure.spacing_deviations(spacings, period)
    assert deviations[6] == pytest.approx(-1.5e-12, abs=1e-17)
    assert deviations[7] == pytest.approx(1.5e-12, abs=1e-17)


def test_spacings_are_averaged_over_the_cycles():
    edges = phase_edges([0.0] * 8)
    edges[2][0] += 1e-12
    spacings, period = measure.phase_spacings(edges, 1e-9, 2)
    deviations = measure.spacing_deviations(spacings, period)
    assert deviations[1] == pytest.approx(0.5e-12, abs=1e-17)
    assert deviations[2] == pytest.approx(-0.5e-12, abs=1e-17)


def test_two_crossed_phases_give_a_spacing_error_of_most_of_a_period():
    edges = phase_edges([0.0] * 8)
    edges[2], edges[3] = edges[3], edges[2]
    spacings, period = measure.phase_spacings(edges, 1e-9, 2)
    deviations = measure.spacing_deviations(spacings, period)
    assert deviations[1] == pytest.approx(SHARE, abs=1e-17)
    assert deviations[2] == pytest.approx(PERIOD - 2 * SHARE, abs=1e-17)
    assert measure.worst_deviation(spacings, period) == pytest.approx(6 * SHARE, abs=1e-17)


def test_edges_before_start_are_left_out():
    edges = phase_edges([0.0] * 8, cycles=5, start=0.75e-9)
    edges[5][0] += 3e-12
    spacings, period = measure.phase_spacings(edges, 1e-9, 2)
    assert measure.worst_deviation(spacings, period) == pytest.approx(0.0, abs=1e-17)


def test_lane_edges_are_read_from_the_waveforms():
    offsets = [0.0, 0.0, 0.0, 0.0, 0.0, 1e-12, 0.0, 0.0]
    columns = {}
    for k, times in enumerate(phase_edges(offsets, cycles=8, start=0.2e-9)):
        columns[f"v(lane3_{k})"] = clock_points(times, PERIOD / 2, VDD, ramp=10e-12)
    data = sample(columns, 2.4e-9)
    spacings, period = measure.phase_spacings(spacing.lane_edges(data, VDD), 1e-9, 2)
    deviations = measure.spacing_deviations(spacings, period)
    assert deviations[4] == pytest.approx(1e-12, abs=1e-16)
    assert deviations[5] == pytest.approx(-1e-12, abs=1e-16)


# BAD INPUT

def test_a_phase_without_edges_fails():
    edges = phase_edges([0.0] * 8)
    edges[4] = []
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, 1e-9, 2)


def test_too_few_edges_after_start_fail():
    with pytest.raises(MeasureError):
        measure.phase_spacings(phase_edges([0.0] * 8, cycles=2), 1e-9, 2)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "31p", None])
def test_a_garbled_edge_fails(bad):
    edges = phase_edges([0.0] * 8)
    edges[6][1] = bad
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, 1e-9, 2)


def test_edges_out_of_order_fail():
    edges = phase_edges([0.0] * 8)
    edges[1][1], edges[1][2] = edges[1][2], edges[1][1]
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, 1e-9, 2)


def test_a_missing_period_fails():
    with pytest.raises(MeasureError):
        measure.spacing_deviations([SHARE] * 8, 0.0)
    with pytest.raises(MeasureError):
        measure.spacing_deviations([], PERIOD)


# WORST OVER SEEDS

@pytest.mark.parametrize("figures", [{1: 0.5e-12, 2: 2.5e-12}, {1: 2.5e-12, 2: 0.5e-12}])
def test_the_worst_seed_is_found_in_either_order(figures):
    seed, value = measure.worst_case(figures)
    assert value == 2.5e-12
    assert figures[seed] == 2.5e-12


@pytest.mark.parametrize("figures", [{}, {1: 1e-12, 2: float("nan")}, {1: "2p"}])
def test_a_missing_or_garbled_seed_fails(figures):
    with pytest.raises(MeasureError):
        measure.worst_case(figures)


def test_the_pooled_sigma_has_a_known_answer():
    rows = [[1e-12, -1e-12], [3e-12, -3e-12]]
    assert measure.pooled_sigma(rows) == pytest.approx(math.sqrt(2) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("rows", [[[1e-12, -1e-12]], [[1e-12, -1e-12], [1e-12]]])
def test_a_spread_without_two_equal_seeds_fails(rows):
    with pytest.raises(MeasureError):
        measure.pooled_sigma(rows)


# RUNNING STATE

def test_the_ring_state_holds_its_outputs_and_inner_nets():
    library = spacing.subcircuits([CASES / "spacing_cells.spice"])
    nodes = spacing.ring_nodes("Xring vdd vss go a b loop2", library)
    assert nodes == ["a", "b", "xring.hi"]


def test_a_deck_without_the_ring_fails():
    library = spacing.subcircuits([CASES / "spacing_cells.spice"])
    with pytest.raises(spacing.SimulationError):
        spacing.ring_nodes("Xother vdd vss go a b loop2", library)


def test_levels_are_interpolated_at_the_restart():
    data = {"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 0.4, 0.2]}
    assert spacing.level_at(data, "v(a)", 0.5e-9) == pytest.approx(0.2)
    assert spacing.level_at(data, "v(a)", 1.5e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        spacing.level_at(data, "v(a)", 3e-9)


# MISMATCH DRAW

def test_every_device_under_a_mismatched_instance_is_listed():
    library = spacing.subcircuits([CASES / "spacing_cells.spice"])
    deck = "Xbuf0 vdd vss a b pair\nXother vdd vss b c leaf\nXspine vdd vss c d leaf"
    paths = spacing.device_paths(deck, library)
    assert paths == ["n.xbuf0.xfirst.nmp1", "n.xbuf0.xfirst.nmn1",
                     "n.xbuf0.xsecond.nmp1", "n.xbuf0.xsecond.nmn1",
                     "n.xspine.nmp1", "n.xspine.nmn1"]


def test_an_instance_continued_on_a_second_line_is_followed():
    library = spacing.subcircuits([CASES / "spacing_cells.spice"])
    paths = spacing.device_paths("Xring vdd vss a b chain", library)
    assert len(paths) == 4
    assert paths[0] == "n.xring.xonly.xfirst.nmp1"


def test_subcircuits_are_read_through_includes():
    library = spacing.subcircuits([CASES / "spacing_include.spice"])
    assert set(library) == {"leaf", "pair", "chain", "loop2"}


def test_an_include_of_a_missing_file_fails():
    with pytest.raises(spacing.SimulationError):
        spacing.subcircuits([CASES / "spacing_include_missing.spice"])


def test_a_mismatched_instance_of_an_unknown_cell_fails():
    library = spacing.subcircuits([CASES / "spacing_cells.spice"])
    with pytest.raises(spacing.SimulationError):
        spacing.device_paths("Xring vdd vss a b nokit_ring", library)


def test_each_seed_draws_its_own_fixed_shifts_of_10_mv():
    paths = [f"n.xspine.n{k}" for k in range(2000)]
    first = spacing.mismatch_control(paths, 1)
    assert first == spacing.mismatch_control(paths, 1)
    assert first != spacing.mismatch_control(paths, 2)
    shifts = [float(line.split("=")[-1]) for line in first.splitlines() if line.startswith("alter")]
    assert len(shifts) == len(paths)
    rms = math.sqrt(sum(value * value for value in shifts) / len(shifts))
    assert rms == pytest.approx(0.010, rel=0.05)
    assert first.splitlines()[1].startswith("alter @n.xspine.n0[delvtrand] = ")
