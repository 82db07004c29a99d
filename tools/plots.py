#!/usr/bin/env python3
"""Plots for the datasheet from a bench's printed log and the loop's settling data."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
import spice  # noqa: E402

BAND = re.compile(r"F\((\d), ([0-9.]+), ([0-9.]+)\) = ([0-9.]+) GHz")


def tuning(log_path, out, corner):
    bands = {}
    for line in Path(log_path).read_text().splitlines():
        match = BAND.search(line)
        if match:
            p, v_low, v_up, freq = match.groups()
            bands.setdefault(int(p), []).append((float(v_low) + float(v_up), float(freq)))
    if not bands:
        raise SystemExit(f"{log_path}: no band points")
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for p, points in sorted(bands.items()):
        low, high = sorted(points)[0][1], sorted(points)[-1][1]
        axis.plot([p, p], [low, high], linewidth=6, solid_capstyle="butt")
    axis.axhspan(3.0, 4.5, color="0.9", zorder=0, label="3.0 to 4.5 GHz")
    axis.set_xlabel("pointer p (active pair p, p + 1)")
    axis.set_ylabel("ring frequency, GHz")
    axis.set_title(f"Bands of the oscillator bench, {corner}, schematic", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)


def lock(data_path, out, corner, period=4e-9):
    data = spice.read_data(data_path)
    vdd = max(data["v(ref)"])
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref[1:], fb, period)
    fig, axes = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    axes[0].plot([t * 1e9 for t in ref[1:]], [e * 1e12 for e in errors], "o-", markersize=2)
    axes[0].axhspan(-5, 5, color="0.9", zorder=0)
    axes[0].set_ylabel("phase error, ps")
    axes[0].set_title(f"Settling run of the loop bench, {corner}", fontsize=9)
    for k in range(1, 9):
        axes[1].plot([t * 1e9 for t in data["time"]], data[f"v(xcell{k}.vc)"], linewidth=0.8,
                     label=f"cell {k}")
    axes[1].set_ylabel("cell voltage, V")
    axes[1].set_xlabel("time, ns")
    axes[1].legend(fontsize=6, ncol=4)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osc-log", help="printed output of bench/osc.py")
    parser.add_argument("--settle", help="loop_settle.data of bench/loop.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.osc_log:
        tuning(args.osc_log, out / f"tuning_bands_{args.corner}.png", args.corner)
    if args.settle:
        lock(args.settle, out / f"lock_transient_{args.corner}.png", args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
