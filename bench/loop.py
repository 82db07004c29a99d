#!/usr/bin/env python3
"""Loop bench: the loop with its logic, settling from preset codes and a phase error.

The settling run uses the transistor PFD, pumps, cells, mirror and bias with the
co-simulated logic, and a behavioural ring and divider fitted to oscillator runs
made here at the same corner. Its trim is the code whose proportional pump current,
measured here at the same corner, is nearest the current that sets K_P. The forced
case drives the transistor proportional pump as calibration does into the
transistor ring at the lock level, and compares the ring's added cycles with the
model's.
"""

import argparse
import bisect
import importlib.util
import math
import sys
from pathlib import Path

# The model package lives at the root, where bench/model.py would otherwise hide it.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decks  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, Corner, SimulationError, cpu_seconds, run, run_dc  # noqa: E402

TREF = 4e-9
N = 16
F_TARGET = N / TREF
PHASE_STEP = 50e-12
KP_STEP = 0.04
SETTLE_CYCLES = 70
WINDOW = 10

# The lock error counts only once the loop has settled: the phase error may move
# by at most this much over the last WINDOW cycles.
SETTLED_SPREAD = 1e-12
STEP = "10p"

# STEP PACING
# The controller takes fb through an input bridge, and a settling run whose time
# step crosses an fb edge in one long stride stops there with a time step too
# small (at 20 ps and more). A dummy source therefore puts a breakpoint every
# PACE over a window around every place an fb edge can fall (the reference edge
# for its rise, a quarter period later for its fall), and the step limit
# STEP_LIMIT applies only between the windows. ngspice starts the step after
# each breakpoint at a tenth of PACE and doubles it from there, so a stride
# reaches at most 0.4 PACE (8 ps) and every PACE costs about four points.
# ngspice's trtol stays at the 1 that it takes for a deck with XSPICE devices,
# because xtrtol 3 and above gave the static phase error an offset of 0.1 ps
# and more.
STEP_LIMIT = "100p"
PACE = 20e-12
PACE_WINDOW = (-120e-12, 60e-12)

# Gear damps the ringing that trapezoidal integration leaves after the cells'
# control edges, where the transient otherwise stops with a time step too small.
OPTIONS = "method=gear klu chgtol=1e-16 itl1=1000 itl6=1000"

# KLU's operating point of the settling deck failed at every corner with the
# flat-ended cells (it had ended in NaN at ff before), where the sparse solver
# converges, so the sparse solver runs first.
SPARSE = "method=gear chgtol=1e-16 itl1=1000 itl6=1000"
FB_FIRST = 2.55e-9

# LOCK POINT
# A ring that starts off the target by df holds a phase error of df*Tref/K_P,
# 5 ps a MHz, until the integral path has taken it out, which near a knee takes
# microseconds. The level search therefore stops within LEVEL_SETTLED of the
# target, about 1.25 ps, and fails beyond LEVEL_TOLERANCE.
LEVEL_STEPS = 12
LEVEL_SETTLED = 0.25e6
LEVEL_TOLERANCE = 2e6
LOAD_WITHOUT_PRESET = 0x80

# Control write: enable, skip calibration and start locked, so that the
# settling run starts in lock with the pumps on from the sixth reference edge.
START_LOCKED = 0x15
K_P = 0.8e9
R_PROP = 1.5e3
TRIM_CODES = 32
COSIM = ROOT / "build" / "cosim" / "tsp_ctrl_cosim.spice"


def mean_after(data, name, start):
    values = [v for t, v in zip(data["time"], data[name]) if t > start]
    if not values:
        raise measure.MeasureError(f"no samples of {name} after {start:.3g} s")
    return sum(values) / len(values)


def level_key(levels):
    return tuple(sorted((index, f"{level:.6g}", role) for index, (level, role) in levels.items()))


def cells_state(corner, name, levels, states=None):
    """Operating point of bias, mirror and cells at the levels, as the oscillator
    fits take it. Where states is a dict, a state found there for the same levels
    is taken instead of a new run, and a new one is added to it."""
    key = level_key(levels)
    if states is not None and key in states:
        return states[key]
    state = run(corner, f"{name}_op", osc.cells_deck(corner, levels),
                ["i(vcells)"] + [f"v({node})" for node in osc.BIAS_NODES], 1e-14, "1e-14",
                options=osc.OPTIONS, fallbacks=osc.OPERATING_POINT_FALLBACKS)
    if states is not None:
        states[key] = state
    return state


def fit_point(corner, name, levels, vprop_offset=0.0, states=None):
    """Ring frequency and mean vbn at the levels, as osc.ring_frequency takes them.

    The Kp points and the forced case share the operating point of the lock
    level's own point, because the cells' deck does not depend on vprop. At tt
    this gave the lock state, trim, F(vprop) table and settling deck of
    4922da0 to the character, without three of its operating points.
    """
    state = cells_state(corner, name, levels, states)
    levels_ic = " ".join(f"v({node})={state[f'v({node})'][0]:.9g}" for node in osc.BIAS_NODES)
    body = osc.ring_deck(corner, state["i(vcells)"][0], vprop_offset) + f"\n.ic {levels_ic}"
    data = run(corner, name, body, ["v(ph0)", "v(vbn)", "v(vbp)"], osc.STOP, osc.RING_STEP,
               options=osc.RING_OPTIONS, fallbacks=osc.RING_FALLBACKS)
    edges = [t for t in measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2)
             if t > osc.SETTLED]
    freq = measure.frequency(edges, len(edges) - 1)
    return freq, mean_after(data, "v(vbn)", osc.SETTLED)


def solve_level(measure_at, low, high, f_low, f_high, log, steps=LEVEL_STEPS):
    """Voltage in [low, high] where the ring runs at the target, by false position.

    The bracket keeps the target between its ends, and an end that stays put for
    two steps has its frequency error halved (the Illinois rule), because near
    vd the tuning curve is flat and plain secant steps overshoot into its steep
    part. The closest level is returned, and it must lie within LEVEL_TOLERANCE.
    """
    if not f_low < F_TARGET < f_high:
        raise measure.MeasureError(f"the target lies outside {f_low / 1e9:.4f} to "
                                   f"{f_high / 1e9:.4f} GHz")
    x0, e0, x1, e1 = low, f_low - F_TARGET, high, f_high - F_TARGET
    best, best_error, kept = None, None, 0
    for _ in range(steps):
        guess = x1 - e1 * (x1 - x0) / (e1 - e0)
        error = measure_at(guess) - F_TARGET
        log(f"level {guess:.4f} V gives {(error + F_TARGET) / 1e9:.4f} GHz")
        if best is None or abs(error) < abs(best_error):
            best, best_error = guess, error
        if abs(error) < LEVEL_SETTLED:
            break
        if (error < 0) == (e0 < 0):
            x0, e0 = guess, error
            kept = kept + 1 if kept > 0 else 1
            if kept >= 2:
                e1 /= 2
        else:
            x1, e1 = guess, error
            kept = kept - 1 if kept < 0 else -1
            if kept <= -2:
                e0 /= 2
    if abs(best_error) > LEVEL_TOLERANCE:
        raise measure.MeasureError(f"no level within {LEVEL_TOLERANCE / 1e6:.0f} MHz of the target "
                                   f"after {steps} steps (best {best:.4f} V, "
                                   f"{best_error / 1e6:+.1f} MHz)")
    return best


def model_subckt(table, kp):
    """Behavioural ring and divider: frequency from vbn and vprop, one fb pulse every N cycles.

    The node phase holds the phase accumulated against the target frequency, in
    cycles, so that it stays small and the tolerances resolve it. fb is high for a
    quarter of its period, as the counter's output is, and rises at FB_FIRST + k TREF
    while the phase is zero.
    """
    pairs = ", ".join(f"{v:.6g}, {f / 1e9:.6g}" for v, f in table)
    origin = FB_FIRST - TREF / 8
    return f"""
.subckt tsp_ring_div_model vdd vss vbn vprop vcm fb
Bfreq freq vss V = pwl(v(vbn), {pairs}) + {kp / 1e9:.6g} * (v(vprop) - v(vcm))
Gphase vss phase cur = (v(freq) - {F_TARGET / 1e9:.6g}) * 1e-6
Cphase phase vss 1e-15
Bfb fb vss V = v(vdd) * 0.5 * (1 + tanh(110 * (sin(6.283185307 * ({F_TARGET:.8g} * (time - {origin:.6g}) + v(phase)) / {N}) - 0.7071068)))
.ends
"""


def wanted_current(kp, kres):
    """Proportional pump current that sets K_P = 0.8 GHz for the measured Kp and the corner's R."""
    if not kp > 0 or not kres > 0:
        raise measure.MeasureError(f"no pump current for Kp {kp:.4g} Hz/V and kres {kres:.4g}")
    return K_P / (kp * R_PROP * kres)


def pump_deck(corner):
    """The proportional pump on the loop's bias with up on and vprop held at vcm.

    The trim bits follow the node code, which the DC run sweeps over every code.
    """
    vdd = corner.vdd
    lines = [decks.supplies(vdd), decks.bias(div_sel=2),
             f".nodeset v(nbias)=0.36 v(pbias)={vdd - 0.4:.3f} v(nint)=0.36"]

    # CONTROLS
    lines.append(f"Vup up 0 {vdd}")
    lines.append("Vupb upb 0 0")
    lines.append("Vdn dn 0 0")
    lines.append(f"Vdnb dnb 0 {vdd}")

    # TRIM
    # The half-code offset keeps floor() clear of its step at every swept code.
    lines.append("Vcode code 0 0")
    for bit in range(5):
        lines.append(f"Btrim{bit} trim{bit} 0 V = {vdd} * (floor((v(code) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")

    # PUMP
    # With vprop held at vcm the resistor carries nothing, so the up current is
    # the current of Vforce.
    lines.append("Vforce vprop vcm 0")
    lines.append("Xcp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop tsp_cpprop")
    return "\n".join(lines)


def code_currents(sweep, currents):
    """Up current of each trim code, keyed by code, from a DC sweep of the code."""
    if len(sweep) != len(currents):
        raise measure.MeasureError("sweep and current columns differ in length")
    table = {}
    for value, current in zip(sweep, currents):
        code = round(value)
        if abs(value - code) > 1e-6 or code in table:
            raise measure.MeasureError(f"sweep point {value:.6g} is no new trim code")
        table[code] = current
    if sorted(table) != list(range(TRIM_CODES)):
        raise measure.MeasureError(f"the sweep holds {len(table)} of the {TRIM_CODES} trim codes")
    return table


def pump_currents(corner, log):
    before = cpu_seconds()
    data = run_dc(corner, "loop_trim", pump_deck(corner), ["i(vforce)"], "Vcode", 0,
                  TRIM_CODES - 1, 1)
    log(f"trim run: {cpu_seconds() - before:.1f} s of CPU")
    return code_currents(data["sweep"], data["i(vforce)"])


def nearest_code(currents, wanted):
    """Trim code whose measured current is nearest the wanted current.

    A wanted current outside the measured range has no code, and is an error.
    """
    if not currents:
        raise measure.MeasureError("no pump currents")
    low, high = min(currents.values()), max(currents.values())
    if not low <= wanted <= high:
        raise measure.MeasureError(
            f"the wanted pump current {wanted * 1e6:.2f} uA lies outside the trim range, "
            f"{low * 1e6:.2f} to {high * 1e6:.2f} uA")
    return min(sorted(currents), key=lambda code: abs(currents[code] - wanted))


def trim_code(corner, kp, log, currents=None):
    """Trim code from the pump currents measured at the corner, nearest K_P/(Kp R kres).

    The currents are measured here unless given.
    """
    wanted = wanted_current(kp, corner.kres)
    if currents is None:
        currents = pump_currents(corner, log)
    code = nearest_code(currents, wanted)
    log(f"trim code {code}: up current {currents[code] * 1e6:.2f} uA measured")
    log(f"wanted up current {wanted * 1e6:.2f} uA for K_P {K_P / 1e9:.2f} GHz")
    return code


def pacing_source(first_edge, cycles):
    """Breakpoints every PACE over PACE_WINDOW about each reference edge and each
    falling fb edge, on a node that nothing else uses."""
    low, high = PACE_WINDOW
    count = int(round((high - low) / PACE))
    offsets = [low + k * PACE for k in range(count + 1)]
    offsets += [TREF / 4 + offset for offset in offsets]
    points, level = ["0 0"], 0.0
    for cycle in range(cycles):
        for offset in offsets:
            time = first_edge + cycle * TREF + offset
            if time > 0:
                level = 1e-3 - level
                points.append(f"{time:.6g} {level:g}")
    return f"Vpace pace 0 PWL({' '.join(points)})\nRpace pace 0 1meg"


def settling_deck(corner, p, levels, table, kp, trim, cycles=SETTLE_CYCLES):
    """Loop with its logic, started at the levels with the feedback 50 ps early.

    The controller holds the PFD in reset until the start write takes effect
    and releases it just after a reference edge. A feedback edge that came after
    the release would be taken as the first edge of a new pair and leave DN on
    for a whole period, so the step puts the feedback early and the first pair
    that the PFD compares is the next one.
    """
    vdd = corner.vdd
    ref_edge = FB_FIRST + PHASE_STEP
    lines = [decks.supplies(vdd), model_subckt(table, kp), f'.include "{COSIM}"']

    # REFERENCE
    # Both clocks start away from their edges, with the reference high, so that
    # the PFD and the cells' comparators start settled and in precharge.
    lines.append(f"Vref ref_src 0 PULSE(0 {vdd} {ref_edge - TREF / 2 - 10e-12:.6g} 20p 20p "
                 f"{TREF / 2 - 20e-12:.6g} {TREF:.6g})")
    lines.append(decks.kit_inverter("refdrv", "ref_src", "ref"))
    lines.append(decks.kit_inverter("cellclk", "ref", "cell_clk"))
    lines.append(pacing_source(ref_edge, cycles + 4))

    # RESET, POINTER, TRIM AND START
    # The writes are sampled at the third, fourth and fifth reference edges, the
    # first three after the reset synchroniser. The pointer restore comes first,
    # because it also cancels the cold-start preset that would otherwise close
    # the strong switches at the third edge; the trim that calibration would
    # reach follows, and the control write then puts the controller straight
    # into lock with the pumps running, without bias wait or calibration.
    lines.append(decks.logic_input("rstn", "rst_n", f"0 {vdd} 1n {vdd} 1.02n 0"))
    writes = [(5, LOAD_WITHOUT_PRESET | p), (3, trim), (0, START_LOCKED)]
    we_on, we_off = ref_edge + 1.5 * TREF, ref_edge + (1.5 + len(writes)) * TREF
    lines.append(f"Vwe reg_we 0 PWL(0 0 {we_on:.6g} 0 {we_on + 20e-12:.6g} {vdd} "
                 f"{we_off:.6g} {vdd} {we_off + 20e-12:.6g} 0)")

    def word(name, bits, field):
        for bit in range(bits - 1, -1, -1):
            levels = [vdd * (write[field] >> bit & 1) for write in writes]
            points = [f"0 {levels[0]}"]
            for k in range(1, len(writes)):
                swap = we_on + k * TREF
                points.append(f"{swap:.6g} {levels[k - 1]} {swap + 20e-12:.6g} {levels[k]}")
            lines.append(f"V{name}{bit} reg_{name}{bit} 0 PWL({' '.join(points)})")

    word("addr", 3, 0)
    word("wdata", 8, 1)

    # LOGIC
    trims = "trim4 trim3 trim2 trim1 trim0"
    lines.append(decks.controller())

    # LOOP
    lines.append("Xbias vdd vss div_sel1 div_sel0 nbias pbias nint vcm vu vd kn kp tsp_bias")
    lines.append(decks.bias_nodeset(vdd))
    lines.append("Xpfd vdd vss ref fb pump_en int_en restart guard force_up force_dn "
                 "up upb dn dnb upi dni wide miss tsp_pfd")
    lines.append(f"Xcp vdd vss up upb dn dnb {trims} nbias vcm vprop tsp_cpprop")
    for k in range(1, 9):
        lines.append(decks.cell(k, "upi", "dni", f"cell_hi{k}", f"cell_lo{k}", f"cell_bup{k}",
                                "preset", "cell_clk", bdn=f"cell_bdn{k}"))
    lines.append("Xmirror vdd vss isum nbias vbp vbn tsp_mirror")
    lines.append("Xvco vdd vss vbn vprop vcm fb tsp_ring_div_model")
    ics = [f"v(xcell{k}.vc)={levels[k][0]:.6g} " + decks.cell_latch_ics(k, vdd) for k in range(1, 9)]
    ics.append("v(xvco.phase)=0")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def hold_deck(corner):
    """Bias, mirror and two idle cells, one held high and one held low."""
    vdd = corner.vdd
    lines = [decks.supplies(vdd), decks.bias(div_sel=2), decks.bias_nodeset(vdd)]
    lines.append(decks.cell(1, "vss", "vss", "vdd", "vss", "vss", "vss", "vss"))
    lines.append(decks.cell(2, "vss", "vss", "vss", "vdd", "vss", "vss", "vss"))
    lines.append("Xmirror vdd vss isum nbias vbp vbn tsp_mirror")
    lines.append(".ic " + decks.cell_latch_ics(1, vdd) + " " + decks.cell_latch_ics(2, vdd))
    return "\n".join(lines)


def hold_levels(corner, log):
    """Levels at which a cell held high and a cell held low come to rest.

    The weak hold pulls a held cell toward its rail against the leakage of its
    open switches, so that in lock it sits a few mV inside the rail (tens of mV
    at ss). A loop that has been locked for a while has its held cells there,
    and the settling run starts them there; started at the rail, they drift for
    microseconds and the loop tracks the drift as a frequency ramp.
    """
    data = run(corner, "loop_hold", hold_deck(corner), ["v(xcell1.vc)", "v(xcell2.vc)"],
               1e-14, "1e-14", options=osc.OPTIONS, fallbacks=osc.OPERATING_POINT_FALLBACKS)
    high, low = data["v(xcell1.vc)"][0], data["v(xcell2.vc)"][0]
    if not (corner.vdd / 2 < high <= corner.vdd and 0.0 <= low < corner.vdd / 2):
        raise measure.MeasureError(f"held cells rest at {high:.4f} V and {low:.4f} V, "
                                   "not near their rails")
    log(f"held cells rest at {high:.4f} V and {low:.4f} V")
    return high, low


def held_at(levels, high, low):
    """Cell levels with every held cell at its resting level."""
    rest = {"hi": high, "lo": low}
    return {index: (rest.get(role, level), role) for index, (level, role) in levels.items()}


def lock_state(corner, log, points=None, states=None):
    """Band, cell levels, frequency table and Kp at the target, from oscillator runs.

    Both cells of the active pair take the same pulses, so in lock they keep the
    difference that the last move left: the new L at Vu and the new U at its
    held level after an up move, or the new U at Vd and the new L at its held
    level after a down move. The search walks from the mid-scale band to a band
    that holds the target on that line, then finds L's level by false position.
    Where points is a list, every oscillator point at vcm is added to it as
    (name, levels, frequency). Where states is a dict, the cells' operating
    points go into it, keyed by level_key.
    """
    states = {} if states is None else states
    vdd = corner.vdd
    vu, vd = osc.VU_SHARE * vdd, osc.VD_SHARE * vdd
    table = []
    high, low = hold_levels(corner, log)
    split = vu - low
    log(f"pair difference {split:.4f} V")
    ends = {}

    def pair(p, v_low):
        return held_at(osc.band_levels(p, v_low, max(v_low - split, 0.0), vdd), high, low)

    def at(name, levels, offset=0.0):
        freq, vbn = fit_point(corner, name, levels, offset, states=states)
        if offset == 0.0:
            table.append((vbn, freq))
            if points is not None:
                points.append((name, levels, freq))
        log(f"{name}: {freq / 1e9:.4f} GHz, vbn {vbn:.4f} V")
        return freq

    def band_ends(p):
        if p not in ends:
            ends[p] = (at(f"loop_p{p}_bottom", pair(p, vd)),
                       at(f"loop_p{p}_top", pair(p, min(vu + split, vdd))))
        return ends[p]

    # A target inside the outer quarter of a band that the next band also holds
    # is taken in whichever band puts it nearer the middle, where both cells tune.
    def place(p):
        bottom, top = band_ends(p)
        return (F_TARGET - bottom) / (top - bottom)

    p = 4
    for _ in range(7):
        bottom, top = band_ends(p)
        if F_TARGET < bottom and p > 1:
            p -= 1
        elif F_TARGET > top and p < 7:
            p += 1
        else:
            break
    bottom, top = band_ends(p)
    if not bottom < F_TARGET < top:
        raise measure.MeasureError(f"no band holds {F_TARGET / 1e9:.2f} GHz "
                                   f"(band {p} spans {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz)")
    share = place(p)
    neighbour = p + 1 if share > 0.75 and p < 7 else p - 1 if share < 0.25 and p > 1 else None
    if neighbour is not None:
        other = place(neighbour)
        if 0.0 < other < 1.0 and abs(other - 0.5) < abs(share - 0.5):
            p = neighbour
    bottom, top = band_ends(p)
    level = solve_level(lambda v: at(f"loop_level_{v:.4f}", pair(p, v)),
                        vd, min(vu + split, vdd), bottom, top, log)
    levels = pair(p, level)
    f_plus = at("loop_kp_plus", levels, KP_STEP)
    f_minus = at("loop_kp_minus", levels, -KP_STEP)
    kp = (f_plus - f_minus) / (2 * KP_STEP)
    log(f"band {p}, L {level:.4f} V, U {max(level - split, 0.0):.4f} V, "
        f"Kp = {kp / 1e9:.3f} GHz/V at the lock point")
    return p, levels, fit_table(table), kp


def fit_table(points, merge=5e-4):
    """Frequency against vbn, sorted, with both ends extended along their end slopes.

    Points closer than merge in vbn are one state of the ring seen twice (a cell at
    vd adds almost nothing), so they are averaged.
    """
    merged = []
    for v, f in sorted(points):
        if merged and v - merged[-1][0][-1] < merge:
            merged[-1][0].append(v)
            merged[-1][1].append(f)
        else:
            merged.append(([v], [f]))
    points = [(sum(vs) / len(vs), sum(fs) / len(fs)) for vs, fs in merged]
    if len(points) < 2:
        raise measure.MeasureError("fewer than two oscillator points to fit")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f1 <= f0:
            raise measure.MeasureError(f"ring frequency is not monotonic in vbn near {v0:.4f} V")
    (v0, f0), (v1, f1) = points[0], points[1]
    (u0, g0), (u1, g1) = points[-2], points[-1]
    low = (v0 - 0.2, f0 - 0.2 * (f1 - f0) / (v1 - v0))
    high = (u1 + 0.2, g1 + 0.2 * (g1 - g0) / (u1 - u0))
    return [low] + points + [high]


def settling_figures(data, vdd, log):
    """Phase error of each cycle, lock error and spread over the last WINDOW cycles."""
    level = vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], level)
    fb = measure.crossings(data["time"], data["v(fb)"], level)
    errors = measure.phase_errors(ref[1:], fb, TREF)
    for index in range(0, len(errors), 8):
        log(f"cycle {index + 2}: phase error {errors[index] * 1e12:+.2f} ps")
    if (len(errors) - 1) % 8:
        log(f"cycle {len(errors) + 1}: phase error {errors[-1] * 1e12:+.2f} ps")
    error = measure.lock_error(ref, fb, TREF, WINDOW)
    spread = measure.settling_spread(ref, fb, TREF, WINDOW)
    return errors, error, spread


def settle(corner, p, levels, table, kp, cycles, log, record=None):
    """Lock error and spread of the settling run. Where record is a dict, the run's
    data, trim and pump currents go into it."""
    stop = (cycles + 4) * TREF
    currents = pump_currents(corner, log)
    trim = trim_code(corner, kp, log, currents)
    body = settling_deck(corner, p, levels, table, kp, trim, cycles)

    # The first fallback is the step limit of STEP everywhere. KLU's operating
    # point fails with the present cell, and KLU from the sparse solver's operating
    # point stopped at the first output edge of the controller.
    data = run(corner, "loop_settle", body, ["v(ref)", "v(fb)", "v(vprop)", "v(p2)", "v(p1)", "v(p0)"]
               + [f"v(xcell{k}.vc)" for k in range(1, 9)], stop, STEP,
               options=SPARSE, limit=STEP_LIMIT,
               fallbacks=((SPARSE, True, None), (OPTIONS, True, None), (SPARSE, True, "5p")))
    _, error, spread = settling_figures(data, corner.vdd, log)
    if record is not None:
        record.update(data=data, trim=trim, currents=currents)
    if spread > SETTLED_SPREAD:
        log(f"not settled after {cycles} cycles: the phase error moved {spread * 1e12:.2f} ps "
            f"over the last {WINDOW}, so the lock error is no settled figure")
    return error, spread


# MODEL AGREEMENT

# The model starts at the first reference edge across which vprop steps by more
# than VPROP_STEP within VPROP_WINDOW either side, which is the first pair that
# the PFD compares. The first pulse, about 36 ps of 53 uA at tt, steps vprop by
# about 1 mV, while vcm settles from the operating point at under 0.5 mV/ns and
# the pumps' switching kicks vprop by well under 0.1 mV.
VPROP_STEP = 0.5e-3
VPROP_WINDOW = 0.25e-9


def agreement_pct(model_errors, transistor_errors, step):
    """Largest difference of two phase-error trajectories, edge by edge, as a
    percentage of the phase step.

    Both lists start at the same reference edge. The shorter one sets the span.
    """
    if not step > 0 or not math.isfinite(step):
        raise measure.MeasureError(f"the phase step must be positive ({step!r})")
    if not model_errors or not transistor_errors:
        raise measure.MeasureError("a phase-error trajectory is empty")
    for value in list(model_errors) + list(transistor_errors):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasureError(f"a phase error is no finite number ({value!r})")
    span = min(len(model_errors), len(transistor_errors))
    return 100.0 * max(abs(a - b) for a, b in
                       zip(model_errors[:span], transistor_errors[:span])) / step


def closing_edge(ref, times, vprop):
    """Index of the first reference edge across which vprop steps by VPROP_STEP."""
    if len(times) != len(vprop) or len(times) < 2:
        raise measure.MeasureError("vprop and time columns differ in length or are empty")

    def at(time):
        k = max(min(bisect.bisect_left(times, time), len(times) - 1), 1)
        t0, t1 = times[k - 1], times[k]
        share = 0.0 if t1 == t0 else min(max((time - t0) / (t1 - t0), 0.0), 1.0)
        return vprop[k - 1] + share * (vprop[k] - vprop[k - 1])

    for index, edge in enumerate(ref):
        if edge + VPROP_WINDOW > times[-1]:
            break
        if abs(at(edge + VPROP_WINDOW) - at(edge - VPROP_WINDOW)) > VPROP_STEP:
            return index
    raise measure.MeasureError("vprop never stepped, so the loop never closed")


def open_loop_offset(errors, period, n):
    """Ring frequency offset from the target, from the drift of the phase error over
    the last open-loop period.

    The behavioural ring settles from the operating point over the first few
    edges, so only the last drift before the loop closes counts.
    """
    if len(errors) < 2:
        raise measure.MeasureError("fewer than two open-loop edges to read the frequency offset")
    drift = errors[-1] - errors[-2]
    return n / (period + drift) - n / period


def tuning_slope(points, p, level):
    """Slope of the frequency against L's level along the pair's line in band p.

    points holds (name, levels, frequency) from lock_state. The level search's
    points and the band's two ends lie on that line, with U following L at the
    pair's difference, so the slope holds both cells' gains. The two points
    nearest the lock level are taken.
    """
    ends = (f"loop_p{p}_bottom", f"loop_p{p}_top")
    found = sorted({(levels[p][0], freq) for name, levels, freq in points
                    if name.startswith("loop_level_") or name in ends})
    if len(found) < 2:
        raise measure.MeasureError("fewer than two points of the level search for Kt")
    nearest = sorted(found, key=lambda item: abs(item[0] - level))[:2]
    (v0, f0), (v1, f1) = sorted(nearest)
    if v1 == v0:
        raise measure.MeasureError("the level search gave two points at one level")
    return (f1 - f0) / (v1 - v0)


def model_bench_module():
    path = Path(__file__).resolve().parent / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_figures(corner, log):
    """The model bench's cell figures, from its own cell sweep run on the sparse solver.

    At ff KLU meets a singular matrix at the sweep's first level, and its gmin,
    source and transient stepping then run for minutes before the sparse solver
    takes over, so the loop bench starts on the sparse solver at every corner.
    """
    module = model_bench_module()
    before = cpu_seconds()
    deck, vectors = module.cell_sweep_deck(corner), module.cell_sweep_vectors()
    meeting = module.sweep_meeting(corner.vdd)
    low = run_dc(corner, "model_cell_sweep", deck, vectors, "Vlevel", module.SWEEP_START, meeting,
                 module.SWEEP_STEP, SPARSE)
    high = run_dc(corner, "model_cell_sweep_down", deck, vectors, "Vlevel", corner.vdd, meeting,
                  -module.SWEEP_STEP, SPARSE)
    data = module.join_halves(low, high, meeting)
    log(f"cell sweep: {cpu_seconds() - before:.1f} s of CPU")
    return module.cell_parameters(corner, data)


def model_trajectory(loop_model, p, levels, trim, start_error, offset, edges):
    """Phase errors of the z-domain model from a compared edge with start_error and
    the ring offset from the target by offset, for the given number of edges."""
    from model.loop import Pll
    pll = Pll(loop_model, N, trim, levels=levels, pointer=p,
              offset=lambda time: offset)
    pll.start(0.0)
    pll.divider_phase = N - (F_TARGET + offset) * (TREF + start_error)
    pll.run_until((edges + 0.5) * TREF)
    errors = [error for _, error in pll.errors]
    if len(errors) < edges:
        raise measure.MeasureError(f"the model gave {len(errors)} divider edges of {edges}")
    return errors[:edges]


def agreement(corner, p, levels, kp, record, points, log):
    """The model from this bench's own fits, on the settling run's phase step."""
    from model.oscillator import Wrapped
    from model.params import Cell, Loop

    data, trim, currents = record["data"], record["trim"], record["currents"]
    vdd = corner.vdd
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    # The error at the closing edge is the last one that the open loop made, so the
    # ring's offset is read from the period that ends there.
    close = closing_edge(ref, data["time"], data["v(vprop)"])
    if close < 1:
        raise measure.MeasureError("the loop closed at the first reference edge, with no "
                                   "open-loop period before it")
    before = measure.phase_errors(ref[close - 1:close + 1], fb, TREF)
    transistor = measure.phase_errors(ref[close:], fb, TREF)
    offset = open_loop_offset(before, TREF, N)

    # Both cells take the same pulses, so the slope along the pair's line is shared
    # evenly between them.
    level, upper = levels[p][0], levels[p + 1][0]
    kt = tuning_slope(points, p, level)

    cells = cell_figures(corner, log)
    cell_model = Cell(icp_up=cells["icp_up"], icp_down=cells["icp_down"], cs=cells["cs"],
                      leak=cells["leak"], compliance_low=cells["compliance_low"],
                      compliance_high=cells["compliance_high"], trip_high=cells["vu"],
                      trip_low=cells["vd"])
    frequency = Wrapped(lambda band, v_low, v_up: F_TARGET + kt / 2 * (
        (v_low - level) + (v_up - upper)))
    loop_model = Loop(frequency=frequency, cells=(cell_model,) * 8, kp=kp,
                      r=R_PROP * corner.kres, cr=cells["cr"],
                      icp_prop=tuple(currents[code] for code in range(TRIM_CODES)), vdd=vdd,
                      vcm=vdd / 2, reference_n=N)

    # Held cells sit at their rails in the model, where F is flat.
    start = [vdd if k < p else 0.0 for k in range(1, 9)]
    start[p - 1], start[p] = level, upper
    model = model_trajectory(loop_model, p, start, trim, transistor[0], offset, len(transistor))
    share = agreement_pct(model, transistor, PHASE_STEP)
    log(f"model from reference edge {close}: Kt {kt / 1e9:.3f} GHz/V, ring offset "
        f"{offset / 1e6:+.2f} MHz, trim {trim}, start error {transistor[0] * 1e12:+.2f} ps")
    for index in range(0, len(transistor), 8):
        log(f"edge {close + index}: transistors {transistor[index] * 1e12:+.2f} ps, "
            f"model {model[index] * 1e12:+.2f} ps")
    return share


# FORCED CASE
# Calibration's forced pulses take vprop far past the 80 mV where the ring's
# slope bends, which a locked loop never does.
#
# A cycle is counted from the middle of one low half to the middle of the next,
# where vprop only relaxes. From vcm each forced cycle leaves exp(-Tref/tau) of
# the distance to the forced state, 0.16 at ff to 0.37 at ss, so a run from vcm
# needs four cycles up and five down to come within 2% of it. vprop is therefore
# set to the model's forced state before each direction (the R || Cr response
# with the pump's compliance, which the table does not enter), and the second
# cycle must repeat the first within FORCED_REPEAT. Set there, the first cycle
# already sits near the forced state, so two cycles a direction are run. Against
# three at tt (4922da0 and 7883c08, the whole bench), code 16 read +1.3819 and
# -1.6506 cycles for +1.3829 and -1.6508, code 31 +2.6048 and -3.4809 for
# +2.6056 and -3.4758, and agreement_forced_pct 2.67 for 2.53, in 28% fewer
# points. The first down cycle moves by up to 1% with the shorter up run,
# because nbias still carries the forced pulses' kick. At code 31 the second
# down cycle repeated the first within 1.7% at ff and 1.8% at ss, close to
# FORCED_REPEAT, and agreement_forced_pct read 2.26 at ff and 2.95 at ss.
FORCED_UP = 2
FORCED_DOWN = 2
FORCED_START = 2.0e-9
FORCED_SETTING = 0.15e-9
FORCED_GAP = 1.0e-9
FORCED_BASE = (osc.SETTLED, 1.95e-9)
FORCED_TOP = 31
FORCED_RAMP = 20e-12
FORCED_CONDUCTANCE = 0.3
FORCED_STEADY = 64

# A 1.5 ps step limit read every cycle within 0.05% of a 1 ps run at tt at code
# 31 in 27% less CPU time, and 2 ps stopped with a time step too small.
FORCED_STEP = "1.5p"

# At ff KLU found no operating point of the forced deck at code 31 (trouble at
# xbias.degen), and the ring's fallbacks then ran it on the sparse solver at
# 0.5 ps, 56,716 points and 577 s. The sparse solver at the same 1.5 ps step
# comes first, because the failure is the operating point, not the step. At ff
# (whole bench, two forced cycles) it read code 31 at +3.2038 and -4.7959
# cycles against +3.2036 and -4.7996 from the 0.5 ps run, agreement_forced_pct
# 2.26 for 2.33, in 18,913 points and 223 s against 40,692 and 405 s.
FORCED_FALLBACKS = (("method=trap chgtol=1e-16 itl1=1000 itl6=1000", True, FORCED_STEP),
                    ) + osc.RING_FALLBACKS

# The last cycle of a direction must repeat the one before it within this share,
# or the run has not reached its forced state.
FORCED_REPEAT = 0.02


def lock_current(corner, levels, states=None):
    """Current that the cells sink at the lock levels, and the bias levels there,
    from the oscillator fits' operating point, which is run again unless states
    holds it."""
    state = cells_state(corner, "loop_forced", levels, states)
    bias = {node: state[f"v({node})"][0] for node in osc.BIAS_NODES}
    return state["i(vcells)"][0], bias


def forced_schedule(up=FORCED_UP, down=FORCED_DOWN):
    """Start of the first up and first down cycle, the down setting's start and the stop.

    The phase at a cycle's end is read from the ring edges up to three after it,
    which must come before vprop is set again, so FORCED_GAP follows the last
    cycle of each direction.
    """
    up_first = FORCED_START + FORCED_SETTING
    down_setting = up_first + up * TREF + FORCED_GAP
    down_first = down_setting + FORCED_SETTING
    return {"up_first": up_first, "down_setting": down_setting, "down_first": down_first,
            "stop": down_first + down * TREF + FORCED_GAP}


def pulse_points(spans, vdd, high):
    """PWL of a level that is `high` over each (start, end) span and the other
    level elsewhere."""
    low = vdd - high
    points = [f"0 {low:g}"]
    for start, end in spans:
        for edge, before, after in ((start, low, high), (end, high, low)):
            points.append(f"{edge - FORCED_RAMP / 2:.6g} {before:g} "
                          f"{edge + FORCED_RAMP / 2:.6g} {after:g}")
    return " ".join(points)


def forced_deck(corner, current, bias, trim, settings, up=FORCED_UP, down=FORCED_DOWN):
    """The proportional pump at a trim code into the ring at the lock level, forced
    up for `up` reference cycles and then down for `down`, with vprop set to
    vcm plus settings[0] before the first and settings[1] before the second.

    vcm is held at the bias's level by a source. The bias makes it with a divider
    of 8 kohm and 5 pF (40 ns), into which the pump returns its idle current
    during a lone pulse, so the forced pulses move it by several mV over tens of
    ns. That drift belongs to the bias, not to the proportional path that the
    case checks, and a run of a few cycles cannot settle it.
    """
    vdd = corner.vdd
    times = forced_schedule(up, down)
    lines = [decks.supplies(vdd), decks.bias(div_sel=2).replace(" vcm ", " vcm_divider "),
             decks.bias_nodeset(vdd), f"Vcm vcm 0 {bias['vcm']:.9g}",
             f"Icells isum vss {current:.9g}",
             decks.oscillator(), osc.start_input(vdd), decks.phase_loads()]

    # FORCING
    # Each control reaches the pump through a kit inverter, as from the PFD's
    # output stage, so the sources carry the inverted levels.
    def pulses(first, count):
        return [(first + TREF / 4 + k * TREF, first + 3 * TREF / 4 + k * TREF)
                for k in range(count)]

    ups, downs = pulses(times["up_first"], up), pulses(times["down_first"], down)
    for node, spans, level in (("up", ups, 0.0), ("upb", ups, vdd), ("dn", downs, 0.0),
                               ("dnb", downs, vdd)):
        lines.append(decks.logic_input(node, node, pulse_points(spans, vdd, level)))

    # SETTING
    # A conductance pulls vprop to its setting with a time constant of about 7 ps
    # and carries nothing outside the two settings, which end a ramp before the
    # cycles on either side. The offset changes while it is off.
    middle = times["up_first"] + up * TREF / 2
    spans = [(FORCED_START, times["up_first"] - FORCED_RAMP),
             (times["down_setting"] + FORCED_RAMP, times["down_first"] - FORCED_RAMP)]
    lines.append(f"Vset_on set_on 0 PWL({pulse_points(spans, 1.0, 1.0)})")
    lines.append(f"Vset_offset set_offset 0 PWL(0 {settings[0]:.6g} {middle:.6g} {settings[0]:.6g} "
                 f"{middle + FORCED_RAMP:.6g} {settings[1]:.6g})")
    lines.append(f"Bset vcm vprop I = v(set_on) * {FORCED_CONDUCTANCE:g} * "
                 "(v(vcm) + v(set_offset) - v(vprop))")

    # PUMP
    trims = " ".join("vdd" if trim >> bit & 1 else "vss" for bit in range(4, -1, -1))
    lines.append(f"Xcp vdd vss up upb dn dnb {trims} nbias vcm vprop tsp_cpprop")
    lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in bias.items()
                                   if node != "vcm"))
    return "\n".join(lines)


def ring_phase(edges, time):
    """Ring cycles at a time, counted from the first edge, by a cubic through the
    four edges around it.

    vprop relaxes by up to 30 mV a ns in the low half, and a straight line between
    two edges would misread the phase by up to 0.1% of the added cycles.
    """
    k = bisect.bisect_right(edges, time) - 1
    if k < 1 or k + 2 >= len(edges):
        raise measure.MeasureError(f"too few ring edges about {time * 1e9:.3f} ns")
    total = 0.0
    for i in range(k - 1, k + 3):
        weight = 1.0
        for j in range(k - 1, k + 3):
            if j != i:
                weight *= (time - edges[j]) / (edges[i] - edges[j])
        total += i * weight
    return total


def added_cycles(edges, first, period, count, base):
    """Ring cycles beyond base * period in each of count periods from first."""
    if not base > 0 or not math.isfinite(base):
        raise measure.MeasureError(f"the ring's base frequency must be positive ({base!r})")
    for earlier, later in zip(edges, edges[1:]):
        if not later > earlier:
            raise measure.MeasureError("ring edges are not ascending")
    return [ring_phase(edges, first + (k + 1) * period) - ring_phase(edges, first + k * period)
            - base * period for k in range(count)]


def forced_state(added, up, down, repeat=FORCED_REPEAT):
    """Added cycles of the last forced-up and the last forced-down cycle.

    The up cycles must add cycles and the down cycles remove them, and each last
    cycle must repeat the one before it within `repeat` of its size.
    """
    if up < 2 or down < 2 or len(added) != up + down:
        raise measure.MeasureError(f"{len(added)} forced cycles for {up} up and {down} down, "
                                   "at least two each")
    state = []
    for name, cycles, sign in (("up", added[:up], 1), ("down", added[up:], -1)):
        last, before = cycles[-1], cycles[-2]
        if not sign * last > 0:
            raise measure.MeasureError(f"the last forced-{name} cycle added {last:+.4f} cycles")
        if abs(last - before) > repeat * abs(last):
            raise measure.MeasureError(f"forced {name}: {before:+.4f} then {last:+.4f} cycles, "
                                       f"no forced state yet")
        state.append(last)
    return tuple(state)


def forced_model(loop, trim, up, down, settings=(None, None), n=N):
    """The model's added cycles in each forced cycle, and vprop's offset from vcm
    at the start of each, by prop_segment as the calibration count takes them:
    the pump on for the high half and off for the low half, each cycle counted
    from the middle of a low half. vprop starts at vcm, or at vcm plus a
    direction's setting where one is given."""
    from model.loop import prop_segment
    current = loop.icp_prop[trim]
    vprop, added, starts = loop.vcm, [], []
    for sign, count, setting in ((1, up, settings[0]), (-1, down, settings[1])):
        if setting is not None:
            vprop = loop.vcm + setting
        for _ in range(count):
            starts.append(vprop - loop.vcm)
            cycles = 0.0
            for pump, span in ((0.0, 0.25 * loop.tref), (sign * current, 0.5 * loop.tref),
                               (0.0, 0.25 * loop.tref)):
                vprop, moved = prop_segment(vprop, pump, span, loop, n)
                cycles += moved
            added.append(cycles)
    return added, starts


def forced_settings(loop, trim, cycles=FORCED_STEADY):
    """vprop's offset at the start of a cycle in the model's forced state, up and down."""
    _, starts = forced_model(loop, trim, cycles, cycles)
    return starts[cycles - 1], starts[-1]


def forced_share(model, transistor):
    """Largest difference of the model's forced state from the transistors', up
    and down, as a percentage of the transistors' value."""
    if len(model) != len(transistor) or not transistor:
        raise measure.MeasureError("the forced states differ in length or are empty")
    worst = 0.0
    for a, b in zip(model, transistor):
        for value in (a, b):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise measure.MeasureError(f"a forced state is no finite number ({value!r})")
        if b == 0:
            raise measure.MeasureError("the transistors' forced state added no cycles")
        worst = max(worst, 100.0 * abs(a - b) / abs(b))
    return worst


def worse_agreement(step, forced):
    """The worse of the phase-step and forced-case agreements."""
    for value in (step, forced):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise measure.MeasureError(f"an agreement is no percentage ({value!r})")
    return max(step, forced)


def forced_loop(corner, table, currents, prop):
    """The model's proportional path from this bench's measurements, as the model
    bench would write them."""
    from model.params import Loop, ModelError
    from model.prop import PropPath
    try:
        return Loop(frequency=None, cells=(), kp=None, r=prop["r"], cr=prop["cr"],
                    icp_prop=tuple(currents[code] for code in range(TRIM_CODES)),
                    prop={N: PropPath(table)}, vdd=corner.vdd, vcm=corner.vdd / 2,
                    prop_swing=prop["prop_swing"], tref=TREF, reference_n=N)
    except (ModelError, ValueError) as error:
        raise measure.MeasureError(f"the forced case's model: {error}") from error


def forced_prop(corner, module, log):
    """R, the pump's compliance and Cr, from the model bench's pump sweep."""
    body = module.prop_deck(corner) + "\nVkcap kcap_probe 0 {kcap}\nVkwire kwire_probe 0 {kwire}"
    data = run_dc(corner, "loop_prop_sweep", body,
                  ["i(vfup)", "i(vfdown)", "i(vfidle)", "v(kcap_probe)", "v(kwire_probe)"],
                  "Voffset", -module.PROP_SPAN, module.PROP_SPAN, module.PROP_STEP, osc.OPTIONS)
    figures = module.prop_figures(data)
    params = {"kcap": data["v(kcap_probe)"][0], "kwire": data["v(kwire_probe)"][0],
              "kres": corner.kres}
    figures["cr"] = module.netlist_capacitance(corner, "tsp_cpprop", "vprop", params)
    log(f"proportional path: R {figures['r']:.1f} ohm, Cr {figures['cr'] * 1e12:.4g} pF, "
        f"compliance {-figures['swing_low']:+.3f} to {figures['swing_high']:+.3f} V")
    return figures


def forced_table(corner, module, current, log):
    """F(vprop) at the lock level, from the model bench's staircase run."""
    windows = module.grid_windows()
    data = run(corner, f"loop_prop_{N}", module.ring_deck(corner, current, steps=module.GRID_STEPS),
               ["v(ph0)"], windows[-1][2], osc.RING_STEP, osc.RING_OPTIONS, module.RING_FALLBACKS)
    table = module.prop_table(module.plateau_frequencies(data["time"], data["v(ph0)"],
                                                         corner.vdd / 2, windows))
    log(f"F(vprop) at {current * 1e6:.2f} uA: " + ", ".join(
        f"{x * 1e3:+.0f} mV {f / 1e9:.4f}" for x, f in table) + " GHz")
    return table


def forced_figures(data, vdd, up=FORCED_UP, down=FORCED_DOWN):
    """Added cycles of every forced cycle, the ring's base frequency before the
    forcing and vprop's lowest and highest offset from vcm while forced."""
    missing = [name for name in ("time", "v(ph0)", "v(vprop)", "v(vcm)") if name not in data]
    if missing:
        raise measure.MeasureError(f"the forced run lacks {', '.join(missing)}")
    times = forced_schedule(up, down)
    edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2)
    low, high = FORCED_BASE
    inside = [t for t in edges if low <= t <= high]
    base = measure.frequency(inside, len(inside) - 1)
    added = (added_cycles(edges, times["up_first"], TREF, up, base)
             + added_cycles(edges, times["down_first"], TREF, down, base))
    if len(data["v(vprop)"]) != len(data["time"]) or len(data["v(vcm)"]) != len(data["time"]):
        raise measure.MeasureError("vprop, vcm and time columns differ in length")
    offsets = [a - b for t, a, b in zip(data["time"], data["v(vprop)"], data["v(vcm)"])
               if t >= times["up_first"]]
    if not offsets or not all(math.isfinite(value) for value in offsets):
        raise measure.MeasureError("no finite vprop samples in the forced cycles")
    return added, base, (min(offsets), max(offsets))


def forced_run(corner, current, bias, trim, settings):
    data = run(corner, f"loop_forced_{trim}", forced_deck(corner, current, bias, trim, settings),
               ["v(ph0)", "v(vprop)", "v(vcm)"], forced_schedule()["stop"], FORCED_STEP,
               osc.RING_OPTIONS, FORCED_FALLBACKS)
    return forced_figures(data, corner.vdd)


def forced_case(corner, levels, log, currents=None, states=None):
    """The forced case at the calibrated trim code and at FORCED_TOP: the worst
    difference of the model, and vprop's lowest and highest offset. The pump
    currents and the lock level's operating point are measured here unless given."""
    from model.figures import calibrate

    module = model_bench_module()
    if currents is None:
        currents = pump_currents(corner, log)
    current, bias = lock_current(corner, levels, states)
    prop = forced_prop(corner, module, log)
    table = forced_table(corner, module, current, log)
    loop_model = forced_loop(corner, table, currents, prop)
    calibrated, count, _ = calibrate(loop_model, N, F_TARGET)
    log("forced case on transistors: proportional pump, ring, mirror, bias and phase loads, "
        "with the cells as the current they sink and the PFD as sources")
    log(f"forced case: the model calibrates to trim {calibrated} (count {count}) at N = {N}")

    worst, low, high = 0.0, 0.0, 0.0
    for trim in sorted({calibrated, FORCED_TOP}):
        settings = forced_settings(loop_model, trim)
        added, base, (down_peak, up_peak) = forced_run(corner, current, bias, trim, settings)
        model, _ = forced_model(loop_model, trim, FORCED_UP, FORCED_DOWN, settings)
        steady, _ = forced_model(loop_model, trim, FORCED_STEADY, FORCED_STEADY)
        measured = forced_state(added, FORCED_UP, FORCED_DOWN)
        predicted = (model[FORCED_UP - 1], model[-1])
        share = forced_share(predicted, measured)
        log(f"forced trim {trim} ({currents[trim] * 1e6:.1f} uA): ring {base / 1e9:.4f} GHz at "
            f"vcm, vprop {down_peak * 1e3:+.1f} to {up_peak * 1e3:+.1f} mV about vcm, set to "
            f"{settings[0] * 1e3:+.1f} and {settings[1] * 1e3:+.1f} mV")
        log(f"forced trim {trim}: cycles added a reference cycle, transistors "
            + " ".join(f"{a:+.4f}" for a in added) + ", model "
            + " ".join(f"{a:+.4f}" for a in model)
            + f", the model's forced state {steady[FORCED_STEADY - 1]:+.4f} {steady[-1]:+.4f}")
        log(f"forced trim {trim}: up {measured[0]:+.4f} against {predicted[0]:+.4f}, down "
            f"{measured[1]:+.4f} against {predicted[1]:+.4f} cycles, {share:.2f}%")
        worst = max(worst, share)
        low, high = min(low, down_peak), max(high, up_peak)
    return worst, low, high


def price(log):
    """CPU seconds and steps of every ngspice run this bench made, and their total."""
    total = 0.0
    for cost in spice.COSTS:
        total += cost["cpu_s"]
        attempt = f" (attempt {cost['attempt'] + 1})" if cost["attempt"] else ""
        counts = (f", {cost['points']} time points, {cost['rejected']} rejected"
                  if "points" in cost else ", failed")
        log(f"{cost['run']}{attempt}: {cost['cpu_s']:.1f} s of CPU{counts}")
    log(f"ngspice CPU time: {total:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--forced-only", action="store_true",
                        help="development only: the lock state and the forced case, no settling run")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        return measured(args, log)
    finally:
        price(log)


def print_forced(forced):
    share, low, high = forced
    print(f"agreement_forced_pct = {share:.2f}")
    print(f"forced_vprop_low_mv = {low * 1e3:.1f}")
    print(f"forced_vprop_high_mv = {high * 1e3:.1f}")


def measured(args, log):
    try:
        corner = Corner(args.corner, args.rundir)
        points, record, states = [], {}, {}
        p, levels, table, kp = lock_state(corner, log, points, states)
        if args.forced_only:
            log("development run: the forced case alone, without the settling run")
            forced = forced_case(corner, levels, log, states=states)
        else:
            error, spread = settle(corner, p, levels, table, kp, args.cycles, log, record)
    except (SimulationError, measure.MeasureError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    if args.forced_only:
        print_forced(forced)
        return 0
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"settle_spread_ps = {spread * 1e12:.3f}")
    failed, step, forced = False, None, None
    try:
        step = agreement(corner, p, levels, kp, record, points, log)
        print(f"agreement_step_pct = {step:.2f}")
    except (SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"loop: model agreement on the phase step: {failure}", file=sys.stderr)
        failed = True
    try:
        forced = forced_case(corner, levels, log, record["currents"], states)
        print_forced(forced)
    except (SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"loop: model agreement in the forced case: {failure}", file=sys.stderr)
        failed = True
    if failed:
        return 1
    print(f"agreement_pct = {worse_agreement(step, forced[0]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
