import bisect
import math

import numpy as np


def _interpolate(xs, ys, x):
    # Linear, extended along the end slopes.
    if x <= xs[0]:
        k = 0
    elif x >= xs[-1]:
        k = len(xs) - 2
    else:
        k = bisect.bisect_right(xs, x) - 1
    x0, x1 = xs[k], xs[k + 1]
    return ys[k] + (ys[k + 1] - ys[k]) * (x - x0) / (x1 - x0)


class BandTable:
    """F(p, vL, vU) measured on a grid of pair levels for each band p = 1 to 7."""

    def __init__(self, levels_low, levels_up, bands):
        self.levels_low = [float(v) for v in levels_low]
        self.levels_up = [float(v) for v in levels_up]
        self.bands = [np.asarray(band, dtype=float) for band in bands]
        for levels in (self.levels_low, self.levels_up):
            if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
                raise ValueError("table levels must rise, at least two of them")
        if len(self.bands) != 7:
            raise ValueError("the table needs 7 bands")
        shape = (len(self.levels_low), len(self.levels_up))
        for band in self.bands:
            if band.shape != shape or not np.all(np.isfinite(band)) or np.any(band <= 0):
                raise ValueError(f"each band must be a {shape[0]} x {shape[1]} grid of positive frequencies")

    def __call__(self, p, v_low, v_up):
        band = self.bands[p - 1]
        xs, ys = self.levels_low, self.levels_up
        i = min(max(bisect.bisect_right(xs, v_low) - 1, 0), len(xs) - 2)
        j = min(max(bisect.bisect_right(ys, v_up) - 1, 0), len(ys) - 2)
        # Clamped at the grid's edges: the cells are flat beyond what was measured.
        u = min(max((v_low - xs[i]) / (xs[i + 1] - xs[i]), 0.0), 1.0)
        w = min(max((v_up - ys[j]) / (ys[j + 1] - ys[j]), 0.0), 1.0)
        return ((1 - u) * (1 - w) * band[i, j] + u * (1 - w) * band[i + 1, j]
                + (1 - u) * w * band[i, j + 1] + u * w * band[i + 1, j + 1])


class SummedCurrent:
    """Ring frequency against the mirror's summed current, with one cell transfer.

    The transfer is either a straight line between two knees with flat ends, or a
    measured table of (level, current) pairs, flat beyond its ends.
    """

    def __init__(self, ring, base_current, cell_current=None, knee_low=None, knee_high=None,
                 vdd=0.7, transfer=None):
        points = sorted((float(i), float(f)) for i, f in ring)
        if len(points) < 2 or any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
            raise ValueError("the ring's points must rise in current and frequency")
        self.currents = [i for i, _ in points]
        self.frequencies = [f for _, f in points]
        self.base_current = float(base_current)
        self.vdd = vdd
        self.transfer = None
        self._levels = []                      # last level and current of each position
        self._currents = []
        if transfer is not None:
            pairs = [(float(v), float(i)) for v, i in transfer]
            if len(pairs) < 2 or any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
                raise ValueError("the cell transfer's levels must rise, at least two of them")
            if not all(math.isfinite(v) and math.isfinite(i) for v, i in pairs):
                raise ValueError("the cell transfer holds a value that is not finite")
            self.transfer = ([v for v, _ in pairs], [i for _, i in pairs])
            levels, currents = self.transfer
            self._ends = (_interpolate(levels, currents, levels[0]),
                          _interpolate(levels, currents, levels[-1]))
            self._pieces = [(x0, y0, y1 - y0, x1 - x0) for x0, x1, y0, y1
                            in zip(levels, levels[1:], currents, currents[1:])]
            return
        if None in (cell_current, knee_low, knee_high):
            raise ValueError("the cell needs a transfer table or cell_current and two knees")
        if not 0 <= knee_low < knee_high <= vdd:
            raise ValueError("the cell's knees must lie in order between 0 and VDD")
        self.cell_current = float(cell_current)
        self.knee_low = float(knee_low)
        self.knee_high = float(knee_high)

    def cell(self, level):
        if self.transfer is not None:
            levels, currents = self.transfer
            if level <= levels[0]:
                return self._ends[0]
            if level >= levels[-1]:
                return self._ends[1]
            x0, y0, rise, run = self._pieces[bisect.bisect_right(levels, level) - 1]
            return y0 + rise * (level - x0) / run
        share = (level - self.knee_low) / (self.knee_high - self.knee_low)
        return self.cell_current * min(max(share, 0.0), 1.0)

    def ring(self, current):
        return _interpolate(self.currents, self.frequencies, current)

    def __call__(self, p, v_low, v_up):
        total = (self.base_current + (p - 1) * self.cell(self.vdd) + self.cell(v_low)
                 + self.cell(v_up) + (7 - p) * self.cell(0.0))
        return self.ring(total)

    def of_levels(self, p, levels):
        # Most cells keep their level from one call to the next, so each position's
        # current is kept and taken again while its level is unchanged.
        seen, currents = self._levels, self._currents
        if len(seen) != len(levels):
            seen[:] = [None] * len(levels)
            currents[:] = [0.0] * len(levels)
        for k, level in enumerate(levels):
            if level != seen[k]:
                currents[k] = self.cell(level)
                seen[k] = level
        return self.ring(self.base_current + sum(currents))


class Wrapped:
    def __init__(self, function):
        self.function = function

    def __call__(self, p, v_low, v_up):
        return float(self.function(p, v_low, v_up))


def frequency_of_levels(oscillator, p, levels, vdd):
    """Ring frequency with every cell at its own level.

    Parked cells enter through F itself: a cell held high at v moves the ring as L
    would between VDD and v, and one held low as U would between ground and v.
    """
    if hasattr(oscillator, "of_levels"):
        return oscillator.of_levels(p, levels)
    v_low, v_up = levels[p - 1], levels[p]
    value = oscillator(p, v_low, v_up)
    for k, level in enumerate(levels):
        if k < p - 1 and level != vdd:
            value += oscillator(p, level, v_up) - oscillator(p, vdd, v_up)
        elif k > p and level != 0.0:
            value += oscillator(p, v_low, level) - oscillator(p, v_low, 0.0)
    return value


def oscillator_from(table, vdd):
    if callable(table):
        return table if hasattr(table, "of_levels") or isinstance(table, BandTable) else Wrapped(table)
    if not isinstance(table, dict):
        raise ValueError("the oscillator must be a table")
    if "bands" in table:
        return BandTable(table["levels_low"], table["levels_up"], table["bands"])
    if "ring" in table and "transfer" in table:
        return SummedCurrent(table["ring"], table["base_current"], vdd=vdd,
                             transfer=table["transfer"])
    if "ring" in table:
        return SummedCurrent(table["ring"], table["base_current"], table["cell_current"],
                             table["knee_low"], table["knee_high"], vdd)
    raise ValueError("the oscillator needs bands (a measured table) or ring (summed current)")
