"""Edge, frequency, phase-error and band measurements on simulated waveforms."""

import math


class MeasureError(Exception):
    pass


def _check_series(times, values):
    if len(times) != len(values):
        raise MeasureError("time and value columns differ in length")
    if len(times) < 2:
        raise MeasureError("waveform has fewer than two points")
    for value in list(times) + list(values):
        if not math.isfinite(value):
            raise MeasureError("waveform holds a value that is not finite")
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError("time column is not ascending")


def crossings(times, values, level, rising=True):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    _check_series(times, values)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def frequency(edges, cycles):
    """Mean frequency over the last given number of periods between edges."""
    if cycles < 1:
        raise MeasureError("need at least one period")
    if len(edges) < cycles + 1:
        raise MeasureError(f"need {cycles + 1} edges, found {len(edges)}")
    span = edges[-1] - edges[-1 - cycles]
    if span <= 0:
        raise MeasureError("edges are not ascending")
    return cycles / span


def phase_errors(reference, feedback, period):
    """Phase error of each reference edge: nearest feedback edge minus the reference edge.

    Positive means the feedback edge is late. A reference edge with no feedback edge
    within half a period is an error, because the loop has slipped or stopped.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    if not reference or not feedback:
        raise MeasureError("no edges to compare")
    errors = []
    for ref_time in reference:
        nearest = min(feedback, key=lambda fb_time: abs(fb_time - ref_time))
        error = nearest - ref_time
        if abs(error) >= period / 2:
            raise MeasureError(f"no feedback edge within half a period of {ref_time:.4g} s")
        errors.append(error)
    return errors


def lock_error(reference, feedback, period, cycles=10):
    """Largest magnitude of phase error over the last reference cycles."""
    if len(reference) < cycles:
        raise MeasureError(f"need {cycles} reference edges, found {len(reference)}")
    last = reference[-cycles:]
    usable = [t for t in feedback if t <= last[-1] + period / 2]
    return max(abs(error) for error in phase_errors(last, usable, period))


def band_limits(points, vd, vu, vdd):
    """Bottom and top frequency of each band from F measured at band corners.

    points maps (p, vL, vU) to frequency. Band p runs from F(p, vd, 0) to F(p, vdd, vu).
    """
    bands = {}
    for p in sorted({key[0] for key in points}):
        try:
            bottom = points[(p, vd, 0.0)]
            top = points[(p, vdd, vu)]
        except KeyError as missing:
            raise MeasureError(f"band {p} lacks the point {missing}") from None
        if top <= bottom:
            raise MeasureError(f"band {p} is not increasing: {bottom:.4g} to {top:.4g}")
        bands[p] = (bottom, top)
    if not bands:
        raise MeasureError("no bands measured")
    return bands


def band_overlap(bands):
    """Least overlap of adjacent bands, as a share of the narrower band, in percent."""
    order = sorted(bands)
    if len(order) < 2:
        raise MeasureError("overlap needs at least two bands")
    for lower, upper in zip(order, order[1:]):
        if upper != lower + 1:
            raise MeasureError(f"band {lower + 1} is missing")
    worst = None
    for lower, upper in zip(order, order[1:]):
        low_bottom, low_top = bands[lower]
        high_bottom, high_top = bands[upper]
        narrower = min(low_top - low_bottom, high_top - high_bottom)
        share = 100.0 * (low_top - high_bottom) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def divider_margin(results, ring_max):
    """Margin over the ring's top frequency, in percent, of the highest frequency below
    which the dividers divided correctly at every tested frequency.

    results is a list of (frequency, divided correctly).
    """
    if ring_max <= 0:
        raise MeasureError("ring top frequency must be positive")
    if not results:
        raise MeasureError("no divider results")
    highest = None
    for freq, correct in sorted(results):
        if not correct:
            break
        highest = freq
    if highest is None:
        raise MeasureError("the dividers failed at the lowest tested frequency")
    return 100.0 * (highest / ring_max - 1.0)
