#!/usr/bin/env python3
"""Settling run of the loop bench under a named solver setting, for pricing only.

Development use, outside sign-off: the lock state, the settling run and the model
agreement on the phase step, without the forced case. The setting replaces the
settling deck's options, pacing and step limit.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import Corner, SimulationError  # noqa: E402

BASE = "method=gear chgtol=1e-16 itl1=1000 itl6=1000"

# SETTINGS
# Each entry gives extra options for both solver orders, the step limit, PACE and
# the pacing window. None keeps the bench's own value.
SETTINGS = {
    "bench": ("", None, None, None),
    "fine": ("reltol=3e-4", "50p", 5e-12, None),
    "pace10": ("", None, 10e-12, None),
    "pace20": ("", None, 20e-12, None),
    "pace25narrow": ("", None, 25e-12, (-75e-12, 50e-12)),
}

LOG_LINES = {
    "transient_iterations": r"^Transient iterations = (\S+)",
    "load_s": r"^Transient load time = (\S+)",
    "analysis_s": r"^Transient analysis time = (\S+)",
}


def apply(name):
    extra, limit, pace, window = SETTINGS[name]
    loop.SPARSE = f"{BASE} {extra}".strip()
    loop.OPTIONS = f"{BASE.replace('gear', 'gear klu')} {extra}".strip()
    if limit:
        loop.STEP_LIMIT = limit
    if pace:
        loop.PACE = pace
    if window:
        loop.PACE_WINDOW = window


def log_counts(text):
    """Points, rejected points, iterations and times of one ngspice log."""
    counts = spice.run_counts(text)
    for key, pattern in LOG_LINES.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if not found:
            raise SimulationError(f"no {key} in the log")
        try:
            counts[key] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{key} is no number ({found[-1]!r})") from None
    return counts


def settle_counts(rundir):
    """Counts of the last settling attempt."""
    logs = sorted(rundir.glob("loop_settle.log*"))
    if not logs:
        raise SimulationError(f"no settling log in {rundir}")
    return log_counts(logs[-1].read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--setting", choices=sorted(SETTINGS), required=True)
    parser.add_argument("--settled", help="the data of a settling run made before under the "
                        "same setting, which is then not run again")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    sweep_options = loop.SPARSE
    apply(args.setting)
    log(f"setting {args.setting}: {loop.SPARSE}, limit {loop.STEP_LIMIT}, pace {loop.PACE:g}")
    corner = Corner(args.corner, args.rundir)
    points, record = [], {}
    try:
        p, levels, table, kp = loop.lock_state(corner, log, points)
        if args.settled:
            currents = loop.pump_currents(corner, log)
            data = spice.read_data(Path(args.settled))
            _, error, spread = loop.settling_figures(data, corner.vdd, log)
            record.update(data=data, trim=loop.trim_code(corner, kp, log, currents),
                          currents=currents)
        else:
            error, spread = loop.settle(corner, p, levels, table, kp, loop.SETTLE_CYCLES, log,
                                        record)
        print(f"lock_error_ps = {error * 1e12:.3f}")
        print(f"settle_spread_ps = {spread * 1e12:.3f}")

        # The cell sweep keeps the bench's own options.
        loop.SPARSE = sweep_options
        step = loop.agreement(corner, p, levels, kp, record, points, log)
        print(f"agreement_step_pct = {step:.2f}")
    except (SimulationError, measure.MeasureError, ValueError) as failure:
        print(f"loopcost: {failure}", file=sys.stderr)
        return 1
    finally:
        loop.price(log)
    if args.settled:
        return 0
    counts = settle_counts(corner.rundir)
    for key in ("points", "rejected", "iterations", "transient_iterations", "load_s",
                "analysis_s"):
        print(f"settle_{key} = {counts[key]:g}")
    print(f"settle_iterations_a_point = {counts['iterations'] / counts['points']:.3f}")
    settle_cpu = sum(cost["cpu_s"] for cost in spice.COSTS if cost["run"] == "loop_settle")
    print(f"settle_cpu_s = {settle_cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
