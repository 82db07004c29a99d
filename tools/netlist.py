#!/usr/bin/env python3
"""Netlist xschem leaf schematics and add estimated wire loads."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_FF = 0.15


class NetlistError(Exception):
    pass


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_nets(line):
    """Nets that one element line connects, by its SPICE prefix."""
    fields = line.split()
    name = fields[0]
    prefix = name[0].lower()
    if prefix == "n":
        count = 4
    elif prefix in "rcl":
        count = 2
    elif prefix == "x":
        nets = []
        for field in fields[1:]:
            if "=" in field:
                break
            nets.append(field)
        if len(nets) < 2:
            raise NetlistError(f"subcircuit call without nets: {line}")
        return nets[:-1]
    else:
        raise NetlistError(f"element kind not expected in a leaf block: {line}")
    if len(fields) < count + 2:
        raise NetlistError(f"element line too short: {line}")
    return fields[1:count + 1]


def add_wire_loads(text, wire_ff=WIRE_FF):
    """Return the subcircuit text with one wire capacitor on every local net.

    Supplies get none. Ports get one too, because the wire to the port lies
    inside the block.
    """
    lines = join_continuations(text)
    out = []
    subckt = None
    nets = []
    for line in lines:
        stripped = line.strip()
        low = stripped.lower()
        if low.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError("nested .subckt")
            fields = stripped.split()
            if len(fields) < 2:
                raise NetlistError("unnamed .subckt")
            subckt = fields[1]
            nets = [f for f in fields[2:] if "=" not in f]
            out.append(line)
            continue
        if low.startswith(".ends"):
            if subckt is None:
                raise NetlistError(".ends without .subckt")
            loads = [n for n in dict.fromkeys(nets) if n.lower() not in SUPPLIES]
            if not loads:
                raise NetlistError(f"{subckt} has no local net")
            out.append("* estimated wire loads")
            for index, net in enumerate(loads):
                out.append(f"Cwire{index} {net} vss {{{wire_ff}f*kwire}}")
            out.append(line)
            subckt = "done"
            continue
        if subckt is None or subckt == "done" or not stripped or stripped[0] in "*.":
            out.append(line)
            continue
        nets.extend(device_nets(stripped))
        out.append(line)
    if subckt is None:
        raise NetlistError("no .subckt in netlist")
    if subckt != "done":
        raise NetlistError("missing .ends")
    return "\n".join(out) + "\n"


def run_xschem(schematic, outdir):
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschemrc"),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(outdir), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True)
    produced = outdir / (schematic.stem + ".spice")
    if result.returncode != 0 or not produced.exists():
        raise NetlistError(f"xschem failed on {schematic}: {result.stderr.strip()}")
    return produced.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="leaf blocks (default: every xschem/tsp_*.sch)")
    parser.add_argument("--out", default=str(ROOT / "build" / "netlist"))
    args = parser.parse_args(argv)
    cells = args.cells or sorted(p.stem for p in (ROOT / "xschem").glob("tsp_*.sch"))
    if not cells:
        raise SystemExit("no schematics found")
    out = Path(args.out)
    raw = ROOT / "build" / "xschem"
    out.mkdir(parents=True, exist_ok=True)
    raw.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        schematic = ROOT / "xschem" / f"{cell}.sch"
        if not schematic.exists():
            raise SystemExit(f"no schematic {schematic}")
        try:
            text = add_wire_loads(run_xschem(schematic, raw))
        except NetlistError as error:
            print(f"netlist: {error}", file=sys.stderr)
            return 1
        (out / f"{cell}.spice").write_text(text)
        print(f"netlist: {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
