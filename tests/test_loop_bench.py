import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

import loop
import osc
from measure import MeasureError
from spice import SimulationError, read_data

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
UA = 1e-6

# A trim law like the pump's, 41 to 162 uA, with an uneven step at the major carry
TABLE = {code: (41.0 + 3.9 * code + (1.5 if code >= 16 else 0.0)) * UA for code in range(32)}


def quiet(text):
    pass


# WANTED CURRENT
def test_wanted_current_from_kp_and_kres():
    assert loop.wanted_current(5e9, 1.0) == pytest.approx(0.8e9 / (5e9 * 1.5e3))
    assert loop.wanted_current(5e9, 1.15) == pytest.approx(106.6667 * UA / 1.15, rel=1e-5)
    assert loop.wanted_current(8e9, 0.85) == pytest.approx(78.431 * UA, rel=1e-4)


@pytest.mark.parametrize("kp, kres", [(0.0, 1.0), (-5e9, 1.0), (5e9, 0.0), (math.nan, 1.0)])
def test_wanted_current_refuses_a_gain_or_resistor_that_is_not_positive(kp, kres):
    with pytest.raises(MeasureError):
        loop.wanted_current(kp, kres)


# NEAREST CODE
def test_exact_current_gives_its_code():
    assert loop.nearest_code(TABLE, TABLE[9]) == 9
    assert loop.nearest_code(TABLE, TABLE[17]) == 17


def test_between_codes_the_nearer_wins():
    step = TABLE[10] - TABLE[9]
    assert loop.nearest_code(TABLE, TABLE[9] + 0.3 * step) == 9
    assert loop.nearest_code(TABLE, TABLE[9] + 0.7 * step) == 10
    # the carry step is 5.4 uA
    assert loop.nearest_code(TABLE, TABLE[15] + 2.0 * UA) == 15
    assert loop.nearest_code(TABLE, TABLE[15] + 3.4 * UA) == 16


def test_range_ends_are_codes():
    assert loop.nearest_code(TABLE, TABLE[0]) == 0
    assert loop.nearest_code(TABLE, TABLE[31]) == 31


def test_order_of_the_table_does_not_matter():
    shuffled = {code: TABLE[code] for code in reversed(range(32))}
    assert loop.nearest_code(shuffled, TABLE[20] + 0.2 * UA) == 20


@pytest.mark.parametrize("wanted", [31 * UA, TABLE[0] - 0.1 * UA, TABLE[31] + 0.1 * UA, 400 * UA,
                                    -80 * UA])
def test_current_outside_the_codes_fails(wanted):
    with pytest.raises(MeasureError, match="outside the trim range"):
        loop.nearest_code(TABLE, wanted)


def test_empty_table_fails():
    with pytest.raises(MeasureError):
        loop.nearest_code({}, 80 * UA)


# SWEEP TO TABLE
def test_sweep_gives_each_code_its_current():
    sweep = [float(code) for code in range(32)]
    table = loop.code_currents(sweep, [TABLE[code] for code in range(32)])
    assert table == TABLE


def test_sweep_values_a_hair_off_their_codes():
    sweep = [code + (1e-9 if code % 2 else -1e-9) for code in range(32)]
    table = loop.code_currents(sweep, [TABLE[code] for code in range(32)])
    assert table == TABLE


@pytest.mark.parametrize("sweep", [
    [float(code) for code in range(31)],
    [float(code) for code in range(31)] + [30.0],
    [float(code) for code in range(32)] + [5.0],
    [code + 0.5 for code in range(32)],
])
def test_sweep_missing_a_code_fails(sweep):
    with pytest.raises(MeasureError):
        loop.code_currents(sweep, [80 * UA] * len(sweep))


def test_deck_sets_each_trim_bit_of_the_swept_code():
    corner = SimpleNamespace(vdd=0.7, kres=1.0)
    deck = loop.pump_deck(corner)
    sources = {}
    for line in deck.splitlines():
        found = re.match(r"Btrim(\d) trim\1 0 V = (.*)$", line)
        if found:
            sources[int(found.group(1))] = found.group(2)
    assert sorted(sources) == [0, 1, 2, 3, 4]
    for code in range(32):
        for swept in (code - 1e-9, code + 1e-9):
            for bit, expression in sources.items():
                value = eval(expression.replace("v(code)", repr(swept)), {"floor": math.floor})
                assert value == pytest.approx(0.7 * (code >> bit & 1)), (swept, bit)


def test_deck_holds_up_on_and_vprop_at_vcm():
    lines = loop.pump_deck(SimpleNamespace(vdd=0.7, kres=1.0)).splitlines()
    for line in ("Vup up 0 0.7", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0.7",
                 "Vforce vprop vcm 0"):
        assert line in lines
    pump = [line for line in lines if line.startswith("Xcp ")]
    assert pump == ["Xcp vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop "
                    "tsp_cpprop"]


@pytest.fixture
def measured(monkeypatch):
    """The trim run replaced by a sweep that returns TABLE."""
    def fake_run_dc(corner, name, body, vectors, source, start, stop, step, options=""):
        assert (source, start, stop, step) == ("Vcode", 0, 31, 1)
        codes = [float(code) for code in range(32)]
        return {"sweep": codes, "i(vforce)": [TABLE[code] for code in range(32)]}

    monkeypatch.setattr(loop, "run_dc", fake_run_dc)
    return SimpleNamespace(vdd=0.7, kres=1.0)


def test_trim_code_prints_measured_and_wanted_current(measured):
    lines = []
    # 0.8 GHz / (6.4 GHz/V x 1.5 kohm) = 83.33 uA, between codes 10 (80.0) and 11 (83.9)
    assert loop.trim_code(measured, 6.4e9, lines.append) == 11
    assert "trim code 11: up current 83.90 uA measured" in lines
    assert "wanted up current 83.33 uA for K_P 0.80 GHz" in lines


def test_trim_code_follows_kres(measured):
    measured.kres = 1.15
    # 83.33 uA / 1.15 = 72.46 uA, between codes 8 (72.2) and 9 (76.1)
    assert loop.trim_code(measured, 6.4e9, quiet) == 8


@pytest.mark.parametrize("kp", [25e9, 3e9])
def test_trim_code_out_of_range_fails(measured, kp):
    with pytest.raises(MeasureError):
        loop.trim_code(measured, kp, quiet)


# SETTLING FIGURES
def test_feedback_7ps_late():
    data = read_data(CASES / "settle_fb_late_7ps.data")
    lines = []
    errors, error, spread = loop.settling_figures(data, 0.7, lines.append)
    assert len(errors) == 15
    assert errors[0] == pytest.approx(20 * PS, abs=1e-15)
    assert errors[-1] == pytest.approx(7 * PS, abs=1e-15)
    assert error == pytest.approx(7 * PS, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)
    assert lines[-1] == "cycle 16: phase error +7.00 ps"


def test_feedback_moving_over_the_last_ten_cycles():
    data = read_data(CASES / "settle_moving.data")
    errors, error, spread = loop.settling_figures(data, 0.7, quiet)
    assert errors[0] == pytest.approx(-20 * PS, abs=1e-15)
    assert errors[-1] == pytest.approx(4 * PS, abs=1e-15)
    assert error == pytest.approx(4 * PS, abs=1e-15)
    assert spread == pytest.approx(6 * PS, abs=1e-15)


# BENCH
@pytest.fixture
def bench(monkeypatch, measured, tmp_path):
    """main() with the oscillator search and the settling run replaced by a case file."""
    levels = osc.band_levels(4, 0.3, 0.0, 0.7)
    table = [(0.25, 3.8e9), (0.35, 4.2e9)]
    monkeypatch.setattr(loop, "Corner", lambda name, rundir: measured)
    monkeypatch.setattr(loop, "lock_state",
                        lambda corner, log, points=None, states=None: (4, levels, table, 6.4e9))
    monkeypatch.setattr(loop, "agreement", lambda corner, p, levels, kp, record, points, log: 12.5)
    forced = []

    def fake_forced(corner, levels, log, currents=None, states=None):
        forced.append(currents)
        return (6.25, -0.1375, 0.1425)

    monkeypatch.setattr(loop, "forced_case", fake_forced)

    def arrange(case=None, failure=None, options=()):
        def fake_run(corner, name, body, vectors, stop, step, options="", fallbacks=(), limit=None):
            assert name == "loop_settle" and "Btrim" not in body
            if failure:
                raise failure
            return read_data(CASES / case)

        monkeypatch.setattr(loop, "run", fake_run)
        return loop.main(["--rundir", str(tmp_path)] + list(options))

    arrange.forced = forced
    return arrange


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def test_unsettled_run_prints_both_figures_and_passes(bench, capsys):
    assert bench("settle_moving.data") == 0
    out = capsys.readouterr().out
    assert figures(out) == {"lock_error_ps": "4.000", "settle_spread_ps": "6.000",
                            "agreement_step_pct": "12.50", "agreement_forced_pct": "6.25",
                            "forced_vprop_low_mv": "-137.5", "forced_vprop_high_mv": "142.5",
                            "agreement_pct": "12.50"}
    assert f"# not settled after {loop.SETTLE_CYCLES} cycles" in out
    assert "# trim code 11: up current 83.90 uA measured" in out
    assert "# cycle 16: phase error +4.00 ps" in out


def test_settled_run_prints_both_figures(bench, capsys):
    assert bench("settle_fb_late_7ps.data") == 0
    out = capsys.readouterr().out
    assert figures(out) == {"lock_error_ps": "7.000", "settle_spread_ps": "0.000",
                            "agreement_step_pct": "12.50", "agreement_forced_pct": "6.25",
                            "forced_vprop_low_mv": "-137.5", "forced_vprop_high_mv": "142.5",
                            "agreement_pct": "12.50"}
    assert "not settled" not in out


def test_the_forced_case_takes_the_settling_run_pump_currents(bench):
    assert bench("settle_fb_late_7ps.data") == 0
    assert bench.forced == [TABLE]


def test_a_worse_forced_case_sets_the_agreement(bench, monkeypatch, capsys):
    monkeypatch.setattr(loop, "forced_case", lambda *args: (21.5, -0.1375, 0.1425))
    assert bench("settle_fb_late_7ps.data") == 0
    found = figures(capsys.readouterr().out)
    assert found["agreement_step_pct"] == "12.50" and found["agreement_pct"] == "21.50"


def test_failed_forced_case_keeps_the_other_figures_and_fails(bench, monkeypatch, capsys):
    def broken(*args):
        raise MeasureError("forced down: -1.2000 then -1.4000 cycles, no forced state yet")

    monkeypatch.setattr(loop, "forced_case", broken)
    assert bench("settle_fb_late_7ps.data") == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {"lock_error_ps": "7.000", "settle_spread_ps": "0.000",
                                     "agreement_step_pct": "12.50"}
    assert "no forced state" in captured.err


def test_development_run_makes_the_forced_case_alone(bench, capsys):
    assert bench("settle_fb_late_7ps.data", options=["--forced-only"]) == 0
    out = capsys.readouterr().out
    assert figures(out) == {"agreement_forced_pct": "6.25", "forced_vprop_low_mv": "-137.5",
                            "forced_vprop_high_mv": "142.5"}
    assert "development run" in out
    assert bench.forced == [None]


def test_failed_agreement_keeps_the_lock_figures_and_fails(bench, monkeypatch, capsys):
    def broken(*args):
        raise MeasureError("vprop never stepped, so the loop never closed")

    monkeypatch.setattr(loop, "agreement", broken)
    assert bench("settle_fb_late_7ps.data") == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {"lock_error_ps": "7.000", "settle_spread_ps": "0.000",
                                     "agreement_forced_pct": "6.25",
                                     "forced_vprop_low_mv": "-137.5",
                                     "forced_vprop_high_mv": "142.5"}
    assert "never closed" in captured.err


@pytest.mark.parametrize("failure", [SimulationError("loop_settle: ngspice exited with 1"),
                                     MeasureError("no feedback edge")])
def test_failed_run_prints_no_figure_and_fails(bench, capsys, failure):
    assert bench(failure=failure) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert str(failure) in captured.err


def test_trim_out_of_range_fails_the_bench(bench, monkeypatch, capsys):
    monkeypatch.setattr(loop, "lock_state", lambda corner, log, points=None, states=None: (4, {}, [], 30e9))
    assert bench("settle_moving.data") == 1
    assert "outside the trim range" in capsys.readouterr().err


# HELD CELLS

def test_held_cells_take_their_resting_levels_and_the_pair_keeps_its_own():
    levels = loop.held_at(osc.band_levels(3, 0.41, 0.0, 0.7), 0.6968, 0.0018)
    assert levels[1] == (0.6968, "hi") and levels[2] == (0.6968, "hi")
    assert levels[3] == (0.41, "lower") and levels[4] == (0.0, "upper")
    assert all(levels[k] == (0.0018, "lo") for k in range(5, 9))


def test_resting_levels_are_not_swapped():
    levels = loop.held_at(osc.band_levels(2, 0.3, 0.1, 0.665), 0.638, 0.013)
    assert levels[1][0] > 0.6 and levels[8][0] < 0.02


# LEVEL SEARCH

def curve_with_a_flat_start(v):
    """A tuning curve like a cell's near vd: flat to 0.2 V, then steep."""
    return 3.9734e9 + 0.9e9 * max(v - 0.2, 0.0) ** 1.5 / 0.5 ** 1.5 + 0.02e9 * v


def test_level_search_converges_where_secant_steps_overshot():
    calls = []

    def measure_at(v):
        calls.append(v)
        return curve_with_a_flat_start(v)

    level = loop.solve_level(measure_at, 0.175, 0.7, curve_with_a_flat_start(0.175),
                             curve_with_a_flat_start(0.7), quiet)
    assert abs(curve_with_a_flat_start(level) - loop.F_TARGET) < loop.LEVEL_SETTLED
    assert 0.2 < level < 0.35
    # Plain false position keeps one end for good on this curve and takes all
    # twelve steps; the halved end brings it within 0.25 MHz in six.
    assert len(calls) <= 6


def test_level_search_on_a_falling_side_or_outside_the_bracket_fails():
    falling = lambda v: 4.5e9 - 1e9 * v
    with pytest.raises(MeasureError):
        loop.solve_level(falling, 0.0, 1.0, falling(0.0), falling(1.0), quiet)
    with pytest.raises(MeasureError):
        loop.solve_level(curve_with_a_flat_start, 0.175, 0.25, 3.97e9, 3.99e9, quiet)


def test_level_search_that_runs_out_of_steps_fails():
    with pytest.raises(MeasureError):
        loop.solve_level(curve_with_a_flat_start, 0.175, 0.7, curve_with_a_flat_start(0.175),
                         curve_with_a_flat_start(0.7), quiet, steps=1)


# LOCK POINT
def ring_of_cells(levels, base=2.55e9, step=0.5e9, knee_low=0.19, knee_high=0.48):
    """A ring whose frequency is a base plus each cell's clipped linear share."""
    total = base
    for level, _ in levels.values():
        total += step * min(max((level - knee_low) / (knee_high - knee_low), 0.0), 1.0)
    return total


@pytest.fixture
def search(monkeypatch):
    runs = []

    def fit_point(corner, name, levels, offset=0.0, states=None):
        runs.append(name)
        return ring_of_cells(levels) + 10e9 * offset, 0.3 + ring_of_cells(levels) / 1e11

    monkeypatch.setattr(loop, "fit_point", fit_point)
    monkeypatch.setattr(loop, "hold_levels", lambda corner, log: (0.567, 0.133))
    monkeypatch.setattr(osc, "VU_SHARE", 0.57)
    monkeypatch.setattr(osc, "VD_SHARE", 0.43)
    return SimpleNamespace(vdd=0.7), runs


def test_lock_point_keeps_the_pair_difference_and_hits_the_target(search):
    corner, _ = search
    p, levels, _, kp = loop.lock_state(corner, quiet)
    split = 0.57 * 0.7 - 0.133
    low, up = levels[p][0], levels[p + 1][0]
    assert up == pytest.approx(max(low - split, 0.0), abs=1e-9)
    assert ring_of_cells(levels) == pytest.approx(loop.F_TARGET, abs=loop.LEVEL_SETTLED)
    assert kp == pytest.approx(10e9, rel=1e-6)
    assert all(levels[k] == (0.567, "hi") for k in range(1, p))
    assert all(levels[k] == (0.133, "lo") for k in range(p + 2, 9))


def test_lock_point_walks_down_to_a_lower_band(search, monkeypatch):
    corner, runs = search
    monkeypatch.setattr(loop, "F_TARGET", 3.2e9)
    p, levels, _, _ = loop.lock_state(corner, quiet)
    assert p < 4
    assert ring_of_cells(levels) == pytest.approx(3.2e9, abs=loop.LEVEL_SETTLED)
    assert "loop_p4_bottom" in runs


def test_lock_point_outside_every_band_fails(search, monkeypatch):
    corner, _ = search
    monkeypatch.setattr(loop, "F_TARGET", 9e9)
    with pytest.raises(MeasureError):
        loop.lock_state(corner, quiet)


# ONE TRIM SWEEP
def test_settle_keeps_the_pump_currents_of_its_one_sweep(measured, monkeypatch):
    sweeps = []
    fake_run_dc = loop.run_dc

    def counted(*args, **kwargs):
        sweeps.append(args[1])
        return fake_run_dc(*args, **kwargs)

    monkeypatch.setattr(loop, "run_dc", counted)
    monkeypatch.setattr(loop, "run", lambda *args, **kwargs: read_data(CASES / "settle_fb_late_7ps.data"))
    monkeypatch.setattr(loop, "settling_deck", lambda *args: "")
    record = {}
    loop.settle(measured, 4, {}, [], 6.4e9, 15, quiet, record)
    assert sweeps == ["loop_trim"]
    assert record["currents"] == TABLE and record["trim"] == 11


# CELL SWEEP
@pytest.fixture
def sweep_module(monkeypatch):
    """A model bench whose cell sweep returns given figures, with each run_dc call kept."""
    calls = []
    module = SimpleNamespace(
        cell_sweep_deck=lambda corner: "sweep deck", cell_sweep_vectors=lambda: ["i(vforce4)"],
        SWEEP_START=0.02, SWEEP_STEP=5e-3, sweep_meeting=lambda vdd: 0.35,
        join_halves=lambda low, high, meeting: {"sweep": low["sweep"] + high["sweep"][-2::-1],
                                                "up": low["up"] + high["up"][-2::-1]},
        cell_parameters=lambda corner, data: {"icp_up": data["up"][0], "corner": corner})
    monkeypatch.setattr(loop, "model_bench_module", lambda: module)

    def fake_run_dc(corner, name, body, vectors, source, start, stop, step, options=""):
        calls.append((name, body, source, start, stop, step, options))
        return {"sweep": [start, stop], "up": [12.8 * UA, 12.8 * UA]}

    monkeypatch.setattr(loop, "run_dc", fake_run_dc)
    return calls


def test_cell_sweep_runs_both_halves_on_the_sparse_solver(sweep_module):
    corner = SimpleNamespace(vdd=0.7, kres=1.0)
    figures = loop.cell_figures(corner, quiet)
    assert sweep_module == [("model_cell_sweep", "sweep deck", "Vlevel", 0.02, 0.35, 5e-3, loop.SPARSE),
                            ("model_cell_sweep_down", "sweep deck", "Vlevel", 0.7, 0.35, -5e-3,
                             loop.SPARSE)]
    assert "klu" not in loop.SPARSE
    assert figures["icp_up"] == pytest.approx(12.8 * UA)
    assert figures["corner"] is corner


def test_failed_cell_sweep_fails_without_a_second_run(sweep_module, monkeypatch):
    def failing(*args):
        sweep_module.append(args[1])
        raise SimulationError("model_cell_sweep: stopped at 0.02 of 0.7")

    monkeypatch.setattr(loop, "run_dc", failing)
    with pytest.raises(SimulationError, match="stopped"):
        loop.cell_figures(SimpleNamespace(vdd=0.7, kres=1.0), quiet)
    assert sweep_module == ["model_cell_sweep"]


# PRICE
def test_price_lists_every_run_and_the_total(monkeypatch):
    monkeypatch.setattr(loop.spice, "COSTS", [
        {"run": "loop_trim", "attempt": 0, "cpu_s": 6.5, "points": 0, "accepted": 0,
         "rejected": 0, "iterations": 14628},
        {"run": "loop_settle", "attempt": 0, "cpu_s": 60.25},
        {"run": "loop_settle", "attempt": 1, "cpu_s": 812.0, "points": 25309, "accepted": 21917,
         "rejected": 3392, "iterations": 61234},
    ])
    lines = []
    loop.price(lines.append)
    assert lines == ["loop_trim: 6.5 s of CPU, 0 time points, 0 rejected",
                     "loop_settle: 60.2 s of CPU, failed",
                     "loop_settle (attempt 2): 812.0 s of CPU, 25309 time points, 3392 rejected",
                     "ngspice CPU time: 879 s"]


def test_failed_bench_still_prints_its_price(bench, monkeypatch, capsys):
    monkeypatch.setattr(loop.spice, "COSTS", [{"run": "loop_settle", "attempt": 0, "cpu_s": 42.0}])
    assert bench(failure=SimulationError("loop_settle: ngspice exited with 1")) == 1
    out = capsys.readouterr().out
    assert "# loop_settle: 42.0 s of CPU, failed" in out
    assert "# ngspice CPU time: 42 s" in out


# STEP PACING
def pace_times(line):
    values = [float(field) for field in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return values[0::2], values[1::2]


def test_pacing_puts_a_breakpoint_every_20ps_about_each_fb_edge():
    source, resistor = loop.pacing_source(2.6e-9, 3).splitlines()
    assert resistor == "Rpace pace 0 1meg"
    times, levels = pace_times(source)
    assert times[0] == 0.0
    windows = [2.6e-9 + k * 4e-9 + shift for k in range(3) for shift in (0.0, 1e-9)]
    rest = times[1:]
    assert len(rest) == 6 * 10
    for index, centre in enumerate(windows):
        block = rest[10 * index:10 * (index + 1)]
        assert block[0] == pytest.approx(centre - 120e-12, abs=1e-16)
        assert block[-1] == pytest.approx(centre + 60e-12, abs=1e-16)
        steps = [b - a for a, b in zip(block, block[1:])]
        assert all(step == pytest.approx(20e-12, abs=1e-16) for step in steps)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert set(levels) == {0.0, 1e-3}


def test_pacing_skips_window_times_before_zero():
    times, _ = pace_times(loop.pacing_source(0.05e-9, 1).splitlines()[0])
    assert times[1] == pytest.approx(0.01e-9, abs=1e-16)
    assert all(b > a for a, b in zip(times, times[1:]))


def test_settling_run_takes_the_long_limit_and_falls_back_to_the_short_one(measured, monkeypatch):
    calls = {}

    def fake_run(corner, name, body, vectors, stop, step, options="", fallbacks=(), limit=None):
        calls.update(body=body, step=step, limit=limit, fallbacks=fallbacks, stop=stop)
        return read_data(CASES / "settle_fb_late_7ps.data")

    monkeypatch.setattr(loop, "run", fake_run)
    monkeypatch.setattr(loop, "settling_deck",
                        lambda corner, p, levels, table, kp, trim, cycles: f"cycles {cycles}")
    loop.settle(measured, 4, {}, [], 6.4e9, 15, quiet)
    assert (calls["step"], calls["limit"]) == ("10p", "100p")
    assert calls["fallbacks"][0] == (loop.SPARSE, True, None)
    assert calls["body"] == "cycles 15"
    assert calls["stop"] == pytest.approx(19 * 4e-9)


# FORCED DECK
def pwl_of(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    values = [float(field) for field in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return values[0::2], values[1::2]


def level_at(points, time):
    times, levels = points
    return float(numpy.interp(time, times, levels))


def high_spans(points, threshold):
    """(start, end) of each span where a PWL lies above threshold, at the crossings."""
    times, levels = points
    spans, start = [], None
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if (v0 > threshold) != (v1 > threshold):
            crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            if v1 > threshold:
                start = crossing
            else:
                spans.append((start, crossing))
    return spans


@pytest.fixture
def forced_deck_text():
    corner = SimpleNamespace(vdd=0.7, kres=1.0)
    return loop.forced_deck(corner, 40 * UA, {"vcm": 0.35, "vbn": 0.33}, 22, (0.061, -0.072))


def test_forced_deck_pulses_the_pump_up_then_down_for_the_high_halves(forced_deck_text):
    times = loop.forced_schedule()
    period = loop.TREF
    # The sources are inverted by the kit inverters, so up is high where Vup is low.
    def inverted(name):
        times, levels = pwl_of(forced_deck_text, name)
        return times, [0.7 - v for v in levels]

    up, down = high_spans(inverted("Vup"), 0.35), high_spans(inverted("Vdn"), 0.35)
    assert len(up) == loop.FORCED_UP and len(down) == loop.FORCED_DOWN
    for spans, first in ((up, times["up_first"]), (down, times["down_first"])):
        for k, (start, end) in enumerate(spans):
            assert start == pytest.approx(first + period / 4 + k * period, abs=1e-15)
            assert end - start == pytest.approx(period / 2, abs=1e-15)
    assert high_spans(pwl_of(forced_deck_text, "Vupb"), 0.35) == up
    assert high_spans(pwl_of(forced_deck_text, "Vdnb"), 0.35) == down
    assert down[0][0] > up[-1][1] + period / 2


def test_forced_deck_sets_vprop_only_outside_the_counted_cycles(forced_deck_text):
    times = loop.forced_schedule()
    period = loop.TREF
    on = pwl_of(forced_deck_text, "Vset_on")
    offset = pwl_of(forced_deck_text, "Vset_offset")
    spans = high_spans(on, 0.0)
    assert len(spans) == 2
    counted = [(times["up_first"], times["up_first"] + loop.FORCED_UP * period),
               (times["down_first"], times["down_first"] + loop.FORCED_DOWN * period)]
    for start, end in counted:
        assert all(end <= a or b <= start for a, b in spans)
    assert spans[0][1] <= times["up_first"] and spans[1][0] >= counted[0][1]
    for (a, b), setting in zip(spans, (0.061, -0.072)):
        for time in (a, (a + b) / 2, b):
            assert level_at(offset, time) == pytest.approx(setting)
    assert "Bset vcm vprop I = v(set_on) * 0.3 * (v(vcm) + v(set_offset) - v(vprop))" in forced_deck_text


def test_forced_deck_ties_the_trim_bits_of_its_code(forced_deck_text):
    pump = [line for line in forced_deck_text.splitlines() if line.startswith("Xcp ")]
    # 22 = 10110
    assert pump == ["Xcp vdd vss up upb dn dnb vdd vss vdd vdd vss nbias vcm vprop tsp_cpprop"]
    assert "Icells isum vss 4e-05" in forced_deck_text
    assert ".ic v(vbn)=0.33" in forced_deck_text


def test_forced_deck_holds_vcm_at_the_bias_level_by_a_source(forced_deck_text):
    lines = forced_deck_text.splitlines()
    assert "Vcm vcm 0 0.35" in lines
    assert "Xbias vdd vss vdd vss nbias pbias nint vcm_divider vu vd kn kp tsp_bias" in lines
    assert sum(" vcm " in f" {line} " for line in lines if line.startswith("Xbias")) == 0


# FORCED CASE
@pytest.fixture
def forced_parts(monkeypatch):
    """forced_case with its runs replaced: a straight proportional path at
    10 GHz/V, and transistor runs that read each code's model cycles scaled by
    the given factors, up and down."""
    runs = []
    monkeypatch.setattr(loop, "model_bench_module", lambda: None)
    monkeypatch.setattr(loop, "lock_current", lambda corner, levels, states=None: (40 * UA, {"vcm": 0.35}))
    monkeypatch.setattr(loop, "forced_prop", lambda corner, module, log: {
        "r": 1.5e3, "cr": 2e-12, "prop_swing": 0.3})
    monkeypatch.setattr(loop, "forced_table", lambda corner, module, current, log: [
        [-0.1, 3e9], [0.0, 4e9], [0.1, 5e9]])

    def arrange(up_scale, down_scale, peaks):
        def fake_run(corner, current, bias, trim, settings):
            runs.append((trim, settings))
            model = loop.forced_loop(corner, [[-0.1, 3e9], [0.0, 4e9], [0.1, 5e9]], TABLE,
                                     {"r": 1.5e3, "cr": 2e-12, "prop_swing": 0.3})
            added, _ = loop.forced_model(model, trim, loop.FORCED_UP, loop.FORCED_DOWN, settings)
            scaled = ([a * up_scale for a in added[:loop.FORCED_UP]]
                      + [a * down_scale for a in added[loop.FORCED_UP:]])
            return scaled, 4e9, peaks[trim]

        monkeypatch.setattr(loop, "forced_run", fake_run)
        corner = SimpleNamespace(vdd=0.7, kres=1.0)
        return loop.forced_case(corner, {}, quiet, TABLE)

    arrange.runs = runs
    return arrange


def test_forced_case_runs_the_calibrated_code_and_the_top(forced_parts):
    peaks = {code: (-0.001 * code, 0.0011 * code) for code in range(32)}
    share, low, high = forced_parts(1.05, 1.0, peaks)
    codes = [trim for trim, _ in forced_parts.runs]
    assert len(codes) == 2 and codes[-1] == loop.FORCED_TOP and codes[0] < loop.FORCED_TOP
    # the model reads 1/1.05 of the transistors' up cycles
    assert share == pytest.approx(100 * 0.05 / 1.05, rel=1e-6)
    assert (low, high) == pytest.approx((-0.031, 0.0341))
    for trim, settings in forced_parts.runs:
        assert settings[0] > 0 > settings[1]


def test_forced_case_takes_the_worse_direction(forced_parts):
    peaks = {code: (-0.1, 0.1) for code in range(32)}
    share, _, _ = forced_parts(1.0, 0.9, peaks)
    assert share == pytest.approx(100 * 0.1 / 0.9, rel=1e-6)


def test_forced_case_fails_where_a_run_adds_the_wrong_way(forced_parts):
    peaks = {code: (-0.1, 0.1) for code in range(32)}
    with pytest.raises(MeasureError):
        forced_parts(-1.0, 1.0, peaks)


# SHARED OPERATING POINTS
@pytest.fixture
def ring_runs(monkeypatch):
    """spice.run replaced: every cells' operating point sinks 40 uA, and every ring
    runs at 4.1 GHz."""
    runs = []

    def fake_run(corner, name, body, vectors, stop, step, options="", fallbacks=(), limit=None):
        runs.append((name, body))
        if name.endswith("_op"):
            state = {f"v({node})": [0.3, 0.3] for node in osc.BIAS_NODES}
            return {"time": [0.0, 1e-14], "i(vcells)": [40 * UA, 40 * UA], **state}
        time = numpy.linspace(0.0, stop, 20001)
        wave = 0.35 + 0.35 * numpy.sin(2 * math.pi * 4.1e9 * time)
        return {"time": list(time), "v(ph0)": list(wave), "v(vbn)": [0.33] * len(time),
                "v(vbp)": [0.35] * len(time)}

    monkeypatch.setattr(loop, "run", fake_run)
    return runs


def test_kp_points_and_forced_case_share_the_lock_level_operating_point(ring_runs):
    corner = SimpleNamespace(vdd=0.7)
    levels, states = osc.band_levels(4, 0.42, 0.15, 0.7), {}
    freq, vbn = loop.fit_point(corner, "loop_level_0.4200", levels, states=states)
    assert freq == pytest.approx(4.1e9, rel=1e-4) and vbn == pytest.approx(0.33)
    loop.fit_point(corner, "loop_kp_plus", levels, 0.04, states=states)
    current, bias = loop.lock_current(corner, levels, states)
    assert [name for name, _ in ring_runs] == ["loop_level_0.4200_op", "loop_level_0.4200",
                                              "loop_kp_plus"]
    assert current == pytest.approx(40 * UA) and bias["vcm"] == pytest.approx(0.3)
    assert "Icells isum vss 4e-05" in ring_runs[-1][1]
    assert "Vprop vprop vcm 0.04" in ring_runs[-1][1]


def test_other_levels_take_their_own_operating_point(ring_runs):
    corner, states = SimpleNamespace(vdd=0.7), {}
    loop.fit_point(corner, "loop_level_0.4200", osc.band_levels(4, 0.42, 0.15, 0.7), states=states)
    loop.fit_point(corner, "loop_level_0.4300", osc.band_levels(4, 0.43, 0.16, 0.7), states=states)
    loop.lock_current(corner, osc.band_levels(4, 0.44, 0.17, 0.7))
    assert [name for name, _ in ring_runs] == ["loop_level_0.4200_op", "loop_level_0.4200",
                                              "loop_level_0.4300_op", "loop_level_0.4300",
                                              "loop_forced_op"]


def test_forced_run_falls_back_to_the_sparse_solver_at_its_own_step(monkeypatch):
    calls = []

    def fake_run(corner, name, body, vectors, stop, step, options="", fallbacks=(), limit=None):
        calls.append((name, step, options, fallbacks))
        raise SimulationError(f"{name}: stopped")

    monkeypatch.setattr(loop, "run", fake_run)
    corner = SimpleNamespace(vdd=0.735, kres=0.85)
    with pytest.raises(SimulationError):
        loop.forced_run(corner, 40 * UA, {"vcm": 0.3675}, 31, (0.09, -0.09))
    (name, step, options, fallbacks), = calls
    assert name == "loop_forced_31" and step == loop.FORCED_STEP == "1.5p"
    assert "klu" in options
    first = fallbacks[0]
    assert "klu" not in first[0] and "trap" in first[0] and first[2] == loop.FORCED_STEP
    assert list(fallbacks[1:]) == list(osc.RING_FALLBACKS)
