#!/usr/bin/env python3
"""Model bench: the loop model's parameters from short block runs at the corner, then the model."""

import argparse
import json
import math
import sys
import time
from pathlib import Path

# The model package lives at the root, and this script's own name would hide it.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import cell  # noqa: E402
import decks  # noqa: E402
import loop as loop_bench  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
from spice import Corner, SimulationError, cpu_seconds, run, run_dc  # noqa: E402

from model.figures import evaluate, lock_point  # noqa: E402
from model.linear import cell_slopes  # noqa: E402
from model.oscillator import oscillator_from  # noqa: E402
from model.params import ModelError, load  # noqa: E402
from model.prop import PropPath  # noqa: E402

TREF = 4e-9
N_REFERENCE = 16
DIV_SEL = 2

# CELL SWEEP
# Cell 4 is L of band 4 with the other seven cells in their band-4 roles, so that
# the mirror's summing node sits where it does in the loop. Four more cells, one
# for each pump state, follow the same level with their outputs on a copy of the
# summing node's voltage, so that they do not load the mirror.
SWEEP_STEP = 5e-3

# At ff no solver found the operating point with the cells forced to 0 V, where
# every pump sits past its compliance. The sweep starts at 20 mV, and the transfer
# is taken as flat below it.
SWEEP_START = 0.02
SWEEP_FALLBACK = "method=gear chgtol=1e-16 itl1=1000 itl6=1000"

# At ff KLU spent about 11 CPU minutes without finding the sweep's first
# operating point, which the sparse solver finds in about one, so the sweep
# takes the sparse solver alone. Its first Newton run stops after 300
# iterations: with the default 100 the operating point at ff was not found
# after 742 s of gmin and source stepping, and with 1000 each half at ss and ff
# spent about 700 iterations more for the same figures.
SWEEP_OPTIONS = "method=gear chgtol=1e-16 itl1=300 itl6=1000"

# The sweep runs in two halves that meet at mid-swing, up from SWEEP_START and
# down from VDD, each from its own operating point, as the loop bench's sweep
# does. One sweep up from SWEEP_START costs one operating point less, but at ff
# it had not ended after 5.3 CPU minutes, where the two halves took 3.5.
SWEEP_MEET = 0.5
SWEPT = 4
PUMP_CELLS = {"up": 9, "down": 10, "hold": 11, "keep_up": 12, "keep_down": 13}
MID_SHARE = 0.5

# KEEPERS
# The keeper cells play L (bup) and U (bdn), each on a pair line of its own
# that carries the other seven cells' loads: seven line diodes and their bleeds.
# Their keeper current falls to nothing past the knee flag and comes back past
# the park flag, each read where it crosses this share of its value at mid-swing.
KEEPER_SHARE = 0.5
LINE_LOAD = 7

# A pump's compliance is the level at which its current has fallen to this share
# of its value at mid-swing.
COMPLIANCE_SHARE = 0.5

# The hold resistance is fitted over the upper part of the swing, away from the
# rail, where the hold switch conducts fully.
HOLD_FIT = (0.55, 0.9)

# PROPORTIONAL PUMP
PROP_SPAN = 0.3
PROP_STEP = 5e-3
PROP_CODE = 31
PROP_SHARE = 0.9

# COMPARATORS
# vc is ramped by a source at 2 mV a clock cycle through each threshold, so the
# trip is read to 2 mV. The comparators are clocked at 1 GHz to keep the run short.
CMP_PERIOD = 1e-9
CMP_SPAN = 0.02
CMP_RATE = 2e-3 / CMP_PERIOD
CMP_START = 2e-9

# Gear with the sparse solver at a 10 ps step limit read the same trips as a
# 2 ps run at ff, where KLU at 5 ps stopped at nbias with a time step too small.
CMP_STEP = "10p"
CMP_OPTIONS = "method=gear chgtol=1e-17 itl1=1000 itl6=1000"

# A comparator's input pair carries two devices of 10 mV sigma each, so its
# offset is drawn with sqrt(2) times that. The latch's own devices are left out.
DEVICE_SIGMA = 10e-3
TRIP_SIGMA = math.sqrt(2) * DEVICE_SIGMA

# PFD
# Phase offsets of successive cycles (fb after ref), three at zero for the reset
# pulse and the offset, small ones for the dead zone, and one long one for the
# guard's clip of upi.
PFD_OFFSETS = (0.0, 0.0, 0.0, 2e-12, -2e-12, 1.5e-9, 0.0)
PFD_ZERO = (1, 2)
PFD_SMALL = (3, 4)
PFD_GUARD = 5
PFD_STEP = "10p"

# Gear with the sparse solver and a 1e-17 C charge tolerance at a 10 ps step limit
# read the reset pulse within 0.1 ps and the guard's clip within 1 ps of a
# trapezoidal run at 1 ps at ff, at under a third of its cost. At ff, KLU under
# either rule, and the trapezoidal rule at 5 ps, stopped at the clock's edges with
# a time step too small.
PFD_OPTIONS = "method=gear chgtol=1e-17 itl1=1000 itl6=1000"
PFD_FALLBACKS = (("method=gear klu chgtol=1e-17 itl1=1000 itl6=1000", True, "5p"),
                 ("method=trap klu chgtol=1e-16 itl1=1000 itl6=1000", True, "1p"))
DEAD_ZONE_GAIN = 0.5

# RING
# Nine points over the cells' span, then F(vprop) at each N's lock point,
# and the top with vprop at the pump's compliance.
RING_POINTS = 9

# The nine ring points and the top run as one staircase of the cells' current,
# which starts the ring and finds its operating point once. The first point is
# read as a single run is, from edges over osc.SETTLED to osc.STOP, and every
# later step is held RING_HOLD and read after RING_SETTLE. At tt and a 1 ps step
# limit the staircase read every point within 0.003% of its own 1.8 ns run, in
# 119 s of CPU against 238 s for the ten runs.
RING_HOLD = 1.3e-9
RING_SETTLE = 0.3e-9

# Both staircases take a 1.5 ps step limit. At tt the ring's staircase read its
# nine points and the top within 0.01% of single runs at 1 ps, in 9,655 time
# points (887 rejected) against 13,590 at 1 ps. The proportional staircases read
# every level within 0.01%, each step from the centre within 0.3 MHz and Kp at
# vcm within 0.03% of their runs at 1 ps, in 6,500 to 6,700 time points against
# 9,360. A run whose operating point KLU misses (the ring's staircase at ss)
# is tried on the sparse solver at the same step before it falls back to 1 ps.
STAIRCASE_STEP = "1.5p"

# Where the ring's operating point fails under KLU (a time step too small at the
# bias's kick node), the sparse solver finds it, so it is tried first at the same
# rule and step. The oscillator bench's fallbacks halve the step first, which
# doubled the run's cost without mending the operating point.
RING_SPARSE = "method=trap chgtol=1e-16 itl1=1000 itl6=1000"
RING_FALLBACKS = ((RING_SPARSE, True, osc.RING_STEP),) + osc.RING_FALLBACKS + (
    (osc.SPARSE, False, "1p"),)
STAIRCASE_FALLBACKS = ((RING_SPARSE, True, STAIRCASE_STEP),) + RING_FALLBACKS

# PROPORTIONAL PATH
# One staircase for each N at the summed current that puts the ring on N's
# target. vprop sits at vcm over the ring's usual start and measurement, which
# gives the centre, and then steps through the offsets, each held for its own
# time and read after GRID_SETTLE. The proportional legs' gates follow vprop
# within a cycle. The lowest offsets are held longest, because at ff N = 12 the
# ring slows to under 2 GHz at -80 mV and a 0.8 ns count saw one edge.
#
# The three staircases follow one another in one run, each later one from a step
# of the cells' current as in the ring's staircase. At tt at 1.5 ps this read
# every level within 0.011% and Kp within 0.022% of the single runs at 1 ps, in
# 80,725 Newton iterations against 86,621 for three single runs at 1.5 ps.
GRID_DIVIDERS = (12, 16, 18)
GRID_STEPS = ((0.04, 1.0e-9), (0.08, 1.0e-9), (0.16, 1.0e-9), (-0.04, 1.0e-9), (-0.08, 1.5e-9),
              (-0.16, 2.0e-9))
GRID_SETTLE = 0.2e-9
GRID_RAMP = 20e-12

# MISMATCH OF THE LONG LOCK
# Pump and keeper spreads are the cell's budget (2%) and ten times it, because no
# mismatch run of the cell exists yet. The leak and net charge spread by their
# own measured size.
SEEDS = (1, 2, 3)
PUMP_SIGMA = 0.02
KEEPER_SIGMA = 0.2


class Runs:
    """Runs of the bench with their CPU time and time points, for the log and the parameter file."""

    def __init__(self, corner, log):
        self.corner = corner
        self.log = log
        self.spent = 0.0
        self.entries = []

    def _book(self, name, before, data, what):
        spent = cpu_seconds() - before
        self.spent += spent
        points = len(data["time"] if "time" in data else data["sweep"])
        self.entries.append({"run": name, "cpu_s": round(spent, 2), "points": points})
        self.log(f"{name}: {spent:.1f} s of CPU, {points} {what}")
        return data

    def transient(self, name, body, vectors, stop, step, options, fallbacks=(), halt=None):
        before = cpu_seconds()
        data = run(self.corner, name, body, vectors, stop, step, options=options,
                   fallbacks=fallbacks, halt=halt)
        return self._book(name, before, data, f"time points over {data['time'][-1] * 1e9:.2f} ns")

    def sweep(self, name, body, vectors, source, start, stop, step, options=""):
        """A DC sweep, tried again with the sparse solver where KLU finds no operating
        point (seen at ff)."""
        before = cpu_seconds()
        failures = []
        for attempt in dict.fromkeys((options, SWEEP_FALLBACK)):
            try:
                data = run_dc(self.corner, name, body, vectors, source, start, stop, step, attempt)
                return self._book(name, before, data, "sweep points")
            except SimulationError as error:
                failures.append(str(error))
        raise SimulationError("; ".join(failures))

    def call(self, name, function):
        before = cpu_seconds()
        result = function()
        spent = cpu_seconds() - before
        self.spent += spent
        self.entries.append({"run": name, "cpu_s": round(spent, 2)})
        self.log(f"{name}: {spent:.1f} s of CPU")
        return result


# CELL SWEEP

def cell_line(index, upi="vss", dni="vss", hi="vss", lo="vss", bup="vss", bdn="vss", iout="isum",
              kf="kf"):
    return (f"Xcell{index} vdd vss {upi} {dni} {hi} {lo} {bup} {bdn} vss vss vu vd nint "
            f"cmp_hi{index} cmp_lo{index} {iout} kn kp {kf} tsp_cell")


def cell_sweep_deck(corner):
    vdd = corner.vdd
    lines = [decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
             "Vkcap kcap_probe 0 {kcap}", "Vkwire kwire_probe 0 {kwire}",
             f"Vlevel level 0 {SWEEP_START}"]
    hints = []

    # BAND 4
    for index, role in decks.band_roles(4).items():
        if role == "hi":
            lines.append(cell_line(index, hi="vdd"))
        elif role == "lo":
            lines.append(cell_line(index, lo="vdd"))
        elif index == SWEPT:
            lines.append(cell_line(index, iout=f"iout{index}"))
            lines.append(f"Vmeter iout{index} isum 0")
            lines.append(f"Vforce{index} xcell{index}.vc level 0")
        else:
            lines.append(cell_line(index))
            lines.append(f"Vpark{index} xcell{index}.vc 0 0")
        hints.append(decks.cell_latch_ics(index, vdd))
    lines.append("Xmirror vdd vss isum nbias vbp vbn tsp_mirror")

    # PUMP STATES
    lines.append("Ecopy isum_copy 0 isum 0 1")
    states = {"up": dict(upi="vdd"), "down": dict(dni="vdd"), "hold": dict(hi="vdd"),
              "keep_up": dict(bup="vdd", kf="kf_up"), "keep_down": dict(bdn="vdd", kf="kf_down")}
    for state, index in PUMP_CELLS.items():
        lines.append(cell_line(index, iout="isum_copy", **states[state]))
        lines.append(f"Vforce{index} xcell{index}.vc level 0")
        hints.append(decks.cell_latch_ics(index, vdd))
    for line in ("kf_up", "kf_down"):
        lines.append(f"N{line}_load {line} {line} vss vss nmos_lvt l=1u nfin={LINE_LOAD}")
        lines.append(f"N{line}_bleed {line} kn vss vss nmos_lvt l=4u nfin={LINE_LOAD}")
    lines.append(".nodeset " + " ".join(hints))
    return "\n".join(lines)


def sweep_meeting(vdd):
    """The sweep level nearest SWEEP_MEET of VDD, on the sweep's grid."""
    return SWEEP_START + round((SWEEP_MEET * vdd - SWEEP_START) / SWEEP_STEP) * SWEEP_STEP


def join_halves(low, high, meeting):
    """One rising sweep from a half run up to the meeting level and a half run down to it.

    Each half must end at the meeting level, and the point they share is taken once.
    """
    for half, name in ((low, "lower"), (high, "upper")):
        levels = half.get("sweep", [])
        if len(levels) < 2 or abs(levels[-1] - meeting) > 1e-3 * SWEEP_STEP:
            raise measure.MeasureError(f"the {name} half of the cell sweep does not end at "
                                       f"{meeting:.4g} V")
    if not low["sweep"][0] < meeting < high["sweep"][0]:
        raise measure.MeasureError("the cell sweep's halves do not run toward each other")
    missing = set(low) ^ set(high)
    if missing:
        raise measure.MeasureError(f"the cell sweep's halves differ in columns: {sorted(missing)}")
    return {name: low[name] + high[name][-2::-1] for name in low}


def cell_sweep_vectors():
    vectors = [f"i(vforce{SWEPT})", "i(vmeter)", "v(vu)", "v(vd)", "v(isum)", "v(kcap_probe)",
               "v(kwire_probe)"]
    return vectors + [f"i(vforce{index})" for index in PUMP_CELLS.values()]


def at_level(levels, values, level):
    """Linear interpolation of a swept quantity at a level inside the sweep."""
    if len(levels) != len(values) or len(levels) < 2:
        raise measure.MeasureError("sweep columns differ in length or hold under two points")
    if not levels[0] <= level <= levels[-1]:
        raise measure.MeasureError(f"level {level:.4g} V lies outside the sweep")
    for k in range(1, len(levels)):
        if levels[k] >= level:
            share = (level - levels[k - 1]) / (levels[k] - levels[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def compliance(levels, currents, start, share, upward):
    """Level at which a pump's current first falls below share of its value at start,
    going up from start (upward) or down from it, interpolated between sweep points.

    A pump whose current never falls that far within the sweep reaches the sweep's end.
    A current that is not positive at start is no pump current, and fails.
    """
    reference = at_level(levels, currents, start)
    if not reference > 0:
        raise measure.MeasureError(f"pump current {reference:.4g} A at {start:.3f} V is not positive")
    limit = share * reference
    order = range(len(levels)) if upward else range(len(levels) - 1, -1, -1)
    previous = None
    for k in order:
        if (levels[k] > start) if upward else (levels[k] < start):
            if currents[k] < limit:
                if previous is None:
                    return levels[k]
                v0, i0 = levels[previous], currents[previous]
                return v0 + (limit - i0) * (levels[k] - v0) / (currents[k] - i0)
            previous = k
        elif (levels[k] <= start) if upward else (levels[k] >= start):
            previous = k
    return levels[-1] if upward else levels[0]


def line_slope(points):
    """Least-squares slope of (x, y) points."""
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    return (sum((x - mean_x) * (y - mean_y) for x, y in points)
            / sum((x - mean_x) ** 2 for x, _ in points))


def hold_resistance(levels, currents, low, high):
    """Resistance of the hold path from the slope of its current over [low, high] V.

    The current into the cell falls as the level rises toward the rail it is
    held to, so the slope must be negative.
    """
    points = [(v, i) for v, i in zip(levels, currents) if low <= v <= high]
    if len(points) < 3:
        raise measure.MeasureError("fewer than three sweep points for the hold resistance")
    slope = line_slope(points)
    if not slope < 0:
        raise measure.MeasureError(f"the hold current does not fall toward the rail "
                                   f"(slope {slope:.4g} A/V)")
    return -1.0 / slope


def keeper_flags(levels, current, mid, share, upward):
    """Knee and park flags of a keeper from its current against the level.

    Going up from mid (upward) or down from it, the knee flag is where the
    current first falls below share of its value at mid, and the park flag is
    where it next comes back above that share, each interpolated between sweep
    points. A keeper with no current at mid, or a flag that never comes, fails.
    """
    reference = abs(at_level(levels, current, mid))
    if not reference > 0:
        raise measure.MeasureError(f"no keeper current at {mid:.3f} V")
    limit = share * reference
    order = [k for k in range(len(levels)) if (levels[k] >= mid if upward else levels[k] <= mid)]
    if not upward:
        order.reverse()
    found, previous, running = [], None, True
    for k in order:
        on = abs(current[k]) >= limit
        if previous is not None and on != running:
            v0, i0 = levels[previous], abs(current[previous])
            v1, i1 = levels[k], abs(current[k])
            found.append(v0 + (limit - i0) * (v1 - v0) / (i1 - i0))
            running = on
            if len(found) == 2:
                return found[0], found[1]
        previous = k
    side = "above" if upward else "below"
    raise measure.MeasureError(f"the keeper's {'knee' if not found else 'park'} flag never "
                               f"stands {side} {mid:.3f} V")


def pulse_up(static_up, down):
    """Up current of a short pulse at each level.

    The pump's balance loop holds the source's gate where the source matches the
    sink at vc, and over a pulse the gate stays there, so a pulse takes the sink's
    current. A static up state pulls the loop off balance and drives the source
    as hard as the amplifier can, which bounds the pulse from above where the
    source runs out of headroom near VDD.
    """
    if len(static_up) != len(down):
        raise measure.MeasureError("up and down columns differ in length")
    return [min(a, b) for a, b in zip(static_up, down)]


def cell_figures(data, vdd):
    """Pump currents, compliance, leak, keeper, hold resistance and transfer from the sweep.

    Currents into a forced storage node are positive toward VDD. The transfer is the
    current that the swept cell sinks from the mirror, which must rise with its level.
    """
    needed = ["sweep", "v(vu)", "v(vd)", "v(isum)", "v(kcap_probe)", "v(kwire_probe)"]
    needed += [name for name in cell_sweep_vectors() if name.startswith("i(")]
    missing = [name for name in needed if name not in data]
    if missing:
        raise measure.MeasureError(f"the cell sweep lacks {', '.join(missing)}")
    levels = data["sweep"]
    idle = data[f"i(vforce{SWEPT})"]
    down = [b - a for a, b in zip(data[f"i(vforce{PUMP_CELLS['down']})"], idle)]
    up = pulse_up([a - b for a, b in zip(data[f"i(vforce{PUMP_CELLS['up']})"], idle)], down)
    keep_up = [a - b for a, b in zip(data[f"i(vforce{PUMP_CELLS['keep_up']})"], idle)]
    keep_down = [a - b for a, b in zip(data[f"i(vforce{PUMP_CELLS['keep_down']})"], idle)]
    hold = data[f"i(vforce{PUMP_CELLS['hold']})"]
    transfer = [-i for i in data["i(vmeter)"]]
    mid = MID_SHARE * vdd
    if not transfer[-1] > transfer[0]:
        raise measure.MeasureError(f"the cell's current does not rise with its level "
                                   f"({transfer[0]:.4g} A at 0, {transfer[-1]:.4g} A at the top)")
    figures = {
        "icp_up": at_level(levels, up, mid),
        "icp_down": at_level(levels, down, mid),
        "leak": at_level(levels, idle, mid),
        "keeper_up": at_level(levels, keep_up, mid),
        "keeper_down": -at_level(levels, keep_down, mid),
        "compliance_high": compliance(levels, up, mid, COMPLIANCE_SHARE, True),
        "compliance_low": compliance(levels, down, mid, COMPLIANCE_SHARE, False),
        "hold_resistance": hold_resistance(levels, hold, HOLD_FIT[0] * vdd, HOLD_FIT[1] * vdd),
        "vu": data["v(vu)"][0],
        "vd": data["v(vd)"][0],
        "isum": at_level(levels, data["v(isum)"], mid),
        "kcap": data["v(kcap_probe)"][0],
        "kwire": data["v(kwire_probe)"][0],
    }
    if figures["icp_down"] <= 0:
        raise measure.MeasureError(f"down current {figures['icp_down']:.4g} A is not positive")
    for name in ("keeper_up", "keeper_down"):
        if not figures[name] > 0:
            raise measure.MeasureError(f"{name.replace('_', ' ')} {figures[name]:.4g} A does not "
                                       f"run toward its rail")
    figures["keeper"] = 0.5 * (figures["keeper_up"] + figures["keeper_down"])
    figures["knee_high"], figures["park_high"] = keeper_flags(levels, keep_up, mid, KEEPER_SHARE,
                                                              True)
    figures["knee_low"], figures["park_low"] = keeper_flags(levels, keep_down, mid, KEEPER_SHARE,
                                                            False)
    figures["transfer"] = [[round(v, 6), i] for v, i in zip(levels, transfer)]
    return figures


def cell_parameters(corner, data):
    """Cell figures of the sweep, with Cs and Cr from the netlists at the corner."""
    figures = cell_figures(data, corner.vdd)
    params = {"kcap": figures["kcap"], "kwire": figures["kwire"], "kres": corner.kres}
    figures["cs"] = netlist_capacitance(corner, "tsp_cell", "vc", params)
    figures["cr"] = netlist_capacitance(corner, "tsp_cpprop", "vprop", params)
    return figures


def netlist_capacitance(corner, subckt, node, params):
    for path in corner.includes:
        text = cell.netlist_text(path)
        if f".subckt {subckt} " in text.lower():
            return cell.storage_capacitance(text, params, subckt, node)
    raise measure.MeasureError(f"no netlist holds {subckt}")


# PROPORTIONAL PUMP

def prop_deck(corner):
    """Three proportional pumps at the top code, up on, down on and idle, with vprop
    forced at vcm plus the swept offset."""
    vdd = corner.vdd
    lines = [decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
             "Voffset offset 0 0", "Eshift shifted vcm offset 0 1"]
    trims = " ".join("vdd" if PROP_CODE >> bit & 1 else "vss" for bit in range(4, -1, -1))
    for name, up, dn in (("up", "vdd", "vss"), ("down", "vss", "vdd"), ("idle", "vss", "vss")):
        upb = "vss" if up == "vdd" else "vdd"
        dnb = "vss" if dn == "vdd" else "vdd"
        lines.append(f"Xcp{name} vdd vss {up} {upb} {dn} {dnb} {trims} nbias vcm vprop_{name} "
                     "tsp_cpprop")
        lines.append(f"Vf{name} vprop_{name} shifted 0")
    return "\n".join(lines)


def prop_figures(data):
    """R from the idle pump and the compliance offset, the lesser of up and down.

    At an offset x the resistor carries x/R out of vprop, which the idle copy
    reads as its own current, so each pump's current is its copy's less the idle's.
    """
    missing = [name for name in ("sweep", "i(vfup)", "i(vfdown)", "i(vfidle)") if name not in data]
    if missing:
        raise measure.MeasureError(f"the pump sweep lacks {', '.join(missing)}")
    offsets = data["sweep"]
    idle = data["i(vfidle)"]
    up = [a - b for a, b in zip(data["i(vfup)"], idle)]
    down = [b - a for a, b in zip(data["i(vfdown)"], idle)]
    points = [(x, i) for x, i in zip(offsets, idle) if abs(x) <= 0.05 + 1e-9]
    if len(points) < 3:
        raise measure.MeasureError("fewer than three sweep points near vcm for R")
    slope = line_slope(points)
    if not slope < 0:
        raise measure.MeasureError(f"the idle pump's resistor does not pull vprop to vcm "
                                   f"(slope {slope:.4g} A/V)")
    high = compliance(offsets, up, 0.0, PROP_SHARE, True)
    low = compliance(offsets, down, 0.0, PROP_SHARE, False)
    return {"r": -1.0 / slope, "swing_high": high, "swing_low": -low,
            "prop_swing": min(high, -low), "icp_up_top": at_level(offsets, up, 0.0)}


# COMPARATORS

def comparator_deck(corner, vu, vd, isum):
    """Two cells with their levels ramped by sources: cell 1 up through vu, cell 2
    down through vd, clocked through a kit inverter as in the loop."""
    vdd = corner.vdd
    stop = CMP_START + 2 * CMP_SPAN / CMP_RATE
    lines = [decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
             f"Visum isum 0 {isum:.6g}",
             f"Vref ref 0 PULSE({vdd} 0 {CMP_PERIOD / 2:.6g} 20p 20p "
             f"{CMP_PERIOD / 2 - 20e-12:.6g} {CMP_PERIOD:.6g})",
             decks.kit_inverter("cellclk", "ref", "clk")]
    ramps = {1: (vu - CMP_SPAN, vu + CMP_SPAN), 2: (vd + CMP_SPAN, vd - CMP_SPAN)}
    ics = []
    for index, (first, last) in ramps.items():
        lines.append(f"Xcell{index} vdd vss vss vss vss vss vss vss vss clk vu vd nint "
                     f"cmp_hi{index} cmp_lo{index} isum kn kp kf tsp_cell")
        lines.append(f"Vramp{index} xcell{index}.vc 0 PWL(0 {first:.6g} {CMP_START:.6g} {first:.6g} "
                     f"{stop:.6g} {last:.6g})")
        for side in ("hi", "lo"):
            lines.append(decks.kit_inverter(f"load_{side}{index}", f"cmp_{side}{index}",
                                            f"cmp_{side}{index}_b"))
        ics.append(decks.cell_latch_ics(index, vdd))
    lines.append(".ic " + " ".join(ics))

    # The run ends once both comparators have decided, because the rest of the
    # ramp is not read. At tt it ended at 12.6 of 22 ns, in 2,424 time points
    # against 4,203, and read both trips within 0.1 uV of the whole ramp's.
    lines.append(f"Bdecided decided 0 V = time > {CMP_START:.6g} ? min(v(cmp_hi1), v(cmp_lo2)) : 0")
    return "\n".join(lines), stop


def trip_level(times, clock, output, level_at, vdd):
    """Level sampled at the last rising clock edge before the output's first rise
    after the ramp began."""
    rises = [t for t in measure.crossings(times, output, vdd / 2) if t > CMP_START]
    if not rises:
        raise measure.MeasureError("the comparator output never rose over the ramp")
    edges = [t for t in measure.crossings(times, clock, vdd / 2) if t < rises[0]]
    if not edges:
        raise measure.MeasureError("no clock edge before the comparator decided")
    return level_at(edges[-1])


# PFD

def pfd_deck(corner):
    vdd = corner.vdd
    lines = [decks.supplies(vdd), cell.clock_sources(vdd, PFD_OFFSETS),
             cell.switched("en", "en", False, cell.ENABLE, vdd)]
    for name, high in (("int_en", True), ("rst", False), ("guard", True), ("force_up", False),
                       ("force_dn", False)):
        lines.append(cell.level(name, name, high, vdd))
    lines.append("Xpfd vdd vss ref fb en int_en rst guard force_up force_dn up upb dn dnb upi dni "
                 "wide miss tsp_pfd")

    # LOADS
    # The steering gates of the proportional pump and the sixteen integral
    # inverters of the eight cells, lumped as in the PFD's own testbench.
    lines += [f"Vtail_p tail_p 0 {0.6 * vdd:.4g}", f"Vtail_n tail_n 0 {0.4 * vdd:.4g}",
              "Nload_up tail_p up tail_p vdd pmos_lvt l=20n nfin=4",
              "Nload_upb tail_p upb tail_p vdd pmos_lvt l=20n nfin=4",
              "Nload_dn tail_n dn tail_n 0 nmos_lvt l=20n nfin=4",
              "Nload_dnb tail_n dnb tail_n 0 nmos_lvt l=20n nfin=4",
              "Nupi_p upi_load upi vdd vdd pmos_lvt l=20n nfin=32",
              "Nupi_n upi_load upi 0 0 nmos_lvt l=20n nfin=32",
              "Ndni_p dni_load dni vdd vdd pmos_lvt l=20n nfin=32",
              "Ndni_n dni_load dni 0 0 nmos_lvt l=20n nfin=32",
              decks.kit_inverter("wide_load", "wide", "wide_b"),
              decks.kit_inverter("miss_load", "miss", "miss_b")]
    return "\n".join(lines)


def pulses_of(times, values, level, windows):
    """(rise, fall) of the first pulse that rises inside each window."""
    rises = measure.crossings(times, values, level)
    falls = measure.crossings(times, values, level, rising=False)
    found = []
    for start, end in windows:
        rise = next((t for t in rises if start <= t < end), None)
        if rise is None:
            found.append(None)
            continue
        fall = next((t for t in falls if t > rise), None)
        found.append(None if fall is None else (rise, fall))
    return found


def pfd_figures(up, down, upi, offsets):
    """Reset pulse, static offset, dead zone and guard clip from each cycle's pulses.

    up, down and upi hold (rise, fall) or None for each cycle. The reset pulse is
    the overlap of up and dn at zero error, and the net pulse less the offset must
    follow each small error with at least DEAD_ZONE_GAIN of it; the dead zone is
    the largest small error that it does not follow.
    """
    if not len(up) == len(down) == len(upi) == len(offsets):
        raise measure.MeasureError("the PFD's pulses and offsets differ in length")
    overlap, net = {}, {}
    for k in PFD_ZERO + PFD_SMALL:
        if up[k] is None or down[k] is None:
            raise measure.MeasureError(f"cycle {k}: up or dn gave no pulse")
        overlap[k] = min(up[k][1], down[k][1]) - max(up[k][0], down[k][0])
        net[k] = (up[k][1] - up[k][0]) - (down[k][1] - down[k][0])
    reset = sum(overlap[k] for k in PFD_ZERO) / len(PFD_ZERO)
    offset = sum(net[k] for k in PFD_ZERO) / len(PFD_ZERO)
    if not reset > 0:
        raise measure.MeasureError(f"up and dn do not overlap at zero error ({reset:.4g} s)")
    dead = 0.0
    for k in PFD_SMALL:
        if (net[k] - offset) / offsets[k] < DEAD_ZONE_GAIN:
            dead = max(dead, abs(offsets[k]))
    if upi[PFD_GUARD] is None:
        raise measure.MeasureError("upi gave no pulse in the guard's cycle")
    clip = upi[PFD_GUARD][1] - upi[PFD_GUARD][0]
    if not clip < offsets[PFD_GUARD]:
        raise measure.MeasureError(f"the guard did not clip upi ({clip * 1e12:.0f} ps against a "
                                   f"{offsets[PFD_GUARD] * 1e12:.0f} ps error)")
    return {"reset_pulse": reset, "static_offset": offset, "dead_zone": dead, "guard_clip": clip}


# RING

def ring_deck(corner, current, offset=0.0, steps=()):
    """Bias, mirror, ring and phase loads with the cells as a sink. vprop sits at
    vcm + offset, or at vcm and then at each (offset, hold) of steps in turn."""
    vdd = corner.vdd
    if steps:
        points, before = ["0 0"], 0.0
        for (step, _), (_, start, _) in zip(steps, grid_windows(steps)[1:]):
            start -= GRID_SETTLE
            points.append(f"{start:.6g} {before:.6g} {start + GRID_RAMP:.6g} {step:.6g}")
            before = step
        source = f"Vprop vprop vcm PWL({' '.join(points)})"
    else:
        source = f"Vprop vprop vcm {offset:.6g}"
    return "\n".join([
        decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
        f"Icells isum vss {current:.9g}",
        source,
        osc.start_input(vdd),
        decks.oscillator(),
        decks.phase_loads(),
    ])


def ring_windows(points=RING_POINTS):
    """(start, end) of each level of the ring's staircase, the top last."""
    windows = [(osc.SETTLED, osc.STOP)]
    for k in range(points):
        start = osc.STOP + k * RING_HOLD
        windows.append((start + RING_SETTLE, start + RING_HOLD))
    return windows


def ring_staircase_deck(corner, currents, top_offset):
    """Bias, mirror, ring and phase loads with the cells as a sink stepping through
    currents, then vprop stepping to vcm + top_offset at the last current."""
    vdd = corner.vdd
    windows = ring_windows(len(currents))
    steps = ["0", f"{currents[0]:.9g}"]
    for (start, _), before, after in zip(windows[1:], currents, currents[1:]):
        start -= RING_SETTLE
        steps += [f"{start:.6g} {before:.9g}", f"{start + GRID_RAMP:.6g} {after:.9g}"]
    top = windows[-1][0] - RING_SETTLE
    return "\n".join([
        decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
        f"Icells isum vss PWL({' '.join(steps)})",
        f"Vprop vprop vcm PWL(0 0 {top:.6g} 0 {top + GRID_RAMP:.6g} {top_offset:.6g})",
        osc.start_input(vdd),
        decks.oscillator(),
        decks.phase_loads(),
    ])


def ring_currents(transfer, points=RING_POINTS):
    """Summed cell currents from all eight cells at their lowest to all at their highest."""
    currents = [i for _, i in transfer]
    low, high = 8 * min(currents), 8 * max(currents)
    return [low + (high - low) * k / (points - 1) for k in range(points)]


def interpolate_current(ring, frequency):
    """Summed current at which the ring table reaches a frequency."""
    for (i0, f0), (i1, f1) in zip(ring, ring[1:]):
        if f0 <= frequency <= f1:
            return i0 + (frequency - f0) * (i1 - i0) / (f1 - f0)
    raise measure.MeasureError(f"the ring's table does not reach {frequency / 1e9:.3f} GHz")


def grid_windows(steps=GRID_STEPS):
    """(offset, start, end) of each level of a staircase run, the centre first."""
    windows, start = [(0.0, osc.SETTLED, osc.STOP)], osc.STOP
    for step, hold in steps:
        windows.append((step, start + GRID_SETTLE, start + hold))
        start += hold
    return windows


def prop_windows(count, steps=GRID_STEPS):
    """grid_windows for each of count staircases run one after another. Every later
    staircase begins with the step of the cells' current, and its centre is held
    RING_HOLD and read after RING_SETTLE."""
    runs = [grid_windows(steps)]
    for _ in range(count - 1):
        begin = runs[-1][-1][2]
        windows, start = [(0.0, begin + RING_SETTLE, begin + RING_HOLD)], begin + RING_HOLD
        for step, hold in steps:
            windows.append((step, start + GRID_SETTLE, start + hold))
            start += hold
        runs.append(windows)
    return runs


def prop_staircase_deck(corner, currents, steps=GRID_STEPS):
    """The ring deck with the cells sinking each current in turn and vprop stepping
    through steps at each, as prop_windows lays them out."""
    vdd = corner.vdd
    sink, offset, before = [f"0 {currents[0]:.9g}"], ["0 0"], 0.0
    for index, windows in enumerate(prop_windows(len(currents), steps)):
        if index:
            begin = windows[0][1] - RING_SETTLE
            sink.append(f"{begin:.6g} {currents[index - 1]:.9g} {begin + GRID_RAMP:.6g} "
                        f"{currents[index]:.9g}")
            offset.append(f"{begin:.6g} {before:.6g} {begin + GRID_RAMP:.6g} 0")
            before = 0.0
        for step, start, _ in windows[1:]:
            start -= GRID_SETTLE
            offset.append(f"{start:.6g} {before:.6g} {start + GRID_RAMP:.6g} {step:.6g}")
            before = step
    return "\n".join([
        decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
        f"Icells isum vss PWL({' '.join(sink)})",
        f"Vprop vprop vcm PWL({' '.join(offset)})",
        osc.start_input(vdd),
        decks.oscillator(),
        decks.phase_loads(),
    ])


def plateau_frequencies(times, values, level, windows):
    """(offset, frequency) of each window, from the rising edges inside it."""
    edges = measure.crossings(times, values, level)
    found = []
    for offset, start, end in windows:
        inside = [t for t in edges if start <= t <= end]
        if len(inside) < 2:
            raise measure.MeasureError(f"{len(inside)} rising edge(s) between "
                                       f"{start * 1e9:.2f} and {end * 1e9:.2f} ns, "
                                       f"vprop at vcm {offset:+.3f} V")
        found.append((offset, measure.frequency(inside, len(inside) - 1)))
    return found


def prop_table(points):
    """The proportional path's table, sorted by offset, which must rise through vcm."""
    table = sorted([round(x, 6), f] for x, f in points)
    try:
        PropPath(table)
    except ValueError as error:
        raise measure.MeasureError(f"proportional table: {error}") from error
    return table


# BENCH

class ModelBench:
    def __init__(self, corner, log):
        self.corner = corner
        self.log = log
        self.runs = Runs(corner, log)
        self.sources = {}

    def cells(self):
        vdd = self.corner.vdd
        deck, vectors, meeting = cell_sweep_deck(self.corner), cell_sweep_vectors(), sweep_meeting(vdd)
        low = self.runs.sweep("model_cell_sweep", deck, vectors, "Vlevel", SWEEP_START, meeting,
                              SWEEP_STEP, options=SWEEP_OPTIONS)
        high = self.runs.sweep("model_cell_sweep_down", deck, vectors, "Vlevel", vdd, meeting,
                               -SWEEP_STEP, options=SWEEP_OPTIONS)
        data = join_halves(low, high, meeting)
        figures = cell_parameters(self.corner, data)
        self.log(f"cell at {MID_SHARE * vdd:.3f} V: up {figures['icp_up'] * 1e6:.3f} uA, down "
                 f"{figures['icp_down'] * 1e6:.3f} uA, leak {figures['leak'] * 1e9:+.3f} nA, keepers "
                 f"{figures['keeper_up'] * 1e9:.3f} nA up and {figures['keeper_down'] * 1e9:.3f} nA "
                 f"down; compliance {figures['compliance_low']:.3f} to "
                 f"{figures['compliance_high']:.3f} V; hold {figures['hold_resistance'] / 1e6:.3f} "
                 f"Mohm; Cs {figures['cs'] * 1e12:.4g} pF, Cr {figures['cr'] * 1e12:.4g} pF; "
                 f"vu {figures['vu']:.4f} V, vd {figures['vd']:.4f} V")
        self.log(f"keeper flags: knee {figures['knee_low']:.4f} and {figures['knee_high']:.4f} V, "
                 f"park {figures['park_low']:.4f} and {figures['park_high']:.4f} V")
        transfer = figures["transfer"]
        self.log("cell transfer: " + ", ".join(
            f"{v:.3f} V {i * 1e6:.2f} uA" for v, i in transfer[::max(1, len(transfer) // 10)]))
        return figures

    def net_charge(self):
        bench = cell.Bench(self.corner, self.log)
        before = cpu_seconds()
        charge, _, _ = cell.charge_run(bench, "mid", MID_SHARE)
        self.runs.spent += cpu_seconds() - before
        self.runs.entries.append({"run": "cell_charge_mid", "cpu_s": round(cpu_seconds() - before, 2),
                                  "points": bench.points})
        return charge

    def prop(self):
        data = self.runs.sweep("model_prop_sweep", prop_deck(self.corner),
                               ["i(vfup)", "i(vfdown)", "i(vfidle)"], "Voffset", -PROP_SPAN,
                               PROP_SPAN, PROP_STEP, options=osc.OPTIONS)
        figures = prop_figures(data)
        self.log(f"proportional pump: R {figures['r']:.1f} ohm, compliance "
                 f"{figures['swing_low']:+.3f} to {figures['swing_high']:+.3f} V about vcm at code "
                 f"{PROP_CODE} ({figures['icp_up_top'] * 1e6:.1f} uA)")
        codes = self.runs.call("loop_trim", lambda: loop_bench.pump_currents(self.corner, self.log))
        figures["icp_prop"] = [codes[code] for code in range(loop_bench.TRIM_CODES)]
        self.log("trim codes: " + ", ".join(f"{c} {codes[c] * 1e6:.1f}" for c in (0, 8, 16, 24, 31))
                 + " uA")
        return figures

    def comparators(self, vu, vd, isum):
        vdd = self.corner.vdd
        body, stop = comparator_deck(self.corner, vu, vd, isum)
        vectors = ["v(clk)", "v(cmp_hi1)", "v(cmp_lo2)"]
        data = self.runs.transient("model_cmp", body, vectors, stop, CMP_STEP, CMP_OPTIONS,
                                   osc.FALLBACKS, halt=f"v(decided) > {vdd / 2:.6g}")

        def ramp(first, last):
            return lambda t: first + (last - first) * (t - CMP_START) / (stop - CMP_START)

        high = trip_level(data["time"], data["v(clk)"], data["v(cmp_hi1)"],
                          ramp(vu - CMP_SPAN, vu + CMP_SPAN), vdd)
        low = trip_level(data["time"], data["v(clk)"], data["v(cmp_lo2)"],
                         ramp(vd + CMP_SPAN, vd - CMP_SPAN), vdd)
        self.log(f"comparators trip at {high:.4f} V ({(high - vu) * 1e3:+.1f} mV from vu) and "
                 f"{low:.4f} V ({(low - vd) * 1e3:+.1f} mV from vd)")
        return high, low

    def pfd(self):
        vdd = self.corner.vdd
        stop = cell.FIRST_EDGE + len(PFD_OFFSETS) * TREF
        data = self.runs.transient("model_pfd", pfd_deck(self.corner),
                                   ["v(up)", "v(dn)", "v(upi)"], stop, PFD_STEP, PFD_OPTIONS,
                                   PFD_FALLBACKS)
        windows = [(cell.FIRST_EDGE + k * TREF - TREF / 4, cell.FIRST_EDGE + k * TREF + TREF / 2)
                   for k in range(len(PFD_OFFSETS))]
        pulses = {name: pulses_of(data["time"], data[f"v({name})"], vdd / 2, windows)
                  for name in ("up", "dn", "upi")}
        figures = pfd_figures(pulses["up"], pulses["dn"], pulses["upi"], PFD_OFFSETS)
        self.log(f"PFD: reset pulse {figures['reset_pulse'] * 1e12:.1f} ps, offset "
                 f"{figures['static_offset'] * 1e12:+.2f} ps, dead zone under "
                 f"{figures['dead_zone'] * 1e12:.0f} ps, guard clip "
                 f"{figures['guard_clip'] * 1e9:.3f} ns")
        return figures

    def prop_paths(self, ring):
        """F(vprop) at each N's lock point, keyed by N."""
        currents = [interpolate_current(ring, n / TREF) for n in GRID_DIVIDERS]
        runs = prop_windows(len(currents))
        data = self.runs.transient("model_prop", prop_staircase_deck(self.corner, currents),
                                   ["v(ph0)"], runs[-1][-1][2], STAIRCASE_STEP, osc.RING_OPTIONS,
                                   STAIRCASE_FALLBACKS)
        tables = {}
        for n, current, windows in zip(GRID_DIVIDERS, currents, runs):
            table = prop_table(plateau_frequencies(data["time"], data["v(ph0)"],
                                                   self.corner.vdd / 2, windows))
            tables[n] = table
            self.log(f"model_prop_{n}: N = {n} at {current * 1e6:.2f} uA, Kp "
                     f"{PropPath(table).slope() / 1e9:.3f} GHz/V at vcm; " + ", ".join(
                         f"{x * 1e3:+.0f} mV {f / 1e9:.4f}" for x, f in table) + " GHz")
        return tables

    def ring_table(self, currents, prop_swing):
        """(current, frequency) of each ring point, and the top's frequency."""
        windows = ring_windows(len(currents))
        data = self.runs.transient("model_ring", ring_staircase_deck(self.corner, currents, prop_swing),
                                   ["v(ph0)"], windows[-1][1], STAIRCASE_STEP, osc.RING_OPTIONS,
                                   STAIRCASE_FALLBACKS)
        found = plateau_frequencies(data["time"], data["v(ph0)"], self.corner.vdd / 2,
                                    [(0.0, start, end) for start, end in windows])
        ring = []
        for k, (current, (_, freq)) in enumerate(zip(currents, found)):
            ring.append((current, freq))
            self.log(f"model_ring_{k}: {freq / 1e9:.4f} GHz with the cells sinking "
                     f"{current * 1e6:.2f} uA, vprop at vcm +0.000 V")
        top = found[-1][1]
        self.log(f"model_top: {top / 1e9:.4f} GHz with the cells sinking {currents[-1] * 1e6:.2f} uA, "
                 f"vprop at vcm {prop_swing:+.3f} V")
        return ring, top

    def oscillator(self, transfer, prop_swing):
        ring, top = self.ring_table(ring_currents(transfer), prop_swing)
        tables = self.prop_paths(ring)
        self.log(f"highest ring frequency {top / 1e9:.4f} GHz")
        return ring, tables, top

    def parameters(self):
        vdd = self.corner.vdd
        cells = self.cells()
        prop = self.prop()
        high, low = self.comparators(cells["vu"], cells["vd"], cells["isum"])
        pfd = self.pfd()
        charge = self.net_charge()
        ring, tables, top = self.oscillator(cells["transfer"], prop["prop_swing"])
        hold_high, hold_low = loop_bench.hold_levels(self.corner, self.log)
        table = {
            "prop": {str(n): table for n, table in tables.items()},
            "r": prop["r"], "cr": cells["cr"], "vdd": vdd, "vcm": vdd / 2,
            "prop_swing": prop["prop_swing"], "tref": TREF, "reference_n": N_REFERENCE,
            "icp_prop": prop["icp_prop"],
            "cell": {"icp_up": cells["icp_up"], "icp_down": cells["icp_down"], "cs": cells["cs"],
                     "leak": cells["leak"], "net_charge": charge,
                     "compliance_low": cells["compliance_low"],
                     "compliance_high": cells["compliance_high"],
                     "trip_high": high, "trip_low": low},
            "oscillator": {"ring": [[i, f] for i, f in ring], "base_current": 0.0,
                           "transfer": cells["transfer"]},
            "reset_pulse": pfd["reset_pulse"], "guard_clip": pfd["guard_clip"],
            "hold_resistance": cells["hold_resistance"], "keeper": cells["keeper"],
            "knee_high": cells["knee_high"], "knee_low": cells["knee_low"],
            "park_high": cells["park_high"], "park_low": cells["park_low"],
            "hold_high": hold_high, "hold_low": hold_low,
            "runs": {
                "corner": self.corner.name,
                "ring, highest frequency": "model_ring",
                "prop": "model_prop",
                "r, prop_swing": "model_prop_sweep",
                "icp_prop": "loop_trim",
                "icp_up, icp_down, leak, keeper, knee and park flags, compliance, "
                "hold_resistance, transfer": "model_cell_sweep",
                "hold_high, hold_low": "loop_hold",
                "cs, cr": "netlists, with kcap and kwire from model_cell_sweep",
                "trip_high, trip_low": "model_cmp",
                "reset_pulse, guard_clip": "model_pfd",
                "net_charge": "cell_charge_mid",
                "highest_frequency": top,
                "dead_zone": pfd["dead_zone"],
                "pfd_offset": pfd["static_offset"],
                "cpu": self.runs.entries,
            },
        }
        return table, top


def scenario_for(table, frequency):
    """The long lock's drift and spreads at this corner.

    The ring drifts down and back by 1.5 band widths, so that the pointer moves
    in both directions during the lock.
    """
    vdd = table["vdd"]
    cell_table = table["cell"]
    width = (frequency(4, vdd, cell_table["trip_high"]) - frequency(4, cell_table["trip_low"], 0.0))
    return {
        "dividers": [12, 16, 18],
        "walk": 1.5 * width,
        "seeds": list(SEEDS),
        "trip_sigma": TRIP_SIGMA,
        "pump_sigma": PUMP_SIGMA,
        "keeper_sigma": KEEPER_SIGMA,
        "leak_sigma": abs(cell_table["leak"]),
        "charge_sigma": abs(cell_table["net_charge"]),
        "long_lock_cycles": 250000,
    }


def summary(loop, log):
    """Kt and K_I at N = 16 with one cell tuning at the lock point."""
    p, levels = lock_point(loop, N_REFERENCE, 1)
    slopes = cell_slopes(loop, p, levels)
    kt = max(slopes)
    cell0 = loop.cells[p - 1]
    k_int = kt * 0.5 * (cell0.icp_up + cell0.icp_down) / cell0.cs
    log(f"lock point at N = {N_REFERENCE}: band {p}, L {levels[p - 1]:.4f} V, U {levels[p]:.4f} V, "
        f"Kt {kt / 1e9:.3f} GHz/V, K_I {k_int:.3g} Hz/s a cell")
    return kt, k_int


def jitter_figures(corner, loop):
    """The jitter estimate's terms in ps, from bench/jitter.py."""
    try:
        import jitter
    except ImportError as error:
        raise measure.MeasureError(f"no jitter estimate: {error}") from error
    terms = jitter.jitter_terms(corner.name, str(corner.rundir), loop)
    if "total" not in terms:
        raise measure.MeasureError("the jitter estimate gave no total")
    figures = {}
    for name, value in terms.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise measure.MeasureError(f"jitter term {name} is no rms value ({value!r})")
        key = "jitter_ps" if name == "total" else f"jitter_{name}_ps"
        figures[key] = value * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        corner = Corner(args.corner, args.rundir)
        bench = ModelBench(corner, log)
        table, top = bench.parameters()
        log(f"{bench.runs.spent:.0f} s of CPU in ngspice")

        frequency = oscillator_from(table["oscillator"], table["vdd"])
        table["scenario"] = scenario_for(table, frequency)
        path = corner.rundir / "model_params.json"
        path.write_text(json.dumps(table, indent=1))
        log(f"parameters in {path}")
        loop, scenario = load(path)
        kt, k_int = summary(loop, log)

        started = time.process_time()
        figures, failures = evaluate(loop, scenario, log)
        log(f"model: {time.process_time() - started:.0f} s of CPU")
        if corner.process == "ss" or corner.name.startswith("ss"):
            figures.update(jitter_figures(corner, loop))
    except (SimulationError, measure.MeasureError, ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["kt_ghz_per_v"] = kt / 1e9
    for n in GRID_DIVIDERS:
        figures[f"kp_n{n}_ghz_per_v"] = loop.kp_at(n) / 1e9
    figures["k_int_per_cell"] = k_int
    figures["ring_max_ghz"] = top / 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
