#!/usr/bin/env python3
"""Locked bench: the whole loop on transistors for ten reference cycles, started in lock."""

import argparse
import sys

import decks
import loop
import measure
import osc
from spice import ROOT, Corner, SimulationError, cpu_seconds, run

TREF = loop.TREF
N = loop.N
DIV_SEL = 2
LOOP = ROOT / "spice" / "tsp_loop.spice"

START_RELEASE = 0.3e-9
RESTART_RELEASE = 1.1e-9
PROBE = (0.5e-9, 0.7e-9)
RAMP = 20e-12

# One warm-up cycle precedes the ten measured ones. The reference moves 30 ps
# late from the fifth measured cycle and back from the eighth, and the spur is
# taken over the first four, before the step. Cycle indices below count from 0.
WARMUP = 1
CYCLES = 10
PHASE_STEP = 30e-12
LATE_FROM = 4
EARLY_FROM = 7
SPUR_CYCLES = 4
COUNT_GUARD = 5e-12

# The ring must run within 0.25% of 4 GHz between the restart's release and the
# first fb edge, or the run would not start in lock. The long run is not started
# otherwise.
RING_TOLERANCE = 2.5e-3
RING_SETTLED = 1.1e-9

# With steps of 4 ps and 2 ps the run stops with a time step too small near the
# ring's start or the restart's release, at the same instant in every repeat and
# with every solver option tried (trapezoidal, no KLU, default chgtol, itl4,
# abstol, reltol, rshunt). 1.5 ps passes at tt and ss, and at ff only 1 ps
# passes. The long run first tries the attempt that passed the alignment run.
# The alignment runs (6.4 ns with the operating point) took 80 s of CPU a ns at
# tt and 69 s at ss with 1.5 ps, and 87 s at tt and 89 s at ff with 1 ps, beside
# four to six other ngspice jobs on the machine.
ATTEMPTS = (
    (osc.OPTIONS, True, "1.5p"),
    (osc.OPTIONS, True, "1p"),
    (osc.OPTIONS, False, "1p"),
)
VECTORS = ["v(ref_src)", "v(ref)", "v(fb)", "v(xloop.ph0)", "v(xloop.vprop)", "v(xloop.vcm)"]


def static_level(name, node, high, vdd):
    return decks.logic_input(name, node, f"0 {0.0 if high else vdd}")


def reference_source(vdd, edges, delay):
    """Reference through a kit inverter, high from the start, with one probe pulse
    while restart holds the PFD and then rising edges at the given times."""
    points = [(0.0, 0.0)]

    def ramp(mid, level):
        before = points[-1][1]
        points.append((mid - RAMP / 2, before))
        points.append((mid + RAMP / 2, level))

    ramp(PROBE[0], vdd)
    ramp(PROBE[1], 0.0)
    for edge in edges:
        ramp(edge - TREF / 2 - delay, vdd)
        ramp(edge - delay, 0.0)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return "\n".join([f"Vref ref_src 0 PWL({pwl})", decks.kit_inverter("refdrv", "ref_src", "ref")])


def locked_deck(corner, p, levels, trim, edges, delay):
    vdd = corner.vdd
    roles = decks.band_roles(p)
    lines = [decks.supplies(vdd), f'.include "{LOOP}"',
             reference_source(vdd, edges, delay)]

    # CONTROLLER OUTPUTS
    # In lock the controller's outputs are static, so they are driven here as
    # levels. The pointer logic itself runs in the loop bench's settling run.
    for name in ("pump_en", "int_en"):
        lines.append(static_level(name, name, True, vdd))
    for name in ("guard", "force_up", "force_dn"):
        lines.append(static_level(name, name, False, vdd))
    for bit in range(5):
        lines.append(static_level(f"trim{bit}", f"trim{bit}", trim >> bit & 1, vdd))
    lines.append(static_level("div_sel1", "div_sel1", DIV_SEL >> 1 & 1, vdd))
    lines.append(static_level("div_sel0", "div_sel0", DIV_SEL & 1, vdd))
    for k in range(1, decks.CELLS + 1):
        lines.append(static_level(f"hi{k}", f"cell_hi{k}", roles[k] == "hi", vdd))
        lines.append(static_level(f"lo{k}", f"cell_lo{k}", roles[k] == "lo", vdd))
        lines.append(static_level(f"bup{k}", f"cell_bup{k}", False, vdd))
        lines.append(static_level(f"bdn{k}", f"cell_bdn{k}", False, vdd))

    # START AND RESTART
    # preset doubles as the ring's start, and only a short pulse at power-up is
    # given. Restart holds the PFD and both dividers until the ring has settled.
    end = START_RELEASE + RAMP
    lines.append(decks.logic_input("preset", "preset", f"0 0 {START_RELEASE:.6g} 0 {end:.6g} {vdd}"))
    end = RESTART_RELEASE + RAMP
    lines.append(decks.logic_input("restart", "restart",
                                   f"0 0 {RESTART_RELEASE:.6g} 0 {end:.6g} {vdd}"))

    # LOOP
    group = lambda stem: " ".join(f"{stem}{k}" for k in range(1, decks.CELLS + 1))
    lines.append("Xloop vdd vss ref pump_en int_en restart guard force_up force_dn "
                 "trim4 trim3 trim2 trim1 trim0 div_sel1 div_sel0 "
                 f"{group('cell_hi')} {group('cell_lo')} {group('cell_bup')} {group('cell_bdn')} preset "
                 f"{group('cmp_hi')} {group('cmp_lo')} wide miss fb "
                 + " ".join(f"out{k}" for k in range(decks.PHASES)) + " tsp_loop")

    # SPINE LOAD
    # Every phase output drives the first tap of the spine, with its own tap output
    # and lane loaded. With the outputs left open, the 40-fin drivers on their wire
    # loads alone stopped the run at the ring's start with a time step too small.
    for k in range(decks.PHASES):
        lines.append(f"Xtap{k} vdd vss out{k} tap{k} lane{k} tsp_tap")
        lines.append(f"Ctap{k} tap{k} vss 10f")
        lines.append(f"Clane{k} lane{k} vss 10f")

    lines.append(decks.bias_nodeset(vdd).replace("v(", "v(xloop."))
    ics = []
    for k in range(1, decks.CELLS + 1):
        latches = decks.cell_latch_ics(k, vdd).replace("v(xcell", "v(xloop.xcell")
        ics.append(f"v(xloop.xcell{k}.vc)={levels[k][0]:.6g} {latches}")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def run_first(corner, name, body, stop, attempts, log):
    """Each attempt in turn until one passes; the number of the one that passed and its data."""
    failures = []
    for number, (options, hints, step) in enumerate(attempts):
        before = cpu_seconds()
        try:
            data = run(corner, f"{name}_{number}", body, VECTORS, stop, step, options=options)
        except SimulationError as error:
            log(f"{name} with a {step} step failed: {error}")
            failures.append(str(error))
            continue
        spent = cpu_seconds() - before
        log(f"{name}: {stop * 1e9:.1f} ns with a {step} step in {spent:.0f} s of CPU, "
            f"{spent / (stop * 1e9):.1f} s a ns")
        return number, data
    raise SimulationError("; ".join(failures))


def rising(data, name, level, after=0.0):
    return [t for t in measure.crossings(data["time"], data[name], level) if t > after]


def align(corner, p, levels, trim, log):
    """First fb edge after restart, and the delay of the reference driver.

    The run holds the reference still after its probe pulse, so up to the first
    fb edge it is the locked run itself.
    """
    stop = RESTART_RELEASE + (N + 3) / loop.F_TARGET + 0.5e-9
    body = locked_deck(corner, p, levels, trim, [], 0.0)
    number, data = run_first(corner, "locked_align", body, stop, ATTEMPTS, log)
    level = corner.vdd / 2
    fb = rising(data, "v(fb)", level, RESTART_RELEASE)
    ref = rising(data, "v(ref)", level)
    if not fb:
        raise measure.MeasureError("no fb edge after restart")
    vco = rising(data, "v(xloop.ph0)", level, RING_SETTLED)
    ring = measure.frequency([t for t in vco if t < fb[0]], N - 2)
    log(f"ring in the loop at {ring / 1e9:.4f} GHz")
    if abs(ring / loop.F_TARGET - 1) > RING_TOLERANCE:
        raise measure.MeasureError(f"the ring runs at {ring / 1e9:.4f} GHz in the loop at the lock "
                                   f"levels, not within {RING_TOLERANCE:.2%} of "
                                   f"{loop.F_TARGET / 1e9:.1f} GHz")
    if len(ref) != 1:
        raise measure.MeasureError(f"{len(ref)} reference edges in the probe, expected 1")
    falls = measure.crossings(data["time"], data["v(ref_src)"], level, rising=False)
    if len(falls) != 1:
        raise measure.MeasureError(f"{len(falls)} falling edges of the probe, expected 1")
    delay = ref[0] - falls[0]
    log(f"first fb edge at {fb[0] * 1e9:.4f} ns, reference driver delay {delay * 1e12:.2f} ps")
    return number, fb[0], delay


def reference_edges(first):
    edges = []
    for k in range(WARMUP + CYCLES + 1):
        cycle = k - WARMUP
        shift = PHASE_STEP if LATE_FROM <= cycle < EARLY_FROM else 0.0
        edges.append(first + k * TREF + shift)
    return edges


def locked_run(corner, p, levels, trim, log):
    number, first, delay = align(corner, p, levels, trim, log)
    edges = reference_edges(first)
    stop = edges[-1] + TREF / 8
    body = locked_deck(corner, p, levels, trim, edges, delay)
    _, data = run_first(corner, "locked", body, stop, ATTEMPTS[number:], log)
    return data


def figures(data, vdd, log):
    level = vdd / 2
    ref = rising(data, "v(ref)", level, PROBE[1] + TREF / 4)
    if len(ref) != WARMUP + CYCLES + 1:
        raise measure.MeasureError(f"{len(ref)} reference edges, expected {WARMUP + CYCLES + 1}")
    window = ref[WARMUP:]
    fb_all = rising(data, "v(fb)", level, RESTART_RELEASE)
    errors = measure.phase_errors(window, fb_all, TREF)
    fb = [edge + error for edge, error in zip(window, errors)]
    vco = rising(data, "v(xloop.ph0)", level)
    for index, error in enumerate(errors):
        log(f"reference edge {WARMUP + index}: phase error {error * 1e12:+.2f} ps")

    # COUNT
    counts = measure.cycle_counts(fb, vco, COUNT_GUARD)
    log("VCO edges a reference cycle: " + " ".join(str(count) for count in counts))
    count_error = measure.count_error(counts, N)

    # SIGN
    offset = [a - b for a, b in zip(data["v(xloop.vprop)"], data["v(xloop.vcm)"])]
    vprop = measure.cycle_means(data["time"], offset, window)
    periods = measure.cycle_periods(vco, window)
    for index, (value, period) in enumerate(zip(vprop, periods)):
        log(f"cycle {index + 1}: vprop - vcm {value * 1e3:+.4f} mV, VCO period {period * 1e12:.4f} ps")
    sign_ok = measure.correction_ok(vprop, periods, range(LATE_FROM),
                                    {LATE_FROM: 1, EARLY_FROM: -1})

    # SPUR
    quiet = [t for t in vco if t >= window[0]][:SPUR_CYCLES * N]
    if len(quiet) < SPUR_CYCLES * N or quiet[-1] >= window[LATE_FROM]:
        raise measure.MeasureError("the VCO edges for the spur run past the phase step")
    spur = measure.reference_spur(quiet, N)
    return count_error, sign_ok, spur


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        corner = Corner(args.corner, args.rundir)
        p, levels, _, kp = loop.lock_state(corner, log)
        trim = loop.trim_code(corner, kp, log)
        log(f"band {p}, trim code {trim}")
        data = locked_run(corner, p, levels, trim, log)
        count_error, sign_ok, spur = figures(data, corner.vdd, log)
    except (SimulationError, measure.MeasureError) as error:
        print(f"locked: {error}", file=sys.stderr)
        return 1
    log(f"{cpu_seconds():.0f} s of CPU in ngspice in all")
    print(f"count_error = {count_error}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
