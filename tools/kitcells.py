#!/usr/bin/env python3
"""Copy kit cells from the ASAP7 CDL library for ngspice."""

import os
import re
import sys
from pathlib import Path


def port_orders(spice_text):
    """Port order of every cell in the SPICE library, which the decks follow."""
    orders = {}
    for line in spice_text.splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            orders[fields[1]] = fields[2:]
    return orders


def extract(library_text, cells, orders=None):
    """Return the named cells, devices renamed for OSDI, ports in the given order."""
    blocks = {}
    current = None
    for line in library_text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            fields = line.split()
            current = fields[1]
            ports = fields[2:]
            if orders and current in orders and current in cells:
                if sorted(orders[current]) != sorted(ports):
                    raise KeyError(f"cell {current} has other ports in the two views")
                ports = orders[current]
            line = " ".join([".subckt", current] + ports)
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if low.startswith(".ends"):
                blocks[current][-1] = ".ends"
                current = None
    out = []
    for cell in cells:
        if cell not in blocks:
            raise KeyError(f"cell {cell} not in library")
        for name, body in blocks.items():
            if name == cell:
                for line in body:
                    if re.match(r"^M\w*\s", line):
                        # OSDI devices need the N prefix, and BSIM-CMG takes nfin, not W
                        line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
                    out.append(line)
                out.append("")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: kitcells.py OUT CELL ...")
    # The CDL view has no extracted parasitics, whose femtosecond time constants
    # would hold the loop decks' time step at a few picoseconds.
    folder = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist"
    orders = port_orders((folder / "asap7sc7p5t_28_L.sp").read_text())
    text = extract((folder / "asap7sc7p5t_28_L.cdl").read_text(), argv[2:], orders)
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
