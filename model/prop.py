import bisect
import math


class PropPath:
    """Ring frequency against vprop - vcm at one lock point, from a measured table.

    The table holds (offset, frequency) pairs with offsets rising through 0. The
    path gives the frequency moved from the table's own value at vcm, linear
    between points and extended along the end slopes, because vprop may pass the
    grid's ends up to the pump's compliance.
    """

    def __init__(self, points):
        if not isinstance(points, (list, tuple)) or len(points) < 3:
            raise ValueError("the proportional table needs at least three points")
        pairs = []
        for point in points:
            if not isinstance(point, (list, tuple)) or len(point) != 2:
                raise ValueError(f"a point of the proportional table is no (offset, frequency) "
                                 f"pair ({point!r})")
            for value in point:
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise ValueError(f"the proportional table holds {value!r}, no finite number")
            pairs.append((float(point[0]), float(point[1])))
        offsets = [x for x, _ in pairs]
        frequencies = [f for _, f in pairs]
        if any(b <= a for a, b in zip(offsets, offsets[1:])):
            raise ValueError("the proportional table's offsets must rise")
        if any(f <= 0 for f in frequencies):
            raise ValueError("the proportional table's frequencies must be positive")
        if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise ValueError("the ring's frequency must rise with vprop over the whole table")
        centre = [k for k, x in enumerate(offsets) if abs(x) < 1e-9]
        if not centre or centre[0] in (0, len(offsets) - 1):
            raise ValueError("the proportional table needs a point at vcm with points either side")
        self.centre = centre[0]
        self.offsets = offsets
        self.frequencies = frequencies
        self.moved = [f - frequencies[self.centre] for f in frequencies]
        self.last = len(offsets) - 2
        self.lines = []
        for k in range(len(offsets) - 1):
            slope = (self.moved[k + 1] - self.moved[k]) / (offsets[k + 1] - offsets[k])
            self.lines.append((self.moved[k] - slope * offsets[k], slope))

    @classmethod
    def line(cls, kp):
        """A straight line of kp Hz/V, for a loop given by one slope."""
        return cls([(-1.0, 1e12 - kp), (0.0, 1e12), (1.0, 1e12 + kp)])

    def _segment(self, offset):
        k = bisect.bisect_right(self.offsets, offset) - 1
        return 0 if k < 0 else self.last if k > self.last else k

    def deviation(self, offset):
        """Frequency moved by vprop at vcm + offset, in Hz."""
        intercept, slope = self.lines[self._segment(offset)]
        return intercept + slope * offset

    def slope(self):
        """Slope at vcm, Hz/V, through the points either side of it."""
        k = self.centre
        return ((self.moved[k + 1] - self.moved[k - 1])
                / (self.offsets[k + 1] - self.offsets[k - 1]))

    def cycles(self, start, target, span, tau):
        """Cycles added over `span` while the offset relaxes from start toward target
        with time constant tau, as R || Cr does under a constant pump current.

        The offset crosses the table's points at known times, and between them the
        path is linear in the offset, so each piece is integrated in closed form.
        """
        if span <= 0:
            return 0.0
        distance = start - target
        decay = math.exp(-span / tau)
        end = target + distance * decay
        first = self._segment(start)
        if first == self._segment(end):
            intercept, slope = self.lines[first]
            return intercept * span + slope * (target * span + distance * tau * (1 - decay))
        low, high = min(start, end), max(start, end)
        inner = [x for x in self.offsets[1:-1] if low < x < high]
        inner.sort(reverse=end < start)
        times = [0.0] + [tau * math.log(distance / (x - target)) for x in inner] + [span]
        total = 0.0
        for t0, t1 in zip(times, times[1:]):
            if t1 <= t0:
                continue
            middle = target + distance * math.exp(-0.5 * (t0 + t1) / tau)
            intercept, slope = self.lines[self._segment(middle)]
            mean = target * (t1 - t0) + distance * tau * (math.exp(-t0 / tau) - math.exp(-t1 / tau))
            total += intercept * (t1 - t0) + slope * mean
        return total

    def table(self):
        return [[x, f] for x, f in zip(self.offsets, self.frequencies)]
