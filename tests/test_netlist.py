import pytest

from netlist import NetlistError, add_wire_loads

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
