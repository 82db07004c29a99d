import pytest

import area
from area import AreaError, design, instance_counts, parse_blocks, replace_section

KIT = """.subckt INVx1_ASAP7_75t_L VSS VDD A Y
NMM0 Y A VSS VSS nmos_lvt l=20n nfin=3
NMM1 Y A VDD VDD pmos_lvt l=20n nfin=3
.ends
"""
TINY = ".subckt tsp_tiny vdd vss a\nNM1 a a vss vss nmos_lvt l=20n nfin=2\n.ends\n"


def block(body, name="tsp_tiny"):
    return parse_blocks(f".subckt {name} vdd vss a y\n{body}.ends\n")[name]


# TRANSISTORS
def test_one_device_of_four_fins():
    # (4 + 2) fins x 27 nm by (1 + 2) gates x 54 nm, times 2
    tiny = block("NM1 y a vss vss nmos_lvt l=20n nfin=4\n")
    assert tiny.devices == 1 and tiny.fins == 4
    assert tiny.transistor_um2 == pytest.approx(2 * 0.162 * 0.162, rel=1e-9)


def test_twice_the_fins_is_caught():
    eight = block("NM1 y a vss vss nmos_lvt l=20n nfin=8\n")
    sixteen = block("NM1 y a vss vss nmos_lvt l=20n nfin=16\n")
    assert eight.transistor_um2 == pytest.approx(2 * 0.270 * 0.162, rel=1e-9)
    assert sixteen.transistor_um2 == pytest.approx(2 * 0.270 * 0.216, rel=1e-9)
    assert sixteen.fins == 2 * eight.fins


def test_long_device_is_a_series_stack():
    tiny = block("NM1 y a vss vss nmos_lvt l=40n nfin=4\n"
                 "NM2 y a vss vss pmos_lvt l=1u nfin=1\n")
    first = 2 * 0.162 * (4 * 0.054)
    second = 2 * (3 * 0.027) * (52 * 0.054)
    assert tiny.transistor_um2 == pytest.approx(first + second, rel=1e-9)


def test_kit_cell_calls_are_folded_in():
    blocks = parse_blocks(KIT + ".subckt tsp_tiny vdd vss a y\n"
                          "x1 vss vdd a m INVx1_ASAP7_75t_L\n"
                          "x2 vss vdd m y INVx1_ASAP7_75t_L\n.ends\n")
    rows, total = design(blocks, {"tsp_tiny": 3})
    tiny = dict((row.name, row) for row, _ in rows)["tsp_tiny"]
    inverter = 2 * 2 * 0.135 * 0.162
    assert tiny.devices == 4 and tiny.fins == 12
    assert total == pytest.approx(3 * 2 * inverter, rel=1e-9)


# PASSIVES
def test_resistor_and_capacitor_of_known_area():
    # 10 kOhm is 20 squares of 0.1 um by a 0.2 um pitch, 1 pF is 500 um2
    tiny = block("R1 a y {10k *kres}\nC1 y vss {1p *kcap}\n")
    assert tiny.resistor_um2 == pytest.approx(0.4, rel=1e-9)
    assert tiny.capacitor_um2 == pytest.approx(500.0, rel=1e-9)
    assert tiny.own_um2 == pytest.approx(500.4, rel=1e-9)


def test_plain_values_and_megohms():
    tiny = block("R1 a y 1meg\nC1 y vss 2p\n")
    assert tiny.resistor_um2 == pytest.approx(40.0, rel=1e-9)
    assert tiny.capacitor_um2 == pytest.approx(1000.0, rel=1e-9)


def test_wire_is_not_a_device():
    tiny = block("R1 a w {100 *kres}\nR2 w y {5k *kres}\n"
                 "C1 a vss {5f*kwire *kcap}\nC2 w vss {10f*kwire *kcap}\n"
                 "Cwire0 y vss {0.15f*kwire}\n")
    assert tiny.capacitors == 0 and tiny.capacitor_um2 == 0
    assert tiny.resistors == 1
    assert tiny.resistor_um2 == pytest.approx(0.2, rel=1e-9)


# LEVELS ABOVE
def test_instance_counts_and_spine():
    deck = (".subckt tsp_loop vdd vss\nxa vdd vss p q tsp_tiny\nxb vdd vss q\n+ r tsp_tiny\n"
            "xc vss vdd r s INVx1_ASAP7_75t_L\n.ends tsp_loop\n")
    counts = instance_counts(deck, taps=32)
    assert counts == {"tsp_tiny": 2, "INVx1_ASAP7_75t_L": 1, "tsp_tap": 32}


def test_block_left_out_of_the_design_fails():
    blocks = parse_blocks(KIT + TINY)
    with pytest.raises(AreaError, match="not placed"):
        design(blocks, {"INVx1_ASAP7_75t_L": 1})
    with pytest.raises(AreaError, match="no netlist"):
        design(blocks, {"tsp_tiny": 1, "tsp_other": 1})


# GARBLED INPUT
@pytest.mark.parametrize("body", [
    "NM1 y a vss vss nmos_lvt l=20n\n",
    "NM1 y a vss vss nmos_lvt l=20n nfin=2.5\n",
    "NM1 y a vss vss nmos_lvt l=20n nfin=2 m=2\n",
    "NM1 y a vss vss nokit l=20n nfin=2\n",
    "NM1 y a vss vss nmos_lvt l=2x nfin=2\n",
    "NM1 y a vss vss nmos_lvt l=20n nfin=0\n",
    "NM1 y a vss vss nmos_lvt l=10n nfin=2\n",
    "R1 a y {10k *kres\n",
    "R1 a y {10k *kwhat}\n",
    "R1 a y\n",
    "C1 a y -1p\n",
    "Q1 a y vss npn\n",
])
def test_garbled_lines_fail(body):
    with pytest.raises(AreaError):
        block(body)


def test_garbled_netlists_fail():
    with pytest.raises(AreaError):
        parse_blocks(".subckt tsp_tiny a\nNM1 a a vss vss nmos_lvt l=20n nfin=2\n")
    with pytest.raises(AreaError):
        parse_blocks("NM1 a a vss vss nmos_lvt l=20n nfin=2\n")
    with pytest.raises(AreaError):
        parse_blocks("")


def test_missing_netlists_fail(tmp_path, capsys):
    loop = tmp_path / "loop.spice"
    loop.write_text(".subckt tsp_loop vdd vss\nxa vdd vss tsp_tiny\n.ends\n")
    assert area.main(["--netlists", str(tmp_path / "none"), "--loop", str(loop)]) == 1
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "tsp_tiny.spice").write_text(TINY)
    assert area.main(["--netlists", str(folder), "--loop", str(loop)]) == 1
    (folder / "kit_cells.spice").write_text(KIT)
    assert area.main(["--netlists", str(folder), "--loop", str(tmp_path / "none.spice")]) == 1
    (folder / "tsp_tiny.spice").write_text(".subckt tsp_other vdd vss a\n.ends\n")
    assert area.main(["--netlists", str(folder), "--loop", str(loop)]) == 1
    assert "area:" in capsys.readouterr().err


def test_whole_run_prints_the_total(tmp_path, capsys):
    loop = tmp_path / "loop.spice"
    loop.write_text(".subckt tsp_loop vdd vss\nxa vdd vss a tsp_tiny\n"
                    "xb vdd vss a tsp_tiny\n.ends\n")
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "kit_cells.spice").write_text(KIT)
    (folder / "tsp_tiny.spice").write_text(".subckt tsp_tiny vdd vss a\n"
                                           "NM1 a a vss vss nmos_lvt l=20n nfin=4\n.ends\n")
    (folder / "tsp_tap.spice").write_text(".subckt tsp_tap vdd vss a\nC1 a vss {1p *kcap}\n.ends\n")
    assert area.main(["--netlists", str(folder), "--loop", str(loop)]) == 0
    out = capsys.readouterr().out
    expected = 2 * 2 * 0.162 * 0.162 + 32 * 500.0
    assert f"total_um2 = {expected:.1f}" in out


# DATASHEET
def test_section_is_replaced_in_place_or_added():
    document = "Title\n=====\n\nAlpha\n-----\n\ntext\n\nArea\n----\n\nold\n\nOmega\n-----\n\nend\n"
    result = replace_section(document, "Area\n----\n\nnew\n")
    assert "old" not in result and "new" in result
    assert result.index("Alpha") < result.index("new") < result.index("Omega")
    assert result.endswith("Omega\n-----\n\nend\n")
    added = replace_section("Title\n=====\n\ntext\n", "Area\n----\n\nnew\n")
    assert added == "Title\n=====\n\ntext\n\nArea\n----\n\nnew\n"


def test_section_with_tables_is_replaced_whole():
    document = "Title\n=====\n\ntext\n"
    rows, total = design(parse_blocks(KIT + TINY), {"tsp_tiny": 1})
    once = replace_section(document, area.rst_section(rows, total, "abc1234"))
    twice = replace_section(once, area.rst_section(rows, total, "abc1234"))
    assert twice == once
    assert once.count("Area\n----\n") == 1
    assert "commit abc1234" in once
