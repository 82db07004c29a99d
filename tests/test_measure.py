import math

import pytest

from measure import (MeasureError, band_limits, band_overlap, crossings, divider_margin,
                     frequency, lock_error, phase_errors, settling_spread)

PERIOD = 4e-9


def square(period, delay, stop, rise=20e-12, high=0.7):
    """Trapezoid clock with rising edges centred on delay + k * period."""
    times, values = [0.0], [0.0]
    t = delay
    while t < stop:
        for point, value in ((t - rise / 2, 0.0), (t + rise / 2, high),
                             (t + period / 2 - rise / 2, high), (t + period / 2 + rise / 2, 0.0)):
            if point > times[-1]:
                times.append(point)
                values.append(value)
        t += period
    return times, values


# CROSSINGS AND FREQUENCY

def test_rising_crossings_land_on_edge_centres():
    times, values = square(250e-12, 100e-12, 2e-9)
    edges = crossings(times, values, 0.35)
    assert edges[0] == pytest.approx(100e-12, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(250e-12, abs=1e-15)


def test_falling_crossings_differ_from_rising():
    times, values = square(250e-12, 100e-12, 2e-9)
    falling = crossings(times, values, 0.35, rising=False)
    assert falling[0] == pytest.approx(225e-12, abs=1e-15)


def test_frequency_of_a_4ghz_clock():
    times, values = square(250e-12, 50e-12, 5e-9)
    assert frequency(crossings(times, values, 0.35), 8) == pytest.approx(4e9, rel=1e-9)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        frequency([1e-9, 2e-9], 4)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1e-9, 0.5e-9], [0, 0.7, 0], 0.35)
    with pytest.raises(MeasureError):
        crossings([0.0, 1e-9], [0.0, math.nan], 0.35)
    with pytest.raises(MeasureError):
        crossings([0.0], [0.0], 0.35)


# PHASE ERROR

def test_feedback_late_is_positive():
    ref = [k * PERIOD for k in range(1, 21)]
    fb = [t + 7e-12 for t in ref]
    assert phase_errors(ref, fb, PERIOD) == pytest.approx([7e-12] * 20, abs=1e-18)


def test_feedback_early_is_negative():
    ref = [k * PERIOD for k in range(1, 21)]
    fb = [t - 3e-12 for t in ref]
    assert phase_errors(ref, fb, PERIOD)[0] == pytest.approx(-3e-12, abs=1e-18)


def test_lock_error_takes_the_worst_of_the_last_ten_cycles():
    ref = [k * PERIOD for k in range(1, 31)]
    offsets = [50e-12] * 20 + [1e-12, -2e-12, 4e-12, -1e-12, 0, 1e-12, -6e-12, 2e-12, 0, 1e-12]
    fb = [t + d for t, d in zip(ref, offsets)]
    assert lock_error(ref, fb, PERIOD) == pytest.approx(6e-12, abs=1e-18)
    offsets[-4], offsets[-5] = 3e-12, -8e-12
    fb = [t + d for t, d in zip(ref, offsets)]
    assert lock_error(ref, fb, PERIOD) == pytest.approx(8e-12, abs=1e-18)


def test_lock_error_from_waveforms_matches_the_offset():
    ref_t, ref_v = square(PERIOD, 1e-9, 60e-9)
    fb_t, fb_v = square(PERIOD, 1e-9 + 12e-12, 60e-9)
    error = lock_error(crossings(ref_t, ref_v, 0.35), crossings(fb_t, fb_v, 0.35), PERIOD)
    assert error == pytest.approx(12e-12, abs=1e-15)


def test_spread_of_a_drifting_loop_is_its_drift_over_the_window():
    ref = [k * PERIOD for k in range(1, 41)]
    fb = [t - 0.5e-12 * k for k, t in enumerate(ref)]
    assert settling_spread(ref, fb, PERIOD) == pytest.approx(4.5e-12, abs=1e-18)
    assert lock_error(ref, fb, PERIOD) == pytest.approx(19.5e-12, abs=1e-18)


def test_spread_ignores_a_steady_offset_in_either_sign():
    ref = [k * PERIOD for k in range(1, 21)]
    for offset in (7e-12, -7e-12):
        fb = [t + offset + (0.1e-12 if k % 2 else -0.1e-12) for k, t in enumerate(ref)]
        assert settling_spread(ref, fb, PERIOD) == pytest.approx(0.2e-12, abs=1e-18)
        assert lock_error(ref, fb, PERIOD) == pytest.approx(7.1e-12, abs=1e-18)


def test_spread_needs_ten_edges_and_feedback():
    ref = [k * PERIOD for k in range(1, 12)]
    with pytest.raises(MeasureError):
        settling_spread(ref[:9], ref[:9], PERIOD)
    with pytest.raises(MeasureError):
        settling_spread(ref, [], PERIOD)


def test_slipped_or_missing_feedback_fails():
    ref = [k * PERIOD for k in range(1, 12)]
    with pytest.raises(MeasureError):
        phase_errors(ref, [t + 2.5e-9 for t in ref], PERIOD)
    with pytest.raises(MeasureError):
        phase_errors(ref, [], PERIOD)
    with pytest.raises(MeasureError):
        lock_error(ref[:5], ref[:5], PERIOD)


# BANDS

VDD, VU, VD = 0.7, 0.525, 0.175


def linear_points(kc=0.5e9, base=1.0e9, bands=7):
    """Ring frequency for cells with a current linear in their voltage."""
    cell = lambda v: kc * v / VDD
    points = {}
    for p in range(1, bands + 1):
        for vl, vu in ((VD, 0.0), (VDD, VU)):
            points[(p, vl, vu)] = base + (p - 1) * kc + cell(vl) + cell(vu)
    return points


def test_linear_cells_overlap_by_a_third():
    bands = band_limits(linear_points(), VD, VU, VDD)
    assert band_overlap(bands) == pytest.approx(100.0 / 3.0, rel=1e-9)
    assert bands[1][0] == pytest.approx(1.0e9 + 0.125e9)
    assert bands[7][1] == pytest.approx(1.0e9 + 6 * 0.5e9 + 0.875e9)


def test_overlap_takes_the_least_pair_in_either_order():
    bands = {1: (1.0, 2.0), 2: (1.5, 2.5), 3: (2.4, 3.4)}
    assert band_overlap(bands) == pytest.approx(10.0)
    bands = {1: (1.0, 2.0), 2: (1.9, 2.9), 3: (2.4, 3.4)}
    assert band_overlap(bands) == pytest.approx(10.0)


def test_gap_between_bands_is_negative():
    assert band_overlap({1: (1.0, 2.0), 2: (2.2, 3.2)}) == pytest.approx(-20.0)


def test_missing_band_point_or_band_fails():
    points = linear_points()
    del points[(3, VDD, VU)]
    with pytest.raises(MeasureError):
        band_limits(points, VD, VU, VDD)
    with pytest.raises(MeasureError):
        band_overlap({1: (1.0, 2.0), 3: (2.5, 3.5)})
    with pytest.raises(MeasureError):
        band_limits({(1, VD, 0.0): 2.0, (1, VDD, VU): 1.0}, VD, VU, VDD)


# DIVIDER MARGIN

def test_divider_margin_stops_at_the_first_failure():
    results = [(5e9, True), (5.5e9, True), (6e9, False), (6.5e9, True)]
    assert divider_margin(results, 5e9) == pytest.approx(10.0)
    assert divider_margin(list(reversed(results)), 5e9) == pytest.approx(10.0)


def test_divider_failing_everywhere_fails():
    with pytest.raises(MeasureError):
        divider_margin([(5e9, False)], 5e9)
    with pytest.raises(MeasureError):
        divider_margin([], 5e9)
