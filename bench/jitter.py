#!/usr/bin/env python3
"""Random jitter estimate of the locked loop, term by term, from simulated
sensitivities and device noise."""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decks  # noqa: E402
import measure  # noqa: E402
from cell import netlist_text  # noqa: E402
import osc  # noqa: E402
from spice import FAILURE_MARKS, Corner, SimulationError, cpu_seconds, read_data, run  # noqa: E402

from model.figures import calibrate, lock_point  # noqa: E402
from model.jitter import (JitterError, Spectrum, fit_flicker_white, folded_floor,  # noqa: E402
                          loop_gains, pulsed_pump_time, quadrature, rate_of_frequency,
                          resistor_voltage, ring_rate, sampled_white_time, shaped_rms,
                          timing_of_rate)
from model.params import ModelError, load  # noqa: E402

N = 16
TUNING = 1

# RING SENSITIVITY TO THE SUMMED CURRENT
CURRENT_STEP = 1e-6
BIAS_STEP = 2e-3

# Only differences of the ring runs are read, so they take a 1.5 ps step limit.
# At ss against 1 ps they read the slope of the summed current 39.822 against
# 39.834 GHz/mA and those of vbp and vbn within 0.05%, every term of the
# estimate within 0.4% and the total 13.28 against 13.29 ps, in 1,216 time
# points a run against 1,814. A run whose operating point KLU misses keeps its
# step on the sparse solver.
RING_STEP = "1.5p"
RING_FALLBACKS = (("method=trap chgtol=1e-16 itl1=1000 itl6=1000", True, RING_STEP),) + \
    osc.RING_FALLBACKS

# CHARGE KICKS
# At ss a 20 aC kick moves the edges by up to 0.6 ps and reads within 3% of half
# the shift of a 40 aC kick, and the edge fit of a run without kicks reads within
# 2 fs of zero. Against a run at a 0.25 ps step with reltol 1e-4 the 1 ps
# trapezoidal run read within 2.3% at the largest shift and 2 fs elsewhere. A
# kick's shift is read from the crossings more than one period after it, because
# the ring's amplitude takes most of a period to settle. Kicks of 2 ps stopped a
# 1 ps run with a time step too small, and 3 ps kicks do not.
KICK_CHARGE = 20e-18
KICK_WIDTH = 3e-12
KICKS_PER_NODE = 16
KICK_SETTLE = 1.0
KICK_FIRST = 1.5e-9
KICK_NODES = ("ph0", "xring.hph0", "xring.fph0")

# Kicks 1.5 periods apart leave half a period of settled edges after each one.
# At ss against kicks 2.5 periods apart they read the ring term 5.319 against
# 5.307 ps and the PFD term 0.435 against 0.434 ps, with the total at 13.29 ps in
# both, and every ISF peak within 0.4%. The fit's rms residual rose from 0.9 to
# 1.8 fs, and the run fell from 32,556 time points to 20,806.
KICK_SPACING = 1.5
STAGE_NODES = {"ph0": "ph0", "hph0": "xring.hph0", "fph0": "xring.fph0"}
STAGES = 8
DELAYS_PER_PERIOD = 8

# NOISE ANALYSES
# Each bias point holds every ring node with a source, so that every device's
# noise is its short-circuit channel current at that instant. KLU breaks .noise,
# so these runs keep the default solver.
INSTANTS = 32
NOISE_SWEEP = "dec 2 1e3 1e10"
NOISE_LOW, NOISE_HIGH, NOISE_POINTS = 1e3, 1e10, 15
NOISE_OPTIONS = "chgtol=1e-16 itl1=1000 itl6=1000"
OUTPUT_WEIGHTS = {"ph0": 1.0, "hph0": 3.0, "fph0": -2.0}

# PFD, REFERENCE BUFFER AND DIVIDERS
# About 20 gate delays from the netlists: the reference buffer and the PFD to the
# pump switches, and ph0 through its phase buffer, both dividers and the PFD.
# Each is given the white jitter of one of the ring's eight stage delays a
# period, a starved stage at the same corner; flicker is left out of this term.
GATE_DELAYS = 20

TERMS = ("ring", "isum", "mirror_vbn", "resistor", "vcm", "pump_prop", "pump_int", "pfd")


class BenchError(Exception):
    pass


# RUNS WITH THEIR OWN CONTROL BLOCK

def simulate(corner, name, body, control, files, options=NOISE_OPTIONS):
    """Run a deck with the given control lines, check its log, and read each data file.

    The log keeps `rusage all`, whose time points and CPU time price the run.
    """
    for path in files:
        (corner.rundir / path).unlink(missing_ok=True)
    deck = "\n".join([name, corner.include_lines(), body,
                      f".options {options}" if options else "",
                      ".control", "set wr_singlescale", "set wr_vecnames", *control,
                      "rusage all", ".endc", ".end", ""])
    (corner.rundir / f"{name}.sp").write_text(deck)
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.rundir,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (corner.rundir / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or any(mark in low for mark in FAILURE_MARKS):
            raise SimulationError(f"{name}: {line.strip()}")
    usage = rusage(text)
    usage["cpu"] = cpu_seconds() - before
    return {path: read_point(corner.rundir / path) if path.endswith("_op.data")
            else read_data(corner.rundir / path) for path in files}, usage


def read_point(path):
    """Values of an operating point written by wrdata, one row under its header."""
    lines = Path(path).read_text().splitlines() if Path(path).exists() else []
    if len(lines) != 2:
        raise SimulationError(f"{path}: expected a header and one row")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields):
        raise SimulationError(f"{path}: {len(fields)} fields under {len(names)} names")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SimulationError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{path}: a value that is not finite")
    return dict(zip(names, values))


def rusage(text):
    """Time points and analysis time from `rusage all`, summed over the run's analyses."""
    found = {"points": 0, "accepted": 0, "rejected": 0, "analysis": 0.0}
    marks = {"Transient timepoints": "points", "Accepted timepoints": "accepted",
             "Rejected timepoints": "rejected", "Total analysis time (seconds)": "analysis"}
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in marks:
            field = marks[key.strip()]
            found[field] = type(found[field])(float(value))
    return found


def noise_spectra(columns, vectors, name):
    """Spectra (A^2/Hz or V^2/Hz) of wrdata columns of noise densities.

    The sweep must reach from NOISE_LOW to NOISE_HIGH in NOISE_POINTS points, so a
    truncated file fails.
    """
    frequencies = columns["time"]
    if (len(frequencies) != NOISE_POINTS or not math.isclose(frequencies[0], NOISE_LOW, rel_tol=1e-6)
            or not math.isclose(frequencies[-1], NOISE_HIGH, rel_tol=1e-6)):
        raise BenchError(f"{name}: the noise sweep does not run from {NOISE_LOW:.3g} to "
                         f"{NOISE_HIGH:.3g} Hz in {NOISE_POINTS} points")
    spectra = {}
    for vector in vectors:
        if vector.lower() not in columns:
            raise BenchError(f"{name}: no column {vector}")
        density = np.asarray(columns[vector.lower()]) ** 2
        try:
            spectra[vector] = Spectrum(frequencies, density, f"{name} {vector}")
        except JitterError as error:
            raise BenchError(str(error)) from None
    return spectra


def read_noise(path, vectors):
    try:
        columns = read_data(path)
    except (OSError, SimulationError) as error:
        raise BenchError(f"{path}: {error}") from None
    return noise_spectra(columns, vectors, Path(path).name)


# LOCK STATE

def cell_levels(p, levels):
    """Levels and roles of the eight cells for osc.cells_deck from the model's lock point."""
    roles = decks.band_roles(p)
    table = {}
    for index in range(1, decks.CELLS + 1):
        role = roles[index]
        if role == "active":
            role = "lower" if index == p else "upper"
        table[index] = (levels[index - 1], role)
    return table


def cells_point(corner, name, levels, log):
    before = cpu_seconds()
    state = run(corner, name, osc.cells_deck(corner, levels),
                ["i(vcells)"] + [f"v({node})" for node in osc.BIAS_NODES], 1e-14, "1e-14",
                options=osc.OPTIONS, fallbacks=osc.OPERATING_POINT_FALLBACKS)
    log(f"{name}: {cpu_seconds() - before:.1f} s of CPU")
    return {key: values[0] for key, values in state.items()}


def ring_body(corner, state, current, extra=""):
    ics = " ".join(f"v({node})={state[f'v({node})']:.9g}" for node in osc.BIAS_NODES)
    return osc.ring_deck(corner, current) + f"\n.ic {ics}\n" + extra


def offset_body(corner, state, current, node, offset):
    """Ring deck with the mirror's output `node` (vbp or vbn) moved by offset at the ring."""
    body = ring_body(corner, state, current)
    mirror = "Xmirror vdd vss isum nbias vbp vbn tsp_mirror"
    if mirror not in body:
        raise BenchError("the ring deck has no mirror line to split")
    split = mirror.replace(f" {node} ", f" {node}_mirror ")
    return body.replace(mirror, f"{split}\nVoffset {node} {node}_mirror {offset:.6g}")


def ring_frequency(corner, name, state, current, log, body=None):
    body = body or ring_body(corner, state, current)
    before = cpu_seconds()
    data = run(corner, name, body, ["v(ph0)"], osc.STOP, RING_STEP,
               options=osc.RING_OPTIONS, fallbacks=RING_FALLBACKS)
    edges = [t for t in measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2)
             if t > osc.SETTLED]
    freq = measure.frequency(edges, len(edges) - 1)
    log(f"{name}: cells {current * 1e6:.3f} uA, {freq / 1e9:.4f} GHz, {cpu_seconds() - before:.1f} s of CPU, "
        f"{len(data['time'])} time points")
    return freq


# IMPULSE SENSITIVITY

def kick_schedule(period):
    """(time, node) of each kick, the nodes in turn.

    The kicks are KICK_SPACING periods and a share apart, the share chosen so that
    each node's kicks fall on its own grid of equally spaced instants of the cycle.
    """
    spacing = KICK_SPACING + 1 / (len(KICK_NODES) * KICKS_PER_NODE)
    return [(KICK_FIRST + k * spacing * period, KICK_NODES[k % len(KICK_NODES)])
            for k in range(KICKS_PER_NODE * len(KICK_NODES))]


def kick_sources(schedule):
    charge, width = KICK_CHARGE, KICK_WIDTH
    lines = []
    for index, node in enumerate(sorted({node for _, node in schedule})):
        points = ["0 0"]
        for time, target in schedule:
            if target == node:
                points += [f"{time - width:.6e} 0", f"{time:.6e} {charge / width:.6e}",
                           f"{time + width:.6e} 0"]
        lines.append(f"Ikick{index} vss {node} PWL({' '.join(points)})")
    return "\n".join(lines)


def kick_delays(classes, kicks, period, settle):
    """Delay that each kick leaves on every later edge, from the edges' crossing times.

    classes lists ascending crossing times, one list for each kind of edge (a phase
    and a direction), each one a period apart. Every edge is its class's offset plus
    a whole number of periods plus the delays of the kicks before it, and the edges
    within settle after a kick are left out. Returns (delays, period, rms residual,
    offsets). A positive delay is a later edge.
    """
    kicks = list(kicks)
    if not kicks or any(b <= a for a, b in zip(kicks, kicks[1:])):
        raise measure.MeasureError("kick times must rise")
    start = kicks[0] - 1.5 * period
    rows, targets = [], []
    width = len(classes) + 1 + len(kicks)
    for index, times in enumerate(classes):
        times = [t for t in times if t >= start]
        if len(times) < 2:
            raise measure.MeasureError(f"edge class {index} has fewer than two crossings")
        gaps = np.diff(times)
        if np.any(np.abs(gaps / period - 1) > 0.2):
            raise measure.MeasureError(f"edge class {index} misses or doubles a crossing")
        if times[0] > kicks[0] or times[-1] < kicks[-1] + settle:
            raise measure.MeasureError(f"edge class {index} does not span the kicks")
        for count, time in enumerate(times):
            if any(kick < time <= kick + settle for kick in kicks):
                continue
            row = np.zeros(width)
            row[index] = 1.0
            row[len(classes)] = count
            row[len(classes) + 1:] = [1.0 if time > kick else 0.0 for kick in kicks]
            rows.append(row)
            targets.append(time - start)
    matrix, targets = np.array(rows), np.array(targets)
    if np.linalg.matrix_rank(matrix) < width:
        raise measure.MeasureError("too few settled edges between the kicks")
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    residual = targets - matrix @ solution
    offsets = solution[:len(classes)] + start
    return (solution[len(classes) + 1:], float(solution[len(classes)]),
            float(np.sqrt(np.mean(residual ** 2))), offsets)


def isf_samples(schedule, delays, offset, period, charge=KICK_CHARGE):
    """Per node, (phase in cycles from the reference edge, delay per charge in s/C) samples."""
    samples = {}
    for (time, node), delay in zip(schedule, delays):
        phase = ((time - offset) / period) % 1.0
        samples.setdefault(node, []).append((phase, delay / charge))
    return {node: sorted(points) for node, points in samples.items()}


def periodic(points, phases):
    """Periodic linear interpolation of (phase, value) samples."""
    xs = np.array([x for x, _ in points])
    ys = np.array([y for _, y in points])
    return np.interp(np.asarray(phases) % 1.0, xs, ys, period=1.0)


# STAGE DEVICES

def ring_text(corner):
    # Under signoff the netlist file only includes the cells' netlists.
    for path in corner.includes:
        text = netlist_text(path)
        if re.search(r"^\.subckt\s+tsp_ring\s", text, re.M | re.I):
            return text
    raise BenchError("no netlist holds tsp_ring")


def stage_devices(text, nodes=STAGE_NODES):
    """Devices of tsp_ring whose drain or source is a node of the stage of ph0, with
    (drain, source) each named by its stage node or as a rail."""
    match = re.search(r"^\.subckt\s+tsp_ring\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("tsp_ring has no .subckt ... .ends")
    devices = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("N"):
            continue
        if len(fields) < 6:
            raise BenchError(f"tsp_ring: unreadable device line {line!r}")
        name, drain, _, source = fields[0].lower(), fields[1], fields[2], fields[3]
        if drain not in nodes and source not in nodes:
            continue
        for terminal in (drain, source):
            if terminal not in nodes and terminal not in ("vdd", "vss"):
                raise BenchError(f"tsp_ring: {name} joins the stage to {terminal}")
        devices[name] = (drain, source)
    if not devices:
        raise BenchError("tsp_ring: no device in the stage of ph0")
    return devices


def output_factor(drain, source):
    weight = lambda node: OUTPUT_WEIGHTS.get(node, 0.0)
    return (weight(source) - weight(drain)) ** 2


# RING NOISE AT THE CYCLE'S BIAS POINTS

RING_NODES = [f"ph{k}" for k in range(decks.PHASES)] + \
    [f"xring.hph{k}" for k in range(decks.PHASES)] + [f"xring.fph{k}" for k in range(decks.PHASES)]


def source_name(node):
    return "vh_" + node.replace("xring.", "")


def ring_noise_deck(corner, first):
    """The ring alone with every node held at the values of `first`."""
    lines = [f"Vdd vdd 0 {corner.vdd} ac 1", "Vss vss 0 0", "Vstart start 0 0"]
    for node in ("vbp", "vbn", "vprop"):
        lines.append(f"V{node} {node} 0 {first[node]:.9g}")
    for node in RING_NODES:
        lines.append(f"{source_name(node)} {node} 0 {first[node]:.9g}")
    phases = " ".join(f"ph{k}" for k in range(decks.PHASES))
    lines.append(f"Xring vdd vss vbp vbn vprop start {phases} tsp_ring")
    terms = " ".join(f"{weight:+g}*i({source_name(STAGE_NODES[node])})"
                     for node, weight in OUTPUT_WEIGHTS.items())
    lines.append(f"Bout out 0 V = {terms}")
    return "\n".join(lines)


def ring_noise(corner, points, devices, log):
    """Device noise spectra of the stage at each bias point, one run for all points."""
    control, files = [], []
    vectors = [f"onoise_n.xring.{name}" for name in devices]
    for index, point in enumerate(points):
        for node in ("vbp", "vbn", "vprop"):
            control.append(f"alter v{node} dc = {point[node]:.9g}")
        for node in RING_NODES:
            control.append(f"alter {source_name(node)} dc = {point[node]:.9g}")
        path = f"jitter_ring_noise_{index}.data"
        control += [f"noise v(out) vdd {NOISE_SWEEP} 1", "setplot noise1",
                    f"wrdata {path} " + " ".join(vectors), "destroy all"]
        files.append(path)
    columns, usage = simulate(corner, "jitter_ring_noise", ring_noise_deck(corner, points[0]),
                              control, files)
    log(f"ring noise at {len(points)} bias points: {usage['cpu']:.1f} s of CPU")
    spectra = []
    for path in files:
        found = noise_spectra(columns[path], vectors, path)
        spectra.append({name: found[f"onoise_n.xring.{name}"] for name in devices})
    return spectra, usage


# MEASUREMENTS

@dataclass
class Measured:
    carrier: float              # Hz
    ring: object                # FlickerWhite of the ring's rate dx/dt (1/Hz)
    ring_period_variance: float  # s^2 of white jitter a period
    hz_per_amp: float
    isum: Spectrum              # A^2/Hz
    vbn_branch: Spectrum        # V^2/Hz of vbn not explained by vbp
    vbn_gain: float             # Hz/V
    bias_frequency: Spectrum    # Hz^2/Hz, from vbp and vbn through their own slopes
    vcm: Spectrum               # V^2/Hz
    pump_prop: Spectrum         # A^2/Hz, both sources on
    pump_int: Spectrum
    icp_prop: float
    icp_int: float


def estimate(measured, gains, loop, temperature):
    """Each term's output rms (s) and their total, from the measurements and the loop."""
    f0 = measured.carrier
    terms = {}

    # ring
    terms["ring"] = shaped_rms(lambda f: timing_of_rate(measured.ring(f), f), gains.oscillator)

    # transconductors, mirror and bias through the summed current
    rate = lambda f: rate_of_frequency(measured.isum(f), measured.hz_per_amp, f0)
    terms["isum"] = shaped_rms(lambda f: timing_of_rate(rate(f), f), gains.oscillator)

    # the mirror's vbn branch through the ring's slope of vbn
    branch = lambda f: rate_of_frequency(measured.vbn_branch(f), measured.vbn_gain, f0)
    terms["mirror_vbn"] = shaped_rms(lambda f: timing_of_rate(branch(f), f), gains.oscillator)

    # resistor, and vcm with the idle pump's currents, through Kp
    resistor = lambda f: rate_of_frequency(resistor_voltage(loop.r, loop.cr, temperature, f),
                                           loop.kp, f0)
    terms["resistor"] = shaped_rms(lambda f: timing_of_rate(resistor(f), f), gains.oscillator)
    vcm = lambda f: rate_of_frequency(measured.vcm(f), loop.kp, f0)
    terms["vcm"] = shaped_rms(lambda f: timing_of_rate(vcm(f), f), gains.oscillator)

    # pumps, on for the reset pulse of every cycle
    duty = loop.reset_pulse / loop.tref
    for name, source, current, transfer in (
            ("pump_prop", measured.pump_prop, measured.icp_prop, gains.proportional),
            ("pump_int", measured.pump_int, measured.icp_int, gains.integral)):
        floor = folded_floor(source, loop.tref, source.frequencies[-1])
        terms[name] = shaped_rms(pulsed_pump_time(source, duty, current, loop.tref, floor), transfer)

    # PFD, reference buffer and dividers
    gate = GATE_DELAYS * measured.ring_period_variance / DELAYS_PER_PERIOD
    pfd = sampled_white_time(gate, loop.tref)
    terms["pfd"] = shaped_rms(lambda f: np.full_like(np.asarray(f, dtype=float), pfd), gains.reference)

    terms["total"] = quadrature([terms[name] for name in TERMS])
    return terms


def bias_check(measured, gains):
    """The isum and mirror_vbn terms together again, from the frequency read off vbp and
    vbn through their own slopes."""
    rate = lambda f: measured.bias_frequency(f) / measured.carrier ** 2
    return shaped_rms(lambda f: timing_of_rate(rate(f), f), gains.oscillator)


# TRANSIENT WITH KICKS

def kick_run(corner, state, current, period, log):
    """Ring, mirror, bias and phase loads with the cells' current, kicked at each node
    of the stage of ph0 in turn. Returns the run's columns and its schedule."""
    schedule = kick_schedule(period)
    stop = schedule[-1][0] + (KICK_SETTLE + 3) * period
    vectors = [f"v({node})" for node in RING_NODES] + ["v(vbp)", "v(vbn)", "v(vprop)"]
    body = ring_body(corner, state, current, kick_sources(schedule))
    failures = []
    for options, step in ((osc.RING_OPTIONS, osc.RING_STEP), (osc.RING_FALLBACKS[0][0], "0.5p")):
        try:
            columns, usage = simulate(corner, "jitter_kicks", body,
                                      [f"tran {step} {stop:.6e}",
                                       "wrdata jitter_kicks.data " + " ".join(vectors)],
                                      ["jitter_kicks.data"], options)
        except SimulationError as error:
            failures.append(str(error))
            continue
        data = columns["jitter_kicks.data"]
        if data["time"][-1] < stop * (1 - 1e-6):
            failures.append(f"jitter_kicks stopped at {data['time'][-1]:.4g} of {stop:.4g}")
            continue
        log(f"kick run: {len(schedule)} kicks over {stop * 1e9:.1f} ns, {usage['cpu']:.1f} s of CPU, "
            f"{usage['accepted']} time points accepted, {usage['rejected']} rejected")
        return data, schedule, usage
    raise SimulationError("; ".join(failures))


def impulse_sensitivity(corner, data, schedule, period, log):
    """ISF samples of each kicked node, the measured period and the reference edge."""
    classes = []
    for k in range(decks.PHASES):
        for rising in (True, False):
            classes.append(measure.crossings(data["time"], data[f"v(ph{k})"], corner.vdd / 2, rising))
    delays, measured_period, residual, offsets = kick_delays(
        classes, [time for time, _ in schedule], period, KICK_SETTLE * period)
    log(f"kick fit: period {measured_period * 1e12:.3f} ps ({1e-9 / measured_period:.4f} GHz), "
        f"rms residual {residual * 1e15:.2f} fs over {len(schedule)} kicks")
    samples = isf_samples(schedule, delays, offsets[0], measured_period)
    for node, points in samples.items():
        peak = max(points, key=lambda point: abs(point[1]))
        log(f"ISF {node}: largest {peak[1] * KICK_CHARGE * 1e15:+.1f} fs for {KICK_CHARGE * 1e18:.0f} aC "
            f"at {peak[0]:.3f} of the period, mean {np.mean([v for _, v in points]) * 1e-3:+.3g} ps/fC")
    return samples, measured_period, offsets[0]


def bias_points(data, reference, period):
    """Node voltages at equally spaced instants of the period before the first kick."""
    points = []
    for index in range(INSTANTS):
        time = reference - period + index * period / INSTANTS
        point = {node: float(np.interp(time, data["time"], data[f"v({node})"])) for node in RING_NODES}
        for node in ("vbp", "vbn", "vprop"):
            point[node] = float(np.interp(time, data["time"], data[f"v({node})"]))
        points.append(point)
    return points


def stage_rate(samples, devices, spectra, log):
    """The ring's rate density from the stage's devices, their noise and the ISF."""
    count = len(spectra)
    phases = np.arange(count) / count
    sensitivity_of = {}
    for node, kicked in STAGE_NODES.items():
        if kicked not in samples:
            raise BenchError(f"no kicks at {kicked}")
        sensitivity_of[node] = periodic(samples[kicked], phases)
    rail = np.zeros(count)
    names = sorted(devices)
    sensitivities = np.zeros((len(names), count))
    flicker = np.zeros((len(names), count))
    white = np.zeros((len(names), count))
    for row, name in enumerate(names):
        drain, source = devices[name]
        factor = output_factor(drain, source)
        sensitivities[row] = sensitivity_of.get(source, rail) - sensitivity_of.get(drain, rail)
        for column, point in enumerate(spectra):
            spectrum = point[name]
            fit = fit_flicker_white(spectrum.frequencies, spectrum.values / factor,
                                    name=f"{name} at instant {column}")
            flicker[row, column], white[row, column] = fit.flicker, fit.white
    total = ring_rate(sensitivities, flicker, white, STAGES)
    shares = []
    for row, name in enumerate(names):
        alone = ring_rate(sensitivities[row:row + 1], flicker[row:row + 1], white[row:row + 1], STAGES)
        shares.append((alone.flicker / 1e6 + alone.white, name, alone))
    for _, name, alone in sorted(shares, reverse=True)[:4]:
        log(f"ring device {name}: flicker {alone.flicker:.3g}, white {alone.white:.3g} (rate at 1 MHz "
            f"{alone.flicker / 1e6 + alone.white:.3g} /Hz)")
    return total


# SUMMED CURRENT AND VCM

def isum_deck(corner, levels, bias_gains):
    """Bias, mirror and the eight cells, each cell's level held by a source so that
    only the transconductors, mirror and bias are heard; a probe current enters isum.
    Bfreq reads the ring's frequency from vbp and vbn through their own slopes."""
    lines = [osc.cells_deck(corner, levels).replace(f"Vdd vdd 0 {corner.vdd}", f"Vdd vdd 0 {corner.vdd} ac 1")]
    for index, (level, _) in sorted(levels.items()):
        lines.append(f"Vhold{index} xcell{index}.vc 0 {level:.6g}")
    lines.append("Iprobe vss isum_mirror dc 0 ac 1")
    lines.append(f"Bfreq fprobe 0 V = {bias_gains['vbp']:.6g} * v(vbp) + {bias_gains['vbn']:.6g} * v(vbn)")
    return "\n".join(lines)


def own_branch(vbn, vbp, gain_vbn, gain_vbp):
    """Density of vbn that vbp does not explain, the noise of the mirror's vbn branch.

    vbn follows vbp through the branch with the transfer gain_vbn / gain_vbp (the
    squared gains from the probe current), and the branch's own noise adds to it,
    independent of every source ahead of vbp. A remainder more than 1% of vbn below
    zero is no such sum, and fails.
    """
    follows = vbp.values * gain_vbn / gain_vbp
    remainder = vbn.values - follows
    if np.any(remainder < -0.01 * vbn.values):
        raise BenchError("vbn holds less noise than it takes from vbp")
    return Spectrum(vbn.frequencies, np.maximum(remainder, 1e-6 * vbn.values), "vbn branch")


def isum_noise(corner, levels, bias_gains, log):
    """Noise of the summed current, of the mirror's vbn branch, and of the frequency
    read from vbp and vbn.

    The summed current flows into the mirror's diode, so its noise is vbp's referred
    back to isum at the mirror's gain at the lowest frequency, and noise the mirror
    filters is not counted. The vbn branch moves vbn alone.
    """
    control = []
    for node in ("vbp", "vbn"):
        control += [f"noise v({node}) iprobe {NOISE_SWEEP}", "setplot noise1",
                    f"wrdata jitter_{node}.data onoise_spectrum inoise_spectrum", "destroy all"]
    control += [f"noise v(fprobe) vdd {NOISE_SWEEP}", "setplot noise1",
                "wrdata jitter_fprobe.data onoise_spectrum", "destroy all"]
    columns, usage = simulate(corner, "jitter_isum", isum_deck(corner, levels, bias_gains), control,
                              ["jitter_vbp.data", "jitter_vbn.data", "jitter_fprobe.data"])
    log(f"isum noise: {usage['cpu']:.1f} s of CPU")
    outputs, gains = {}, {}
    for node in ("vbp", "vbn"):
        path = f"jitter_{node}.data"
        found = noise_spectra(columns[path], ["onoise_spectrum", "inoise_spectrum"], path)
        outputs[node] = found["onoise_spectrum"]
        gains[node] = found["onoise_spectrum"].values / found["inoise_spectrum"].values
    isum = Spectrum(outputs["vbp"].frequencies, outputs["vbp"].values / gains["vbp"][0], "isum")
    branch = own_branch(outputs["vbn"], outputs["vbp"], gains["vbn"], gains["vbp"])
    probe = noise_spectra(columns["jitter_fprobe.data"], ["onoise_spectrum"],
                          "jitter_fprobe.data")["onoise_spectrum"]
    log(f"isum noise {math.sqrt(isum(1e6)) * 1e12:.3g} pA/rtHz at 1 MHz, "
        f"{math.sqrt(isum(1e8)) * 1e12:.3g} at 100 MHz; vbn branch {math.sqrt(branch(1e6)) * 1e9:.3g} "
        f"nV/rtHz at 1 MHz")
    return isum, branch, probe, usage


# PUMPS WITH BOTH SOURCES ON

def trim_bits(trim):
    return ["vdd" if trim >> bit & 1 else "vss" for bit in (4, 3, 2, 1, 0)]


def pump_deck(corner, trim, level, index, gate=None):
    """The proportional pump at its trim and one storage cell, vprop held at vcm and
    vc at the tuning level. With gate, both pumps have up and down on and the cell's
    source gate is held at gate, its level with the pump off, because the cell's
    replica amplifier loses its input while both switches face vc."""
    vdd = corner.vdd
    bits = " ".join(trim_bits(trim))
    switch, inverse = ("on", "off") if gate is not None else ("off", "on")
    lines = [
        f"Vdd vdd 0 {vdd} ac 1", "Vss vss 0 0", decks.bias(div_sel=2), decks.bias_nodeset(vdd),
        f"Von on 0 {vdd}", "Voff off 0 0",
        "Vforce vprop vcm 0",
        f"Xcp vdd vss {switch} {inverse} {switch} {inverse} {bits} nbias vcm vprop tsp_cpprop",
        decks.cell(index, switch, switch, "vss", "vss", "vss", "vss", "vss"),
        f"Vhold xcell{index}.vc 0 {level:.6g}",
        f"Visum isum 0 {0.35 * vdd / 0.7:.4g}",
        f".ic {decks.cell_latch_ics(index, vdd)}",
        "Bprop pprop 0 V = i(Vforce)",
        "Bint pint 0 V = i(Vhold)",
    ]
    if gate is not None:
        lines.append(f"Vgate xcell{index}.pg 0 {gate:.9g}")
    return "\n".join(lines)


def pump_noise(corner, trim, level, index, log):
    """Current noise of each pump with both its sources steered to its output, and the
    noise of vcm with the pumps idle.

    The idle proportional pump steers both its currents into vcm, so their noise
    reaches vprop through vcm for all but the reset pulse of every cycle.
    """
    gate_node = f"v(xcell{index}.pg)"
    columns, usage = simulate(corner, "jitter_pump_bias", pump_deck(corner, trim, level, index),
                              ["op", f"wrdata jitter_pump_bias_op.data {gate_node}",
                               f"noise v(vcm) vdd {NOISE_SWEEP}", "setplot noise1",
                               "wrdata jitter_vcm.data onoise_spectrum", "destroy all"],
                              ["jitter_pump_bias_op.data", "jitter_vcm.data"])
    gate = columns["jitter_pump_bias_op.data"][gate_node]
    vcm = noise_spectra(columns["jitter_vcm.data"], ["onoise_spectrum"], "jitter_vcm.data")["onoise_spectrum"]
    log(f"vcm noise {math.sqrt(vcm(1e6)) * 1e9:.3g} nV/rtHz at 1 MHz with the pumps idle")
    cpu = usage["cpu"]
    control = [f"noise v(pprop) vdd {NOISE_SWEEP}", "setplot noise1",
               "wrdata jitter_pump_prop.data onoise_spectrum", "destroy all",
               f"noise v(pint) vdd {NOISE_SWEEP}", "setplot noise1",
               "wrdata jitter_pump_int.data onoise_spectrum", "destroy all",
               "op", "wrdata jitter_pump_op.data i(vforce) i(vhold)"]
    columns, usage = simulate(corner, "jitter_pumps", pump_deck(corner, trim, level, index, gate),
                              control, ["jitter_pump_prop.data", "jitter_pump_int.data",
                                        "jitter_pump_op.data"])
    usage["cpu"] += cpu
    net = columns["jitter_pump_op.data"]
    log(f"pump noise: {usage['cpu']:.1f} s of CPU; source gate {gate:.4f} V; net current with "
        f"both sources on {net['i(vforce)'] * 1e6:+.2f} uA proportional, "
        f"{net['i(vhold)'] * 1e6:+.3f} uA integral")
    spectra = []
    for path in ("jitter_pump_prop.data", "jitter_pump_int.data"):
        spectrum = noise_spectra(columns[path], ["onoise_spectrum"], path)["onoise_spectrum"]
        spectra.append(spectrum)
        log(f"{path}: {math.sqrt(spectrum(1e4)) * 1e12:.3g} pA/rtHz at 10 kHz, "
            f"{math.sqrt(spectrum(1e7)) * 1e12:.3g} at 10 MHz, {math.sqrt(spectrum(1e10)) * 1e12:.3g} at 10 GHz")
    return spectra[0], spectra[1], vcm, usage


# WHOLE ESTIMATE

def measure_noise(corner, loop, trim, p, levels, log):
    runs = []
    cells = cell_levels(p, levels)
    state = cells_point(corner, "jitter_cells_op", cells, log)
    current = state["i(vcells)"]

    # sensitivity to the summed current
    low = ring_frequency(corner, "jitter_ring_low", state, current - CURRENT_STEP, log)
    high = ring_frequency(corner, "jitter_ring_high", state, current + CURRENT_STEP, log)
    slope = measure.ring_slope(current - CURRENT_STEP, low, current + CURRENT_STEP, high)
    target = N / loop.tref
    locked = current + (target - 0.5 * (low + high)) / slope
    log(f"ring slope {slope / 1e12:.3f} GHz/mA; cells' current {current * 1e6:.3f} uA at the "
        f"model's lock levels, {locked * 1e6:.3f} uA for {target / 1e9:.3f} GHz")

    data, schedule, usage = kick_run(corner, state, locked, 1 / target, log)
    runs.append(("kicks", usage))
    samples, period, reference = impulse_sensitivity(corner, data, schedule, 1 / target, log)

    # slopes of vbp and vbn alone
    base = ring_frequency(corner, "jitter_ring_locked", state, locked, log)
    bias_gains = {}
    for node in ("vbp", "vbn"):
        moved = ring_frequency(corner, f"jitter_ring_{node}", state, locked, log,
                               offset_body(corner, state, locked, node, BIAS_STEP))
        bias_gains[node] = (moved - base) / BIAS_STEP
    log(f"ring slopes {bias_gains['vbp'] / 1e9:+.3f} GHz/V of vbp, {bias_gains['vbn'] / 1e9:+.3f} GHz/V of vbn")
    devices = stage_devices(ring_text(corner))
    spectra, usage = ring_noise(corner, bias_points(data, reference, period), devices, log)
    runs.append(("ring noise", usage))
    ring = stage_rate(samples, devices, spectra, log)

    isum, branch, probe, usage = isum_noise(corner, cells, bias_gains, log)
    runs.append(("isum", usage))
    tuning = p - 1
    pump_prop, pump_int, vcm, usage = pump_noise(corner, trim, levels[tuning], tuning + 1, log)
    runs.append(("pumps", usage))
    up, down = loop.icp_integral(tuning, N)
    measured = Measured(carrier=1 / period, ring=ring, ring_period_variance=ring.white * period / 2,
                        hz_per_amp=slope, isum=isum, vbn_branch=branch,
                        vbn_gain=bias_gains["vbn"], vcm=vcm, bias_frequency=probe,
                        pump_prop=pump_prop, pump_int=pump_int,
                        icp_prop=loop.icp_prop[trim], icp_int=0.5 * (up + down))
    return measured, runs


def jitter_terms(corner, rundir, loop, log=None):
    """Output rms time error (s) of each term and the total, at the loop's lock point.

    corner is a design corner name or a spice.Corner; under signoff the corner
    comes from its environment.
    """
    log = log or (lambda text: None)
    if not isinstance(corner, Corner):
        corner = Corner(corner, rundir)
    trim, count, cal_fail = calibrate(loop, N, N / loop.tref)
    p, levels = lock_point(loop, N, TUNING)
    gains = loop_gains(loop, N, trim, p, levels)
    log(f"loop: trim {trim} (count {count}{', cal_fail' if cal_fail else ''}), band {p}, "
        f"K_P {gains.k_prop / 1e9:.3f} GHz, K_I {gains.k_int:.3g} Hz/s")
    before = cpu_seconds()
    measured, runs = measure_noise(corner, loop, trim, p, levels, log)
    for name, usage in runs:
        log(f"cost of {name}: {usage['cpu']:.1f} s of CPU, {usage['points']} time points")
    log(f"ngspice CPU time: {cpu_seconds() - before:.0f} s")
    log(f"ring phase noise L(1 MHz) {ring_phase_noise(measured, 1e6):.1f} dBc/Hz free-running")
    log(f"check: isum and mirror_vbn together through the slopes of vbp and vbn "
        f"{bias_check(measured, gains) * 1e12:.3f} ps")
    return estimate(measured, gains, loop, corner.temp)


def ring_phase_noise(measured, offset):
    """Single-sideband phase noise of the free-running ring, dBc/Hz."""
    phase = (2 * math.pi * measured.carrier) ** 2 * timing_of_rate(measured.ring(offset), offset)
    return 10 * math.log10(phase / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", help="design corner tt, ss or ff outside signoff")
    parser.add_argument("--rundir", help="run folder outside signoff (default build/work/bench/CORNER)")
    parser.add_argument("--params", required=True, help="JSON loop parameters at the corner")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        loop, _ = load(args.params)
        terms = jitter_terms(args.corner, args.rundir, loop, log)
    except (SimulationError, measure.MeasureError, BenchError, JitterError, ModelError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print("# Estimates: device noise from .noise at frozen bias points and simulated "
          "sensitivities, not a noise transient")
    print(f"jitter_ps = {terms['total'] * 1e12:.3f}")
    for name in TERMS:
        print(f"jitter_{name}_ps = {terms[name] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
