#!/usr/bin/env python3
"""Estimate the layout area of every leaf block and of the whole design."""

import argparse
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netlist import join_continuations  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# KIT PITCHES
# Rules from the ASAP7 PDK Design Rule Manual, release 1p7, tables 3.3.1 to 3.12.1.
FIN_PITCH = 0.027  # um, FIN.S.1
GATE_PITCH = 0.054  # um, GATE.S.1
GATE_LENGTH = 0.020  # um, GATE.W.1, the only drawn gate length
CELL_HEIGHT = 0.270  # um, 7.5 tracks of 36 nm (M1.W.1 plus M1.S.1)
LIBRARY_INVX1_UM2 = 0.162 * 0.270  # INVx1_ASAP7_75t_L, three 54 nm sites

# LAYOUT RULE
FINS_PER_FINGER = 8  # a finger with its edge fins fills one cell height
EDGE_FINS = 2  # ACTIVE.S.1 plus ACTIVE.FIN.EX.1 on both sides, on the fin grid
BREAK_GATES = 2  # ACTIVE.S.2A (92 nm) on the gate grid
OVERHEAD = 2.0  # wells, taps, guard rings and local wiring

# PASSIVES
# The kit has no resistor or capacitor device, so these are assumed values.
SHEET_OHMS = 500.0  # ohm per square
RESISTOR_WIDTH = 0.1  # um
RESISTOR_PITCH = 0.2  # um, width plus space
CAP_DENSITY = 2.0  # fF/um2, MOM over the lower metals
CAP_KIND = "MOM"

# LEVELS ABOVE
LOOP = ROOT / "spice" / "tsp_loop.spice"
KIT_CELLS = "kit_cells.spice"
SPINE_TAPS = 8 * 4  # one tap for each phase in each of the four lanes
DATASHEET_TITLE = "Area"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS_MODEL = re.compile(r"^[np]mos_[a-z]+$", re.IGNORECASE)


class AreaError(Exception):
    pass


@dataclass
class Block:
    name: str
    devices: int = 0
    fins: int = 0
    transistor_um2: float = 0.0
    resistors: int = 0
    resistor_um2: float = 0.0
    capacitors: int = 0
    capacitor_um2: float = 0.0
    calls: list = field(default_factory=list)

    @property
    def own_um2(self):
        return self.transistor_um2 + self.resistor_um2 + self.capacitor_um2


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def passive_value(text, allowed):
    """Value of a passive at the typical corner and whether it is a wire."""
    body = text.strip()
    if body.startswith("{"):
        if not body.endswith("}"):
            raise AreaError(f"unclosed expression: {text}")
        body = body[1:-1]
    factors = [part.strip() for part in body.split("*")]
    value = spice_number(factors[0])
    scales = factors[1:]
    for scale in scales:
        if scale.lower() not in allowed:
            raise AreaError(f"unexpected factor {scale} in {text}")
    if value <= 0:
        raise AreaError(f"value not positive: {text}")
    return value, "kwire" in (scale.lower() for scale in scales)


def transistor_area(nfin, length):
    """Drawn area in um2 of one device, before the overhead factor.

    A device is folded into fingers of at most FINS_PER_FINGER fins. Each finger
    is one gate for every 20 nm of length, because the kit draws only 20 nm
    gates, so a long device is a series stack. The fingers share diffusion and
    the device ends in a diffusion break.
    """
    if nfin < 1:
        raise AreaError(f"nfin {nfin} below 1")
    gates_long = round(length / (GATE_LENGTH * 1e-6), 6)
    if gates_long < 1:
        raise AreaError(f"length {length} below the kit's gate")
    series = math.ceil(gates_long)
    fingers = math.ceil(nfin / FINS_PER_FINGER)
    rows = min(nfin, FINS_PER_FINGER) + EDGE_FINS
    gates = fingers * series + BREAK_GATES
    return rows * FIN_PITCH * gates * GATE_PITCH


def resistor_area(ohms):
    return ohms / SHEET_OHMS * RESISTOR_WIDTH * RESISTOR_PITCH


def capacitor_area(farads):
    return farads * 1e15 / CAP_DENSITY


def mos_parameters(fields, line):
    params = {}
    for item in fields:
        if "=" not in item:
            raise AreaError(f"unparsed field {item}: {line}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if set(params) != {"nfin", "l"}:
        raise AreaError(f"device needs exactly nfin and l: {line}")
    if not re.fullmatch(r"[0-9]+", params["nfin"]):
        raise AreaError(f"nfin not a whole number: {line}")
    return int(params["nfin"]), spice_number(params["l"])


def parse_blocks(text, source="netlist"):
    """Every subcircuit in a netlist, with its devices summed."""
    blocks = {}
    block = None
    passives = []
    for line in join_continuations(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        fields = stripped.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if block is not None:
                raise AreaError(f"{source}: nested .subckt")
            if len(fields) < 2:
                raise AreaError(f"{source}: unnamed .subckt")
            block = Block(fields[1])
            passives = []
            continue
        if keyword == ".ends":
            if block is None:
                raise AreaError(f"{source}: .ends without .subckt")
            add_passives(block, passives)
            blocks[block.name] = block
            block = None
            continue
        if block is None:
            raise AreaError(f"{source}: line outside a subcircuit: {stripped}")
        prefix = keyword[0]
        if prefix == "n":
            if len(fields) < 8 or not MOS_MODEL.match(fields[5]):
                raise AreaError(f"{source}: device line not understood: {stripped}")
            nfin, length = mos_parameters(fields[6:], stripped)
            block.devices += 1
            block.fins += nfin
            block.transistor_um2 += OVERHEAD * transistor_area(nfin, length)
        elif prefix in "rc":
            value_text = " ".join(fields[3:])
            if len(fields) < 4 or (len(fields) > 4 and not value_text.startswith("{")):
                raise AreaError(f"{source}: passive line not understood: {stripped}")
            allowed = {"kres"} if prefix == "r" else {"kcap", "kwire"}
            value, wire = passive_value(value_text, allowed)
            passives.append((prefix, fields[0], fields[1], fields[2], value, wire))
        elif prefix == "x":
            nets = [item for item in fields[1:] if "=" not in item]
            if len(nets) < 2:
                raise AreaError(f"{source}: subcircuit call not understood: {stripped}")
            block.calls.append(nets[-1])
        else:
            raise AreaError(f"{source}: line not understood: {stripped}")
    if block is not None:
        raise AreaError(f"{source}: missing .ends")
    if not blocks:
        raise AreaError(f"{source}: no .subckt")
    return blocks


def add_passives(block, passives):
    """Add the resistors and capacitors that are devices.

    A capacitor scaled by kwire is wire, and so is a resistor between two nets
    that both carry such a capacitor (the spine segment's ladder). The
    netlister's own loads (Cwire) mark every net, so they do not count here.
    """
    wire_nets = set()
    for prefix, name, first, second, _, wire in passives:
        if prefix == "c" and wire and not name.lower().startswith("cwire"):
            wire_nets.update((first, second))
    wire_nets -= {"vss", "vdd", "0"}
    for prefix, name, first, second, value, wire in passives:
        if prefix == "c":
            if not wire:
                block.capacitors += 1
                block.capacitor_um2 += capacitor_area(value)
        elif not (first in wire_nets and second in wire_nets):
            block.resistors += 1
            block.resistor_um2 += resistor_area(value)


def resolve(blocks):
    """Fold each block's calls of other blocks into its own figures."""
    done = {}

    def total(name, path):
        if name in path:
            raise AreaError(f"{name} calls itself")
        if name in done:
            return done[name]
        if name not in blocks:
            raise AreaError(f"no netlist for {name}")
        block = blocks[name]
        result = Block(name, block.devices, block.fins, block.transistor_um2, block.resistors,
                       block.resistor_um2, block.capacitors, block.capacitor_um2)
        for call in block.calls:
            part = total(call, path + [name])
            result.devices += part.devices
            result.fins += part.fins
            result.transistor_um2 += part.transistor_um2
            result.resistors += part.resistors
            result.resistor_um2 += part.resistor_um2
            result.capacitors += part.capacitors
            result.capacitor_um2 += part.capacitor_um2
        done[name] = result
        return result

    return {name: total(name, []) for name in blocks}


def read_leaves(folder):
    folder = Path(folder)
    files = sorted(folder.glob("tsp_*.spice"))
    if not files:
        raise AreaError(f"no leaf netlists in {folder}")
    kit = folder / KIT_CELLS
    if not kit.exists():
        raise AreaError(f"missing {kit}")
    blocks = {}
    for path in files + [kit]:
        found = parse_blocks(path.read_text(), path.name)
        if path != kit and path.stem not in found:
            raise AreaError(f"{path.name} does not hold .subckt {path.stem}")
        blocks.update(found)
    return blocks


def instance_counts(loop_text, taps=SPINE_TAPS):
    """Instances of each block in the loop deck, plus the spine's taps."""
    counts = {}
    for line in join_continuations(loop_text):
        fields = line.split()
        if not fields or fields[0][0].lower() != "x":
            continue
        nets = [item for item in fields[1:] if "=" not in item]
        counts[nets[-1]] = counts.get(nets[-1], 0) + 1
    if not counts:
        raise AreaError("no instances in the loop deck")
    counts["tsp_tap"] = counts.get("tsp_tap", 0) + taps
    return counts


def design(blocks, counts):
    totals = resolve(blocks)
    missing = [name for name in counts if name not in totals]
    if missing:
        raise AreaError(f"no netlist for {', '.join(sorted(missing))}")
    unplaced = [name for name in blocks if name.startswith("tsp_") and name not in counts]
    if unplaced:
        raise AreaError(f"not placed in the design: {', '.join(sorted(unplaced))}")
    rows = [(totals[name], counts[name]) for name in sorted(counts)]
    return rows, sum(block.own_um2 * count for block, count in rows)


def schematic_commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "xschem")
    if git("status", "--porcelain", "--", "xschem"):
        commit += " with uncommitted schematic changes"
    return commit


# REPORT
def text_table(rows, total):
    lines = [f"{'block':<20} {'count':>5} {'devices':>7} {'fins':>6} {'R':>3} {'C':>3} "
             f"{'mos um2':>9} {'res um2':>9} {'cap um2':>9} {'total um2':>10} {'all um2':>10}"]
    for block, count in rows:
        lines.append(f"{block.name:<20} {count:>5} {block.devices:>7} {block.fins:>6} "
                     f"{block.resistors:>3} {block.capacitors:>3} {block.transistor_um2:>9.2f} "
                     f"{block.resistor_um2:>9.2f} {block.capacitor_um2:>9.2f} "
                     f"{block.own_um2:>10.2f} {block.own_um2 * count:>10.1f}")
    lines.append(f"total_um2 = {total:.1f}")
    lines.append(f"total_mm2 = {total * 1e-6:.5f}")
    return "\n".join(lines)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell != "" else "     -" for cell in row[1:])
    return lines


def paragraph(text):
    return textwrap.fill(text, width=80, break_on_hyphens=False).splitlines() + [""]


def rst_section(rows, total, commit):
    inverter = OVERHEAD * 2 * transistor_area(3, GATE_LENGTH * 1e-6)
    capacitors = sum(block.capacitor_um2 * count for block, count in rows)
    lines = [DATASHEET_TITLE, "-" * len(DATASHEET_TITLE), ""]
    lines += paragraph(
        "The area is an estimate from the schematics' devices, not from a layout. The "
        "rules named below are from the ASAP7 PDK Design Rule Manual (release 1p7, "
        "tables 3.3.1 to 3.5.1 and 3.12.1), and the cell height is that of the kit's "
        "7.5-track library, 7.5 tracks of 36 nm (M1.W.1 plus M1.S.1).")
    lines += paragraph(
        f"A device of n fins and length l is drawn as fingers of at most {FINS_PER_FINGER} "
        f"fins, each finger a series stack of l/{GATE_LENGTH * 1e3:.0f} nm gates, because "
        f"the kit draws only {GATE_LENGTH * 1e3:.0f} nm gates (GATE.W.1). The fingers share "
        f"diffusion. A device takes (fins in a finger + {EDGE_FINS}) fin pitches of "
        f"{FIN_PITCH * 1e3:.0f} nm by (fingers × series gates + {BREAK_GATES}) gate pitches "
        f"of {GATE_PITCH * 1e3:.0f} nm. The {EDGE_FINS} extra fins hold the vertical active "
        f"spacing (ACTIVE.S.1 and ACTIVE.FIN.EX.1) and the {BREAK_GATES} extra gates the "
        f"diffusion break (ACTIVE.S.2A, 92 nm), so a full finger with its edge is one cell "
        f"height ({CELL_HEIGHT * 1e3:.0f} nm). The drawn area is multiplied by {OVERHEAD:g} "
        f"for wells, taps, guard rings and local wiring. The rule gives {inverter:.3f} µm² "
        f"for the kit's INVx1, against {LIBRARY_INVX1_UM2:.3f} µm² for its library cell, "
        f"which leaves room for the wider spacing of analog devices.")
    lines += paragraph(
        f"The kit has no resistor or capacitor device, so the passives are assumed: a "
        f"resistor layer of {SHEET_OHMS:g} Ω per square drawn {RESISTOR_WIDTH * 1e3:.0f} nm "
        f"wide on a {RESISTOR_PITCH * 1e3:.0f} nm pitch, and {CAP_KIND} capacitors of "
        f"{CAP_DENSITY:g} fF/µm² over the lower metals. Each is taken at its typical value "
        f"(kres and kcap of 1). MOS capacitors would be denser, but the storage capacitors "
        f"swing from rail to rail, where a MOS capacitor's value does not hold. Capacitors "
        f"are {100 * capacitors / total:.0f}% of the total, so the total scales almost "
        f"inversely with the assumed density.")
    lines += paragraph(
        "The estimated wire loads and the spine's RC segments are wire, not devices, and "
        "the spine's routing over its 150 µm segments is not counted. The synthesised "
        "logic (tsp_ctrl) is not included.")
    lines += paragraph(
        f"The tables are generated by tools/area.py (``make area``) from the netlists of "
        f"the schematics of commit {commit}. Areas are in µm², and each block includes "
        f"the kit cells that it calls.")
    header = ["Block", "Devices", "Fins", "Transistors", "Resistors", "Capacitors", "Total"]
    body = [[block.name, block.devices, block.fins, f"{block.transistor_um2:.2f}",
             f"{block.resistor_um2:.2f}", f"{block.capacitor_um2:.2f}",
             f"{block.own_um2:.2f}"] for block, _ in rows]
    lines += list_table(header, body) + [""]
    lines += paragraph(
        f"The design places each block as often as the loop deck (tsp_loop) instantiates "
        f"it, which gives eight storage cells, sixteen phase buffers (eight phases, the "
        f"divider's and seven dummies) and the kit inverters between them, and adds the "
        f"spine's {SPINE_TAPS} taps (eight phases to four lanes), which the loop deck "
        f"does not carry.")
    header = ["Block", "Instances", "Area each", "Area"]
    body = [[block.name, count, f"{block.own_um2:.2f}", f"{block.own_um2 * count:.1f}"]
            for block, count in rows]
    body.append(["design", "", "", f"{total:.1f}"])
    lines += list_table(header, body) + [""]
    lines += paragraph(f"The whole design is {total:.0f} µm² ({total * 1e-6:.4f} mm²).")
    return "\n".join(lines).rstrip("\n") + "\n"


def is_heading(title, underline):
    title = title.rstrip("\n")
    underline = underline.rstrip("\n")
    return (bool(title) and not title[0].isspace() and set(title) != {"-"}
            and set(underline) == {"-"} and len(underline) >= len(title))


def replace_section(document, section):
    """Put the section in place of the document's own, or at its end."""
    lines = document.splitlines(keepends=True)
    start = None
    for index in range(len(lines) - 1):
        if lines[index].rstrip("\n") == DATASHEET_TITLE and is_heading(*lines[index:index + 2]):
            start = index
            break
    if start is None:
        return document.rstrip("\n") + "\n\n" + section
    end = len(lines)
    for index in range(start + 2, len(lines) - 1):
        if is_heading(*lines[index:index + 2]):
            end = index
            break
    tail = "".join(lines[end:])
    return "".join(lines[:start]) + section + ("\n" + tail if tail else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--loop", default=str(LOOP))
    parser.add_argument("--datasheet", help="write the Area section of this file")
    args = parser.parse_args(argv)
    try:
        blocks = read_leaves(args.netlists)
        loop = Path(args.loop)
        if not loop.exists():
            raise AreaError(f"missing {loop}")
        rows, total = design(blocks, instance_counts(loop.read_text()))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(text_table(rows, total))
    if args.datasheet:
        path = Path(args.datasheet)
        path.write_text(replace_section(path.read_text(), rst_section(rows, total,
                                                                      schematic_commit())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
