from pathlib import Path

import pytest

from netlist import NetlistError, add_wire_loads, join_continuations

INVERTER = """** sch_path: inv.sch
.subckt inv vdd vss a y
*.PININFO vdd:B vss:B a:I y:O
NMP1 y a vdd vdd pmos_lvt l=20n nfin=4
NMN1 mid a vss vss nmos_lvt l=20n nfin=2
R1 mid
+ y {100 *kres}
.ends
"""


def loads(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cwire")}


def test_every_local_net_gets_one_load_and_supplies_none():
    result = loads(add_wire_loads(INVERTER))
    assert sorted(result) == ["a", "mid", "y"]
    assert set(result.values()) == {"{0.15f*kwire}"}


def test_devices_are_kept_and_loads_sit_inside_the_subckt():
    text = add_wire_loads(INVERTER)
    lines = text.splitlines()
    assert any(line.startswith("NMP1 y a vdd vdd") for line in lines)
    assert lines.index(".ends") > max(i for i, line in enumerate(lines) if line.startswith("Cwire"))


def test_wire_value_scales():
    result = loads(add_wire_loads(INVERTER, wire_ff=0.3))
    assert set(result.values()) == {"{0.3f*kwire}"}


def test_subckt_calls_count_their_nets_not_their_name():
    text = ".subckt top vdd vss a\nx1 vdd vss a b inv\n.ends\n"
    assert sorted(loads(add_wire_loads(text))) == ["a", "b"]


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        add_wire_loads("NM1 a b c d nmos_lvt\n")
    with pytest.raises(NetlistError):
        add_wire_loads(".subckt x vdd vss a\nNM1 a a vss vss nmos_lvt l=20n nfin=2\n")
    with pytest.raises(NetlistError):
        add_wire_loads(".subckt x vdd vss a\nQ1 a b c npn\n.ends\n")
    with pytest.raises(NetlistError):
        add_wire_loads(".subckt x vdd vss a\nNM1 a b\n.ends\n")


# HIERARCHY ABOVE THE LEAVES

ROOT = Path(__file__).resolve().parent.parent

LEVELS = ["tsp_loop", "tsp_spine", "tsp_top"]
LANES = 4
PHASES = 8


def subckt_calls(text):
    """Subcircuit definitions and calls in SPICE text: {name: ports} and
    [(subckt, instance, nets, called)]."""
    defined, calls, current = {}, [], None
    for line in join_continuations(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"bad .subckt line: {line}")
            current = fields[1]
            defined[current] = [f for f in fields[2:] if "=" not in f]
        elif word.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif word.startswith("x"):
            nets = [f for f in fields[1:] if "=" not in f]
            if len(nets) < 2:
                raise NetlistError(f"subcircuit call without nets: {line}")
            calls.append((current, fields[0], nets[:-1], nets[-1]))
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return defined, calls


def check_calls(defined, calls):
    for parent, instance, nets, called in calls:
        if called not in defined:
            raise NetlistError(f"{parent}: {instance} calls undefined {called}")
        if len(nets) != len(defined[called]):
            raise NetlistError(f"{parent}: {instance} has {len(nets)} nets, "
                               f"{called} has {len(defined[called])} ports")


def design_text():
    paths = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    paths += [ROOT / "spice" / "tsp_ctrl_cosim.spice"]
    paths += [ROOT / "spice" / f"{level}.spice" for level in LEVELS]
    missing = [str(path) for path in paths if not path.is_file()]
    assert len(paths) > 3 + len(LEVELS) and not missing, f"missing netlists (run make): {missing}"
    return "\n".join(path.read_text() for path in paths)


def test_every_call_above_the_leaves_matches_its_subckt():
    defined, calls = subckt_calls(design_text())
    assert set(LEVELS) <= set(defined)
    check_calls(defined, calls)
    assert {called for parent, _, _, called in calls if parent == "tsp_top"} == \
        {"tsp_ctrl_cosim", "tsp_loop", "tsp_spine"}


def test_spine_carries_each_phase_through_four_taps_to_its_lanes():
    defined, calls = subckt_calls((ROOT / "spice" / "tsp_spine.spice").read_text())
    ports = defined["tsp_spine"]
    lanes = [f"lane{lane}_{phase}" for lane in range(LANES) for phase in range(PHASES)]
    assert ports == ["vdd", "vss"] + [f"in{phase}" for phase in range(PHASES)] + lanes
    taps = [nets for parent, _, nets, called in calls if called == "tsp_tap"]
    assert len(taps) == LANES * PHASES
    for phase in range(PHASES):
        node = f"in{phase}"
        for lane in range(LANES):
            tap = [nets for nets in taps if nets[2] == node]
            assert len(tap) == 1, f"{node} drives {len(tap)} taps"
            assert tap[0][:2] == ["vdd", "vss"]
            assert tap[0][4] == f"lane{lane}_{phase}"
            node = tap[0][3]
        assert node not in ports and not any(nets[2] == node for nets in taps)


def test_top_feeds_each_loop_output_to_its_own_spine_input():
    defined, calls = subckt_calls("\n".join(
        (ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS))
    top = {called: nets for parent, _, nets, called in calls if parent == "tsp_top"}
    loop = dict(zip(defined["tsp_loop"], top["tsp_loop"]))
    spine = dict(zip(defined["tsp_spine"], top["tsp_spine"]))
    for phase in range(PHASES):
        assert loop[f"out{phase}"] == spine[f"in{phase}"]
    assert [spine[port] for port in defined["tsp_spine"] if port.startswith("lane")] == \
        [port for port in defined["tsp_top"] if port.startswith("lane")]


def test_call_checks_fail_on_wrong_counts_and_garbled_text():
    text = ".subckt inv vdd vss a y\n.ends\n.subckt top vdd vss a\nx1 vdd vss a inv\n.ends\n"
    check_calls(*subckt_calls(text.replace("x1 vdd vss a inv", "x1 vdd vss a b inv")))
    defined, calls = subckt_calls(text)
    with pytest.raises(NetlistError):
        check_calls(defined, calls)
    defined, calls = subckt_calls(text.replace("x1 vdd vss a inv", "x1 vdd vss a b c inv"))
    with pytest.raises(NetlistError):
        check_calls(defined, calls)
    defined, calls = subckt_calls(text.replace("x1 vdd vss a inv", "x1 vdd vss a b buf"))
    with pytest.raises(NetlistError):
        check_calls(defined, calls)
    with pytest.raises(NetlistError):
        subckt_calls(".subckt top vdd vss a\nx1 vdd vss a b inv\n")
    with pytest.raises(NetlistError):
        subckt_calls(".subckt top vdd vss a\nx1\n.ends\n")


def test_top_wires_the_controller_as_the_loop_bench_does():
    import decks
    import locked

    defined, calls = subckt_calls(design_text())
    top = {called: nets for parent, _, nets, called in calls if parent == "tsp_top"}
    _, bench_calls = subckt_calls(".subckt bench\n" + decks.controller() + "\n.ends\n")
    assert top["tsp_ctrl_cosim"] == bench_calls[0][2]

    # Every controller port that the loop also has meets it on one net.
    loop = dict(zip(defined["tsp_loop"], top["tsp_loop"]))
    shared = 0
    for port, net in zip(defined["tsp_ctrl_cosim"], top["tsp_ctrl_cosim"]):
        name = {"clk_ref": "ref", "clk_fb": "fb"}.get(port, port)
        if name in loop and name not in ("vdd", "vss"):
            assert loop[name] == net, port
            shared += 1
    assert shared == 66

    # The locked bench's held controller stands in port for port.
    held, _ = subckt_calls(locked.held_controller(0.7, 5, 16))
    renamed = [{"clk_ref": "ref", "clk_fb": "fb"}.get(port, port) for port in defined["tsp_ctrl_cosim"]]
    assert held["tsp_ctrl_cosim"] == renamed
