#!/usr/bin/env python3
"""Oscillator bench: band edges of ring, mirror, cells and bias, and the dividers' margin."""

import argparse
import sys

import decks
import measure
from spice import Corner, SimulationError, run

VU_SHARE = 0.75
VD_SHARE = 0.25
PROP_SWING = 0.16
DIVIDER_STEPS = (1.1, 1.5, 2.0)
DIVIDER_CODES = (0, 3)

# The default charge tolerance is coarse beside 0.15 fF wire loads, and
# trapezoidal ringing after fast edges stops some runs with a time step too
# small; a fine charge tolerance and Gear integration avoid both. KLU and the
# default iteration limit find the operating point of ring, mirror, eight cells
# and bias in about 8 s where the sparse solver with 1000 iterations took 40 s;
# the operating point at ff needs more source steps than the default.
OPTIONS = "method=gear klu chgtol=1e-16 itl6=1000"

# KLU's operating point at ff can end in NaN on every node where the sparse
# solver with 1,000 iterations converges, so the sparse solver is the fallback.
SPARSE = "method=gear chgtol=1e-16 itl1=1000 itl6=1000"

# At ff the start of the ring stops some runs at a 4 ps step limit with a time
# step too small, deterministically at the same instant, where a 2 ps limit
# passes. A failed run is tried again with other settings, each once.
FALLBACKS = (
    (OPTIONS, True, "2p"),
    (SPARSE, True, "2p"),
    (SPARSE, False, "1p"),
)


# The ring settles to its frequency within 0.8 ns of the start's release at every
# corner: in runs of 3 ns, edges from 0.8 to 1.8 ns gave the frequency of edges from
# 1.2 to 3.0 ns within 0.1%. Edges are counted from there.
SETTLED = 0.8e-9
STOP = 1.8e-9


def oscillator_deck(corner, levels, vprop_offset=0.0, ring_ics=""):
    """Ring, mirror, eight cells and bias with the cell voltages set by levels."""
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
    lines.append(f"Vprop vprop vcm {vprop_offset}")
    lines.append(decks.logic_input("start", "start", f"0 0 0.3n 0 0.32n {vdd}"))
    lines.append(decks.oscillator())
    lines.append(decks.phase_loads())
    lines.append(".ic " + " ".join(ics) + ring_ics)
    return "\n".join(lines)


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
    body = oscillator_deck(corner, levels, vprop_offset, ring_ics)
    data = run(corner, name, body, ["v(ph0)"] + list(extra), STOP, "4p", options=OPTIONS,
               fallbacks=FALLBACKS)
    edges = [t for t in measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2)
             if t > SETTLED]
    freq = measure.frequency(edges, len(edges) - 1)
    return freq, data


def band_points(corner, log):
    vdd = corner.vdd
    vu, vd = VU_SHARE * vdd, VD_SHARE * vdd
    points = {}
    for p in range(1, 8):
        for v_low, v_up in ((vd, 0.0), (vdd, vu)):
            freq, _ = ring_frequency(corner, f"osc_p{p}_{v_low:.3f}_{v_up:.3f}",
                                     band_levels(p, v_low, v_up, vdd))
            points[(p, v_low, v_up)] = freq
            log(f"F({p}, {v_low:.3f}, {v_up:.3f}) = {freq / 1e9:.4f} GHz")
    return points, vd, vu


def divider_deck(corner, freq, code):
    vdd = corner.vdd
    period = 1.0 / freq
    rise = min(15e-12, period / 6)
    m1 = "vdd" if code & 2 else "vss"
    m0 = "vdd" if code & 1 else "vss"
    return "\n".join([
        decks.supplies(vdd),
        f"Vclk clk_src 0 PULSE(0 {vdd} 0.2n {rise} {rise} {period / 2 - rise} {period})",
        decks.kit_inverter("clk1", "clk_src", "clk_b"),
        decks.kit_inverter("clk2", "clk_b", "clk_in"),
        "Xbuf vdd vss clk_in ck tsp_phbuf",
        decks.logic_input("rst", "rst", f"0 0 1n 0 1.02n {vdd}"),
        "Xdiv2 vdd vss ck rst q qb tsp_div2",
        f"Xdivm vdd vss q rst {m1} {m0} fb tsp_divm",
        decks.kit_inverter("fbload", "fb", "fb_load"),
    ])


def divides(corner, freq, code):
    modulus = 2 * (6 + code)
    period = 1.0 / freq
    stop = 1.1e-9 + (3 * modulus + 8) * period
    data = run(corner, f"div_{code}_{freq / 1e9:.3f}", divider_deck(corner, freq, code),
               ["v(fb)"], stop, f"{min(1e-12, period / 100):.3g}", options=OPTIONS,
               fallbacks=FALLBACKS)
    edges = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2)
    if len(edges) < 3:
        return False
    cycles = [(later - earlier) / period for earlier, later in zip(edges[-3:], edges[-2:])]
    return all(abs(count - modulus) < 0.25 for count in cycles)


def divider_results(corner, ring_max, log):
    results = []
    for step in DIVIDER_STEPS:
        freq = ring_max * step
        correct = all(divides(corner, freq, code) for code in DIVIDER_CODES)
        log(f"dividers at {freq / 1e9:.3f} GHz: {'correct' if correct else 'wrong count'}")
        results.append((freq, correct))
        if not correct:
            break
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.rundir)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        points, vd, vu = band_points(corner, log)
        bands = measure.band_limits(points, vd, vu, corner.vdd)

        # An even ring has a latched state with both outputs of a stage equal,
        # and start must pull it out.
        latched = f" v(ph0)={corner.vdd} v(ph4)={corner.vdd} v(ph1)=0 v(ph5)=0"
        freq, _ = ring_frequency(corner, "osc_latched", band_levels(4, corner.vdd, 0.0, corner.vdd),
                                 ring_ics=latched)
        log(f"released from the latched state: {freq / 1e9:.4f} GHz")
        ring_max, _ = ring_frequency(corner, "osc_top", band_levels(7, corner.vdd, corner.vdd, corner.vdd),
                                     vprop_offset=PROP_SWING)
        log(f"ring top with vprop at vcm + {PROP_SWING} V: {ring_max / 1e9:.4f} GHz")
        margin = measure.divider_margin(divider_results(corner, ring_max, log), ring_max)
    except (SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    print(f"fmin_ghz = {min(low for low, _ in bands.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high for _, high in bands.values()) / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap(bands):.2f}")
    print(f"divider_margin_pct = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
