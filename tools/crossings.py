#!/usr/bin/env python3
"""Block testbenches, the cell bench and the oscillator bench at one crossing."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from spice import CROSSINGS, FAILURE_MARKS, SimulationError, osdi_path  # noqa: E402

BLOCKS = ROOT / "bench" / "blocks"
TT_HEADER = ".include ../../build/corners/tt.inc"

# TESTBENCHES
# The shortest of each block, and the bias start-up, which must end within
# 200 ns at every crossing.
DECKS = [
    ("tsp_bias", "tb_bias_dc.sp"),
    ("tsp_bias", "tb_bias_startup.sp"),
    ("tsp_cpprop", "tb_cpprop_dc.sp"),
    ("tsp_cell", "tb_cell_gm.sp"),
    ("tsp_div2", "tb_div_div2.sp"),
    ("tsp_divm", "tb_div_restart.sp"),
    ("tsp_mirror", "tb_mirror_step.sp"),
    ("tsp_pfd", "tb_pfd_transfer.sp"),
    ("tsp_phbuf", "tb_phbuf_load.sp"),
    ("tsp_ring", "tb_ring_start.sp"),
    ("tsp_tap", "tb_tap_spine.sp"),
]
BENCHES = [("cell", "cell.py"), ("osc", "osc.py")]


class Scaled:
    """A bound read from another log: factor times the one value that pattern finds."""

    def __init__(self, source, pattern, factor):
        self.source, self.pattern, self.factor = source, pattern, factor


class Rule:
    """A figure of one log, found by a pattern with one group, printed count times.

    Every value is judged and the worst is reported. A pattern whose group can
    stay empty (a case that printed no number) gives a value that misses. A rule
    without bounds records the largest value of a block outside the loop.
    """

    def __init__(self, block, source, figure, pattern, count, lowest, highest, basis):
        self.block, self.source, self.figure = block, source, figure
        self.pattern, self.count = re.compile(pattern, re.M), count
        self.lowest, self.highest, self.basis = lowest, highest, basis


# FIGURES THE LOOP NEEDS
RULES = [
    Rule("tsp_bias", "tb_bias_dc.sp", "nint at div_sel 2, uA", r"^i_nint_ua_2 = (\S+)$", 1,
         11.0, None, "Icp_i at least 11 uA a cell at N = 16 (architecture, Loop parameters)"),
    Rule("tsp_bias", "tb_bias_startup.sp", "start-up, ns", r"^startup_ns = (\S+)$", 1,
         None, 200.0, "starts within 200 ns at every corner and crossing "
         "(architecture, Blocks and ports)"),
    Rule("tsp_cpprop", "tb_cpprop_dc.sp", "up and down at code 0, uA",
         r"^cpprop\.trim_code0_(?:up|dn)_ua = (\S+)$", 2, None, 26.0,
         "Icp_p at code 0 at most 0.8 of the least need, 32.7 uA at ff with N = 12 "
         "(datasheet, Proportional pump)"),
    Rule("tsp_cpprop", "tb_cpprop_dc.sp", "up and down at code 31, uA",
         r"^cpprop\.trim_code31_(?:up|dn)_ua = (\S+)$", 2, 120.0, None,
         "Icp_p at code 31 at least 1.2 of the largest need, 99.8 uA at ss_cold with N = 18 "
         "(datasheet, Proportional pump)"),
    Rule("tsp_cell", "tb_cell_gm.sp", "iout at vc = VDD, A", r"^iout_vdd = (\S+)$", 1,
         7.7e-6, 14.4e-6, "full current 11.1 uA at tt, within 30% (design notes, Storage cell)"),
    # The flat ends step by a few tenths of a pA either way, which is the sweep's
    # numerical noise; a fold would be far larger.
    Rule("tsp_cell", "tb_cell_gm.sp", "least step of iout, A", r"^step_min = (\S+)$", 1,
         -1e-12, None, "iout never falls, flat at both ends (design notes, Storage cell)"),
    Rule("tsp_cell", "tb_cell_gm.sp", "band overlap from iout, %", r"^overlap_pct = (\S+)$", 1,
         25.0, None, "25% band overlap (architecture, Semi-digital storage)"),
    Rule("tsp_div2", "tb_div_div2.sp", "highest input divided, GHz",
         r"^div2_fmax_ghz = (\S+)$", 1,
         Scaled("osc", r"^# ring top with vprop at vcm \+ \S+ V: (\S+) GHz$", 1.1), None,
         "divides 10% above the ring's top frequency from the oscillator bench "
         "(architecture, Blocks and ports)"),
    Rule("tsp_divm", "tb_div_restart.sp", "count errors after a restart, M = 6 to 9",
         r"^restart_count_errors = (\S+)$", 1, None, 0.0,
         "first fb edge on ring edge N - 1 after a restart (datasheet, Divider)"),
    Rule("tsp_mirror", "tb_mirror_step.sp", "settling of vbp and vbn, ps",
         r"settle_(?:up|down)_ps = (\S+)", 4, None, 2000.0,
         "settles within 2 ns (architecture, Blocks and ports)"),
    Rule("tsp_pfd", "tb_pfd_transfer.sp", "reset pulse, ps", r"^reset_pulse_ps = (\S+)$", 1,
         30.0, 50.0, "reset pulse 30 to 50 ps (architecture, Blocks and ports)"),
    Rule("tsp_pfd", "tb_pfd_transfer.sp", "static offset, ps", r"^static_offset_ps = (\S+)$", 1,
         -1.0, 1.0, "static offset under 1 ps (architecture, Blocks and ports)"),
    Rule("tsp_pfd", "tb_pfd_transfer.sp", "gain at +-2 ps", r"^gain_at_-?2 = (\S+)$", 2,
         0.5, None, "no dead zone, taken as half the unit gain (architecture, Blocks and ports)"),
    Rule("tsp_ring", "tb_ring_start.sp", "frequency after start from the latched state, GHz",
         r"^latched_start(?:_200ua)? (?:oscillates f_ghz = (\S+)|does not oscillate)", 2,
         0.0, None, "the ring leaves its latched state through start (design notes, Ports)"),
    Rule("tsp_phbuf", "tb_phbuf_load.sp", "delay into a tap from a 35 ps ramp, ps",
         r"^ramp35p_spine_delay_(?:rise|fall)_ps = (\S+)$", 2, None, None, "outside the loop"),
    Rule("tsp_tap", "tb_tap_spine.sp", "tap delay, lane to lane, ps",
         r"^k1_tap\d_delay_(?:rise|fall)_ps = (\S+)$", 8, None, None, "outside the loop"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([^=\s]+)\s*$")


class CrossingError(Exception):
    pass


def number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise CrossingError(f"{where}: {field} is not a number") from None
    if not math.isfinite(value):
        raise CrossingError(f"{where}: {field}")
    return value


def parse_figures(text):
    """`name = number` lines of a bench's output. The last of a repeated name counts."""
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if match:
            name, field = match.groups()
            figures[name] = number(field, f"line {line_number}, {name}")
    return figures


def find_values(rule_source, pattern, count, logs):
    if rule_source not in logs:
        raise CrossingError(f"no log of {rule_source}")
    matches = list(pattern.finditer(logs[rule_source]))
    if len(matches) != count:
        raise CrossingError(f"{rule_source}: {pattern.pattern} found {len(matches)} times, "
                            f"expected {count}")
    return [math.nan if match.group(1) is None else number(match.group(1), rule_source)
            for match in matches]


def bound(value, logs):
    if not isinstance(value, Scaled):
        return value
    found = find_values(value.source, re.compile(value.pattern, re.M), 1, logs)
    return value.factor * found[0]


def judge(rule, logs):
    """(worst value, lowest, highest, verdict) of a rule over the logs by source."""
    values = find_values(rule.source, rule.pattern, rule.count, logs)
    lowest, highest = bound(rule.lowest, logs), bound(rule.highest, logs)

    def margin(value):
        if math.isnan(value):
            return -math.inf
        return min(value - lowest if lowest is not None else math.inf,
                   highest - value if highest is not None else math.inf)

    if lowest is None and highest is None:
        return max(values), None, None, "recorded"
    worst = min(values, key=margin)
    return worst, lowest, highest, "met" if margin(worst) >= 0 else "missed"


def crossing_deck(text, header):
    """The deck with its tt header replaced by the crossing's and every other
    include of build/ made absolute, so that it runs from any folder."""
    lines = text.splitlines()
    if sum(line.strip() == TT_HEADER for line in lines) != 1:
        raise CrossingError(f"the deck does not include {TT_HEADER} exactly once")
    out = []
    for line in lines:
        if line.strip() == TT_HEADER:
            line = f".include {header}"
        else:
            line = line.replace("../../build/", f"{ROOT / 'build'}/")
        out.append(line)
    return "\n".join(out) + "\n"


def log_failure(text):
    """The first line of an ngspice log that marks a failed run, or None.

    A measurement that finds no crossing prints an error but leaves the run
    intact. The testbenches preset what such a measurement sets, so these lines
    are counted by failed_measurements instead.
    """
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error: measure"):
            continue
        if low.startswith("error") or any(mark in low for mark in FAILURE_MARKS):
            return line.strip()
    return None


def failed_measurements(text):
    return sum(line.strip().lower().startswith("error: measure") for line in text.splitlines())


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, folder, header):
    """The deck's log and the CPU seconds it took."""
    text = crossing_deck((BLOCKS / deck).read_text(), header)
    (folder / deck).write_text(text)
    start = child_cpu()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    spent = child_cpu() - start
    output = result.stdout + result.stderr
    (folder / deck).with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise CrossingError(f"{deck}: ngspice exited with {result.returncode}")
    failure = log_failure(output)
    if failure:
        raise CrossingError(f"{deck}: {failure}")
    return output, spent


def run_bench(script, crossing, folder):
    """The bench's output, its figures and the CPU seconds it took."""
    start = child_cpu()
    result = subprocess.run([sys.executable, str(ROOT / "bench" / script), "--corner", crossing,
                             "--rundir", str(folder)], capture_output=True, text=True)
    spent = child_cpu() - start
    output = result.stdout + result.stderr
    (folder.parent / f"{folder.name}.log").write_text(output)
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or ["no message"]
        raise CrossingError(f"{script}: exited with {result.returncode}: {last[0]}")
    figures = parse_figures(result.stdout)
    if not figures:
        raise CrossingError(f"{script}: no figures")
    return result.stdout, figures, spent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--rundir", help="run folder (default build/work/crossings/CROSSING)")
    args = parser.parse_args(argv)
    rundir = Path(args.rundir) if args.rundir else ROOT / "build" / "work" / "crossings" / args.crossing
    header = ROOT / "build" / "corners" / f"{args.crossing}.inc"
    try:
        if not header.is_file():
            raise CrossingError(f"no header {header}; make corners writes it")
        folder = rundir / "blocks"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")
    except (CrossingError, SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    lines = []

    def show(line):
        print(line, flush=True)
        lines.append(line)

    say = lambda text: show(f"# {text}")
    logs, failures, costs = {}, [], []

    # BLOCK TESTBENCHES
    for _, deck in DECKS:
        try:
            logs[deck], spent = run_deck(deck, folder, header)
            costs.append((deck, spent))
            misses = failed_measurements(logs[deck])
            say(f"{deck}: {spent:.1f} s of CPU" + (f", {misses} measurements found no crossing"
                                                   if misses else ""))
        except (CrossingError, OSError) as error:
            failures.append(str(error))
            say(f"failed: {error}")

    # CELL AND OSCILLATOR BENCHES
    for name, script in BENCHES:
        try:
            logs[name], figures, spent = run_bench(script, args.crossing, rundir / name)
            costs.append((script, spent))
            say(f"{script}: {spent:.1f} s of CPU")
            for figure, value in figures.items():
                show(f"{name}.{figure} = {value:.6g}")
        except (CrossingError, OSError) as error:
            failures.append(str(error))
            say(f"failed: {error}")

    # VERDICTS
    for rule in RULES:
        try:
            worst, lowest, highest, verdict = judge(rule, logs)
        except CrossingError as error:
            failures.append(f"{rule.block}, {rule.figure}: {error}")
            continue
        limits = " to ".join(f"{value:.4g}" if value is not None else "any"
                             for value in (lowest, highest))
        say(f"{args.crossing} | {rule.block} | {rule.source} | {rule.figure} | {worst:.4g} "
            f"| {limits} | {verdict} | {rule.basis}")

    say(f"{args.crossing}: {sum(spent for _, spent in costs) / 60:.1f} CPU minutes in all")
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
        lines.append(f"failed: {failure}")
    (rundir / "summary.txt").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
