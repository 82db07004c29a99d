#!/usr/bin/env python3
"""Cell bench: net charge of the tuning cell in lock, pump current after release,
and the frequency moved by a parked cell's excursion to its rail."""

import argparse
import re
import sys
from pathlib import Path

import decks
import measure
import osc
from spice import ROOT, Corner, SimulationError, cpu_seconds, run

TREF = 4e-9
FIRST_EDGE = 2.5e-9
RAMP = 20e-12
FB_HIGH = TREF / 4
ENABLE = 0.2e-9
DIV_SEL = 2
TRIM = 3

# Cells 1 to 4 around pointer 2: cell 1 held at VDD, cells 2 and 3 the active
# pair (2 is L, 3 is U), cell 4 held at ground.
BELOW, LOWER, UPPER, ABOVE = 1, 2, 3, 4

# Tuning levels of L as shares of VDD, with U parked at ground
LEVELS = (("low", 0.3), ("mid", 0.5), ("high", 0.7))

# A parked cell is latched this far inside its rail
FLAT_ZONE = 0.125

# CHARGE RUNS
# One cycle settles the pulses and the comparator clock, because the pump's bias
# loop starts from its operating point. The charge is the mean of the next four,
# and a run whose later two differ from its earlier two by more than RESOLUTION
# has not settled. ref and fb must reach the PFD within EDGE_TOLERANCE, about
# 2 aC of pump charge.
SETTLE_CYCLES = 1
CHARGE_CYCLES = 4
SAMPLE_DELAY = 3e-9
RESOLUTION = 2e-18
EDGE_TOLERANCE = 0.2e-12

# PUMP AND RELEASE
# After the mid level's charge window, long and short up pulses and then down
# pulses. The difference of a long and a short pulse is the settled pump current
# without the reset pulse. Taken against the cycle at zero phase error instead,
# the up current read 1.1 uA lower at tt, so both cycles of a pair carry an
# offset. A hold is dropped once the pulses of a reference edge have ended, so
# that the next pulse is the first whole one.
LONG_OFFSET = 300e-12
SHORT_OFFSET = 100e-12
PUMP_OFFSETS = (LONG_OFFSET, SHORT_OFFSET, -LONG_OFFSET, -SHORT_OFFSET)
PUMP_LEVEL = "mid"
RELEASE_DELAY = 0.5e-9

# The cell drifts a few uV a cycle, below what the default charge tolerance
# resolves. Against runs of 2 ps steps with trtol=1 and chgtol=1e-17, these
# options read within 0.7 aC (tt at 0.3 and 0.5 of VDD, ss at 0.5) at about a
# quarter of the cost. The loop's own options (chgtol=1e-16, 10 to 40 ps)
# scattered by up to 1 aC from cycle to cycle and read up to 2.5 aC off at tt.
# The sparse solver is the fallback for an operating point that KLU misses.
OPTIONS = "method=gear klu chgtol=1e-17 itl1=1000 itl6=1000"
SPARSE = "method=gear chgtol=1e-17 itl1=1000 itl6=1000"
STEP = "40p"

# Some runs stop at fb's falling edge with a time step too small, at one step
# limit and not at another.
FALLBACKS = ((OPTIONS, True, "20p"), (SPARSE, True, None), (OPTIONS, False, "10p"))

PARK_STOP = 50e-12

# The ring's start stopped runs with a time step too small at nbias at 2 and 4 ps
# step limits, at tt as at ff, so its runs take 1 ps from the start.
RING_FALLBACKS = ((osc.SPARSE, False, "1p"),)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def storage_capacitance(text, params, subckt="tsp_cell", node="vc"):
    """Capacitance on a subcircuit's node from its netlist's capacitors.

    A value is a number or a product of a number and parameters in braces, such
    as {2p *kcap}. A netlist without a capacitor on the node in that subcircuit,
    or with a value that can't be read, fails.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    total = 0.0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt:
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word[0] == "c" and len(fields) >= 4 and node in (fields[1].lower(),
                                                                      fields[2].lower()):
            value = " ".join(fields[3:]).split(" m=")[0].strip()
            if value.startswith("{") and value.endswith("}"):
                factors = value[1:-1].split("*")
            else:
                factors = [value]
            product = 1.0
            for factor in factors:
                factor = factor.strip().lower()
                product *= params[factor] if factor in params else spice_number(factor)
            total += product
    if total <= 0:
        raise measure.MeasureError(f"no capacitor on {node} in a subcircuit {subckt}")
    return total


class Bench:
    def __init__(self, corner, log):
        self.corner = corner
        self.log = log
        self.spent = 0.0
        self.points = 0

    def simulate(self, name, body, vectors, stop, step, options, fallbacks):
        before = cpu_seconds()
        data = run(self.corner, name, body, vectors, stop, step, options=options,
                   fallbacks=fallbacks)
        spent = cpu_seconds() - before
        self.spent += spent
        self.points += len(data["time"])
        self.log(f"{name}: {spent:.1f} s of CPU, {len(data['time'])} time points "
                 f"over {stop * 1e9:.2f} ns")
        return data


# DECKS

def level(name, node, high, vdd):
    return decks.logic_input(name, node, f"0 {0.0 if high else vdd}")


def switched(name, node, high_before, when, vdd):
    """A control through a kit inverter that changes state once, at when."""
    before = 0.0 if high_before else vdd
    after = vdd - before
    return decks.logic_input(name, node, f"0 {before} {when:.6g} {before} "
                                         f"{when + RAMP:.6g} {after}")


def clock_sources(vdd, offsets):
    """ref and fb through kit inverters with equal loads.

    ref rises at FIRST_EDGE + k TREF and is high for half a period, and fb rises
    offsets[k] later and is high for a quarter, as the divider's output is. Both
    start away from their edges, with ref high and fb low.
    """
    ref_points, fb_points = [(0.0, 0.0)], [(0.0, vdd)]

    def ramp(points, mid, value):
        points.append((mid - RAMP / 2, points[-1][1]))
        points.append((mid + RAMP / 2, value))

    for k, offset in enumerate(offsets):
        edge = FIRST_EDGE + k * TREF
        ramp(ref_points, edge - TREF / 2, vdd)
        ramp(ref_points, edge, 0.0)
        ramp(fb_points, edge + offset, 0.0)
        ramp(fb_points, edge + offset + FB_HIGH, vdd)
    ramp(ref_points, edge + TREF / 2, vdd)
    pwl = lambda points: " ".join(f"{t:.6g} {v:.6g}" for t, v in points)

    # The cell clock is taken from ref as in the loop, so fb drives two kit
    # inverters in a row as well. With one alone, fb reached the PFD 0.065 ps
    # after ref (0.7 aC of pump charge); with two, 0.014 ps.
    return "\n".join([
        f"Vref ref_src 0 PWL({pwl(ref_points)})",
        decks.kit_inverter("refdrv", "ref_src", "ref"),
        f"Vfb fb_src 0 PWL({pwl(fb_points)})",
        decks.kit_inverter("fbdrv", "fb_src", "fb"),
        decks.kit_inverter("cellclk", "ref", "cell_clk"),
        decks.kit_inverter("fbload", "fb", "fb_load"),
        decks.kit_inverter("fbload2", "fb_load", "fb_load2"),
    ])


def cell_group(vdd, cells, pumped=True):
    """Cells with their controls through kit inverters, the mirror behind a meter,
    and the initial levels.

    cells maps an index to (vc, hold, release): hold is 'hi', 'lo' or None, and
    release the time at which the hold is dropped (None for never). As the
    controller does while the pumps run, bup is set for L and bdn for U, and
    the cells' own flags decide which keeper runs.
    """
    keepers = {LOWER: "bup", UPPER: "bdn"} if pumped else {}
    lines, ics = [], []
    for index, (vc, hold, release) in cells.items():
        for side in ("hi", "lo"):
            node = f"{side}{index}"
            if hold == side and release is not None:
                lines.append(switched(node, node, True, release, vdd))
            else:
                lines.append(level(node, node, hold == side, vdd))
        for keeper in ("bup", "bdn"):
            lines.append(level(f"{keeper}{index}", f"{keeper}{index}",
                               keepers.get(index) == keeper, vdd))
        pulses = dict(upi="upi", dni="dni", clk="cell_clk") if pumped else \
            dict(upi="vss", dni="vss", clk="vss")
        lines.append(decks.cell(index, hi=f"hi{index}", lo=f"lo{index}", bup=f"bup{index}",
                                bdn=f"bdn{index}", strong="preset", **pulses))
        ics.append(f"v(xcell{index}.vc)={vc:.6g} " + decks.cell_latch_ics(index, vdd))

    # The meter reads the current that the cells sink from the mirror's diode.
    lines.append("Vcells isum_m isum 0")
    lines.append("Xmirror vdd vss isum_m nbias vbp vbn tsp_mirror")
    lines.append(".ic " + " ".join(ics))
    return lines


def loop_deck(corner, cells, offsets):
    """PFD, proportional pump, bias, mirror and cells, clocked with the given offsets."""
    vdd = corner.vdd
    lines = [decks.supplies(vdd), "Vkcap kcap_probe 0 {kcap}", "Vkwire kwire_probe 0 {kwire}"]

    # CLOCKS
    lines.append(clock_sources(vdd, offsets))

    # LOOP CONTROLS
    # The PFD is enabled after the operating point. With en high from the start,
    # no operating point was found at ss with either solver (miss diverged).
    lines.append(switched("pump_en", "pump_en", False, ENABLE, vdd))
    for name, high in (("int_en", True), ("restart", False), ("guard", False),
                       ("force_up", False), ("force_dn", False), ("preset", False)):
        lines.append(level(name, name, high, vdd))

    # The trim sets the proportional current only, never the load on up and dn.
    for bit in range(5):
        lines.append(level(f"trim{bit}", f"trim{bit}", TRIM >> bit & 1, vdd))
    for bit in range(2):
        lines.append(level(f"div_sel{bit}", f"div_sel{bit}", DIV_SEL >> bit & 1, vdd))

    # BLOCKS
    lines.append("Xbias vdd vss div_sel1 div_sel0 nbias pbias nint vcm vu vd kn kp tsp_bias")
    lines.append(decks.bias_nodeset(vdd))
    lines.append("Xpfd vdd vss ref fb pump_en int_en restart guard force_up force_dn "
                 "up upb dn dnb upi dni wide miss tsp_pfd")
    lines.append("Xcp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop "
                 "tsp_cpprop")
    lines += cell_group(vdd, cells)
    return "\n".join(lines)


def park_deck(corner, cells):
    """Bias, mirror and cells without pulses, for the cells' summed current."""
    vdd = corner.vdd
    lines = [decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
             level("preset", "preset", False, vdd)]
    lines += cell_group(vdd, cells, pumped=False)
    return "\n".join(lines)


def ring_deck(corner, current):
    """Bias, mirror and ring with its loads, with the cells replaced by a sink on isum."""
    vdd = corner.vdd
    return "\n".join([
        decks.supplies(vdd), decks.bias(DIV_SEL), decks.bias_nodeset(vdd),
        f"Icells isum vss {current:.6g}",
        "Vprop vprop vcm 0",
        decks.logic_input("start", "start", f"0 0 0.3n 0 0.32n {vdd}"),
        decks.oscillator(),
        decks.phase_loads(),
    ])


# RUNS

def lock_cells(vdd, tuning):
    """Pointer 2 in lock: L tuning at the level, U parked at ground."""
    return {BELOW: (vdd, "hi", None), LOWER: (tuning, None, None), UPPER: (0.0, None, None),
            ABOVE: (0.0, "lo", None)}


def edges_of(data, vdd, count):
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if len(ref) != count or len(fb) != count:
        raise measure.MeasureError(f"expected {count} ref and fb edges, found "
                                   f"{len(ref)} and {len(fb)}")
    return ref, fb


def netlist_text(path, depth=0):
    """A netlist file with its .include lines replaced by the files they name,
    relative to the including file's folder where not absolute."""
    if depth > 8:
        raise measure.MeasureError(f"{path}: includes nest too deep")
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"]+?)\"?\s*$", line, re.I)
        if match:
            lines.append(netlist_text(path.parent / match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def capacitance(bench, data):
    params = {"kcap": data["v(kcap_probe)"][-1], "kwire": data["v(kwire_probe)"][-1],
              "kres": bench.corner.kres}
    for path in bench.corner.includes:
        text = netlist_text(path)
        if re.search(r"^\s*\.subckt\s+tsp_cell\s", text, re.M | re.I):
            return storage_capacitance(text, params)
    raise measure.MeasureError("no netlist holds tsp_cell")


def charge_run(bench, name, share, pump=False):
    """L's net charge a cycle at zero phase error, the cells' summed current, and
    with pump set the settled up and down currents from offset cycles after it."""
    vdd = bench.corner.vdd
    cycles = SETTLE_CYCLES + CHARGE_CYCLES + 1
    offsets = [0.0] * cycles + (list(PUMP_OFFSETS) if pump else [])
    stop = FIRST_EDGE + (len(offsets) - 1) * TREF + SAMPLE_DELAY + 0.1e-9
    vectors = ["v(ref)", "v(fb)", "v(kcap_probe)", "v(kwire_probe)", "i(vcells)",
               f"v(xcell{LOWER}.vc)"]
    deck = loop_deck(bench.corner, lock_cells(vdd, share * vdd), offsets)
    data = bench.simulate(f"cell_charge_{name}", deck, vectors, stop, STEP, OPTIONS, FALLBACKS)
    ref, fb = edges_of(data, vdd, len(offsets))
    skew = max(abs(b - a) for a, b in zip(ref[:cycles], fb[:cycles]))
    if skew > EDGE_TOLERANCE:
        raise measure.MeasureError(f"{name}: ref and fb edges {skew * 1e12:.3f} ps apart at the PFD")
    cs = capacitance(bench, data)
    window = ref[SETTLE_CYCLES:cycles]
    vc = data[f"v(xcell{LOWER}.vc)"]
    charge, change = measure.net_charge(data["time"], vc, window, SAMPLE_DELAY, cs)
    index = min(range(len(data["time"])), key=lambda i: abs(data["time"][i] - window[-1]))
    isum = data["i(vcells)"][index]
    bench.log(f"{name}: L at {share * vdd:.3f} V gains {charge * 1e18:+.2f} aC a cycle over "
              f"{len(window) - 1} cycles (halves differ by {change * 1e18:.2f} aC), "
              f"Cs {cs * 1e12:.4g} pF, edges within {skew * 1e12:.3f} ps, "
              f"cells sink {isum * 1e6:.3f} uA")
    if abs(change) > RESOLUTION:
        raise measure.MeasureError(f"{name}: the cell has not settled, its charge moved "
                                   f"{change * 1e18:.2f} aC a cycle within the window")
    currents = None
    if pump:
        charges = measure.pulse_charges(data["time"], vc, ref[cycles - 1:], SAMPLE_DELAY, cs)
        currents = pump_currents(charges)
        bench.log(f"{name}: settled pump {currents[0] * 1e6:.3f} uA up, "
                  f"{currents[1] * 1e6:.3f} uA down")
    return charge, isum, currents


def pump_currents(charges):
    """Settled up and down currents from the charges of the cycles with the
    offsets of PUMP_OFFSETS: long and short up pulses, then long and short down."""
    if len(charges) != len(PUMP_OFFSETS):
        raise measure.MeasureError(f"need {len(PUMP_OFFSETS)} offset cycles, found {len(charges)}")
    span = LONG_OFFSET - SHORT_OFFSET
    up = (charges[0] - charges[1]) / span
    down = (charges[3] - charges[2]) / span
    for current in (up, down):
        if not current > 0:
            raise measure.MeasureError(f"pump current {current:.4g} A is not positive")
    return up, down


def release_run(bench):
    """Cell 4 released into a long up pulse, then cell 1 into a long down pulse, each
    beside an active cell at its level. Both start at their latched levels, where
    a parked cell is held, because a pump may lack compliance at the rail itself."""
    vdd = bench.corner.vdd
    offsets = [0.0, LONG_OFFSET, -LONG_OFFSET]
    edge = lambda k: FIRST_EDGE + k * TREF
    high, low = vdd - FLAT_ZONE, FLAT_ZONE
    cells = {BELOW: (high, "hi", edge(1) + RELEASE_DELAY), LOWER: (high, None, None),
             UPPER: (low, None, None), ABOVE: (low, "lo", edge(0) + RELEASE_DELAY)}
    stop = edge(len(offsets) - 1) + SAMPLE_DELAY + 0.1e-9
    vectors = ["v(ref)", "v(fb)", "v(kcap_probe)", "v(kwire_probe)"]
    vectors += [f"v(xcell{k}.vc)" for k in (BELOW, LOWER, UPPER, ABOVE)]
    data = bench.simulate("cell_release", loop_deck(bench.corner, cells, offsets), vectors,
                          stop, STEP, OPTIONS, FALLBACKS)
    ref, _ = edges_of(data, vdd, len(offsets))
    cs = capacitance(bench, data)
    pulses = {k: measure.pulse_charges(data["time"], data[f"v(xcell{k}.vc)"], ref,
                                       SAMPLE_DELAY, cs) for k in (BELOW, LOWER, UPPER, ABOVE)}
    for k, charges in pulses.items():
        bench.log(f"release: cell {k} pulses " + " ".join(f"{q * 1e15:+.4f}" for q in charges)
                  + " fC")
    up, down = release_figures(pulses)
    bench.log(f"release: first pulse {up:.2f}% at {low:.3f} V, {down:.2f}% at {high:.3f} V")
    return up, down


def release_figures(pulses):
    """Release percentages upward and downward from the release run's cycles.

    pulses maps each cell to its charge in each cycle: cycle 0 holds the long up
    pulse after the release of cell 4, cycle 1 the long down pulse after the
    release of cell 1.
    """
    for k in (BELOW, LOWER, UPPER, ABOVE):
        if len(pulses.get(k, ())) != 2:
            raise measure.MeasureError(f"cell {k} needs two cycles of the release run")
    up = measure.release_percent(pulses[ABOVE][0], pulses[UPPER][0])
    down = measure.release_percent(pulses[BELOW][1], pulses[LOWER][1])
    return up, down


def figures(charges, releases, currents, shifts):
    """The printed figures from the measured ones: signed charges by level name,
    release percentages, settled pump currents and park shifts of both rails."""
    result = {f"charge_{name}_ac": charge * 1e18 for name, charge in charges.items()}
    result["charge_ac"] = abs(measure.largest_magnitude(list(charges.values()))) * 1e18
    result["release_pct"] = min(releases)
    result["pump_ua"] = min(currents) * 1e6
    result["park_mhz"] = abs(measure.largest_magnitude(shifts)) / 1e6
    return result


def park_run(bench, name, high_level, low_level):
    vdd = bench.corner.vdd
    cells = {BELOW: (high_level, "hi", None), LOWER: (0.5 * vdd, None, None),
             UPPER: (0.0, None, None), ABOVE: (low_level, "lo", None)}
    data = bench.simulate(f"cell_park_{name}", park_deck(bench.corner, cells), ["i(vcells)"],
                          PARK_STOP, "5p", OPTIONS, FALLBACKS)
    return data["i(vcells)"][-1]


def ring_run(bench, name, current):
    data = bench.simulate(name, ring_deck(bench.corner, current), ["v(ph0)"], osc.STOP, "1p",
                          osc.OPTIONS, RING_FALLBACKS)
    edges = [t for t in measure.crossings(data["time"], data["v(ph0)"], bench.corner.vdd / 2)
             if t > osc.SETTLED]
    freq = measure.frequency(edges, len(edges) - 1)
    bench.log(f"{name}: {freq / 1e9:.4f} GHz with the cells sinking {current * 1e6:.3f} uA")
    return freq


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff "
                                         "(default build/work/cell_bench/CORNER)")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        rundir = args.rundir or ROOT / "build" / "work" / "cell_bench" / (args.corner or "tt")
        corner = Corner(args.corner, rundir)
        bench = Bench(corner, log)
        vdd = corner.vdd

        charges, sums, pump = {}, {}, None
        for name, share in LEVELS:
            charges[name], sums[name], currents = charge_run(bench, name, share,
                                                             pump=name == PUMP_LEVEL)
            pump = currents or pump

        releases = release_run(bench)

        base = park_run(bench, "latched", vdd - FLAT_ZONE, FLAT_ZONE)
        high = park_run(bench, "high_rail", vdd, FLAT_ZONE)
        low = park_run(bench, "low_rail", vdd - FLAT_ZONE, 0.0)
        log(f"park: cells sink {base * 1e6:.4f} uA with both parked cells latched, "
            f"{high * 1e6:.4f} uA with cell {BELOW} at VDD, {low * 1e6:.4f} uA with cell "
            f"{ABOVE} at ground")

        # The slope is taken between the summed currents of the low and high
        # charge runs, over the band that the deck's pointer selects.
        f_low = ring_run(bench, "cell_ring_low", sums["low"])
        f_high = ring_run(bench, "cell_ring_high", sums["high"])
        slope = measure.ring_slope(sums["low"], f_low, sums["high"], f_high)
        shifts = [measure.park_shift(high, base, slope), measure.park_shift(low, base, slope)]
        log(f"ring slope {slope / 1e12:.3f} MHz/uA; park shift {shifts[0] / 1e6:.4f} MHz "
            f"at VDD, {shifts[1] / 1e6:.4f} MHz at ground")
        log(f"{bench.spent:.0f} s of CPU in ngspice and {bench.points} time points in all")
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1
    results = figures(charges, releases, pump, shifts)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
