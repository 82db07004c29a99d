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
    return f"Xbias vdd vss {bits[0]} {bits[1]} nbias pbias nint vcm vu vd kn kp tsp_bias"


def bias_nodeset(vdd):
    """Hints for the bias core and mirror, whose operating point at ff is not found from zero."""
    return (f".nodeset v(nbias)=0.36 v(pbias)={vdd - 0.4:.3f} v(nint)=0.36 "
            f"v(isum)=0.35 v(vbp)=0.35 v(vbn)=0.35 v(kp)={vdd - 0.22:.3f} v(kn)=0.22")


def cell(index, upi, dni, hi, lo, bup, strong, clk, bdn="vss", kf="kf"):
    """A storage cell on the shared summing node, keeper bias and pair line kf."""
    return (f"Xcell{index} vdd vss {upi} {dni} {hi} {lo} {bup} {bdn} {strong} {clk} vu vd nint "
            f"cmp_hi{index} cmp_lo{index} isum kn kp {kf} tsp_cell")


def controller():
    """The co-simulated controller, with the loop's node names."""
    names = lambda stem: " ".join(f"{stem}{k}" for k in range(1, CELLS + 1))
    data = " ".join(f"reg_wdata{b}" for b in range(7, -1, -1))
    return (f"Xctrl vdd vss ref fb rst_n {names('cmp_hi')} {names('cmp_lo')} wide miss "
            f"reg_we reg_addr2 reg_addr1 reg_addr0 {data} "
            f"{names('cell_hi')} {names('cell_lo')} {names('cell_bup')} {names('cell_bdn')} "
            "pump_en int_en guard force_up force_dn trim4 trim3 trim2 trim1 trim0 div_sel1 div_sel0 "
            "restart preset range_edge locked p2 p1 p0 tsp_ctrl_cosim")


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
    """Each phase drives two phase buffers, as in the loop.

    The first is the phase's own buffer into the first spine tap. The oscillator
    benches do not carry tsp_tap, so the tap stands as an equivalent: its 150 um
    segment as the same three-section ladder with its wire loads, and its four
    repeaters' inputs as 2 fF, the charge they draw over a full swing at tt
    (1.9 fF at ss, 2.5 fF at ff). The second is the divider's buffer on ph0 and a
    dummy copy on every other phase, each into a kit INVx1, the size of the
    divide-by-2's input stage.
    """
    lines = []
    for k in range(PHASES):
        out, w1, w2, inner = f"out{k}", f"tap{k}_w1", f"tap{k}_w2", f"tap{k}_in"
        lines += [
            f"Xbuf{k} vdd vss ph{k} {out} tsp_phbuf",
            f"Rtap{k}a {out} {w1} {{100*kres}}",
            f"Rtap{k}b {w1} {w2} {{100*kres}}",
            f"Rtap{k}c {w2} {inner} {{100*kres}}",
            f"Ctap{k}a {out} vss {{5f*kwire*kcap+0.15f*kwire}}",
            f"Ctap{k}b {w1} vss {{10f*kwire*kcap+0.15f*kwire}}",
            f"Ctap{k}c {w2} vss {{10f*kwire*kcap+0.15f*kwire}}",
            f"Ctap{k}d {inner} vss {{5f*kwire*kcap+0.15f*kwire+2f}}",
        ]
        second = "ckdiv" if k == 0 else f"dummy{k}"
        lines.append(f"Xbuf{k}d vdd vss ph{k} {second} tsp_phbuf")
        lines.append(kit_inverter(f"dload{k}", second, f"{second}_load"))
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
