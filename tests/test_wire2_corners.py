import re
import subprocess
from pathlib import Path

import pytest

from spice import CROSSINGS, DESIGN_CORNERS, WIRE2, Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent



# CORNER NAMES
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_doubled_wires_keep_the_design_corner(kit, tmp_path, name):
    corner = Corner(f"{name}_w2", tmp_path / "run")
    plain = Corner(name, tmp_path / "plain")
    assert corner.name == f"{name}_w2"
    assert (corner.process, corner.vdd, corner.temp, corner.kres) == DESIGN_CORNERS[name]
    assert (plain.process, plain.vdd, plain.temp, plain.kres) == DESIGN_CORNERS[name]
    assert corner.includes[0].endswith(f"build/corners/{name}_w2.inc")
    assert plain.includes[0].endswith(f"build/corners/{name}.inc")
    assert corner.includes[1:] == plain.includes[1:]


def test_doubled_wire_corners_are_those_three():
    assert sorted(WIRE2) == ["ff_w2", "ss_w2", "tt_w2"]
    assert set(WIRE2).isdisjoint(DESIGN_CORNERS) and set(WIRE2).isdisjoint(CROSSINGS)


@pytest.mark.parametrize("name", ["tt_w3", "nokit_w2", "ss_cold_w2", "w2", "TT_w2"])
def test_wrong_doubled_wire_name_fails(kit, tmp_path, name):
    with pytest.raises(SimulationError, match=f"unknown corner {name}"):
        Corner(name, tmp_path / "run")


def test_signoff_environment_still_wins(kit, tmp_path, monkeypatch):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                   "SIGNOFF_CORNER": "ss_0p665v_100c", "SIGNOFF_PROCESS": "ss",
                   "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "100", "SIGNOFF_KRES": "1.15",
                   "SIGNOFF_DIR": str(tmp_path / "signoff")}
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    corner = Corner("tt_w2", tmp_path / "run")
    assert corner.name == "ss_0p665v_100c" and corner.includes == ["header.spice", "cells.spice"]


# HEADERS
def header_rules():
    return re.findall(r"^\$\(BUILD\)/corners/(\w+)\.inc: CORNER = (.+)$",
                      (ROOT / "Makefile").read_text(), re.M)


def test_make_writes_kwire_2_for_the_doubled_wire_corners():
    found = {}
    for name, fields in header_rules():
        process, vdd, temp, k, *kwire = fields.split()
        found[name] = ((process.lower(), float(vdd), float(temp), float(k)),
                       float(kwire[0]) if kwire else 1.0)
    assert {name: values for name, (values, kwire) in found.items() if kwire == 2.0} == WIRE2
    assert {name: values for name, (values, kwire) in found.items() if kwire == 1.0} == \
        {**DESIGN_CORNERS, **CROSSINGS}


@pytest.mark.parametrize("name, kwire", [("tt_w2", "2.0"), ("ff_w2", "2.0"), ("tt", "1.0"),
                                         ("ss_cold", "1.0")])
def test_make_headers(tmp_path, name, kwire):
    models = tmp_path / "pdk" / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_TT.pm").write_text("")
    build = tmp_path / "build"
    result = subprocess.run(["make", "-s", "-C", str(ROOT), f"BUILD={build}",
                             f"PDK_ROOT={tmp_path / 'pdk'}", f"{build}/corners/{name}.inc"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = (build / "corners" / f"{name}.inc").read_text().splitlines()
    process, vdd, temp, k = {**DESIGN_CORNERS, **CROSSINGS, **WIRE2}[name]
    assert lines[1].endswith(f"7nm_{process.upper()}.pm")
    assert lines[2] == f".temp {temp}"
    assert re.fullmatch(rf"\.param vdd=(\S+) kres={k} kcap={k} kwire={kwire}", lines[3])
    assert float(lines[3].split()[1].split("=")[1]) == vdd
