import math
import re
from pathlib import Path

import pytest

from decks import PHASES, phase_loads
from measure import MeasureError, divider_bracket, division_ok
from osc import next_divider_step

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 62.5e-12
START = 1.1e-9


def feedback_edges(modulus, stop, delay=37e-12, swallow_at=None):
    """Rising feedback edges of a divider by modulus on a clock of PERIOD from START.

    With swallow_at, the clock loses one edge before that feedback edge, so every
    later edge comes one period late.
    """
    edges = []
    t = START + delay
    index = 0
    while t <= stop:
        edges.append(t)
        index += 1
        t += modulus * PERIOD
        if index == swallow_at:
            t += PERIOD
    return edges


def window(modulus):
    return START, START + (3 * modulus + 8) * PERIOD


# DIVISION CHECK

@pytest.mark.parametrize("modulus", [12, 16, 18])
def test_correct_division_passes(modulus):
    start, stop = window(modulus)
    assert division_ok(feedback_edges(modulus, stop), PERIOD, modulus, start, stop)


@pytest.mark.parametrize("modulus", [12, 16, 18])
def test_one_swallowed_clock_edge_fails(modulus):
    start, stop = window(modulus)
    edges = feedback_edges(modulus, stop, swallow_at=2)
    assert not division_ok(edges, PERIOD, modulus, start, stop)


def test_divide_by_8_does_not_pass_as_16():
    start, stop = window(16)
    assert not division_ok(feedback_edges(8, stop), PERIOD, 16, start, stop)


@pytest.mark.parametrize("modulus", [12, 16, 18])
def test_halved_or_doubled_modulus_fails(modulus):
    start, stop = window(modulus)
    assert not division_ok(feedback_edges(modulus // 2, stop), PERIOD, modulus, start, stop)
    assert not division_ok(feedback_edges(2 * modulus, stop), PERIOD, modulus, start, stop)
    assert not division_ok(feedback_edges(modulus, stop), PERIOD, 2 * modulus, start, stop)
    half = modulus // 2
    assert not division_ok(feedback_edges(modulus, stop), PERIOD, half, start, stop)


def test_neighbouring_modulus_fails():
    start, stop = window(16)
    edges = feedback_edges(16, stop)
    assert not division_ok(edges, PERIOD, 14, start, stop)
    assert not division_ok(edges, PERIOD, 18, start, stop)
    assert not division_ok(feedback_edges(17, stop), PERIOD, 16, start, stop)


def test_divider_that_stopped_fails():
    start, stop = window(16)
    edges = feedback_edges(16, stop)
    assert not division_ok(edges[:-1], PERIOD, 16, start, stop)
    assert not division_ok(edges, PERIOD, 16, start, stop + 20 * PERIOD)


def test_too_few_edges_fail():
    start, stop = window(12)
    edges = feedback_edges(12, stop)
    assert not division_ok(edges[-2:], PERIOD, 12, start, stop)
    assert not division_ok(edges[-1:], PERIOD, 12, start, stop)
    assert not division_ok([], PERIOD, 12, start, stop)


def test_edges_before_the_window_are_not_counted():
    start, stop = window(16)
    early = [START - 2e-9 + k * 8 * PERIOD for k in range(3)]
    assert division_ok(early + feedback_edges(16, stop), PERIOD, 16, start, stop)


def test_garbled_edge_list_is_an_error():
    start, stop = window(16)
    edges = feedback_edges(16, stop)
    with pytest.raises(MeasureError):
        division_ok(list(reversed(edges)), PERIOD, 16, start, stop)
    with pytest.raises(MeasureError):
        division_ok(edges[:1] + [math.nan] + edges[1:], PERIOD, 16, start, stop)
    with pytest.raises(MeasureError):
        division_ok(edges, 0.0, 16, start, stop)
    with pytest.raises(MeasureError):
        division_ok(edges, PERIOD, 1, start, stop)
    with pytest.raises(MeasureError):
        division_ok(edges, PERIOD, 16, stop, start)


# BRACKET

RING_MAX = 8.0e9


def test_bracket_from_pass_and_fail_in_both_orders():
    results = [(8.8e9, True), (12.0e9, True), (16.0e9, False)]
    for order in (results, list(reversed(results))):
        margin, fail = divider_bracket(order, RING_MAX)
        assert margin == pytest.approx(50.0)
        assert fail == pytest.approx(16.0e9)


def test_bracket_with_no_failure():
    for order in ([(8.8e9, True), (16.0e9, True)], [(16.0e9, True), (8.8e9, True)]):
        margin, fail = divider_bracket(order, RING_MAX)
        assert margin == pytest.approx(100.0)
        assert fail is None


def test_bracket_ignores_a_pass_above_the_lowest_failure():
    results = [(8.8e9, True), (12.0e9, False), (16.0e9, True)]
    for order in (results, list(reversed(results))):
        margin, fail = divider_bracket(order, RING_MAX)
        assert margin == pytest.approx(10.0)
        assert fail == pytest.approx(12.0e9)


def test_bracket_where_the_lowest_frequency_fails():
    margin, fail = divider_bracket([(8.8e9, False), (8.0e9, False)], RING_MAX)
    assert margin is None
    assert fail == pytest.approx(8.0e9)


def test_bracket_refuses_bad_input():
    with pytest.raises(MeasureError):
        divider_bracket([], RING_MAX)
    with pytest.raises(MeasureError):
        divider_bracket([(8.8e9, True)], 0.0)
    with pytest.raises(MeasureError):
        divider_bracket([(8.8e9, True), (8.8e9, False)], RING_MAX)
    with pytest.raises(MeasureError):
        divider_bracket([(math.nan, True)], RING_MAX)


# DIVIDER SEARCH

def search(passes_below):
    """Multiples tested when every code divides correctly below passes_below."""
    tested = {}
    step = next_divider_step(tested)
    while step is not None:
        assert step not in tested
        tested[step] = step < passes_below
        step = next_divider_step(tested)
    return tested


def test_search_with_no_failure_ends_at_twice_the_top():
    assert search(10.0) == {1.1: True, 2.0: True}


def test_search_halves_a_failed_span_once():
    assert search(1.8) == {1.1: True, 2.0: False, 1.55: True}
    assert search(1.3) == {1.1: True, 2.0: False, 1.55: False}


def test_search_below_the_required_margin_brackets_downward():
    assert search(1.05) == {1.1: False, 1.0: True}
    assert search(0.5) == {1.1: False, 1.0: False}


# PHASE LOADS

def test_every_phase_drives_two_phase_buffers_with_loaded_outputs():
    lines = phase_loads().splitlines()
    buffers = [line.split() for line in lines if line.endswith("tsp_phbuf")]
    assert len(buffers) == 2 * PHASES
    for k in range(PHASES):
        outputs = [fields[4] for fields in buffers if fields[3] == f"ph{k}"]
        assert len(outputs) == 2
        for output in outputs:
            loads = [line for line in lines if f" {output} " in f" {line} " and "tsp_phbuf" not in line]
            assert loads, f"buffer output {output} drives nothing"
    assert not any("INVx1" in line and line.split()[3].startswith("ph") for line in lines)


def test_tap_equivalent_matches_the_tap_schematic():
    schematic = (ROOT / "xschem" / "tsp_tap.sch").read_text()
    values = re.findall(r"\{asap7/(res|cap)\.sym\}.*value=\"([^\"]+)\"", schematic)
    resistors = sorted(float(value) for kind, value in values if kind == "res")
    capacitors = [value.replace("f*kwire", "") for kind, value in values if kind == "cap"]
    lines = [line.split() for line in phase_loads().splitlines()]
    ladder_r = sorted(float(fields[3].strip("{}").split("*")[0])
                      for fields in lines if fields[0].startswith("Rtap0"))
    ladder_c = [fields[3].strip("{}").split("f*")[0]
                for fields in lines if fields[0].startswith("Ctap0")]
    assert ladder_r == resistors == [100.0, 100.0, 100.0]
    assert ladder_c == capacitors == ["5", "10", "10", "5"]



# RANGE MODE
def test_range_points_are_band_one_bottom_and_band_seven_top(monkeypatch):
    import osc
    seen = []

    def staircase(corner, name, cases):
        seen.extend(cases)
        return [2.5e9, 4.8e9]

    monkeypatch.setattr(osc, "staircase_frequencies", staircase)
    corner = type("C", (), {"vdd": 0.7})()
    low, high = osc.range_points(corner, lambda text: None)
    assert (low, high) == (2.5e9, 4.8e9)
    (_, first, prop1), (_, second, prop2) = seen
    assert prop1 == prop2 == 0.0
    assert first[1] == (pytest.approx(0.43 * 0.7), "lower") and first[2] == (0.0, "upper")
    assert all(first[k][1] == "lo" for k in range(3, 9))
    assert second[7] == (0.7, "lower") and second[8] == (pytest.approx(0.57 * 0.7), "upper")
    assert all(second[k] == (0.7, "hi") for k in range(1, 7))


def test_range_points_with_the_ends_swapped_fail(monkeypatch):
    import osc
    monkeypatch.setattr(osc, "staircase_frequencies", lambda corner, name, cases: [4.8e9, 2.5e9])
    corner = type("C", (), {"vdd": 0.7})()
    with pytest.raises(MeasureError, match="not above band 1"):
        osc.range_points(corner, lambda text: None)
