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


def settling_spread(reference, feedback, period, cycles=10):
    """Largest minus smallest phase error over the last reference cycles.

    A loop that has settled holds this near zero; one still moving toward its
    offset does not, and its lock error is then no settled figure.
    """
    if len(reference) < cycles:
        raise MeasureError(f"need {cycles} reference edges, found {len(reference)}")
    last = reference[-cycles:]
    usable = [t for t in feedback if t <= last[-1] + period / 2]
    errors = phase_errors(last, usable, period)
    return max(errors) - min(errors)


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


def _ascending(edges, what):
    for value in edges:
        if not math.isfinite(value):
            raise MeasureError(f"{what} holds a time that is not finite")
    for earlier, later in zip(edges, edges[1:]):
        if later <= earlier:
            raise MeasureError(f"{what} times are not ascending")


def cycle_counts(feedback, vco, guard):
    """VCO edges in each interval from one feedback edge up to the next.

    A VCO edge within guard of a feedback edge could fall on either side of it,
    so the count is refused rather than guessed.
    """
    _ascending(feedback, "feedback")
    _ascending(vco, "VCO")
    if len(feedback) < 2:
        raise MeasureError("need two feedback edges for a count")
    if not vco or vco[0] > feedback[0] or vco[-1] < feedback[-1]:
        raise MeasureError("VCO edges do not span the feedback edges")
    for fb_time in feedback:
        nearest = min(vco, key=lambda t: abs(t - fb_time))
        if abs(nearest - fb_time) < guard:
            raise MeasureError(f"a VCO edge lies within {guard:.3g} s of the feedback edge at "
                               f"{fb_time:.6g} s")
    return [sum(1 for t in vco if start <= t < end) for start, end in zip(feedback, feedback[1:])]


def count_error(counts, modulus):
    """Largest difference of a cycle's count from the modulus."""
    if not counts:
        raise MeasureError("no counts")
    return max(abs(count - modulus) for count in counts)


def cycle_means(times, values, edges):
    """Time average of a waveform over each interval between consecutive edges."""
    _check_series(times, values)
    _ascending(edges, "edge")
    if len(edges) < 2:
        raise MeasureError("need two edges for a mean")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise MeasureError("edges lie outside the waveform")

    def value_at(t, index):
        t0, t1 = times[index - 1], times[index]
        if t1 == t0:
            return values[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)

    means = []
    index = 1
    for start, end in zip(edges, edges[1:]):
        while times[index] < start:
            index += 1
        area = 0.0
        t_prev, v_prev = start, value_at(start, index)
        while index < len(times) and times[index] < end:
            area += 0.5 * (v_prev + values[index]) * (times[index] - t_prev)
            t_prev, v_prev = times[index], values[index]
            index += 1
        index = min(index, len(times) - 1)
        v_end = value_at(end, index)
        area += 0.5 * (v_prev + v_end) * (end - t_prev)
        means.append(area / (end - start))
    return means


def cycle_periods(vco, edges):
    """Mean VCO period over the VCO edges inside each interval between consecutive edges."""
    _ascending(vco, "VCO")
    _ascending(edges, "edge")
    if len(edges) < 2:
        raise MeasureError("need two edges for a period")
    periods = []
    for start, end in zip(edges, edges[1:]):
        inside = [t for t in vco if start <= t < end]
        if len(inside) < 2:
            raise MeasureError(f"fewer than two VCO edges from {start:.6g} s")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return periods


def correction_ok(levels, periods, quiet, steps, margin=3.0):
    """Whether every phase step drew a correction of the right sign in its own cycle.

    levels (vprop - vcm) and periods (VCO) are cycle means. steps maps the index
    of the first cycle after a step to +1 where the reference moved later and -1
    where it moved earlier. A late reference must lower vprop and lengthen the
    period against the cycle before, each by more than margin times the largest
    change between consecutive cycles of the quiet ones (indices, before any step).
    """
    if len(levels) != len(periods):
        raise MeasureError("levels and periods differ in length")
    if len(quiet) < 2 or not steps:
        raise MeasureError("need two quiet cycles and a step")
    for index in quiet:
        if not 0 <= index < len(levels):
            raise MeasureError(f"quiet cycle {index} is outside the run")
    for index in steps:
        if not 1 <= index < len(levels):
            raise MeasureError(f"step cycle {index} has no cycle before it in the run")
    for series in (levels, periods):
        for value in series:
            if not math.isfinite(value):
                raise MeasureError("a cycle mean is not finite")
    quiet = sorted(quiet)
    floor_level = max(abs(levels[b] - levels[a]) for a, b in zip(quiet, quiet[1:]))
    floor_period = max(abs(periods[b] - periods[a]) for a, b in zip(quiet, quiet[1:]))
    for index, sign in steps.items():
        if sign not in (1, -1):
            raise MeasureError(f"step sign {sign} is neither +1 nor -1")
        level_change = (levels[index] - levels[index - 1]) * -sign
        period_change = (periods[index] - periods[index - 1]) * sign
        if level_change <= margin * floor_level or period_change <= margin * floor_period:
            return False
    return True


def reference_spur(vco, modulus):
    """Reference spur in dBc from VCO edge times over whole reference cycles.

    The edges are fitted by a line plus a pattern that repeats every reference
    cycle (modulus edges). The line is found from the change from cycle to cycle
    alone, because a fit of a line by itself would take up part of any deviation
    over a few cycles. The pattern's component at the reference frequency is a
    phase deviation of peak theta, and its sidebands lie 20 log10(theta / 2)
    below the carrier.
    """
    _ascending(vco, "VCO")
    count = len(vco)
    if modulus < 2 or count < 2 * modulus or count % modulus:
        raise MeasureError(f"{count} edges are not whole reference cycles of {modulus}")
    cycles = count // modulus
    mean_cycle = (cycles - 1) / 2
    slots = [vco[slot::modulus] for slot in range(modulus)]
    slot_means = [sum(times) / cycles for times in slots]
    slope = (sum((c - mean_cycle) * (t - mean) for times, mean in zip(slots, slot_means)
                 for c, t in enumerate(times))
             / (modulus * modulus * sum((c - mean_cycle) ** 2 for c in range(cycles))))
    if slope <= 0:
        raise MeasureError("VCO period is not positive")
    real = imaginary = 0.0
    for slot, mean in enumerate(slot_means):
        deviation = mean - slope * (slot + modulus * mean_cycle)
        angle = 2 * math.pi * slot / modulus
        real += deviation * math.cos(angle)
        imaginary -= deviation * math.sin(angle)
    peak = 2 * math.hypot(real, imaginary) / modulus
    if peak < 1e-18:
        raise MeasureError("periodic deviation is below the resolution of the edge times")
    theta = 2 * math.pi * peak / slope
    return 20 * math.log10(theta / 2)


def cycle_samples(times, values, edges, delay):
    """Waveform values at a fixed delay after each edge, linearly interpolated."""
    _check_series(times, values)
    _ascending(edges, "edge")
    if not edges:
        raise MeasureError("no edges to sample at")
    samples = []
    index = 1
    for edge in edges:
        t = edge + delay
        if t < times[0] or t > times[-1]:
            raise MeasureError(f"sample at {t:.6g} s lies outside the waveform")
        while index < len(times) - 1 and times[index] < t:
            index += 1
        t0, t1 = times[index - 1], times[index]
        share = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
        samples.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return samples


def pulse_charges(times, values, edges, delay, capacitance):
    """Charge that a capacitor gains in each cycle, from its voltage at a fixed
    delay after consecutive edges. Positive is charge gained."""
    if not capacitance > 0 or not math.isfinite(capacitance):
        raise MeasureError("capacitance must be positive")
    if len(edges) < 2:
        raise MeasureError("need two edges for a cycle")
    samples = cycle_samples(times, values, edges, delay)
    return [capacitance * (later - earlier) for earlier, later in zip(samples, samples[1:])]


def net_charge(times, values, edges, delay, capacitance):
    """Mean charge gained a cycle over whole cycles, and how much the mean of the
    later half of the cycles exceeds that of the earlier half.

    A cell that is still settling shows the second figure well above the
    resolution of the run.
    """
    charges = pulse_charges(times, values, edges, delay, capacitance)
    if len(charges) < 4:
        raise MeasureError(f"need four whole cycles, found {len(charges)}")
    half = len(charges) // 2
    earlier = sum(charges[:half]) / half
    later = sum(charges[-half:]) / half
    return sum(charges) / len(charges), later - earlier


def release_percent(released, settled):
    """Charge of a pulse into a cell just released, as a percentage of the charge of
    the same pulse into a settled cell."""
    for value in (released, settled):
        if not math.isfinite(value):
            raise MeasureError("a pulse charge is not finite")
    if settled == 0:
        raise MeasureError("the settled cell took no charge")
    return 100.0 * released / settled


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("a value is not finite")
    return max(values, key=abs)


def ring_slope(current_a, freq_a, current_b, freq_b):
    """Ring frequency slope against the summed current between two runs.

    The ring must speed up with current; a slope that is not positive fails.
    """
    for value in (current_a, freq_a, current_b, freq_b):
        if not math.isfinite(value):
            raise MeasureError("a ring point is not finite")
    if current_a == current_b:
        raise MeasureError("the two ring runs have the same current")
    slope = (freq_b - freq_a) / (current_b - current_a)
    if slope <= 0:
        raise MeasureError(f"ring frequency does not rise with current ({slope:.4g} Hz/A)")
    return slope


def park_shift(rail_current, latched_current, slope):
    """Frequency moved by a cell's current change between its rail and its latched level."""
    for value in (rail_current, latched_current, slope):
        if not math.isfinite(value):
            raise MeasureError("a park figure is not finite")
    if slope <= 0:
        raise MeasureError("ring slope must be positive")
    return abs(rail_current - latched_current) * slope


def division_ok(feedback, period, modulus, start, stop, tolerance=0.25):
    """Whether the feedback edges after start show the clock divided by modulus.

    Every interval between feedback edges after start must be modulus clock periods
    to within tolerance, there must be at least two of them, and the last edge must
    lie within one output period of stop, so that a divider that stopped, skipped
    or doubled an edge fails. A garbled edge list is an error, not a failed division.
    """
    _ascending(feedback, "feedback")
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError("clock period must be positive")
    if modulus < 2 or modulus != int(modulus):
        raise MeasureError(f"modulus {modulus} is not a whole number of at least 2")
    if not stop > start:
        raise MeasureError("the check window is empty")
    edges = [t for t in feedback if start <= t <= stop]
    if len(edges) < 3:
        return False
    for earlier, later in zip(edges, edges[1:]):
        if abs((later - earlier) / period - modulus) >= tolerance:
            return False
    return stop - edges[-1] < (modulus + tolerance) * period


def divider_bracket(results, ring_max):
    """Both ends of the divider search as (margin, fail).

    results is a list of (frequency, every code divided correctly) in any order.
    margin is the percentage over ring_max of the highest tested frequency below
    the lowest failure, or None where the lowest tested frequency failed. fail is
    the lowest tested frequency that failed, or None where none did.
    """
    if not ring_max > 0:
        raise MeasureError("ring top frequency must be positive")
    if not results:
        raise MeasureError("no divider results")
    frequencies = [freq for freq, _ in results]
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("a divider frequency is listed twice")
    for freq in frequencies:
        if not (freq > 0 and math.isfinite(freq)):
            raise MeasureError(f"divider frequency {freq} is not positive")
    failed = [freq for freq, correct in results if not correct]
    fail = min(failed) if failed else None
    passed = [freq for freq, correct in results if correct and (fail is None or freq < fail)]
    margin = 100.0 * (max(passed) / ring_max - 1.0) if passed else None
    return margin, fail


# PHASE SPACING

def _edge_list(edges, what):
    edges = list(edges)
    for value in edges:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what} holds an edge that is not a finite number")
    _ascending(edges, what)
    return edges


def phase_spacings(edges, start, cycles):
    """Mean spacing from each phase to the next and the mean period, over cycles.

    edges lists the rising edges of each phase in ring order. Each of the first
    cycles edges of phase k at or after start is paired with the first edge of
    phase k + 1 after it, and the last phase with phase 0, so that a phase that
    arrives out of order gives a spacing near zero or near a period rather than
    an error. The period is taken from phase 0 over the same cycles.
    """
    if cycles < 1:
        raise MeasureError("need at least one cycle")
    if len(edges) < 2:
        raise MeasureError(f"need at least two phases, found {len(edges)}")
    phases = [_edge_list(times, f"phase {k}") for k, times in enumerate(edges)]
    spacings = []
    for k, times in enumerate(phases):
        following = phases[(k + 1) % len(phases)]
        used = [t for t in times if t >= start][:cycles]
        if len(used) < cycles:
            raise MeasureError(f"phase {k} has {len(used)} edges after {start:.4g} s, "
                               f"need {cycles}")
        gaps = []
        for time in used:
            later = [t for t in following if t > time]
            if not later:
                raise MeasureError(f"no edge of phase {(k + 1) % len(phases)} after "
                                   f"{time:.4g} s")
            gaps.append(later[0] - time)
        spacings.append(sum(gaps) / cycles)
    first = [t for t in phases[0] if t >= start]
    if len(first) < cycles + 1:
        raise MeasureError(f"phase 0 has {len(first)} edges after {start:.4g} s, "
                           f"need {cycles + 1} for the period")
    period = (first[cycles] - first[0]) / cycles
    return spacings, period


def spacing_deviations(spacings, period):
    """Each spacing minus its share of the period."""
    if period <= 0 or not math.isfinite(period):
        raise MeasureError("period must be a positive number")
    if not spacings:
        raise MeasureError("no spacings")
    return [spacing - period / len(spacings) for spacing in spacings]


def worst_deviation(spacings, period):
    return max(abs(value) for value in spacing_deviations(spacings, period))


def worst_case(figures):
    """The key and value of the largest figure in {key: value}."""
    if not figures:
        raise MeasureError("no figures to compare")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure of {key} is not a finite number")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def pooled_sigma(deviations):
    """Standard deviation over seeds of each spacing, pooled over the spacings.

    deviations holds one list of spacing deviations a seed.
    """
    rows = [list(row) for row in deviations]
    if len(rows) < 2:
        raise MeasureError("need at least two seeds for a spread")
    width = len(rows[0])
    if width == 0 or any(len(row) != width for row in rows):
        raise MeasureError("every seed needs the same number of spacings")
    variances = []
    for column in zip(*rows):
        mean = sum(column) / len(column)
        variances.append(sum((value - mean) ** 2 for value in column) / (len(column) - 1))
    return math.sqrt(sum(variances) / width)
