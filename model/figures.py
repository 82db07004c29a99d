import math

from scipy import optimize

from model.linear import response_at
from model.loop import Pll, lock_time, prop_segment
from model.oscillator import frequency_of_levels
from model.params import ModelError, with_mismatch

CAL_CYCLES = 256
BAND_SEARCH = (4, 3, 5, 2, 6, 1, 7)


# WORST OF

def worst_high(cases):
    """Largest figure of (case, value) pairs."""
    return max(cases, key=lambda item: item[1])


def worst_band(cases, low, high):
    """Figure nearest a bound of [low, high] on a log scale, or farthest outside."""
    centre = math.sqrt(low * high)
    return max(cases, key=lambda item: abs(math.log(item[1] / centre)))


# LOCK POINTS

def _solve(function, low, high, target):
    f_low, f_high = function(low) - target, function(high) - target
    if f_low * f_high > 0:
        return None
    return optimize.brentq(lambda level: function(level) - target, low, high, xtol=1e-12)


def lock_point(loop, n, tuning):
    """(p, levels) where the ring runs at N * fref with one or both cells tuning.

    Both: the pair keeps a split of half the trip window. One: the other cell of the
    pair rests at its pump's compliance. Levels inside the trip window are tried
    first, then the whole pump range, because a band may reach the target only there.
    """
    target = n / loop.tref
    trip_high = min(c.trip_high for c in loop.cells)
    trip_low = max(c.trip_low for c in loop.cells)
    split = 0.5 * (trip_high - trip_low)

    def levels_for(p, v_low, v_up):
        levels = [loop.vdd if k < p - 1 else 0.0 for k in range(8)]
        levels[p - 1], levels[p] = v_low, v_up
        return levels

    def ring(levels):
        return lambda level: frequency_of_levels(loop.frequency, p, levels(level), loop.vdd)

    windows = [(trip_low, trip_high)]
    windows.append((max(c.compliance_low for c in loop.cells),
                    min(c.compliance_high for c in loop.cells)))
    # A state from which the pointer would move at once (U at or above its trip
    # high, L at or below its trip low) is no lock point.
    margin = 1e-3
    for low, high in windows:
        for p in BAND_SEARCH:
            if tuning == 2:
                choices = [(lambda v, p=p: levels_for(p, v + split, v),
                            max(low, trip_low - split + margin),
                            min(high - split, trip_high - margin))]
            else:
                parked_high = loop.cells[p - 1].compliance_high
                parked_low = loop.cells[p].compliance_low
                choices = [(lambda v, p=p, h=parked_high: levels_for(p, h, v), low,
                            min(high, trip_high - margin)),
                           (lambda v, p=p, q=parked_low: levels_for(p, v, q),
                            max(low, trip_low + margin), high)]
            for levels, bottom, top in choices:
                if top <= bottom:
                    continue
                level = _solve(ring(levels), bottom, top, target)
                if level is not None:
                    return p, levels(level)
    raise ModelError(f"no band reaches {target / 1e9:.3f} GHz with {tuning} cell(s) tuning")


# CALIBRATION

def calibration_count(loop, n, trim, base):
    """Count difference of the divider over two windows with the pump forced up, then down."""
    current = loop.icp_prop[trim]
    vprop, phase, counts = loop.vcm, 0.0, []
    for sign in (1, -1):
        start = phase
        for _ in range(CAL_CYCLES):
            for pump, span in ((sign * current, 0.5 * loop.tref), (0.0, 0.5 * loop.tref)):
                vprop, cycles = prop_segment(vprop, pump, span, loop, n)
                phase += base * span + cycles
        counts.append(math.floor(phase / n) - math.floor(start / n))
    return counts[0] - counts[1]


def calibrate(loop, n, base):
    """Binary search of trim to cal_target. Returns (trim, count, fail)."""
    trim = 0
    for bit in (16, 8, 4, 2, 1):
        if calibration_count(loop, n, trim | bit, base) <= loop.cal_target:
            trim |= bit
    count = calibration_count(loop, n, trim, base)
    return trim, count, abs(count - loop.cal_target) > loop.cal_target / 8


# COLD LOCK

def cold_lock(loop, scenario, n):
    """Lock time from reset release with p = 4 and the trim at mid-scale, or None."""
    pll = Pll(loop, n, loop.trim_reset)
    begin = loop.bias_wait + loop.preset_cycles * loop.tref
    pll.start(begin)
    pll.run_until(begin + scenario.cold_cycles * loop.tref)
    return lock_time(pll.errors, scenario.lock_tolerance, begin, scenario.settle_cycles), pll


# RELOCK

def settled(loop, n, trim, tuning, cycles):
    p, levels = lock_point(loop, n, tuning)
    pll = Pll(loop, n, trim, levels=levels, pointer=p)
    pll.ignore = 0
    pll.start(0.0)
    pll.run_until(cycles * loop.tref)
    if not pll.locked:
        raise ModelError(f"N = {n}: the loop started at its lock point did not lock")
    return pll


def relock(loop, scenario, n, trim, tuning, log=None):
    """Worst relock time over the restart instant after a reference loss in hold.

    Timed from the first returned reference edge. Returns (time or None, fraction).
    """
    pll = settled(loop, n, trim, tuning, 300)
    loss = pll.next_ref
    back = loss + scenario.hold_time
    back = loss + math.ceil((back - loss) / loop.tref) * loop.tref
    pll.ref_gap = (loss, back)
    pll.run_until(back - 0.5 * loop.tref)
    if not pll.hold:
        raise ModelError(f"N = {n}: the loop did not enter hold when the reference stopped")

    worst = None
    for point in range(scenario.restart_points):
        fraction = point / scenario.restart_points
        trial = pll.copy()
        trial.restart_fraction = fraction
        trial.run_until(back + (loop.validate_edges + 1 + scenario.relock_cycles) * loop.tref)
        restarts = [t for t, name in trial.events if name == "restart"]
        if not restarts:
            raise ModelError(f"N = {n}: no restart after the reference came back")
        found = lock_time(trial.errors, scenario.lock_tolerance, restarts[-1],
                          scenario.settle_cycles)
        time = None if found is None else found - back
        if log:
            log(f"relock N = {n}, {tuning} cell(s), restart at {fraction:.3f} of the VCO period: "
                + ("not locked" if time is None else f"{time * 1e9:.1f} ns"))
        if time is None:
            return None, fraction
        if worst is None or time > worst[0]:
            worst = (time, fraction)
    return worst


# POINTER MOVES IN A LONG LOCK

def triangle(walk, length):
    def offset(time):
        share = min(max(time / length, 0.0), 1.0)
        return -walk * (1 - abs(2 * share - 1))
    return offset


def move_hit(loop, scenario, n, trim, seed, window=64):
    """Largest change of phase error within `window` cycles after a move made in lock.

    The loop starts cold from mid-scale and only moves made while the lock detector
    is set count. The ring drifts down and back by `walk` so that the pointer moves.
    The drift holds a small tracking error of its own, so each move is measured from
    the error at the last divider edge before it. Returns (hit or None, moves in lock).
    """
    varied = with_mismatch(loop, seed, scenario.trip_sigma, scenario.pump_sigma,
                           scenario.leak_sigma, scenario.charge_sigma, scenario.keeper_sigma)
    # Started cold, so that the pair's split is one that the moves themselves leave.
    length = scenario.long_lock_cycles * loop.tref
    pll = Pll(varied, n, trim, offset=triangle(scenario.walk, length))
    pll.start(0.0)
    pll.run_until(length)
    hits = []
    for time, _, locked in pll.moves:
        if not locked:
            continue
        before = [e for t, e in pll.errors if t <= time]
        after = [e for t, e in pll.errors if time < t <= time + window * loop.tref]
        if not before or not after:
            raise ModelError("a move in lock came too close to an end of the long lock")
        hits.append(max(abs(e - before[-1]) for e in after))
    return (max(hits) if hits else None), len(hits)


# ALL FIGURES

def evaluate(loop, scenario, log=print):
    """Figures over every case, and the failures that kept a figure from being made.

    A figure is given only when every one of its cases was measured.
    """
    cases = {"cold": [], "relock": [], "bandwidth": [], "peaking": [], "move": []}
    failures, moves, cal_failures = [], 0, 0

    def fail(figure, text):
        failures.append(text)
        cases[figure] = None

    for n in scenario.dividers:
        # cold lock
        # A loop that has not locked by the end of its run is given the run's length,
        # a lower bound of its lock time, so the figure still fails its row.
        time, pll = cold_lock(loop, scenario, n)
        if time is None:
            time = pll.time
            log(f"cold lock N = {n}: none within {scenario.cold_cycles} reference cycles, "
                f"so at least {time * 1e9:.1f} ns (phase error "
                f"{pll.errors[-1][1] * 1e12:+.2f} ps at the end, p = {pll.pointer})")
        else:
            log(f"cold lock N = {n}: {time * 1e9:.1f} ns, p = {pll.pointer}, "
                f"moves {len(pll.moves)}")
        if cases["cold"] is not None:
            cases["cold"].append((n, time))

        # trim at the locked frequency
        trim, count, cal_fail = calibrate(loop, n, n / loop.tref)
        log(f"calibration N = {n}: trim {trim}, count {count}, Kp {loop.kp_at(n) / 1e9:.3f} GHz/V "
            f"at vcm" + (", cal_fail" if cal_fail else ""))

        for tuning in (1, 2):
            # The case keeps the trim that calibration ended on, so its bandwidth is
            # the one that the loop would run at, and it is counted as a failure.
            cal_failures += cal_fail
            try:
                p, levels = lock_point(loop, n, tuning)
            except ModelError as error:
                fail("bandwidth", str(error))
                fail("peaking", str(error))
                fail("relock", str(error))
                continue
            (bandwidth, peaking), k_int = response_at(loop, n, trim, p, levels)
            log(f"N = {n}, {tuning} cell(s) tuning in band {p}: K_P {loop.k_prop(trim, n) / 1e9:.3f} GHz, "
                f"K_I {k_int:.3g} Hz/s, bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
            if cases["bandwidth"] is not None:
                cases["bandwidth"].append(((n, tuning), bandwidth))
                cases["peaking"].append(((n, tuning), peaking))

            found = relock(loop, scenario, n, trim, tuning)
            if found is None or found[0] is None:
                fail("relock", f"N = {n}, {tuning} cell(s): no relock within "
                               f"{scenario.relock_cycles} reference cycles")
                continue
            log(f"relock N = {n}, {tuning} cell(s): {found[0] * 1e9:.1f} ns worst, "
                f"restart at {found[1]:.3f} of the VCO period")
            if cases["relock"] is not None:
                cases["relock"].append(((n, tuning), found[0]))

    # long lock
    n = loop.reference_n if loop.reference_n in scenario.dividers else scenario.dividers[0]
    trim = calibrate(loop, n, n / loop.tref)[0]
    for seed in scenario.seeds:
        hit, count = move_hit(loop, scenario, n, trim, seed)
        log(f"long lock N = {n}, seed {seed}: {count} moves in lock"
            + ("" if hit is None else f", largest change of error after a move {hit * 1e12:.2f} ps"))
        moves += count
        if hit is None:
            fail("move", f"seed {seed}: no pointer move in lock over the long lock")
        elif cases["move"] is not None:
            cases["move"].append((seed, hit))

    figures = {}
    if cases["cold"]:
        figures["cold_lock_ns"] = worst_high(cases["cold"])[1] * 1e9
    if cases["relock"]:
        figures["relock_ns"] = worst_high(cases["relock"])[1] * 1e9
    if cases["bandwidth"]:
        figures["bandwidth_mhz"] = worst_band(cases["bandwidth"], 8e6, 16e6)[1] / 1e6
        figures["bandwidth_min_mhz"] = min(v for _, v in cases["bandwidth"]) / 1e6
        figures["bandwidth_max_mhz"] = max(v for _, v in cases["bandwidth"]) / 1e6
    if cases["peaking"]:
        figures["peaking_db"] = worst_high(cases["peaking"])[1]
    figures["moves"] = moves
    figures["cal_failures"] = cal_failures
    if cases["move"]:
        figures["move_hit_ps"] = worst_high(cases["move"])[1] * 1e12
    return figures, failures
