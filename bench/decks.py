"""SPICE fragments shared by the oscillator, loop and locked benches."""

CELLS = 8
PHASES = 8


def supplies(vdd):
    return "\n".join([
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ])


def kit_inverter(name, a, y):
    return f"X{name} vss vdd {a} {y} INVx1_ASAP7_75t_L"


def logic_input(name, node, pwl_inverted):
    """A logic level from a source through a kit inverter, so the block sees a real edge."""
    return "\n".join([
        f"V{name} {node}_src 0 PWL({pwl_inverted})",
        kit_inverter(f"drv_{name}", f"{node}_src", node),
    ])


def bias(div_sel):
    bits = [("vdd" if div_sel >> shift & 1 else "vss") for shift in (1, 0)]
    return f"Xbias vdd vss {bits[0]} {bits[1]} nbias pbias nint vcm vu vd tsp_bias"


def bias_nodeset(vdd):
    """Hints for the bias core and mirror, whose operating point at ff is not found from zero."""
    return (f".nodeset v(nbias)=0.36 v(pbias)={vdd - 0.4:.3f} v(nint)=0.36 "
            "v(isum)=0.35 v(vbp)=0.35 v(vbn)=0.35")


def cell(index, upi, dni, hi, lo, bup, strong, clk):
    return (f"Xcell{index} vdd vss {upi} {dni} {hi} {lo} {bup} {strong} {clk} vu vd nint "
            f"cmp_hi{index} cmp_lo{index} isum tsp_cell")


def cell_latch_ics(index, vdd):
    """Initial states of a cell's comparator latches, which the operating point
    would otherwise find at their metastable point."""
    name = f"xcell{index}"
    return f"v({name}.hq)=0 v({name}.hqb)={vdd} v({name}.kq)=0 v({name}.kqb)={vdd}"


def oscillator(vprop="vprop", start="start"):
    phases = " ".join(f"ph{k}" for k in range(PHASES))
    return "\n".join([
        "Xmirror vdd vss isum nbias vbp vbn tsp_mirror",
        f"Xring vdd vss vbp vbn {vprop} {start} {phases} tsp_ring",
    ])


def phase_loads():
    """Each phase drives two kit INVx1 inverters.

    The loop's phase buffers load the ring more (it runs about 9% slower inside the
    whole loop at the same cell levels), but with the buffers' 40-fin outputs the
    oscillator runs need a step limit near 1.5 ps, which CI's time can't carry.
    """
    lines = []
    for k in range(PHASES):
        lines.append(kit_inverter(f"load{k}a", f"ph{k}", f"ph{k}_la"))
        lines.append(kit_inverter(f"load{k}b", f"ph{k}", f"ph{k}_lb"))
    return "\n".join(lines)


def band_roles(p):
    """Hold levels of each cell for pointer p: 'hi', 'lo' or 'active'."""
    roles = {}
    for index in range(1, CELLS + 1):
        if index < p:
            roles[index] = "hi"
        elif index > p + 1:
            roles[index] = "lo"
        else:
            roles[index] = "active"
    return roles
