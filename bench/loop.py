#!/usr/bin/env python3
"""Loop bench: the loop with its logic, settling from preset codes and a phase error.

The settling run uses the transistor PFD, pumps, cells, mirror and bias with the
co-simulated logic, and a behavioural ring and divider fitted to oscillator runs
made here at the same corner.
"""

import argparse
import sys
from pathlib import Path

import decks
import measure
import osc
from spice import ROOT, Corner, SimulationError, run

TREF = 4e-9
N = 16
F_TARGET = N / TREF
PHASE_STEP = 50e-12
KP_STEP = 0.04
SETTLE_CYCLES = 45
WINDOW = 10

# The lock error counts only once the loop has settled: the phase error may move
# by at most this much over the last WINDOW cycles.
SETTLED_SPREAD = 1e-12
STEP = "10p"

# Gear damps the ringing that trapezoidal integration leaves after the cells'
# control edges, where the transient otherwise stops with a time step too small.
OPTIONS = "method=gear klu chgtol=1e-16 itl1=1000 itl6=1000"

# KLU's operating point of the settling deck at ff can end in NaN on every node,
# where the sparse solver converges.
SPARSE = "method=gear chgtol=1e-16 itl1=1000 itl6=1000"
FB_FIRST = 2.55e-9
LOAD_WITHOUT_PRESET = 0x80
K_P = 0.8e9
R_PROP = 1.5e3
COSIM = ROOT / "build" / "cosim" / "tsp_ctrl_cosim.spice"


def mean_after(data, name, start):
    values = [v for t, v in zip(data["time"], data[name]) if t > start]
    if not values:
        raise measure.MeasureError(f"no samples of {name} after {start:.3g} s")
    return sum(values) / len(values)


def fit_point(corner, name, levels, vprop_offset=0.0):
    freq, data = osc.ring_frequency(corner, name, levels, vprop_offset, extra=["v(vbn)", "v(vbp)"])
    return freq, mean_after(data, "v(vbn)", osc.SETTLED)


def solve_level(measure_at, low, high, f_low, f_high, log, steps=3):
    """Voltage in [low, high] where the ring runs at the target, by secant steps."""
    x0, f0, x1, f1 = low, f_low, high, f_high
    best = None
    for _ in range(steps):
        if f1 == f0:
            raise measure.MeasureError("flat tuning curve")
        guess = min(max(x1 + (F_TARGET - f1) * (x1 - x0) / (f1 - f0), low), high)
        freq = measure_at(guess)
        log(f"level {guess:.4f} V gives {freq / 1e9:.4f} GHz")
        best = guess
        if abs(freq - F_TARGET) < 2e6:
            break
        x0, f0, x1, f1 = x1, f1, guess, freq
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


def trim_code(kp, kres):
    """Trim code that sets K_P/N = 50 MHz at N = 16 for the measured Kp."""
    current = K_P / (kp * R_PROP * kres)
    code = round((current - 40e-6) / (120e-6 / 31))
    return min(max(code, 0), 31)


def settling_deck(corner, p, levels, table, kp, trim):
    """Loop with its logic, started at the levels with the feedback 50 ps late."""
    vdd = corner.vdd
    ref_edge = FB_FIRST - PHASE_STEP
    lines = [decks.supplies(vdd), model_subckt(table, kp), f'.include "{COSIM}"']

    # REFERENCE
    # Both clocks start away from their edges, with the reference high, so that
    # the PFD and the cells' comparators start settled and in precharge.
    lines.append(f"Vref ref_src 0 PULSE(0 {vdd} {ref_edge - TREF / 2 - 10e-12:.6g} 20p 20p "
                 f"{TREF / 2 - 20e-12:.6g} {TREF:.6g})")
    lines.append(decks.kit_inverter("refdrv", "ref_src", "ref"))
    lines.append(decks.kit_inverter("cellclk", "ref", "cell_clk"))

    # RESET, POINTER AND TRIM
    # The writes are sampled at the third and fourth reference edges, the first
    # two after the reset synchroniser. The pointer restore comes first, because
    # it also cancels the cold-start preset that would otherwise close the strong
    # switches at the third edge; the trim that calibration would reach follows.
    lines.append(decks.logic_input("rstn", "rst_n", f"0 {vdd} 1n {vdd} 1.02n 0"))
    we_on, swap, we_off = ref_edge + 1.5 * TREF, ref_edge + 2.5 * TREF, ref_edge + 3.5 * TREF
    lines.append(f"Vwe reg_we 0 PWL(0 0 {we_on:.6g} 0 {we_on + 20e-12:.6g} {vdd} "
                 f"{we_off:.6g} {vdd} {we_off + 20e-12:.6g} 0)")
    first = {"addr": 5, "data": LOAD_WITHOUT_PRESET | p}
    second = {"addr": 3, "data": trim}

    def word(name, bits, key):
        for bit in range(bits - 1, -1, -1):
            a = vdd * (first[key] >> bit & 1)
            b = vdd * (second[key] >> bit & 1)
            lines.append(f"V{name}{bit} reg_{name}{bit} 0 PWL(0 {a} {swap:.6g} {a} "
                         f"{swap + 20e-12:.6g} {b})")

    word("addr", 3, "addr")
    word("wdata", 8, "data")

    # LOGIC
    names = lambda stem: " ".join(f"{stem}{k}" for k in range(1, 9))
    data = " ".join(f"reg_wdata{b}" for b in range(7, -1, -1))
    trims = "trim4 trim3 trim2 trim1 trim0"
    lines.append(f"Xctrl vdd vss ref fb rst_n {names('cmp_hi')} {names('cmp_lo')} wide miss "
                 f"reg_we reg_addr2 reg_addr1 reg_addr0 {data} "
                 f"{names('cell_hi')} {names('cell_lo')} {names('cell_bup')} "
                 f"pump_en int_en guard force_up force_dn {trims} div_sel1 div_sel0 "
                 f"restart preset range_edge locked p2 p1 p0 tsp_ctrl_cosim")

    # LOOP
    lines.append("Xbias vdd vss div_sel1 div_sel0 nbias pbias nint vcm vu vd tsp_bias")
    lines.append(decks.bias_nodeset(vdd))
    lines.append("Xpfd vdd vss ref fb pump_en int_en restart guard force_up force_dn "
                 "up upb dn dnb upi dni wide miss tsp_pfd")
    lines.append(f"Xcp vdd vss up upb dn dnb {trims} nbias vcm vprop tsp_cpprop")
    for k in range(1, 9):
        lines.append(decks.cell(k, "upi", "dni", f"cell_hi{k}", f"cell_lo{k}", f"cell_bup{k}",
                                "preset", "cell_clk"))
    lines.append("Xmirror vdd vss isum nbias vbp vbn tsp_mirror")
    lines.append("Xvco vdd vss vbn vprop vcm fb tsp_ring_div_model")
    ics = [f"v(xcell{k}.vc)={levels[k][0]:.6g} " + decks.cell_latch_ics(k, vdd) for k in range(1, 9)]
    ics.append("v(xvco.phase)=0")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def lock_state(corner, log):
    """Band, cell levels, frequency table and Kp at the target, from oscillator runs.

    The search walks from the mid-scale band to the band that holds the target,
    then finds the tuning cell's level by secant steps.
    """
    vdd = corner.vdd
    vu, vd = osc.VU_SHARE * vdd, osc.VD_SHARE * vdd
    table = []

    def at(name, levels, offset=0.0):
        freq, vbn = fit_point(corner, name, levels, offset)
        if offset == 0.0:
            table.append((vbn, freq))
        log(f"{name}: {freq / 1e9:.4f} GHz, vbn {vbn:.4f} V")
        return freq

    p = 4
    for _ in range(7):
        middle = at(f"loop_p{p}_mid", osc.band_levels(p, vdd, 0.0, vdd))
        if F_TARGET <= middle:
            bottom = at(f"loop_p{p}_bottom", osc.band_levels(p, vd, 0.0, vdd))
            if bottom < F_TARGET or p == 1:
                break
            p -= 1
        else:
            top = at(f"loop_p{p}_top", osc.band_levels(p, vdd, vu, vdd))
            if top > F_TARGET or p == 7:
                break
            p += 1
    if F_TARGET <= middle:
        if bottom >= F_TARGET:
            raise measure.MeasureError(f"the lowest band starts above {F_TARGET / 1e9:.2f} GHz")
        measure_at = lambda v: at(f"loop_low_{v:.4f}", osc.band_levels(p, v, 0.0, vdd))
        v_low = solve_level(measure_at, vd, vdd, bottom, middle, log)
        levels = osc.band_levels(p, v_low, 0.0, vdd)
    else:
        if top <= F_TARGET:
            raise measure.MeasureError(f"the highest band ends below {F_TARGET / 1e9:.2f} GHz")
        measure_at = lambda v: at(f"loop_up_{v:.4f}", osc.band_levels(p, vdd, v, vdd))
        v_up = solve_level(measure_at, 0.0, vu, middle, top, log)
        levels = osc.band_levels(p, vdd, v_up, vdd)
    f_plus = at("loop_kp_plus", levels, KP_STEP)
    f_minus = at("loop_kp_minus", levels, -KP_STEP)
    kp = (f_plus - f_minus) / (2 * KP_STEP)
    log(f"band {p}, Kp = {kp / 1e9:.3f} GHz/V at the lock point")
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


def settle(corner, p, levels, table, kp, cycles, log):
    stop = (cycles + 4) * TREF
    trim = trim_code(kp, corner.kres)
    log(f"trim code {trim}")
    body = settling_deck(corner, p, levels, table, kp, trim)
    data = run(corner, "loop_settle", body, ["v(ref)", "v(fb)", "v(vprop)", "v(p2)", "v(p1)", "v(p0)"]
               + [f"v(xcell{k}.vc)" for k in range(1, 9)], stop, STEP,
               options=OPTIONS, fallbacks=((SPARSE, True, None), (OPTIONS, False, None),
                                           (OPTIONS, True, "5p")))
    level = corner.vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], level)
    fb = measure.crossings(data["time"], data["v(fb)"], level)
    errors = measure.phase_errors(ref[1:], fb, TREF)
    for index in range(0, len(errors), 8):
        log(f"cycle {index + 2}: phase error {errors[index] * 1e12:+.2f} ps")
    log(f"cycle {len(errors) + 1}: phase error {errors[-1] * 1e12:+.2f} ps")
    error = measure.lock_error(ref, fb, TREF, WINDOW)
    spread = measure.settling_spread(ref, fb, TREF, WINDOW)
    if spread > SETTLED_SPREAD:
        raise measure.MeasureError(
            f"not settled after {cycles} cycles: the phase error moved {spread * 1e12:.2f} ps "
            f"over the last {WINDOW}, so its lock error ({error * 1e12:.2f} ps) is no settled figure")
    return error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.rundir)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        p, levels, table, kp = lock_state(corner, log)
        error = settle(corner, p, levels, table, kp, args.cycles, log)
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"lock_error_ps = {error * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
