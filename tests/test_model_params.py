import json
import subprocess
import sys
from pathlib import Path

import pytest

from model.__main__ import main
from model.params import ModelError, load, with_mismatch

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def written(tmp_path, table):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(table))
    return path


def case():
    return json.loads((CASES / "model_loop.json").read_text())


# PARAMETER FILES

def test_good_file_loads():
    loop, scenario = load(CASES / "model_loop.json")
    assert loop.tau == pytest.approx(3e-9)
    assert loop.icp_integral(0, 12) == pytest.approx((8.25e-6, 8.25e-6))
    assert scenario.dividers == (12, 16, 18)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text('{"kp": 6.7e9, "r": 1500,')
    with pytest.raises(ModelError, match="not valid JSON"):
        load(path)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("kp"), "either kp or prop"),
    (lambda t: t.update(r="1.5k"), "r is not a finite number"),
    (lambda t: t.update(cr=-2e-12), "cr must be positive"),
    (lambda t: t["icp_prop"].pop(), "32 currents"),
    (lambda t: t["icp_prop"].__setitem__(5, 0.0), "trim code 5"),
    (lambda t: t.pop("oscillator"), "oscillator is missing"),
    (lambda t: t["oscillator"].pop("knee_low"), "oscillator"),
    (lambda t: t["cell"].update(trip_low=0.5), "trip_low < trip_high"),
    (lambda t: t["cell"].pop("cs"), "cs is missing"),
    (lambda t: t.update(kres=1.0), "unknown keys"),
    (lambda t: t["scenario"].update(dividers=[16, 17]), "even"),
    (lambda t: t["scenario"].update(seeds="1"), "whole numbers"),
    (lambda t: t.update(cells=[t["cell"]] * 7), "8 cells"),
    (lambda t: t.update(knee_high=0.65, park_high=0.6), "knee_high <= park_high"),
    (lambda t: t.update(knee_low=0.05, park_low=0.08), "park_low <= knee_low"),
    (lambda t: t.update(knee_high="0.6"), "knee_high is not a finite number"),
])
def test_garbled_parameters_fail(tmp_path, change, message):
    table = case()
    change(table)
    with pytest.raises(ModelError, match=message):
        load(written(tmp_path, table))


def test_band_table_is_checked(tmp_path):
    table = case()
    table["oscillator"] = {"levels_low": [0.0, 0.7], "levels_up": [0.0, 0.7],
                           "bands": [[[3e9, 3.1e9], [3.2e9, 3.3e9]]] * 6}
    with pytest.raises(ModelError, match="7 bands"):
        load(written(tmp_path, table))


def test_band_table_interpolates_and_clamps(tmp_path):
    table = case()
    bands = [[[3e9 + p * 1e8, 3.2e9 + p * 1e8], [3.4e9 + p * 1e8, 3.6e9 + p * 1e8]]
             for p in range(7)]
    table["oscillator"] = {"levels_low": [0.1, 0.6], "levels_up": [0.1, 0.6], "bands": bands}
    loop, _ = load(written(tmp_path, table))
    assert loop.frequency(1, 0.35, 0.35) == pytest.approx(3.3e9)
    assert loop.frequency(3, 0.6, 0.1) == pytest.approx(3.6e9)
    assert loop.frequency(3, 0.7, 0.0) == pytest.approx(3.6e9)


def test_mismatch_is_fixed_by_its_seed():
    loop, _ = load(CASES / "model_loop.json")
    first = with_mismatch(loop, 3, trip_sigma=0.015, pump_sigma=0.01)
    again = with_mismatch(loop, 3, trip_sigma=0.015, pump_sigma=0.01)
    other = with_mismatch(loop, 4, trip_sigma=0.015, pump_sigma=0.01)
    assert first.cells == again.cells
    assert first.cells != other.cells
    assert len({c.trip_high for c in first.cells}) == 8


# COMMAND LINE

def test_command_prints_every_figure(capsys):
    assert main([str(CASES / "model_short.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if not line.startswith("#"))
    for name in ("cold_lock_ns", "relock_ns", "bandwidth_mhz", "peaking_db", "move_hit_ps"):
        assert float(printed[name]) > 0
    assert 8 < float(printed["bandwidth_mhz"]) < 16


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("kp = 6.7e9\n")
    for path in (tmp_path / "absent.json", garbled):
        run = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT,
                             capture_output=True, text=True)
        assert run.returncode != 0
        assert "model:" in run.stderr
        assert "_ns =" not in run.stdout


def test_parked_cells_enter_through_the_band_table(tmp_path):
    from model.oscillator import frequency_of_levels
    table = case()
    bands = [[[3e9 + p * 1e8, 3.2e9 + p * 1e8], [3.4e9 + p * 1e8, 3.6e9 + p * 1e8]]
             for p in range(7)]
    table["oscillator"] = {"levels_low": [0.1, 0.6], "levels_up": [0.1, 0.6], "bands": bands}
    loop, _ = load(written(tmp_path, table))
    levels = [0.7, 0.7, 0.35, 0.35, 0.0, 0.0, 0.0, 0.0]
    assert frequency_of_levels(loop.frequency, 3, levels, 0.7) == pytest.approx(3.5e9)
    # Cell 1 held high but sagged to 0.35 V moves the ring as L would: -0.2 GHz.
    levels[0] = 0.35
    assert frequency_of_levels(loop.frequency, 3, levels, 0.7) == pytest.approx(3.3e9)
    # Cell 6 held low but risen to 0.35 V moves it as U would: +0.1 GHz.
    levels[0], levels[5] = 0.7, 0.35
    assert frequency_of_levels(loop.frequency, 3, levels, 0.7) == pytest.approx(3.6e9)


def test_command_prints_what_it_made_and_fails_on_the_rest(tmp_path, capsys):
    table = json.loads((CASES / "model_short.json").read_text())
    table["scenario"].update(cold_cycles=100, walk=0.0)
    assert main([str(written(tmp_path, table))]) == 1
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    # No lock within the 100 cycles after bias wait and preset: the run's end is
    # a lower bound, 256 ns + 16 and 100 reference cycles.
    assert float(printed["cold_lock_ns"]) == pytest.approx(256 + 116 * 4, abs=4)
    assert "at least" in out
    assert "move_hit_ps" not in printed
    assert float(printed["relock_ns"]) > 0 and float(printed["peaking_db"]) > 0
    assert "no pointer move" in err and "no cold lock" not in err


def test_keeper_flags_load_and_default_to_never(tmp_path):
    loop, _ = load(CASES / "model_loop.json")
    assert (loop.knee_low, loop.park_low, loop.knee_high, loop.park_high) == (0.1, 0.08, 0.6, 0.62)
    table = case()
    for key in ("knee_high", "knee_low", "park_high", "park_low"):
        table.pop(key)
    loop, _ = load(written(tmp_path, table))
    assert (loop.knee_low, loop.park_low, loop.knee_high, loop.park_high) == (0.0, 0.0, 0.7, 0.7)
