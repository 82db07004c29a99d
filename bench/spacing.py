#!/usr/bin/env python3
"""Phase spacing bench: ring, phase buffers, divider load and spine with fixed-seed mismatch."""

import argparse
import random
import re
import sys
from pathlib import Path

import decks
import measure
import osc
import spice
from spice import ROOT, Corner, SimulationError, run

SPINE = ROOT / "spice" / "tsp_spine.spice"
F_TARGET = 4.0e9
START_BAND = 5  # holds 4 GHz at tt and ss
TUNE_TOLERANCE = 0.02
TUNE_STEPS = 4
LANE = 3
LANES = 4

# MISMATCH
# ASAP7 has no mismatch models. Every transistor of ring, buffers and spine gets
# its own threshold shift through BSIM-CMG's delvtrand, drawn from its seed.
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
SIGMA_VT = 0.010
MISMATCHED = ("xring", "xbuf", "xspine")
JUDGED = "ss"

# RUN TIMING
# The ring is released at 0.3 ns and settled by 0.8 ns (oscillator bench). The
# far lane is about 0.17 ns behind the ring at ss, so lane edges are taken from
# 1.0 ns, over two periods, with one more period for the last spacing and the
# period itself.
SETTLED = 1.0e-9
CYCLES = 2
STOP = 1.8e-9

# A seed's run starts the ring from the running state of the run without
# mismatch at 1.0 ns, with start released, and takes lane edges from 0.45 ns.
# At ss every spacing of the eight seeds read within 0.017 ps of runs from
# rest, in a fifth fewer iterations.
RESTART = 1.0e-9
RESTART_SETTLED = 0.45e-9
RESTART_STOP = 1.25e-9

# Against a 0.5 ps step limit at ss, seeds 1 and 2, every spacing read within
# 0.006 ps at 1.5 ps and 1 ps, and within 0.031 ps at 2 ps. 1.5 ps takes a
# third fewer points than 1 ps.
STEP = "1.5p"
OPTIONS = osc.RING_OPTIONS
FALLBACKS = osc.RING_FALLBACKS


def log(text):
    print(f"# {text}", flush=True)


# TUNING
def line_levels(share, p, vdd):
    """Cell levels at share along band p from its bottom (L at vd, U at 0) to its top
    (L at VDD, U at vu), the line the oscillator bench takes the band ends on."""
    vu, vd = osc.VU_SHARE * vdd, osc.VD_SHARE * vdd
    return osc.band_levels(p, vd + share * (vdd - vd), share * vu, vdd)


def tune(corner):
    """Band and share along it that run the loaded ring within TUNE_TOLERANCE of
    F_TARGET, from oscillator runs with the cells on transistors at DC."""
    vdd = corner.vdd
    ends = {}

    def at(p, share):
        freq, _ = osc.ring_frequency(corner, f"tune_p{p}_{share:.4f}", line_levels(share, p, vdd))
        log(f"band {p} at {share:.4f} of its line: {freq / 1e9:.4f} GHz")
        return freq

    p = START_BAND
    for _ in range(7):
        if p not in ends:
            ends[p] = (at(p, 0.0), at(p, 1.0))
        bottom, top = ends[p]
        near = min(abs(bottom - F_TARGET), abs(top - F_TARGET)) <= TUNE_TOLERANCE * F_TARGET
        if F_TARGET < bottom and p > 1 and not near:
            p -= 1
        elif F_TARGET > top and p < 7 and not near:
            p += 1
        else:
            break
    bottom, top = ends[p]
    if not (bottom <= F_TARGET <= top or near):
        raise measure.MeasureError(f"no band holds {F_TARGET / 1e9:.2f} GHz")
    x0, e0, x1, e1 = 0.0, bottom - F_TARGET, 1.0, top - F_TARGET
    best = min(((x0, e0), (x1, e1)), key=lambda pair: abs(pair[1]))
    for _ in range(TUNE_STEPS):
        if abs(best[1]) <= TUNE_TOLERANCE * F_TARGET:
            break
        guess = x1 - e1 * (x1 - x0) / (e1 - e0)
        error = at(p, guess) - F_TARGET
        if abs(error) < abs(best[1]):
            best = (guess, error)
        if (error < 0) == (e0 < 0):
            x0, e0 = guess, error
        else:
            x1, e1 = guess, error
    if abs(best[1]) > TUNE_TOLERANCE * F_TARGET:
        raise measure.MeasureError(f"no level within {100 * TUNE_TOLERANCE:.0f}% of "
                                   f"{F_TARGET / 1e9:.2f} GHz after {TUNE_STEPS} steps")
    return p, best[0]


# DECK
def lane_nodes():
    return [f"lane{lane}_{k}" for lane in range(LANES) for k in range(decks.PHASES)]


def spacing_deck(corner, cells_current, bias, running=None):
    """The deck from rest, or from the ring's running state (node: level) with
    start released from the first instant."""
    vdd = corner.vdd
    phases = " ".join(f"in{k}" for k in range(decks.PHASES))
    start = osc.start_input(vdd) if running is None else decks.logic_input("start", "start", f"0 {vdd}")
    lines = [
        f'.include "{SPINE}"',
        decks.supplies(vdd),
        decks.bias(div_sel=2),
        f"Icells isum vss {cells_current:.9g}",
        decks.oscillator(),
        "Vprop vprop vcm 0",
        start,
    ]

    # BUFFERS AND DIVIDER LOAD
    for k in range(decks.PHASES):
        second = "ckdiv" if k == 0 else f"dummy{k}"
        lines += [
            f"Xbuf{k} vdd vss ph{k} in{k} tsp_phbuf",
            f"Xbuf{k}d vdd vss ph{k} {second} tsp_phbuf",
            decks.kit_inverter(f"dload{k}", second, f"{second}_load"),
        ]

    # SPINE
    lines.append(f"Xspine vdd vss {phases} {' '.join(lane_nodes())} tsp_spine")
    held = {**bias, **spine_levels(vdd), **(running or {})}
    held = " ".join(f"v({node})={level:.9g}" for node, level in held.items())
    lines.append(f".ic {held}")
    return "\n".join(lines)


def spine_levels(vdd):
    """Levels of the spine's nodes at the ring's held state, for the operating point.

    With start asserted the ring holds ph0 to ph3 high and ph4 to ph7 low, but
    ph0 only near 0.5 V at ss, and the operating point of the deck with the
    spine was not found from that state, even with node-set hints at these
    levels. They are therefore held as initial conditions, which the transient
    releases at its start, 0.3 ns before the ring starts.
    """
    levels = {}
    for k in range(decks.PHASES):
        level = vdd if k < decks.PHASES // 2 else 0.0
        second = "ckdiv" if k == 0 else f"dummy{k}"
        nodes = [second, f"in{k}", f"xspine.end{k}"] + [f"xspine.seg{i}_{k}" for i in range(1, LANES)]
        nodes += [f"lane{lane}_{k}" for lane in range(LANES)]
        levels.update({node: level for node in nodes})
    return levels


# DEVICES
def subcircuits(paths):
    """Devices (N lines) and instances (X lines with their subcircuit) of every
    subcircuit in the given netlist files and the files they include, by
    lower-case name."""
    found = {}
    queue = [Path(path) for path in paths]
    seen = set()
    while queue:
        path = queue.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        if not path.is_file():
            raise SimulationError(f"no netlist {path}")
        name = None
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and (not line.startswith("*") or line.lower().startswith("*.pininfo")):
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head in (".include", ".inc") and len(words) > 1:
                queue.append(path.parent / words[1].strip("'\""))
            elif head == ".subckt":
                name = words[1].lower()
                found[name] = {"devices": [], "instances": [], "ports": [w.lower() for w in words[2:]],
                               "nets": set(), "outputs": set()}
            elif head == "*.pininfo" and name is not None:
                found[name]["outputs"] = {pin.lower().rsplit(":", 1)[0] for pin in words[1:]
                                          if pin.lower().endswith(":o")}
            elif head == ".ends":
                name = None
            elif name is None:
                continue
            elif head.startswith("n"):
                found[name]["devices"].append(head)
                found[name]["nets"].update(word.lower() for word in words[1:5])
            elif head.startswith("x"):
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                found[name]["instances"].append((head, cell))
    return found


def device_paths(deck, library):
    """ngspice paths of the transistors under each mismatched instance of the deck,
    such as n.xspine.xtap3_0.nmpa0."""
    paths = []

    def expand(prefix, cell):
        if cell not in library:
            raise SimulationError(f"no subcircuit {cell} in the netlists")
        for device in library[cell]["devices"]:
            paths.append(f"n.{prefix}.{device}")
        for instance, child in library[cell]["instances"]:
            if child in library:
                expand(f"{prefix}.{instance}", child)

    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(MISMATCHED):
            continue
        expand(words[0].lower(), words[-1].lower())
    return paths


def ring_nodes(deck, library):
    """The ring's own nodes as the deck names them: its internal nets under its
    instance, and the nets on its output pins."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "xring":
            cell = library.get(words[-1].lower())
            if cell is None:
                raise SimulationError(f"no subcircuit {words[-1]} in the netlists")
            nets = dict(zip(cell["ports"], (word.lower() for word in words[1:-1])))
            inner = sorted(f"xring.{net}" for net in cell["nets"] - set(cell["ports"]))
            outer = [nets[port] for port in cell["ports"] if port in cell["outputs"]]
            if not outer:
                raise SimulationError("the ring's netlist names no output pin")
            return outer + inner
    raise SimulationError("no ring in the deck")


def level_at(data, name, time):
    """A vector's level at time, linearly interpolated."""
    times, values = data["time"], data[name]
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise measure.MeasureError(f"{name} ends before {time:.4g} s")


def mismatch_control(paths, seed):
    """A control block that gives each device its threshold shift for seed."""
    draw = random.Random(seed)
    lines = [".control"]
    lines += [f"alter @{path}[delvtrand] = {draw.gauss(0.0, SIGMA_VT):.6g}" for path in paths]
    lines.append(".endc")
    return "\n".join(lines)


# RUNS
def lane_edges(data, vdd, lane=LANE):
    return [measure.crossings(data["time"], data[f"v(lane{lane}_{k})"], vdd / 2)
            for k in range(decks.PHASES)]


def spacing_run(corner, name, deck, step=STEP, settled=SETTLED, stop=STOP, extra=()):
    vectors = [f"v(lane{LANE}_{k})" for k in range(decks.PHASES)] + list(extra)
    data = run(corner, name, deck, vectors, stop, step, options=OPTIONS, fallbacks=FALLBACKS)
    return measure.phase_spacings(lane_edges(data, corner.vdd), settled, CYCLES), data


def load_seconds(corner, cost):
    """Device load time of one attempt from its log's rusage lines, or None."""
    suffix = "" if cost["attempt"] == 0 else f".{cost['attempt']}"
    path = corner.rundir / f"{cost['run']}.log{suffix}"
    found = re.findall(r"^Matrix load time = (\S+)", path.read_text(), re.MULTILINE) if path.exists() else []
    return float(found[-1]) if found else None


def report_cost(corner, costs):
    """CPU seconds, counts and load time of each run, and their CPU sum."""
    total = 0.0
    for cost in costs:
        total += cost["cpu_s"]
        counts = ", ".join(f"{key} {cost[key]}" for key in spice.COUNTS if key in cost)
        load = load_seconds(corner, cost)
        if load is not None:
            counts += f", load {load:.1f} s"
        log(f"{cost['run']} (attempt {cost['attempt']}): {cost['cpu_s']:.1f} s CPU, {counts}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), choices=range(2, len(SEEDS) + 1),
                        help="run only the first of the fixed seeds (design use only)")
    parser.add_argument("--step", default=STEP, help="step limit (design use only)")
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.rundir)
    with_mismatch = corner.process == JUDGED
    try:
        p, share = tune(corner)
        state = run(corner, "spacing_op", osc.cells_deck(corner, line_levels(share, p, corner.vdd)),
                    ["i(vcells)"] + [f"v({node})" for node in osc.BIAS_NODES], 1e-14, "1e-14",
                    options=osc.OPTIONS, fallbacks=osc.OPERATING_POINT_FALLBACKS)
        bias = {node: state[f"v({node})"][0] for node in osc.BIAS_NODES}
        deck = spacing_deck(corner, state["i(vcells)"][0], bias)
        tuned = len(spice.COSTS)

        # The first include is the corner's header with its model files.
        library = subcircuits(corner.includes[1:] + [str(SPINE)])
        paths = device_paths(deck, library)
        ring = ring_nodes(deck, library)

        (nominal, period), data = spacing_run(corner, "spacing_nominal", deck, args.step,
                                              extra=[f"v({node})" for node in ring])
        nominal_deviations = measure.spacing_deviations(nominal, period)
        log(f"nominal: period {period * 1e12:.3f} ps, spacing deviations (ps) "
            + " ".join(f"{value * 1e12:+.3f}" for value in nominal_deviations))
        worst = {}
        rows = []
        if with_mismatch:
            seeds = SEEDS[:args.seeds]
            log(f"mismatch: delvtrand of each of {len(paths)} transistors (ring, buffers, spine) "
                f"drawn with sigma {SIGMA_VT * 1e3:.0f} mV, Python's random.Random(seed).gauss, "
                f"seeds {', '.join(str(seed) for seed in seeds)}")
            running = {node: level_at(data, f"v({node})", RESTART) for node in ring}
            restart = spacing_deck(corner, state["i(vcells)"][0], bias, running)
            log(f"seeds start from the running state at {RESTART * 1e9:.2f} ns of "
                f"{len(ring)} ring nodes, lane edges from {RESTART_SETTLED * 1e9:.2f} ns")
            for seed in seeds:
                body = restart + "\n" + mismatch_control(paths, seed)
                (spacings, seed_period), _ = spacing_run(corner, f"spacing_seed{seed}", body, args.step,
                                                         RESTART_SETTLED, RESTART_STOP)
                deviations = measure.spacing_deviations(spacings, seed_period)
                rows.append(deviations)
                worst[seed] = max(abs(value) for value in deviations)
                log(f"seed {seed}: period {seed_period * 1e12:.3f} ps, deviations (ps) "
                    + " ".join(f"{value * 1e12:+.3f}" for value in deviations))
            worst_seed, worst_value = measure.worst_case(worst)
            sigma = measure.pooled_sigma(rows)
    except (SimulationError, measure.MeasureError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1

    log(f"band {p} at {share:.4f} of its line, lane {LANE}, {CYCLES} periods from "
        f"{SETTLED * 1e9:.1f} ns, step limit {args.step}")
    tuning = report_cost(corner, spice.COSTS[:tuned])
    log(f"tuning and operating point: {tuning:.1f} s CPU")
    simulation = report_cost(corner, spice.COSTS[tuned:])
    log(f"spacing runs: {simulation:.1f} s CPU")
    print(f"freq_ghz = {1e-9 / period:.4f}")
    print(f"nominal_error_ps = {max(abs(value) for value in nominal_deviations) * 1e12:.4f}")
    if with_mismatch:
        log(f"worst spacing at seed {worst_seed}")
        # A run over fewer seeds is for design only and names its figures apart.
        suffix = "" if len(rows) == len(SEEDS) else f"_{len(rows)}_seeds"
        print(f"spacing_error{suffix}_ps = {worst_value * 1e12:.3f}")
        print(f"spacing_sigma{suffix}_ps = {sigma * 1e12:.3f}")
    else:
        log(f"no mismatch runs at {corner.name}: the row is judged at the slow corner only, "
            "so this corner runs the nominal design and prints its systematic spacing error")
    print(f"cpu_min = {spice.cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
