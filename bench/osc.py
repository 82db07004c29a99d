#!/usr/bin/env python3
"""Oscillator bench: band edges of ring, mirror, cells and bias, and the dividers' margin."""

import argparse
import resource
import sys

import decks
import measure
from spice import Corner, SimulationError, run

VU_SHARE = 0.57
VD_SHARE = 0.43
PROP_SWING = 0.16
DIVIDER_CODES = (0, 1, 2, 3)
DIVIDER_FIRST = 1.1
DIVIDER_TOP = 2.0
DIVIDER_BELOW = 1.0
DIVIDER_RELEASE = 0.3e-9
DIVIDER_START = 0.4e-9

# SOLVER SETTINGS
# The default charge tolerance is coarse beside 0.15 fF wire loads, and a fine
# one with Gear integration keeps fast edges from stopping a run with a time
# step too small. KLU and the default iteration limit found the operating point
# of the whole oscillator deck in about 8 s where the sparse solver with 1000
# iterations took 40 s; the operating point at ff needs more source steps than
# the default. These settings serve the operating points, the dividers and the
# locked bench.
OPTIONS = "method=gear klu chgtol=1e-16 itl6=1000"

# KLU's operating point at ff can end in NaN on every node where the sparse
# solver with 1,000 iterations converges, so the sparse solver is the fallback.
SPARSE = "method=gear chgtol=1e-16 itl1=1000 itl6=1000"

# A failed run is tried again with other settings, each once.
FALLBACKS = (
    (OPTIONS, True, "2p"),
    (SPARSE, True, "2p"),
    (SPARSE, False, "1p"),
)
DIVIDER_FALLBACKS = (
    (OPTIONS, True, "0.5p"),
    (SPARSE, True, "0.5p"),
)
OPERATING_POINT_FALLBACKS = (
    (SPARSE, True, None),
    (SPARSE, False, None),
)

# The ring's transient takes the trapezoidal rule at a 1 ps step limit, because
# Gear's damping slows the edges. At the top of band 7 with vprop at vcm + 0.16 V,
# Gear at 1 ps read 0.14% low against a trapezoidal run at 0.2 ps with reltol
# 1e-4, and 0.5% low with its step left to the truncation error, where the
# trapezoidal rule at 1 ps read within 0.06% at tt, ss and ff. A 1.5 ps limit
# read 0.1% low, and 2 ps stopped with a time step too small.
RING_OPTIONS = "method=trap klu chgtol=1e-16 itl6=1000"
RING_SPARSE = "method=trap chgtol=1e-16 itl1=1000 itl6=1000"
RING_STEP = "1p"
RING_FALLBACKS = (
    (RING_OPTIONS, True, "0.5p"),
    (RING_SPARSE, True, "0.5p"),
)

# RING TIMING
# The ring settles to its frequency within 0.5 ns of the start's release at every
# corner: in runs of 3 ns, edges from 0.8 to 1.8 ns gave the frequency of edges from
# 1.2 to 3.0 ns within 0.1%. Edges are counted from there.
START_RELEASE = 0.3e-9
SETTLED = 0.8e-9
STOP = 1.8e-9

BIAS_NODES = ("nbias", "pbias", "nint", "vcm", "vu", "vd", "isum", "vbp", "vbn",
              "xmirror.rg", "xmirror.rs", "xmirror.rp", "xmirror.nb")

# RING STAIRCASE
# The band ends and the top run as one staircase of the cells' current, each level
# from its own cells' operating point, in rising order with the top last. The
# first level is read as a single run is, from edges over SETTLED to STOP, and
# every later one is held STAIRCASE_HOLD and read after STAIRCASE_SETTLE.
#
# The staircase keeps the single runs' 1 ps step limit. At tt, ss and ff it read
# every band end within 0.004% and the top within 0.005% of the single runs, and
# every printed figure the same but fmax_ghz at tt and ff, 0.1 MHz low, and
# overlap_pct at ff, 30.2648 against 30.2661 on either side of a rounding. It took
# 20,100 to 22,200 time points against 27,200 to 29,500 (168 s of CPU against 364 s at
# tt). At 1.5 ps it read up to 0.024% low at ff and moved fmax_ghz by up to
# 1.2 MHz. Where KLU misses the run's operating point, the sparse solver is tried
# at the same step before the step is halved.
STAIRCASE_HOLD = 1.3e-9
STAIRCASE_SETTLE = 0.3e-9
STAIRCASE_RAMP = 20e-12
STAIRCASE_FALLBACKS = ((RING_SPARSE, True, RING_STEP),) + RING_FALLBACKS

# The cells' state is the operating point, the first row of a transient to 1e-14 s.
# With its step limit at the whole run, that transient ends in 16 time points
# instead of 59, and the operating point comes out the same to every written
# digit (all band ends at tt).
STATE_STOP = "1e-14"
STATE_FALLBACKS = tuple(fallback + (STATE_STOP,) for fallback in OPERATING_POINT_FALLBACKS)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start_input(vdd):
    return decks.logic_input("start", "start",
                             f"0 0 {START_RELEASE:.4g} 0 {START_RELEASE + 20e-12:.4g} {vdd}")


def cells_deck(corner, levels):
    """Bias, mirror and the eight cells with their voltages set by levels. The
    cells' current reaches the mirror through Vcells."""
    vdd = corner.vdd
    lines = [decks.supplies(vdd), decks.bias(div_sel=2), decks.bias_nodeset(vdd)]
    ics = []
    for index in range(1, decks.CELLS + 1):
        level, role = levels[index]
        hi = "vdd" if role == "hi" else "vss"
        lo = "vdd" if role == "lo" else "vss"
        bup = "vdd" if role == "lower" else "vss"
        lines.append(decks.cell(index, "vss", "vss", hi, lo, bup, "vss", "vss"))
        ics.append(f"v(xcell{index}.vc)={level:.6g} " + decks.cell_latch_ics(index, vdd))
    lines.append("Vcells isum_mirror isum 0")
    lines.append("Xmirror vdd vss isum_mirror nbias vbp vbn tsp_mirror")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def ring_deck(corner, cells_current, vprop_offset=0.0):
    """Bias, mirror, ring and phase loads, with the cells replaced by the current
    they sink."""
    vdd = corner.vdd
    return "\n".join([
        decks.supplies(vdd),
        decks.bias(div_sel=2),
        f"Icells isum vss {cells_current:.9g}",
        decks.oscillator(),
        f"Vprop vprop vcm {vprop_offset}",
        start_input(vdd),
        decks.phase_loads(),
    ])


def band_levels(p, v_low, v_up, vdd):
    """Voltage and role of each cell in band p with the active pair at v_low and v_up."""
    levels = {}
    for index, role in decks.band_roles(p).items():
        if role == "hi":
            levels[index] = (vdd, role)
        elif role == "lo":
            levels[index] = (0.0, role)
        elif index == p:
            levels[index] = (v_low, "lower")
        else:
            levels[index] = (v_up, "upper")
    return levels


def ring_frequency(corner, name, levels, vprop_offset=0.0, extra=(), ring_ics=""):
    """Frequency of ph0 at the given cell levels, and the transient's vectors.

    The cells hold their levels through the run and only sink a DC current, yet
    they are most of the devices. Each point therefore takes two runs: the
    operating point of bias, mirror and cells, which gives the cells' current and
    the bias levels, and the transient of bias, mirror, ring and phase loads with
    the cells replaced by that current and the bias started at those levels.
    Against the transient of the whole deck with the cells on transistors, this
    read within 0.003% at the top of band 7 at tt and ff and at the bottom of
    band 1 at tt. The operating point without ring and loads takes a third of
    the CPU time of one with them, and the transient's own operating point
    converges only with the bias levels given.
    """
    state = run(corner, f"{name}_op", cells_deck(corner, levels),
                ["i(vcells)"] + [f"v({node})" for node in BIAS_NODES], 1e-14, "1e-14",
                options=OPTIONS, fallbacks=OPERATING_POINT_FALLBACKS)
    levels_ic = " ".join(f"v({node})={state[f'v({node})'][0]:.9g}" for node in BIAS_NODES)
    body = ring_deck(corner, state["i(vcells)"][0], vprop_offset)
    body += f"\n.ic {levels_ic}{ring_ics}"
    data = run(corner, name, body, ["v(ph0)"] + list(extra), STOP, RING_STEP,
               options=RING_OPTIONS, fallbacks=RING_FALLBACKS)
    edges = [t for t in measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2)
             if t > SETTLED]
    freq = measure.frequency(edges, len(edges) - 1)
    return freq, data


def cells_state(corner, name, levels):
    """Summed current of the cells and the bias levels at their operating point."""
    state = run(corner, name, cells_deck(corner, levels),
                ["i(vcells)"] + [f"v({node})" for node in BIAS_NODES], float(STATE_STOP), STATE_STOP,
                options=OPTIONS, fallbacks=STATE_FALLBACKS, limit=STATE_STOP)
    return state["i(vcells)"][0], {node: state[f"v({node})"][0] for node in BIAS_NODES}


def staircase_windows(count):
    """(start, end) of the edges read at each of count levels of a staircase."""
    windows = [(SETTLED, STOP)]
    for k in range(count - 1):
        begin = STOP + k * STAIRCASE_HOLD
        windows.append((begin + STAIRCASE_SETTLE, begin + STAIRCASE_HOLD))
    return windows


def staircase_deck(corner, currents, offsets, levels):
    """The ring deck with the cells sinking each current in turn and vprop at vcm plus
    the matching offset, its operating point found from the bias levels given.

    The levels are hints (.nodeset), not initial conditions: with them held as
    .ic, the operating point at tt, 0.735 V, 0 C ended in NaN on every node under
    both solvers, and with them as hints it converged. At the other eleven range
    conditions, where both converged, the two read the same band ends to every
    printed digit.
    """
    vdd = corner.vdd
    sink, prop = [f"0 {currents[0]:.9g}"], [f"0 {offsets[0]:.6g}"]
    for k, (start, _) in enumerate(staircase_windows(len(currents))[1:], 1):
        begin = start - STAIRCASE_SETTLE
        sink.append(f"{begin:.6g} {currents[k - 1]:.9g} {begin + STAIRCASE_RAMP:.6g} {currents[k]:.9g}")
        prop.append(f"{begin:.6g} {offsets[k - 1]:.6g} {begin + STAIRCASE_RAMP:.6g} {offsets[k]:.6g}")
    return "\n".join([
        decks.supplies(vdd),
        decks.bias(div_sel=2),
        f"Icells isum vss PWL({' '.join(sink)})",
        decks.oscillator(),
        f"Vprop vprop vcm PWL({' '.join(prop)})",
        start_input(vdd),
        decks.phase_loads(),
        ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in levels.items()),
    ])


def plateau_frequencies(times, values, level, windows):
    """Frequency of the rising edges inside each (start, end) window."""
    edges = measure.crossings(times, values, level)
    found = []
    for start, end in windows:
        inside = [t for t in edges if start < t <= end]
        if len(inside) < 2:
            raise measure.MeasureError(f"{len(inside)} rising edge(s) between "
                                       f"{start * 1e9:.2f} and {end * 1e9:.2f} ns")
        found.append(measure.frequency(inside, len(inside) - 1))
    return found


def staircase_frequencies(corner, name, cases):
    """Frequency of ph0 at each (name, levels, vprop offset) of cases, in their order.

    Every case takes its own operating point of bias, mirror and cells, and one
    ring run then steps through their currents, lowest first and raised vprop last.
    The run starts at the bias levels of its first level, and the mirror follows
    every later step within STAIRCASE_SETTLE.
    """
    states = [cells_state(corner, f"{case}_op", levels) for case, levels, _ in cases]
    order = sorted(range(len(cases)), key=lambda k: (cases[k][2], states[k][0]))
    currents = [states[k][0] for k in order]
    offsets = [cases[k][2] for k in order]
    windows = staircase_windows(len(cases))
    data = run(corner, name, staircase_deck(corner, currents, offsets, states[order[0]][1]),
               ["v(ph0)"], windows[-1][1], RING_STEP, options=RING_OPTIONS,
               fallbacks=STAIRCASE_FALLBACKS)
    found = plateau_frequencies(data["time"], data["v(ph0)"], corner.vdd / 2, windows)
    frequencies = [None] * len(cases)
    for k, freq in zip(order, found):
        frequencies[k] = freq
    return frequencies


def band_points(corner, log):
    """Frequency at both ends of every band, and the ring's top with vprop raised."""
    vdd = corner.vdd
    vu, vd = VU_SHARE * vdd, VD_SHARE * vdd
    ends = [(p, v_low, v_up) for p in range(1, 8) for v_low, v_up in ((vd, 0.0), (vdd, vu))]
    cases = [(f"osc_p{p}_{v_low:.3f}_{v_up:.3f}", band_levels(p, v_low, v_up, vdd), 0.0)
             for p, v_low, v_up in ends]
    cases.append(("osc_top", band_levels(7, vdd, vdd, vdd), PROP_SWING))
    *found, top = staircase_frequencies(corner, "osc_ring", cases)
    points = dict(zip(ends, found))
    for (p, v_low, v_up), freq in points.items():
        log(f"F({p}, {v_low:.3f}, {v_up:.3f}) = {freq / 1e9:.4f} GHz")
    log(f"ring top with vprop at vcm + {PROP_SWING} V: {top / 1e9:.4f} GHz")
    return points, top, vd, vu


def band_figures(corner, log):
    """Bottom and top of every band, the ring's top and the least overlap."""
    points, top, vd, vu = band_points(corner, log)
    bands = measure.band_limits(points, vd, vu, corner.vdd)
    return bands, top, measure.band_overlap(bands)


def print_band_figures(bands, overlap):
    print(f"fmin_ghz = {min(low for low, _ in bands.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high for _, high in bands.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")


def range_points(corner, log):
    """Band 1's bottom and band 7's top, the lowest and highest band ends.

    Every cell below the pointer is held high and every cell above it low, so the
    bands rise with the pointer: band 1's bottom is the lowest band end and band
    7's top the highest, as the whole set of band ends has read at every run of
    the bench. Both come from the staircase of band_points, cut to these two levels.
    """
    vdd = corner.vdd
    vu, vd = VU_SHARE * vdd, VD_SHARE * vdd
    cases = [(f"osc_p1_{vd:.3f}_0.000", band_levels(1, vd, 0.0, vdd), 0.0),
             (f"osc_p7_{vdd:.3f}_{vu:.3f}", band_levels(7, vdd, vu, vdd), 0.0)]
    low, high = staircase_frequencies(corner, "osc_range", cases)
    log(f"F(1, {vd:.3f}, 0.000) = {low / 1e9:.4f} GHz")
    log(f"F(7, {vdd:.3f}, {vu:.3f}) = {high / 1e9:.4f} GHz")
    if high <= low:
        raise measure.MeasureError(f"band 7's top {high:.4g} is not above band 1's bottom {low:.4g}")
    return low, high


def divider_deck(corner, freq, code):
    """Both dividers at code, clocked through kit inverters and a phase buffer.

    The clock source is a sine, which the inverters square up: a pulse source
    puts four breakpoints in every period, and the run then takes several small
    steps after each.
    """
    vdd = corner.vdd
    m1 = "vdd" if code & 2 else "vss"
    m0 = "vdd" if code & 1 else "vss"
    release = DIVIDER_RELEASE
    return "\n".join([
        decks.supplies(vdd),
        f"Vclk clk_src 0 SIN({vdd / 2} {vdd / 2} {freq} 0 0 -90)",
        decks.kit_inverter("clk1", "clk_src", "clk_b"),
        decks.kit_inverter("clk2", "clk_b", "clk_in"),
        "Xbuf vdd vss clk_in ck tsp_phbuf",
        decks.logic_input("rst", "rst", f"0 0 {release:.4g} 0 {release + 20e-12:.4g} {vdd}"),
        "Xdiv2 vdd vss ck rst q qb tsp_div2",
        f"Xdivm vdd vss q rst {m1} {m0} fb tsp_divm",
        decks.kit_inverter("fbload", "fb", "fb_load"),
    ])


def divides(corner, freq, code, log):
    """Whether both dividers at code divide a clock at freq correctly.

    The run lasts until the third feedback edge after the reset's release and
    eight clock periods more. With Gear at a 1 ps step limit the feedback edges
    fell within 0.5 ps of those of a trapezoidal run at a hundredth of the period
    with reltol 1e-4, and their intervals within 0.1 ps, at 9.7 and 17.6 GHz at
    tt. At 2 ps a run at 9.1 GHz stopped with a time step too small.
    """
    modulus = 2 * (6 + code)
    period = 1.0 / freq
    stop = DIVIDER_START + (3 * modulus + 8) * period
    data = run(corner, f"div_{code}_{freq / 1e9:.3f}", divider_deck(corner, freq, code),
               ["v(fb)"], stop, "1p", options=OPTIONS, fallbacks=DIVIDER_FALLBACKS)
    edges = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2)
    correct = measure.division_ok(edges, period, modulus, DIVIDER_START, stop)
    log(f"divide by {modulus} at {freq / 1e9:.3f} GHz: {'correct' if correct else 'wrong'}")
    return correct


def next_divider_step(tested):
    """The next multiple of the ring's top to test, from {multiple: every code correct}.

    The search tries 1.1 and then 2.0, and halves a failed span once, so that both
    ends of the bracket are named in at most three frequencies.
    """
    if DIVIDER_FIRST not in tested:
        return DIVIDER_FIRST
    if not tested[DIVIDER_FIRST]:
        return DIVIDER_BELOW if DIVIDER_BELOW not in tested else None
    if DIVIDER_TOP not in tested:
        return DIVIDER_TOP
    middle = round((DIVIDER_FIRST + DIVIDER_TOP) / 2, 3)
    if not tested[DIVIDER_TOP] and middle not in tested:
        return middle
    return None


def divider_results(corner, ring_max, log):
    tested = {}
    results = []
    step = next_divider_step(tested)
    while step is not None:
        freq = ring_max * step
        outcomes = [divides(corner, freq, code, log) for code in DIVIDER_CODES]
        tested[step] = all(outcomes)
        results.append((freq, tested[step]))
        step = next_divider_step(tested)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    parser.add_argument("--temp", type=float, help="temperature outside signoff, the corner's own if left out")
    parser.add_argument("--vdd", type=float, help="supply outside signoff, the corner's own if left out")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--range", action="store_true",
                      help="only the lowest and highest band ends (fmin_ghz, fmax_ghz)")
    mode.add_argument("--bands", action="store_true",
                      help="only the band ends (fmin_ghz, fmax_ghz, overlap_pct)")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.rundir, temp=args.temp, vdd=args.vdd)
    log = lambda text: print(f"# {text}", flush=True)
    if args.range:
        return range_main(corner, log)
    if args.bands:
        return bands_main(corner, log)
    try:
        bands, ring_max, overlap = band_figures(corner, log)

        # An even ring has a latched state with both outputs of a stage equal,
        # and start must pull it out.
        latched = f" v(ph0)={corner.vdd} v(ph4)={corner.vdd} v(ph1)=0 v(ph5)=0"
        freq, _ = ring_frequency(corner, "osc_latched", band_levels(4, corner.vdd, 0.0, corner.vdd),
                                 ring_ics=latched)
        log(f"released from the latched state: {freq / 1e9:.4f} GHz")
        results = divider_results(corner, ring_max, log)
        margin, fail = measure.divider_bracket(results, ring_max)
    except (SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    log(f"ngspice CPU time: {cpu_seconds():.0f} s")
    print_band_figures(bands, overlap)

    # DIVIDER BRACKET
    # Where even the lowest tested frequency failed, no frequency passed and the
    # margin is printed as -100%, which no limit can take for a pass.
    if margin is None:
        log(f"no tested frequency divided correctly, down to {fail / 1e9:.3f} GHz")
        margin = -100.0
    print(f"divider_margin_pct = {margin:.2f}")
    if fail is None:
        top = max(freq for freq, _ in results)
        log(f"no divider failed up to {top / 1e9:.3f} GHz, the highest tested, "
            "so the margin is a lower bound")
    else:
        print(f"divider_fail_ghz = {fail / 1e9:.3f}")
    return 0


def range_main(corner, log):
    """The range at a corner, from band 1's bottom and band 7's top alone."""
    log(f"{corner.process} at {corner.vdd:g} V and {corner.temp:g} C, kres = kcap = {corner.kres:g}")
    try:
        low, high = range_points(corner, log)
    except (SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    log(f"ngspice CPU time: {cpu_seconds():.0f} s")
    print(f"fmin_ghz = {low / 1e9:.4f}")
    print(f"fmax_ghz = {high / 1e9:.4f}")
    return 0


def bands_main(corner, log):
    """Every band end at a corner, without the latched start and the dividers."""
    log(f"{corner.process} at {corner.vdd:g} V and {corner.temp:g} C, kres = kcap = {corner.kres:g}")
    try:
        bands, _, overlap = band_figures(corner, log)
    except (SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    log(f"ngspice CPU time: {cpu_seconds():.0f} s")
    print_band_figures(bands, overlap)
    return 0


if __name__ == "__main__":
    sys.exit(main())
