#!/usr/bin/env python3
"""Locked bench: the whole loop on transistors for ten reference cycles, started in lock."""

import argparse
import math
import re
import sys

import decks
import loop
import measure
import spice
from spice import ROOT, Corner, SimulationError, cpu_seconds, run

TREF = loop.TREF
N = loop.N
DIV_SEL = 2
LEVELS = [ROOT / "spice" / name for name in ("tsp_loop.spice", "tsp_spine.spice", "tsp_top.spice")]
LANES = 4

START_RELEASE = 0.3e-9
RESTART_RELEASE = 0.8e-9
PROBE = (0.5e-9, 0.7e-9)
RAMP = 20e-12

# The PFD stays disabled (en low) until the first fb edge after the restart has
# been seen, so the run finds its own alignment. The reference then rises at that
# edge plus whole periods and the PFD is enabled ENABLE_AT of a period after it,
# while ref and fb are both low, so the first comparison is the first measured
# edge. The reference moves 30 ps late from the fifth measured cycle and back
# from the eighth, and the spur is taken over the first four, before the step.
# Cycle indices below count from 0.
WARMUP = 0
CYCLES = 10
PHASE_STEP = 30e-12
LATE_FROM = 4
EARLY_FROM = 7
SPUR_CYCLES = 4
COUNT_GUARD = 5e-12
ENABLE_AT = 0.75

# The first fb edge comes on the ring's edge N - 1 after the restart's release,
# plus the divider's delay. These bound it with margin, and the run's length
# follows from the later bound.
FIRST_FB = (RESTART_RELEASE + (N - 2) / loop.F_TARGET, RESTART_RELEASE + (N + 1) / loop.F_TARGET + 0.2e-9)

# The ring must run within 0.25% of 4 GHz between the restart's release and the
# first fb edge, or the run did not start in lock.
RING_TOLERANCE = 2.5e-3
RING_SETTLED = 1.1e-9

# CAPTURE
# Two behavioural integrators hold times in ns as volts (1 mA into 1 pF). One
# runs while fb is low and stops at the first fb edge after the restart, the
# other runs from the probe's release of the reference until the reference
# rises, which gives the delay of the reference driver. Each integrand falls
# with its signal across the edge, so each holds the time at which the edge has
# swept half its area, within a picosecond of its mid-point. A latch charged while the signal is high keeps each held
# afterwards. The gate ramp of 1 ps delays the first integrator by 0.5 ps.
GATE_RAMP = 1e-12
CAPTURE_TOLERANCE = 1e-12

# SOLVER SETTINGS
# Every step limit above 1.5 ps stopped with a time step too small within the
# first nanosecond, at the ring's start, the probe or the restart's release,
# under either method, with xmu down to 0.3 and with 1.5 ps breakpoints over the
# start. The trapezoidal rule runs at its limit there, where a sixth of
# Gear's points are rejected. Gear also damps the ring: at 1.5 ps it ran 0.045% slow
# in the loop, against the oscillator runs' trapezoidal 1 ps. A run that fails
# tries 1 ps. REFERENCE halves the step for the check of SETTINGS (the
# datasheet, Locked bench). Those limits were found under KLU, and a 3 ps run
# on the sparse solver stopped at the probe's first edge as well.
#
# The runs use the sparse solver. Under KLU the whole top level, with the
# phase buffers' outputs and the spine held as initial conditions, took some
# 70 Newton iterations a point from the start and stopped with a time step too
# small at the ring's first edges, or at the first step, where the sparse
# solver converges in about two.
SETTINGS = ("method=trap itl6=1000", "1.5p", None)
REFERENCE = ("method=trap itl6=1000", "0.75p", None)
FALLBACKS = ((SETTINGS[0], True, "1p"), ("method=gear chgtol=1e-16 itl6=1000", True, "1p"))

# PROBES
# The deck runs tsp_top, so the loop's nets sit under xtop.xloop and the held
# controller's capture nodes under xtop.xctrl.
FB = "v(xtop.fb)"
PH0 = "v(xtop.xloop.ph0)"
VPROP = "v(xtop.xloop.vprop)"
VCM = "v(xtop.xloop.vcm)"
HELD_FB = "v(xtop.xctrl.first_fb)"
HELD_DELAY = "v(xtop.xctrl.driver_delay)"
LOOP_SUPPLY = "i(vdd_loop)"
SPINE_SUPPLY = "i(vdd_spine)"
FAR_LANE = [f"v(lane{LANES - 1}_{k})" for k in range(8)]
VECTORS = ["v(ref_src)", "v(ref)", FB, PH0, VPROP, VCM, HELD_FB, HELD_DELAY, LOOP_SUPPLY,
           SPINE_SUPPLY] + FAR_LANE


# Inputs that stay put for the whole run come from ideal sources. Through kit
# inverters they were 86 transistors of the deck's 2,240, with the same steps
# and phase errors.
def static_level(name, node, high, vdd):
    return f"V{name} {node} 0 {vdd if high else 0.0}"


def train_points(vdd, edges, enable):
    """Points of the reference source and of the PFD enable, in ns after the
    first fb edge, for edges of the reference given at those times."""
    half = RAMP / 2 * 1e9
    reference = [(-1e3, 0.0)]
    for edge in edges:
        for mid, level in ((edge - TREF / 2, vdd), (edge, 0.0)):
            before = reference[-1][1]
            reference += [(mid * 1e9 - half, before), (mid * 1e9 + half, level)]
    reference.append((1e3, 0.0))
    enable_points = [(-1e3, vdd), (enable * 1e9 - half, vdd), (enable * 1e9 + half, 0.0), (1e3, 0.0)]
    return reference, enable_points


def pwl_function(argument, points):
    return f"pwl({argument}, " + ", ".join(f"{x:.9g}, {y:.6g}" for x, y in points) + ")"


def capture_lines(vdd):
    open_at = PROBE[1] - GATE_RAMP
    return "\n".join([
        f"Vcapture_gate capture_gate 0 PWL(0 0 {GATE_RAMP:.3g} 1)",
        f"Vprobe_gate probe_gate 0 PWL(0 0 {open_at:.6g} 0 {PROBE[1]:.6g} 1)",
        "Cfirst_fb first_fb 0 1p",
        "Rfirst_fb first_fb 0 1e12",
        f"Bfirst_fb 0 first_fb I = 1e-3 * v(capture_gate) * (1 - v(fb) / {vdd}) * (1 - v(fb_seen))",
        "Cfb_seen fb_seen 0 1p",
        "Rfb_seen fb_seen 0 1e12",
        f"Bfb_seen 0 fb_seen I = 2e-2 * v(capture_gate) * (v(fb) > {0.9 * vdd:.4g} ? 1 : 0) * (1 - v(fb_seen))",
        "Cdriver_delay driver_delay 0 1p",
        "Rdriver_delay driver_delay 0 1e12",
        f"Bdriver_delay 0 driver_delay I = 1e-3 * v(probe_gate) * (1 - v(ref) / {vdd}) * (1 - v(ref_seen))",
        "Cref_seen ref_seen 0 1p",
        "Rref_seen ref_seen 0 1e12",
        f"Bref_seen 0 ref_seen I = 2e-2 * v(probe_gate) * (v(ref) > {0.9 * vdd:.4g} ? 1 : 0) * (1 - v(ref_seen))",
    ])


def reference_source(vdd, edges):
    """Reference through a kit inverter, high from the start, with one probe pulse
    while the PFD is disabled, and then rising edges at the given times after the
    first fb edge, less the driver's delay."""
    reference, _ = train_points(vdd, edges, 0.0)
    probe = [(0.0, 0.0), (PROBE[0] - RAMP / 2, 0.0), (PROBE[0] + RAMP / 2, vdd),
             (PROBE[1] - RAMP / 2, vdd), (PROBE[1] + RAMP / 2, 0.0)]
    after = f"(time * 1e9 - {HELD_FB} - {GATE_RAMP / 2 * 1e9:.6g} + {HELD_DELAY})"
    return "\n".join([
        "Vprobe ref_probe 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in probe) + ")",
        f"Btrain ref_src ref_probe V = {pwl_function(after, reference)}",
        decks.kit_inverter("refdrv", "ref_src", "ref"),
    ])


def enable_source(vdd):
    _, enable = train_points(vdd, [], ENABLE_AT * TREF)
    after = f"(time * 1e9 - v(first_fb) - {GATE_RAMP / 2 * 1e9:.6g})"
    return "\n".join([
        f"Bpump_en pump_en_src 0 V = {pwl_function(after, enable)}",
        decks.kit_inverter("drv_pump_en", "pump_en_src", "pump_en"),
    ])


def held_controller(vdd, p, trim):
    """The controller's subcircuit with its outputs held at their lock levels.

    In lock the controller's outputs are static, so this deck defines
    tsp_ctrl_cosim itself in place of the co-simulated RTL, with the same ports
    as tsp_top calls it. The pointer logic runs in the loop bench's settling run.
    The PFD enable, preset and restart are driven through kit inverters from the
    controller's own supply, as the synthesised logic would drive them.
    """
    # The ports are the nets of the loop bench's co-simulated controller, which
    # carry the same names inside tsp_top.
    ports = decks.controller().split()[1:-1]
    roles = decks.band_roles(p)
    lines = [".subckt tsp_ctrl_cosim " + " ".join(ports),
             capture_lines(vdd), enable_source(vdd)]

    # HELD OUTPUTS
    lines.append(static_level("int_en", "int_en", True, vdd))
    for name in ("guard", "force_up", "force_dn", "range_edge"):
        lines.append(static_level(name, name, False, vdd))
    lines.append(static_level("locked", "locked", True, vdd))
    for bit in range(3):
        lines.append(static_level(f"p{bit}", f"p{bit}", p >> bit & 1, vdd))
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
    lines.append(".ends tsp_ctrl_cosim")
    return "\n".join(lines)


def spine_levels(vdd):
    """Levels of the phase buffers' outputs (the divider's buffer and the dummies
    too) and the spine's nodes at the preset's state, which holds phases 0 to 3
    high and 4 to 7 low.

    The operating point of the whole top level was not found without them: with
    the spine's supply up, gmin and source stepping failed, and with it rising
    after the operating point, the operating point left the PFD in a state from
    which the first step failed. They are held as initial conditions, which the
    transient releases at its start, 0.3 ns before the ring starts.
    """
    found = {}
    for k in range(decks.PHASES):
        level = vdd if k < decks.PHASES // 2 else 0.0
        second = "ckdiv" if k == 0 else f"dummy{k}"
        nodes = [f"xtop.out{k}", f"xtop.xloop.{second}", f"xtop.xspine.end{k}"]
        nodes += [f"xtop.xspine.seg{lane}_{k}" for lane in range(1, LANES)]
        nodes += [f"lane{lane}_{k}" for lane in range(LANES)]
        found.update({node: level for node in nodes})
    return found


def locked_deck(corner, p, levels, trim, edges):
    vdd = corner.vdd
    lines = [decks.supplies(vdd), f"Vdd_loop vdd_loop 0 {vdd}", f"Vdd_spine vdd_spine 0 {vdd}"]
    lines += [f'.include "{path}"' for path in LEVELS]
    lines += [held_controller(vdd, p, trim), reference_source(vdd, edges)]

    # TOP LEVEL
    # The loop with its phase buffers and the controller share one supply and
    # the spine has its own, so their powers are read apart. The register port
    # is idle and reset is released.
    lines.append(static_level("rst_n", "rst_n", True, vdd))
    registers = ["reg_we", "reg_addr2", "reg_addr1", "reg_addr0"]
    registers += [f"reg_wdata{bit}" for bit in range(7, -1, -1)]
    for name in registers:
        lines.append(static_level(name, name, False, vdd))
    lanes = " ".join(f"lane{lane}_{k}" for lane in range(LANES) for k in range(decks.PHASES))
    lines.append(f"Xtop vdd_loop vdd_spine vss ref rst_n {' '.join(registers)} "
                 f"range_edge locked p2 p1 p0 {lanes} tsp_top")

    lines.append(decks.bias_nodeset(vdd).replace("v(", "v(xtop.xloop."))
    ics = []
    for k in range(1, decks.CELLS + 1):
        latches = decks.cell_latch_ics(k, vdd).replace("v(xcell", "v(xtop.xloop.xcell")
        ics.append(f"v(xtop.xloop.xcell{k}.vc)={levels[k][0]:.6g} {latches}")
    ics += [f"v({node})={level:.6g}" for node, level in spine_levels(vdd).items()]
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def rising(data, name, level, after=0.0):
    return [t for t in measure.crossings(data["time"], data[name], level) if t > after]


def reference_edges():
    """Reference edges after the first fb edge: whole periods, with the phase step."""
    edges = []
    for k in range(WARMUP + CYCLES + 1):
        cycle = k - WARMUP
        shift = PHASE_STEP if LATE_FROM <= cycle < EARLY_FROM else 0.0
        edges.append((k + 1) * TREF + shift)
    return edges


def held_time(data, name, at):
    """A captured time (held in ns as volts) at the given instant, in s."""
    if len(data[name]) != len(data["time"]):
        raise measure.MeasureError(f"{name} and time differ in length")
    index = next((i for i, t in enumerate(data["time"]) if t >= at), None)
    if index is None:
        raise measure.MeasureError(f"no sample of {name} after {at:.4g} s")
    if not math.isfinite(data[name][index]):
        raise measure.MeasureError(f"{name} is not finite at {at:.4g} s")
    return data[name][index] * 1e-9


def check_alignment(data, vdd, log):
    """The first fb edge as the run held it, and the first reference edge, against
    the first fb edge and one period after it as measured from the waveforms, and
    the ring's frequency before the first comparison."""
    level = vdd / 2
    fb = rising(data, FB, level, RESTART_RELEASE)
    if not fb:
        raise measure.MeasureError("no fb edge after restart")
    if not FIRST_FB[0] < fb[0] < FIRST_FB[1]:
        raise measure.MeasureError(f"the first fb edge at {fb[0] * 1e9:.4f} ns lies outside "
                                   f"{FIRST_FB[0] * 1e9:.2f} to {FIRST_FB[1] * 1e9:.2f} ns")
    held = held_time(data, HELD_FB, fb[0] + TREF / 2) + GATE_RAMP / 2
    ref = [t for t in rising(data, "v(ref)", level) if t < fb[0] + 1.5 * TREF]
    falls = measure.crossings(data["time"], data["v(ref_src)"], level, rising=False)
    falls = [t for t in falls if t < fb[0]]
    if len(ref) != 2 or len(falls) != 1:
        raise measure.MeasureError(f"{len(ref)} reference edges and {len(falls)} source edges "
                                   "up to the first comparison, expected 2 and 1")
    held_delay = held_time(data, HELD_DELAY, fb[0])
    offset = ref[1] - fb[0] - TREF
    log(f"first fb edge at {fb[0] * 1e9:.4f} ns (held {held * 1e9:.4f}), reference driver "
        f"delay {(ref[0] - falls[0]) * 1e12:.2f} ps (held {held_delay * 1e12:.2f}), first "
        f"reference edge {offset * 1e12:+.2f} ps from one period after the first fb edge")
    if abs(held - fb[0]) > CAPTURE_TOLERANCE or abs(offset) > CAPTURE_TOLERANCE:
        raise measure.MeasureError("the held first fb edge or the first reference edge is off by "
                                   f"more than {CAPTURE_TOLERANCE * 1e12:.1f} ps")
    vco = [t for t in rising(data, PH0, level, RING_SETTLED) if t < fb[0]]
    if len(vco) < N // 2:
        raise measure.MeasureError(f"{len(vco)} ring edges before the first fb edge")
    ring = measure.frequency(vco, len(vco) - 1)
    log(f"ring in the loop at {ring / 1e9:.4f} GHz")
    if abs(ring / loop.F_TARGET - 1) > RING_TOLERANCE:
        raise measure.MeasureError(f"the ring runs at {ring / 1e9:.4f} GHz in the loop at the lock "
                                   f"levels, not within {RING_TOLERANCE:.2%} of "
                                   f"{loop.F_TARGET / 1e9:.1f} GHz")
    return fb[0]


def run_log_figures(path):
    """Analysis and load time in s from a run's log, beside the counts."""
    text = path.read_text()
    found = {}
    for key, label in (("analysis_s", "Transient analysis time"), ("load_s", "Transient load time")):
        match = re.findall(rf"^{label} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise SimulationError(f"{path.name}: no '{label}' line")
        found[key] = float(match[-1])
    return found


def locked_run(corner, p, levels, trim, log, settings=SETTINGS):
    options, step, limit = settings
    edges = reference_edges()
    stop = FIRST_FB[1] + edges[-1] + TREF / 8
    body = locked_deck(corner, p, levels, trim, edges)
    before = cpu_seconds()
    fallbacks = FALLBACKS if settings == SETTINGS else ()
    data = run(corner, "locked", body, VECTORS, stop, step, options=options, limit=limit,
               fallbacks=fallbacks)
    spent = cpu_seconds() - before
    cost = spice.COSTS[-1]
    suffix = "" if cost["attempt"] == 0 else f".{cost['attempt']}"
    cost.update(run_log_figures(corner.rundir / f"locked.log{suffix}"))
    if cost["attempt"]:
        options, _, step, _ = fallbacks[cost["attempt"] - 1]
    log(f"locked run: {stop * 1e9:.2f} ns in {spent:.0f} s of CPU ({spent / (stop * 1e9):.1f} s a ns), "
        f"{cost['accepted']} accepted and {cost['rejected']} rejected points, "
        f"{cost['iterations'] / cost['points']:.2f} iterations a point, "
        f"{cost['load_s']:.0f} of {cost['analysis_s']:.0f} s in device loads, "
        f"attempt {cost['attempt']} ({options}, step {step})")
    check_alignment(data, corner.vdd, log)
    return data


def supply_power_mw(times, current, vdd, edges):
    """Mean power in mW drawn from a supply over the cycles between the first and
    the last of the given edges, from its source's current (negative when it
    delivers)."""
    if len(edges) < 2:
        raise measure.MeasureError("need two edges for a whole cycle")
    means = measure.cycle_means(times, current, [edges[0], edges[-1]])
    return -means[0] * vdd * 1e3


def figures(data, vdd, log):
    level = vdd / 2
    ref = rising(data, "v(ref)", level, PROBE[1] + TREF / 4)
    if len(ref) != WARMUP + CYCLES + 1:
        raise measure.MeasureError(f"{len(ref)} reference edges, expected {WARMUP + CYCLES + 1}")
    window = ref[WARMUP:]
    fb_all = rising(data, FB, level, RESTART_RELEASE)
    errors = measure.phase_errors(window, fb_all, TREF)
    fb = [edge + error for edge, error in zip(window, errors)]
    vco = rising(data, PH0, level)
    for index, error in enumerate(errors):
        log(f"reference edge {WARMUP + index}: phase error {error * 1e12:+.2f} ps")

    # COUNT
    counts = measure.cycle_counts(fb, vco, COUNT_GUARD)
    log("VCO edges a reference cycle: " + " ".join(str(count) for count in counts))
    count_error = measure.count_error(counts, N)

    # SIGN
    offset = [a - b for a, b in zip(data[VPROP], data[VCM])]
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


def powers(data, vdd):
    """Power of the loop with its phase buffers and of the spine over the measured
    cycles, in mW."""
    ref = rising(data, "v(ref)", vdd / 2, PROBE[1] + TREF / 4)
    return tuple(supply_power_mw(data["time"], data[name], vdd, ref[WARMUP:])
                 for name in (LOOP_SUPPLY, SPINE_SUPPLY))


def lane_counts(lanes, start, stop):
    """Rising edges of each lane in [start, stop)."""
    if stop <= start:
        raise measure.MeasureError("the count window is empty")
    counts = []
    for edges in lanes:
        measure._ascending(edges, "lane")
        counts.append(sum(1 for t in edges if start <= t < stop))
    return counts


def far_lane_ok(counts, expected):
    """Every phase reaches the far lane: each count within one edge of the ring's,
    because an edge near either end of the window may fall on either side."""
    if len(counts) != 8:
        raise measure.MeasureError(f"{len(counts)} far-lane phases, expected 8")
    return all(abs(count - expected) <= 1 for count in counts)


def far_lane(data, vdd, log):
    """Far-lane edges over the measured cycles against the ring's own."""
    ref = rising(data, "v(ref)", vdd / 2, PROBE[1] + TREF / 4)
    start, stop = ref[WARMUP], ref[-1]
    vco = lane_counts([rising(data, PH0, vdd / 2)], start, stop)[0]
    counts = lane_counts([rising(data, name, vdd / 2) for name in FAR_LANE], start, stop)
    log(f"far lane edges over the measured cycles: {' '.join(map(str, counts))} (ring {vco})")
    if not far_lane_ok(counts, vco):
        raise measure.MeasureError("a phase does not reach the far lane edge for edge")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    parser.add_argument("--reference", action="store_true",
                        help="run with the fine reference settings the bench's own were checked against")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    settings = REFERENCE if args.reference else SETTINGS
    try:
        corner = Corner(args.corner, args.rundir)
        p, levels, _, kp = loop.lock_state(corner, log)
        trim = loop.trim_code(corner, kp, log)
        log(f"band {p}, trim code {trim}")
        data = locked_run(corner, p, levels, trim, log, settings)
        count_error, sign_ok, spur = figures(data, corner.vdd, log)
        far_lane(data, corner.vdd, log)
        loop_mw, spine_mw = powers(data, corner.vdd)
    except (SimulationError, measure.MeasureError) as error:
        print(f"locked: {error}", file=sys.stderr)
        return 1
    log(f"{cpu_seconds():.0f} s of CPU in ngspice in all")
    print(f"count_error = {count_error}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_loop_buffers_mw = {loop_mw:.4f}")
    print(f"power_spine_mw = {spine_mw:.4f}")
    print(f"power_mw = {loop_mw + spine_mw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
