import os
import sys
from pathlib import Path

import pytest

import spice
from spice import Corner, SimulationError, moved_header, read_data, run, run_counts, run_dc

CASES = Path(__file__).resolve().parent / "cases"
STOP = 1e-9



def test_osdi_comes_from_pdk_root(kit, tmp_path):
    corner = Corner("tt", tmp_path / "run")
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert init == ["set num_threads=1", f"osdi {kit}/asap7/models/osdi/bsimcmg.osdi"]
    assert corner.vdd == 0.70


def test_unset_pdk_root_fails(kit, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        Corner("tt", tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        Corner("tt", tmp_path / "run")


def test_missing_osdi_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="no OSDI model"):
        Corner("tt", tmp_path / "run")


# RUN WRAPPER
@pytest.fixture
def fake(kit, tmp_path, monkeypatch):
    """A Corner and an ngspice that hands back a given data file, message and exit code."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    for name in ("FAKE_NGSPICE_DATA", "FAKE_NGSPICE_SAY", "FAKE_NGSPICE_EXIT"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(spice, "COSTS", [])

    def arrange(data=None, say=None, status=0, usage="usage_good.log"):
        if usage:
            monkeypatch.setenv("FAKE_NGSPICE_USAGE", str(CASES / usage))
        else:
            monkeypatch.delenv("FAKE_NGSPICE_USAGE", raising=False)
        if data:
            monkeypatch.setenv("FAKE_NGSPICE_DATA", str(CASES / data))
        if say:
            monkeypatch.setenv("FAKE_NGSPICE_SAY", say)
        monkeypatch.setenv("FAKE_NGSPICE_EXIT", str(status))
        return Corner("tt", tmp_path / "run")

    return arrange


def transient(corner):
    return run(corner, "case", "R1 out 0 1k", ["v(out)", "i(vsense)"], STOP, "1p")


def test_good_run_returns_its_columns(fake):
    data = transient(fake("run_good.data"))
    assert sorted(data) == ["i(vsense)", "time", "v(out)"]
    assert data["time"][-1] == pytest.approx(STOP)
    assert data["v(out)"][3] == pytest.approx(0.38)
    assert data["i(vsense)"][10] == pytest.approx(-1e-5)
    assert len(data["v(out)"]) == 11


def test_deck_holds_the_analysis_and_vectors(fake, tmp_path):
    transient(fake("run_good.data"))
    deck = (tmp_path / "run" / "case.sp").read_text().splitlines()
    assert "tran 1p 1e-09" in deck
    assert "wrdata case.data v(out) i(vsense)" in deck


def test_step_limit_goes_on_the_analysis_line_of_its_own_attempt(fake, tmp_path, monkeypatch):
    corner = fake("run_good.data")
    run(corner, "case", "R1 out 0 1k", ["v(out)"], STOP, "1p", limit="40p")
    assert "tran 1p 1e-09 0 40p" in (tmp_path / "run" / "case.sp").read_text().splitlines()

    analyses = []

    def failing(corner, name, body, vectors, analysis, *rest):
        analyses.append(analysis)
        raise SimulationError("stopped")

    monkeypatch.setattr(spice, "_run_once", failing)
    with pytest.raises(SimulationError):
        run(corner, "case", "R1 out 0 1k", ["v(out)"], STOP, "1p", limit="40p",
            fallbacks=(("method=gear", True, None), ("method=gear", True, "2p", "20p")))
    assert analyses == ["tran 1p 1e-09 0 40p", "tran 1p 1e-09", "tran 2p 1e-09 0 20p"]


def test_good_run_is_priced(fake):
    transient(fake("run_good.data"))
    assert len(spice.COSTS) == 1
    cost = spice.COSTS[0]
    assert (cost["run"], cost["attempt"]) == ("case", 0)
    assert (cost["points"], cost["accepted"], cost["rejected"], cost["iterations"]) == (
        25309, 21917, 3392, 61234)
    assert cost["cpu_s"] >= 0.0


@pytest.mark.parametrize("usage, message", [(None, "no 'Transient timepoints'"),
                                            ("usage_cut.log", "no 'Accepted timepoints'"),
                                            ("usage_garbled.log", "no count"),
                                            ("usage_unbalanced.log", "do not add up")])
def test_run_without_its_counts_fails(fake, usage, message):
    with pytest.raises(SimulationError, match=message):
        transient(fake("run_good.data", usage=usage))


def test_failed_attempts_are_priced_without_counts(fake):
    corner = fake("run_short.data")
    with pytest.raises(SimulationError):
        run(corner, "case", "R1 out 0 1k", ["v(out)"], STOP, "1p",
            fallbacks=(("method=gear", True, "2p"),))
    assert [cost["attempt"] for cost in spice.COSTS] == [0, 1]
    assert all("points" not in cost for cost in spice.COSTS)


# COUNTS
def test_counts_of_the_last_analysis_are_taken():
    counts = run_counts((CASES / "usage_two_analyses.log").read_text())
    assert counts == {"points": 25309, "accepted": 21917, "rejected": 3392, "iterations": 61234}


def test_counts_are_not_swapped():
    counts = run_counts((CASES / "usage_good.log").read_text())
    assert counts["accepted"] == 21917 and counts["rejected"] == 3392


def test_run_short_of_the_stop_time_fails(fake):
    with pytest.raises(SimulationError, match="stopped at"):
        transient(fake("run_short.data"))


@pytest.mark.parametrize("message", [
    "Error: unknown subckt: xfoo a b nosuch",
    "  ERROR: (internal)  unexpected end of netlist",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "tran simulation(s) aborted",
])
def test_error_line_with_exit_zero_fails(fake, message):
    with pytest.raises(SimulationError):
        transient(fake("run_good.data", say=message))


@pytest.mark.parametrize("data", ["run_truncated.data", "run_garbled.data", "run_nan.data"])
def test_damaged_data_fails(fake, data):
    with pytest.raises(SimulationError):
        transient(fake(data))


def test_missing_data_fails(fake):
    with pytest.raises(SimulationError, match="no data"):
        transient(fake())


def test_nonzero_exit_fails(fake):
    with pytest.raises(SimulationError, match="exited with 1"):
        transient(fake("run_good.data", status=1))


def test_missing_vector_fails(fake):
    corner = fake("run_good.data")
    with pytest.raises(SimulationError, match="no column"):
        run(corner, "case", "R1 out 0 1k", ["v(out)", "v(other)"], STOP, "1p")


def test_each_fallback_runs_once_and_all_failures_are_kept(fake, tmp_path):
    corner = fake("run_short.data")
    with pytest.raises(SimulationError) as failure:
        run(corner, "case", "R1 out 0 1k\n.nodeset v(out)=0.3", ["v(out)"], STOP, "1p",
            fallbacks=(("method=gear", False, "2p"),))
    assert str(failure.value).count("stopped at") == 2
    deck = (tmp_path / "run" / "case.sp").read_text()
    assert "tran 2p 1e-09" in deck and ".nodeset" not in deck
    assert (tmp_path / "run" / "case.log.1").exists()


def test_dc_sweep_returns_its_columns(fake, tmp_path):
    data = run_dc(fake("run_sweep.data"), "sweep", "R1 out 0 1k", ["i(vforce)"], "Vcode", 0, 3, 1)
    assert data["sweep"] == [0, 1, 2, 3]
    assert data["i(vforce)"][2] == pytest.approx(48e-6)
    assert "dc Vcode 0 3 1" in (tmp_path / "run" / "sweep.sp").read_text().splitlines()


def test_dc_sweep_short_of_its_stop_fails(fake):
    with pytest.raises(SimulationError, match="stopped at"):
        run_dc(fake("run_sweep.data"), "sweep", "R1 out 0 1k", ["i(vforce)"], "Vcode", 0, 31, 1)


# DATA FILES
def test_read_data_refuses_empty_and_single_point_files(tmp_path):
    empty = tmp_path / "empty.data"
    empty.write_text("")
    with pytest.raises(SimulationError):
        read_data(empty)
    single = tmp_path / "single.data"
    single.write_text(" time v(out)\n 0 0.3\n")
    with pytest.raises(SimulationError):
        read_data(single)


def test_read_data_refuses_time_running_back(tmp_path):
    path = tmp_path / "back.data"
    path.write_text(" time v(out)\n 0 0.3\n 2e-12 0.31\n 1e-12 0.32\n")
    with pytest.raises(SimulationError, match="not ascending"):
        read_data(path)


def test_read_data_of_a_falling_sweep_must_fall(tmp_path):
    path = tmp_path / "down.data"
    path.write_text(" v-sweep i(vforce4)\n 0.7 1e-9\n 0.695 2e-9\n 0.69 3e-9\n")
    assert read_data(path, falling=True)["time"] == [0.7, 0.695, 0.69]
    with pytest.raises(SimulationError, match="not ascending"):
        read_data(path)
    path.write_text(" v-sweep i(vforce4)\n 0.7 1e-9\n 0.69 2e-9\n 0.695 3e-9\n")
    with pytest.raises(SimulationError, match="not descending"):
        read_data(path, falling=True)


# HALT CONDITION
HALTED = "1 : condition met: stop  when v(out) > 0.3\ndoAnalyses: pause requested\ntran simulation interrupted"


def halted(corner, halt="v(out) > 0.3"):
    return run(corner, "case", "R1 out 0 1k", ["v(out)"], STOP, "1p", halt=halt)


def test_run_halted_by_its_condition_returns_its_columns(fake, tmp_path):
    data = halted(fake("run_short.data", say=HALTED))
    assert data["time"][-1] < STOP
    deck = (tmp_path / "run" / "case.sp").read_text().splitlines()
    assert deck.index("stop when v(out) > 0.3") == deck.index("tran 1p 1e-09") - 1
    assert spice.COSTS[-1]["points"] == 25309


def test_run_with_a_halt_that_never_comes_must_reach_its_stop(fake):
    assert halted(fake("run_good.data"))["time"][-1] == pytest.approx(STOP)
    with pytest.raises(SimulationError, match="stopped at"):
        halted(fake("run_short.data"))


def test_interrupted_run_without_its_condition_fails(fake):
    with pytest.raises(SimulationError, match="interrupted"):
        transient(fake("run_short.data", say=HALTED))
    with pytest.raises(SimulationError, match="interrupted"):
        halted(fake("run_short.data", say="tran simulation interrupted"))


def test_halted_run_with_an_error_fails(fake):
    say = HALTED + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22"
    with pytest.raises(SimulationError, match="Timestep too small"):
        halted(fake("run_short.data", say=say))


# CORNERS MOVED IN TEMPERATURE AND SUPPLY
HEADER = """* corner ss, written by make
.include /kit/7nm_SS.pm
.temp 100
.param vdd=0.665 kres=1.15 kcap=1.15 kwire=1.0
"""


def test_moved_header_takes_the_new_temperature_and_supply(tmp_path):
    path = tmp_path / "ss.inc"
    path.write_text(HEADER)
    lines = moved_header(path, 0, 0.735).splitlines()
    assert ".temp 0" in lines and ".temp 100" not in lines
    assert ".param vdd=0.735 kres=1.15 kcap=1.15 kwire=1.0" in lines
    assert ".include /kit/7nm_SS.pm" in lines


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 100\n", ""),
    HEADER + ".temp 25\n",
    HEADER.replace("vdd=0.665 ", ""),
    "",
])
def test_moved_header_without_one_temperature_and_supply_fails(tmp_path, header):
    path = tmp_path / "bad.inc"
    path.write_text(header)
    with pytest.raises(SimulationError, match="expected one .temp line"):
        moved_header(path, 0, 0.735)


def test_moved_corner_under_signoff_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.inc"))
    with pytest.raises(SimulationError, match="signoff sets the temperature"):
        Corner("tt", tmp_path / "run", temp=0)


def test_moved_corner_writes_an_absolute_header_into_its_run_folder(kit, tmp_path, monkeypatch):
    corners = tmp_path / "root" / "build" / "corners"
    corners.mkdir(parents=True)
    (corners / "ss.inc").write_text(HEADER)
    monkeypatch.setattr(spice, "ROOT", tmp_path / "root")
    monkeypatch.chdir(tmp_path)
    corner = Corner("ss", "run", temp=0, vdd=0.735)
    header = Path(corner.includes[0])
    assert header.is_absolute() and header == (tmp_path / "run" / "corner.inc")
    assert ".temp 0" in header.read_text().splitlines()
    assert (corner.temp, corner.vdd, corner.kres, corner.process) == (0.0, 0.735, 1.15, "ss")
