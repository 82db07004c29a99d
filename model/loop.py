import copy
import math

from model.oscillator import frequency_of_levels


# PROPORTIONAL PATH

def prop_response(v0, current, r, cr, vcm, time):
    """Voltage of R || Cr (R to vcm) after `time` of a constant pump current."""
    target = vcm + current * r
    return target + (v0 - target) * math.exp(-time / (r * cr))


def prop_segment(v0, current, span, loop, n=None):
    """vprop and the ring's added cycles after `span` of a pump current, with the
    pump's compliance at vcm +- prop_swing, on N's proportional path (reference_n
    unless given)."""
    path = loop.prop_at(loop.reference_n if n is None else n)
    high, low = loop.vcm + loop.prop_swing, loop.vcm - loop.prop_swing
    target = loop.vcm + current * loop.r
    bound = high if target > high else low if target < low else None
    if bound is not None:
        if (bound == high and v0 >= high) or (bound == low and v0 <= low):
            return bound, path.deviation(bound - loop.vcm) * span
        reach = loop.tau * math.log((v0 - target) / (bound - target))
        if reach < span:
            cycles = path.cycles(v0 - loop.vcm, target - loop.vcm, reach, loop.tau)
            return bound, cycles + path.deviation(bound - loop.vcm) * (span - reach)
    return (prop_response(v0, current, loop.r, loop.cr, loop.vcm, span),
            path.cycles(v0 - loop.vcm, target - loop.vcm, span, loop.tau))


# POINTER

def pointer_step(pointer, holdoff, cmp_high, cmp_low):
    """Next pointer and holdoff from one reference edge's comparator samples.

    cmp_high and cmp_low hold cells 1 to 8 at indices 0 to 7, so L = p sits at
    index p - 1 and U = p + 1 at index p. Returns (pointer, holdoff, move).
    """
    if holdoff > 0:
        return pointer, holdoff - 1, 0
    up = cmp_high[pointer] and pointer < 7
    down = cmp_low[pointer - 1] and pointer > 1
    # Both flags at once has no defined move, so the pointer stays.
    if up and not down:
        return pointer + 1, 2, 1
    if down and not up:
        return pointer - 1, 2, -1
    return pointer, 0, 0


def preset_levels(pointer, vdd):
    return [vdd if k < pointer else 0.0 for k in range(8)]


# LOOP

class Pll:
    MAX_PUMP_STEP = 0.25e-9

    def __init__(self, loop, n, trim, levels=None, pointer=4, offset=None):
        self.loop = loop
        self.n = n
        self.trim = trim
        self.icp_prop = loop.icp_prop[trim]
        self.prop = loop.prop_at(n)
        self.currents = [loop.icp_integral(k, n) for k in range(8)]
        self.offset = offset                   # ring offset in Hz against time, or None
        self._rests = [(loop.hold_high + cell.leak * loop.hold_resistance,
                        loop.hold_low + cell.leak * loop.hold_resistance) for cell in loop.cells]
        self._hold_taus = [loop.hold_resistance * cell.cs for cell in loop.cells]

        self.time = 0.0
        self.ref_origin = 0.0
        self.next_ref = loop.tref
        self.ref_gap = None                    # (start, end) with no reference edges
        self.pointer = pointer
        self.levels = list(levels) if levels is not None else preset_levels(pointer, loop.vdd)
        self.vprop = loop.vcm
        self.divider_phase = 0.0
        self.vco_cycles = 0.0

        self.up = self.down = False
        self.up_rise = self.down_rise = 0.0
        self.reset_at = None
        self.enabled = True
        self.int_hold = 0
        self.guard = False
        self.locked = False
        self.hold = False
        self.keeper_on = False
        self.holdoff = 0
        self.ignore = 2
        self.good_edges = 0
        self.fb_since_ref = 0
        self.clean = 0
        self.wide_history = []
        self.restart_fraction = None

        self.errors = []                       # (time, error) at every divider edge
        self.moves = []                        # (time, direction, locked)
        self.events = []                       # (time, name)

    # STATE

    def copy(self):
        duplicate = copy.copy(self)
        duplicate.levels = list(self.levels)
        duplicate.wide_history = list(self.wide_history)
        duplicate.errors = list(self.errors)
        duplicate.moves = list(self.moves)
        duplicate.events = list(self.events)
        return duplicate

    def active(self, k):
        return k == self.pointer - 1 or k == self.pointer

    def ring_frequency(self):
        value = frequency_of_levels(self.loop.frequency, self.pointer, self.levels, self.loop.vdd)
        if self.offset is not None:
            value += self.offset(self.time)
        return value

    def keepers(self):
        """Whether L's keeper toward VDD and U's toward ground run, from the cells'
        own flags. Both run while neither cell is past its knee, and once one is,
        only a cell past its park flag keeps its keeper."""
        loop = self.loop
        lower, upper = self.levels[self.pointer - 1], self.levels[self.pointer]
        past_knee = lower >= loop.knee_high or upper <= loop.knee_low
        return (lower >= loop.park_high or not past_knee,
                upper <= loop.park_low or not past_knee)

    def integral_on(self):
        return self.enabled and self.int_hold == 0

    def upi(self):
        if not (self.up and self.integral_on()):
            return False
        return not self.guard or self.time < self.up_rise + self.loop.guard_clip

    def dni(self):
        if not (self.down and self.integral_on()):
            return False
        return not self.guard or self.time < self.down_rise + self.loop.guard_clip

    def prop_current(self):
        if not self.enabled:
            return 0.0
        return self.icp_prop * (int(self.up) - int(self.down))

    def reference_present(self, time):
        return self.ref_gap is None or not self.ref_gap[0] <= time < self.ref_gap[1]

    # INTEGRATION

    def _prop_trajectory(self):
        """(v0, target, limit time): the R || Cr path until it meets the pump's compliance."""
        loop = self.loop
        target = loop.vcm + self.prop_current() * loop.r
        high, low = loop.vcm + loop.prop_swing, loop.vcm - loop.prop_swing
        v0 = self.vprop
        bound = high if target > high else low if target < low else None
        if bound is None:
            return v0, target, math.inf
        if (bound == high and v0 >= high) or (bound == low and v0 <= low):
            return bound, bound, math.inf
        return v0, target, loop.tau * math.log((v0 - target) / (bound - target))

    def _cycles(self, base, v0, target, span):
        loop = self.loop
        return base * span + self.prop.cycles(v0 - loop.vcm, target - loop.vcm, span, loop.tau)

    def _advance(self, span, base, v0, target, cycles=None):
        """Integrate over span. cycles, where given, is _cycles over the same span."""
        loop = self.loop
        if cycles is None:
            cycles = self._cycles(base, v0, target, span)
        self.vco_cycles += cycles
        self.divider_phase += cycles
        self.vprop = prop_response(v0, (target - loop.vcm) / loop.r, loop.r, loop.cr, loop.vcm, span)
        high, low = loop.vcm + loop.prop_swing, loop.vcm - loop.prop_swing
        self.vprop = min(max(self.vprop, low), high)

        upi, dni = self.upi(), self.dni()
        pumps_running = self.integral_on()
        keepers = self.keepers() if self.keeper_on and pumps_running else (False, False)
        levels, currents, vdd = self.levels, self.currents, loop.vdd
        lower, upper = self.pointer - 1, self.pointer
        rests, hold_taus = self._rests, self._hold_taus
        hold_tau = decay = None
        for k, cell in enumerate(loop.cells):
            level = levels[k]
            if k == lower or k == upper:
                current = cell.leak
                if k == lower and keepers[0]:
                    current += loop.keeper * cell.keeper_gain
                elif k == upper and keepers[1]:
                    current -= loop.keeper * cell.keeper_gain
                level += current * span / cell.cs
                if upi and not dni:
                    rise = currents[k][0] * span / cell.cs
                    level = min(level + rise, max(level, cell.compliance_high))
                elif dni and not upi:
                    fall = currents[k][1] * span / cell.cs
                    level = max(level - fall, min(level, cell.compliance_low))
            elif pumps_running:
                # Keepers and the weak hold switch run only while the integral pumps do.
                # A cell already at rest stays there.
                rest = rests[k][0] if k < lower else rests[k][1]
                if level == rest:
                    continue
                if hold_taus[k] != hold_tau:
                    hold_tau = hold_taus[k]
                    decay = math.exp(-span / hold_tau)
                level = rest + (level - rest) * decay
            else:
                level += cell.leak * span / cell.cs
            if level < 0.0:
                level = 0.0
            elif level > vdd:
                level = vdd
            levels[k] = level
        self.time += span

    def _divider_span(self, base, v0, target, limit):
        """(time to the next divider edge, _cycles up to it) if the edge comes within
        `limit`, else (None, _cycles over limit)."""
        needed = self.n - self.divider_phase
        if needed <= 0:
            return 0.0, None
        vcm, tau = self.loop.vcm, self.loop.tau
        start, end, cycles = v0 - vcm, target - vcm, self.prop.cycles
        whole = base * limit + cycles(start, end, limit, tau)
        if whole < needed:
            return None, whole
        low, high = 0.0, limit
        deviation = self.prop.deviation
        span = min(limit, needed / max(base + deviation(start), 1.0))
        for _ in range(100):
            added = base * span + cycles(start, end, span, tau)
            value = added - needed
            if value > 0:
                high = span
            else:
                low = span
            if abs(value) < 1e-10:
                return span, added
            slope = base + deviation(target - vcm + (v0 - target) * math.exp(-span / tau))
            step = span - value / slope if slope > 0 else 0.5 * (low + high)
            span = step if low < step < high else 0.5 * (low + high)
        return span, None

    # EVENTS

    def run_until(self, end):
        loop = self.loop
        while self.time < end:
            base = self.ring_frequency()
            if base <= 0:
                raise ValueError("the ring frequency fell to zero")
            v0, target, limit_span = self._prop_trajectory()
            candidates = [end - self.time, limit_span, self.next_ref - self.time]
            if self.reset_at is not None:
                candidates.append(self.reset_at - self.time)
            upi, dni = self.upi(), self.dni()
            if self.guard and upi and self.up_rise + loop.guard_clip > self.time:
                candidates.append(self.up_rise + loop.guard_clip - self.time)
            if self.guard and dni and self.down_rise + loop.guard_clip > self.time:
                candidates.append(self.down_rise + loop.guard_clip - self.time)
            if upi != dni:
                candidates.append(self.MAX_PUMP_STEP)
            span = max(min(candidates), 0.0)
            divider, cycles = self._divider_span(base, v0, target, span)
            if divider is not None and divider <= span:
                self._advance(divider, base, v0, target, cycles)
                self._divider_edge()
                continue
            self._advance(span, base, v0, target, cycles if divider is None else None)
            if self.reset_at is not None and self.time >= self.reset_at - 1e-18:
                self.up = self.down = False
                self.reset_at = None
            if self.time >= self.next_ref - 1e-18:
                present = self.reference_present(self.next_ref)
                edge = self.next_ref
                self.next_ref += loop.tref
                if present:
                    self.time = max(self.time, edge)
                    self._reference_edge()

    def _reference_edge(self):
        loop = self.loop
        self.fb_since_ref = 0

        if self.hold:
            self.good_edges += 1
            if self.good_edges > loop.validate_edges:
                self._restart()
            return

        # integral pump charge at zero error
        if self.integral_on():
            for k in (self.pointer - 1, self.pointer):
                cell = loop.cells[k]
                self.levels[k] += cell.net_charge / cell.cs
        if self.int_hold > 0:
            self.int_hold -= 1

        # comparators and pointer
        cmp_high = [v >= c.trip_high for v, c in zip(self.levels, loop.cells)]
        cmp_low = [v <= c.trip_low for v, c in zip(self.levels, loop.cells)]
        if self.ignore > 0:
            self.ignore -= 1
            move = 0
        else:
            self.pointer, self.holdoff, move = pointer_step(self.pointer, self.holdoff,
                                                            cmp_high, cmp_low)
        if move:
            self.moves.append((self.time, move, self.locked))
        self.keeper_on = loop.keeper > 0 and not move and self.holdoff == 0

        # PFD
        if self.enabled:
            if not self.up:
                self.up = True
                self.up_rise = self.time
            if self.down and self.reset_at is None:
                self.reset_at = self.time + loop.reset_pulse

    def _divider_edge(self):
        loop = self.loop
        self.divider_phase -= self.n
        error = self.time - self.ref_origin
        error -= round(error / loop.tref) * loop.tref
        self.errors.append((self.time, error))

        # lock detector
        wide = abs(error) > loop.lock_window
        self.clean = 0 if wide else self.clean + 1
        self.wide_history = (self.wide_history + [wide])[-16:]
        if not self.locked and self.clean >= 64:
            self.locked = True
            self.guard = True
            self.events.append((self.time, "locked"))
        elif self.locked and sum(self.wide_history) >= 4:
            self.locked = False
            self.guard = False
            self.events.append((self.time, "unlocked"))

        # PFD and reference monitor
        self.fb_since_ref += 1
        if self.enabled and self.down and self.locked:
            self.events.append((self.time, "miss"))
            self._enter_hold()
            return
        if self.fb_since_ref > 3 and not self.hold:
            # Three divider edges in a row without a reference edge declare a loss.
            self.events.append((self.time, "loss"))
            self._enter_hold()
            return
        if not self.enabled or self.down:
            # Out of lock a miss is a cycle slip and the pumps run on.
            return
        self.down = True
        self.down_rise = self.time
        if self.up and self.reset_at is None:
            self.reset_at = self.time + loop.reset_pulse

    def _enter_hold(self):
        self.hold = True
        self.enabled = False
        self.up = self.down = False
        self.reset_at = None
        self.locked = False
        self.guard = False
        self.keeper_on = False
        self.good_edges = 0
        self.clean = 0
        self.wide_history = []

    def _restart(self):
        """Divider and PFD restart from this reference edge, integral pumps held off."""
        loop = self.loop
        fraction = self.restart_fraction
        if fraction is None:
            fraction = math.ceil(self.vco_cycles) - self.vco_cycles
        self.divider_phase = -fraction
        self.ref_origin = self.time
        self.hold = False
        self.enabled = True
        self.up = self.down = False
        self.reset_at = None
        self.int_hold = loop.restart_hold_cycles
        self.ignore = 2
        self.holdoff = 0
        self.events.append((self.time, "restart"))

    # SCENARIOS

    def start(self, time):
        """Acquisition from a reference edge at `time`, divider and PFD fresh."""
        self.time = time
        self.ref_origin = time
        self.next_ref = time + self.loop.tref
        self.divider_phase = 0.0
        self.events.append((time, "start"))


def lock_time(errors, tolerance, after, minimum):
    """Time of the first divider edge after `after` from which every error stays
    within tolerance, or None if fewer than `minimum` edges follow it."""
    samples = [(t, e) for t, e in errors if t >= after]
    start = None
    for index in range(len(samples) - 1, -1, -1):
        if abs(samples[index][1]) > tolerance:
            break
        start = index
    if start is None or len(samples) - start < minimum:
        return None
    return samples[start][0]
