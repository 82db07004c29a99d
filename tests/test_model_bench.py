import importlib.util
import json
import math
import sys
import types
from pathlib import Path

import pytest

import loop
from measure import MeasureError
from model.figures import calibrate
from model.oscillator import oscillator_from
from model.params import load, with_mismatch
from model.prop import PropPath

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UA = 1e-6
PS = 1e-12
VDD = 0.7
LEVELS = [0.005 * k for k in range(141)]


# SWEEP HELPERS

def test_level_interpolates_between_sweep_points():
    assert bench.at_level([0.0, 0.1, 0.2], [1.0, 3.0, 7.0], 0.15) == pytest.approx(5.0)
    assert bench.at_level([0.0, 0.1, 0.2], [1.0, 3.0, 7.0], 0.0) == pytest.approx(1.0)


@pytest.mark.parametrize("levels, values, level", [
    ([0.0, 0.1], [1.0, 2.0], 0.2),
    ([0.0, 0.1], [1.0], 0.05),
    ([0.0], [1.0], 0.0),
])
def test_level_outside_or_garbled_sweep_fails(levels, values, level):
    with pytest.raises(MeasureError):
        bench.at_level(levels, values, level)


def falling_pump(edge, low_edge=None):
    """10 uA that falls linearly to zero over 0.1 V above edge (and below low_edge)."""
    currents = []
    for v in LEVELS:
        share = min(max((edge + 0.1 - v) / 0.1, 0.0), 1.0)
        if low_edge is not None:
            share = min(share, min(max((v - (low_edge - 0.1)) / 0.1, 0.0), 1.0))
        currents.append(10 * UA * share)
    return currents


def test_compliance_is_where_the_current_halves():
    currents = falling_pump(0.55, 0.15)
    assert bench.compliance(LEVELS, currents, 0.35, 0.5, True) == pytest.approx(0.60, abs=1e-9)
    assert bench.compliance(LEVELS, currents, 0.35, 0.5, False) == pytest.approx(0.10, abs=1e-9)
    # a share of 0.9 sits a tenth of the fall past each edge
    assert bench.compliance(LEVELS, currents, 0.35, 0.9, True) == pytest.approx(0.56, abs=1e-9)


def test_compliance_of_a_pump_that_never_falls_is_the_sweep_end():
    currents = [10 * UA] * len(LEVELS)
    assert bench.compliance(LEVELS, currents, 0.35, 0.5, True) == LEVELS[-1]
    assert bench.compliance(LEVELS, currents, 0.35, 0.5, False) == LEVELS[0]


def test_compliance_of_a_reversed_pump_fails():
    currents = [-c for c in falling_pump(0.55)]
    with pytest.raises(MeasureError):
        bench.compliance(LEVELS, currents, 0.35, 0.5, True)


def test_hold_resistance_from_the_slope():
    currents = [(VDD - v) / 1.2e6 + 0.3e-9 for v in LEVELS]
    assert bench.hold_resistance(LEVELS, currents, 0.4, 0.6) == pytest.approx(1.2e6, rel=1e-9)
    doubled = [(VDD - v) / 2.4e6 for v in LEVELS]
    assert bench.hold_resistance(LEVELS, doubled, 0.4, 0.6) == pytest.approx(2.4e6, rel=1e-9)


def test_hold_current_that_rises_toward_the_rail_fails():
    currents = [(v - VDD) / 1.2e6 for v in LEVELS]
    with pytest.raises(MeasureError):
        bench.hold_resistance(LEVELS, currents, 0.4, 0.6)
    with pytest.raises(MeasureError):
        bench.hold_resistance(LEVELS, currents, 0.4, 0.405)


def test_pulse_up_is_the_sink_until_the_source_runs_out():
    assert bench.pulse_up([30e-6, 30e-6, 4e-6], [10e-6, 11e-6, 12e-6]) == [10e-6, 11e-6, 4e-6]
    with pytest.raises(MeasureError):
        bench.pulse_up([1.0], [1.0, 2.0])


# KEEPER FLAGS

def keeper_profile(current, knee, park, upward):
    """A keeper's current that ramps off over 10 mV centred on knee and back on
    over 10 mV centred on park, going away from mid-swing."""
    def share(v):
        x = v if upward else -v
        k, p = (knee, park) if upward else (-knee, -park)
        if x <= k - 0.005:
            return 1.0
        if x <= k + 0.005:
            return (k + 0.005 - x) / 0.01
        if x <= p - 0.005:
            return 0.0
        if x <= p + 0.005:
            return (x - p + 0.005) / 0.01
        return 1.0
    return [current * share(v) for v in LEVELS]


def test_keeper_flags_are_where_the_current_halves():
    up = keeper_profile(5e-9, 0.482, 0.541, True)
    assert bench.keeper_flags(LEVELS, up, 0.35, 0.5, True) == pytest.approx((0.482, 0.541), abs=1e-9)
    down = keeper_profile(-12e-9, 0.183, 0.152, False)
    assert bench.keeper_flags(LEVELS, down, 0.35, 0.5, False) == pytest.approx((0.183, 0.152),
                                                                                abs=1e-9)
    # a share of 0.9 reads each ramp nearer its on side, between the sweep's points
    grid = keeper_profile(5e-9, 0.48, 0.54, True)
    assert bench.keeper_flags(LEVELS, grid, 0.35, 0.9, True) == pytest.approx((0.476, 0.544),
                                                                              abs=1e-9)


def test_keeper_that_never_stops_or_never_returns_fails():
    with pytest.raises(MeasureError, match="knee flag never"):
        bench.keeper_flags(LEVELS, [5e-9] * len(LEVELS), 0.35, 0.5, True)
    off = [5e-9 if v < 0.5 else 0.0 for v in LEVELS]
    with pytest.raises(MeasureError, match="park flag never"):
        bench.keeper_flags(LEVELS, off, 0.35, 0.5, True)
    with pytest.raises(MeasureError, match="no keeper current"):
        bench.keeper_flags(LEVELS, [0.0] * len(LEVELS), 0.35, 0.5, False)


# CELL SWEEP

def cell_sweep(up=10 * UA, down=9 * UA, leak=-0.2e-9, keeper=5e-9, keeper_down=None,
               meter_sign=-1):
    """Sweep columns of a cell whose currents are known, in ngspice's signs:
    current into a forced node flows into its source's positive terminal."""
    idle = [leak] * len(LEVELS)
    transfer = [20 * UA * min(max((v - 0.1) / 0.5, 0.0), 1.0) for v in LEVELS]
    source_max = falling_pump(0.6)
    static_up = [3 * s for s in source_max]
    return {
        "sweep": list(LEVELS),
        f"i(vforce{bench.SWEPT})": idle,
        "i(vmeter)": [meter_sign * i for i in transfer],
        f"i(vforce{bench.PUMP_CELLS['up']})": [i + u * up / (10 * UA) for i, u in zip(idle, static_up)],
        f"i(vforce{bench.PUMP_CELLS['down']})": [i - down * s / (10 * UA)
                                                for i, s in zip(idle, falling_pump(0.8, 0.2))],
        f"i(vforce{bench.PUMP_CELLS['hold']})": [(VDD - v) / 1.2e6 for v in LEVELS],
        f"i(vforce{bench.PUMP_CELLS['keep_up']})": [
            i + k for i, k in zip(idle, keeper_profile(keeper, 0.482, 0.541, True))],
        f"i(vforce{bench.PUMP_CELLS['keep_down']})": [
            i - k for i, k in zip(idle, keeper_profile(keeper if keeper_down is None else keeper_down,
                                                       0.183, 0.152, False))],
        "v(vu)": [0.525] * len(LEVELS),
        "v(vd)": [0.175] * len(LEVELS),
        "v(isum)": [0.37] * len(LEVELS),
        "v(kcap_probe)": [1.15] * len(LEVELS),
        "v(kwire_probe)": [1.0] * len(LEVELS),
    }


def test_cell_figures_of_a_known_cell():
    figures = bench.cell_figures(cell_sweep(), VDD)
    assert figures["icp_down"] == pytest.approx(9 * UA)
    # A pulse takes the sink's current while the source can follow.
    assert figures["icp_up"] == pytest.approx(9 * UA)
    assert figures["leak"] == pytest.approx(-0.2e-9)
    assert figures["keeper"] == pytest.approx(5e-9)
    assert figures["knee_high"] == pytest.approx(0.482, abs=1e-9)
    assert figures["park_high"] == pytest.approx(0.541, abs=1e-9)
    assert figures["knee_low"] == pytest.approx(0.183, abs=1e-9)
    assert figures["park_low"] == pytest.approx(0.152, abs=1e-9)
    assert figures["hold_resistance"] == pytest.approx(1.2e6, rel=1e-9)
    assert figures["compliance_low"] == pytest.approx(0.15, abs=1e-9)
    # The source's 30 uA falls to zero over 0.6 to 0.7 V and meets half the sink's 9 uA
    # at 0.685 V.
    assert figures["compliance_high"] == pytest.approx(0.685, abs=1e-9)
    transfer = dict((round(v, 3), i) for v, i in figures["transfer"])
    assert transfer[0.35] == pytest.approx(10 * UA)
    assert figures["kcap"] == 1.15


def test_keeper_is_the_mean_of_unequal_keepers_in_either_order():
    figures = bench.cell_figures(cell_sweep(keeper=5e-9, keeper_down=7e-9), VDD)
    assert (figures["keeper_up"], figures["keeper_down"]) == pytest.approx((5e-9, 7e-9))
    assert figures["keeper"] == pytest.approx(6e-9)
    figures = bench.cell_figures(cell_sweep(keeper=7e-9, keeper_down=5e-9), VDD)
    assert (figures["keeper_up"], figures["keeper_down"]) == pytest.approx((7e-9, 5e-9))


def test_keeper_against_its_rail_fails():
    with pytest.raises(MeasureError, match="keeper down .* does not run toward its rail"):
        bench.cell_figures(cell_sweep(keeper_down=-5e-9), VDD)
    with pytest.raises(MeasureError, match="keeper up .* does not run toward its rail"):
        bench.cell_figures(cell_sweep(keeper=-5e-9, keeper_down=5e-9), VDD)


def test_cell_figures_of_a_weak_source_take_its_current():
    figures = bench.cell_figures(cell_sweep(up=2 * UA), VDD)
    assert figures["icp_up"] == pytest.approx(6 * UA)


def test_cell_transfer_with_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        bench.cell_figures(cell_sweep(meter_sign=1), VDD)


def test_sweep_halves_meet_at_mid_swing_on_the_grid():
    assert bench.sweep_meeting(0.7) == pytest.approx(0.35)
    assert bench.sweep_meeting(0.665) == pytest.approx(0.33)
    assert bench.sweep_meeting(0.735) == pytest.approx(0.37)


def test_sweep_halves_join_rising_with_the_meeting_point_once():
    low = {"sweep": [0.02, 0.025, 0.03], "i": [1.0, 2.0, 3.0]}
    high = {"sweep": [0.04, 0.035, 0.03], "i": [6.0, 5.0, 4.0]}
    joined = bench.join_halves(low, high, 0.03)
    assert joined == {"sweep": [0.02, 0.025, 0.03, 0.035, 0.04], "i": [1.0, 2.0, 3.0, 5.0, 6.0]}


@pytest.mark.parametrize("low, high", [
    ({"sweep": [0.02, 0.025], "i": [1.0, 2.0]}, {"sweep": [0.04, 0.035, 0.03], "i": [6.0, 5.0, 4.0]}),
    ({"sweep": [0.02, 0.025, 0.03], "i": [1.0, 2.0, 3.0]}, {"sweep": [0.04, 0.035], "i": [6.0, 5.0]}),
    ({"sweep": [0.04, 0.035, 0.03], "i": [6.0, 5.0, 4.0]}, {"sweep": [0.02, 0.025, 0.03], "i": [1.0, 2.0, 3.0]}),
    ({"sweep": [0.02, 0.025, 0.03], "i": [1.0, 2.0, 3.0]}, {"sweep": [0.04, 0.035, 0.03], "j": [6.0, 5.0, 4.0]}),
    ({"sweep": [0.03]}, {"sweep": [0.04, 0.035, 0.03]}),
])
def test_sweep_halves_short_reversed_or_unlike_fail(low, high):
    with pytest.raises(MeasureError):
        bench.join_halves(low, high, 0.03)


def test_cell_sweep_without_a_column_fails():
    data = cell_sweep()
    data.pop(f"i(vforce{bench.PUMP_CELLS['keep_down']})")
    with pytest.raises(MeasureError, match="lacks"):
        bench.cell_figures(data, VDD)


def test_swapped_pump_columns_fail():
    data = cell_sweep()
    up, down = (f"i(vforce{bench.PUMP_CELLS[k]})" for k in ("up", "down"))
    data[up], data[down] = data[down], data[up]
    with pytest.raises(MeasureError):
        bench.cell_figures(data, VDD)


# PROPORTIONAL PUMP

def prop_sweep(r=1500.0, current=100 * UA, edge=0.2):
    offsets = [round(-0.3 + 0.005 * k, 6) for k in range(121)]
    idle = [-x / r for x in offsets]
    shape = [min(max((edge + 0.05 - abs(x)) / 0.05, 0.0), 1.0) for x in offsets]
    return {"sweep": offsets, "i(vfidle)": idle,
            "i(vfup)": [i + current * (s if x > 0 else 1.0) for i, s, x in zip(idle, shape, offsets)],
            "i(vfdown)": [i - current * (s if x < 0 else 1.0) for i, s, x in zip(idle, shape, offsets)]}


def test_prop_figures_of_a_known_pump():
    figures = bench.prop_figures(prop_sweep())
    assert figures["r"] == pytest.approx(1500.0, rel=1e-9)
    assert figures["swing_high"] == pytest.approx(0.205, abs=1e-9)
    assert figures["swing_low"] == pytest.approx(0.205, abs=1e-9)
    assert figures["icp_up_top"] == pytest.approx(100 * UA)
    halved = bench.prop_figures(prop_sweep(r=3000.0))
    assert halved["r"] == pytest.approx(3000.0, rel=1e-9)


def test_prop_swing_is_the_nearer_side():
    data = prop_sweep()
    shape = [min(max((0.15 - abs(x)) / 0.05, 0.0), 1.0) if x < 0 else 1.0 for x in data["sweep"]]
    data["i(vfdown)"] = [i - 100 * UA * s for i, s in zip(data["i(vfidle)"], shape)]
    figures = bench.prop_figures(data)
    assert figures["swing_low"] == pytest.approx(0.105, abs=1e-9)
    assert figures["prop_swing"] == pytest.approx(0.105, abs=1e-9)


def test_prop_sweep_with_a_reversed_resistor_or_no_column_fails():
    data = prop_sweep()
    data["i(vfidle)"] = [-i for i in data["i(vfidle)"]]
    with pytest.raises(MeasureError):
        bench.prop_figures(data)
    data = prop_sweep()
    data.pop("i(vfup)")
    with pytest.raises(MeasureError, match="lacks"):
        bench.prop_figures(data)


# COMPARATORS

def square(times, period, delay=0.0):
    return [VDD if ((t - delay) % period) < period / 2 else 0.0 for t in times]


def test_trip_is_the_level_at_the_last_clock_edge_before_the_decision():
    times = [k * 10e-12 for k in range(3000)]
    clock = square(times, 1e-9, 0.005e-9)
    decision = 14.2e-9
    output = [VDD if t >= decision else 0.0 for t in times]
    level = lambda t: 0.5 + 1e6 * t
    trip = bench.trip_level(times, clock, output, level, VDD)
    # the rising edge at 14.005 ns, on a ramp of 1 mV a ns
    assert trip == pytest.approx(0.514005, abs=2e-6)


def test_trip_fails_when_the_comparator_never_decides():
    times = [k * 10e-12 for k in range(3000)]
    with pytest.raises(MeasureError):
        bench.trip_level(times, square(times, 1e-9), [0.0] * len(times), lambda t: 0.0, VDD)


# PFD

def pfd_cycles(reset=40 * PS, offset=0.0, follow=1.0, clip=0.5e-9):
    """(rise, fall) of up, dn and upi for the bench's offsets, from an ideal PFD."""
    up, down, upi = [], [], []
    for k, error in enumerate(bench.PFD_OFFSETS):
        edge = 10e-9 + k * 4e-9
        seen = error if k not in bench.PFD_SMALL else follow * error
        up_rise = edge
        dn_rise = edge + seen
        end = max(up_rise, dn_rise) + reset
        up.append((up_rise, end + offset))
        down.append((dn_rise, end))
        upi.append((up_rise, up_rise + min(end - up_rise, clip)))
    return up, down, upi


def test_pfd_figures_of_an_ideal_pfd():
    figures = bench.pfd_figures(*pfd_cycles(offset=1 * PS), bench.PFD_OFFSETS)
    assert figures["reset_pulse"] == pytest.approx(40 * PS)
    assert figures["static_offset"] == pytest.approx(1 * PS)
    assert figures["dead_zone"] == 0.0
    assert figures["guard_clip"] == pytest.approx(0.5e-9)


def test_pfd_that_ignores_small_errors_has_a_dead_zone():
    figures = bench.pfd_figures(*pfd_cycles(follow=0.2), bench.PFD_OFFSETS)
    assert figures["dead_zone"] == pytest.approx(max(abs(bench.PFD_OFFSETS[k]) for k in bench.PFD_SMALL))


def test_pfd_whose_sign_is_swapped_has_a_dead_zone():
    figures = bench.pfd_figures(*pfd_cycles(follow=-1.0), bench.PFD_OFFSETS)
    assert figures["dead_zone"] > 0


def test_pfd_without_clip_or_pulse_fails():
    with pytest.raises(MeasureError, match="guard"):
        bench.pfd_figures(*pfd_cycles(clip=5e-9), bench.PFD_OFFSETS)
    up, down, upi = pfd_cycles()
    up[bench.PFD_ZERO[0]] = None
    with pytest.raises(MeasureError):
        bench.pfd_figures(up, down, upi, bench.PFD_OFFSETS)
    with pytest.raises(MeasureError):
        bench.pfd_figures(up[:-1], down, upi, bench.PFD_OFFSETS)


def test_pulses_are_found_in_their_windows():
    times = [k * 1e-12 for k in range(10000)]
    values = [VDD if 2e-9 <= t < 2.1e-9 or 6e-9 <= t < 6.3e-9 else 0.0 for t in times]
    found = bench.pulses_of(times, values, VDD / 2, [(1e-9, 3e-9), (5e-9, 7e-9), (8e-9, 9e-9)])
    assert found[0][1] - found[0][0] == pytest.approx(0.1e-9, abs=2e-12)
    assert found[1][1] - found[1][0] == pytest.approx(0.3e-9, abs=2e-12)
    assert found[2] is None


# RING

def test_ring_currents_span_eight_cells():
    transfer = [[0.0, 0.1 * UA], [0.35, 5 * UA], [0.7, 20 * UA]]
    currents = bench.ring_currents(transfer, points=5)
    assert currents[0] == pytest.approx(0.8 * UA)
    assert currents[-1] == pytest.approx(160 * UA)
    assert len(currents) == 5


def test_current_at_a_frequency():
    ring = [(40 * UA, 2e9), (80 * UA, 4e9), (120 * UA, 5e9)]
    assert bench.interpolate_current(ring, 4.5e9) == pytest.approx(100 * UA)
    with pytest.raises(MeasureError):
        bench.interpolate_current(ring, 6e9)


def test_transfer_table_drives_the_summed_current_oscillator():
    table = {"ring": [[0.0, 2e9], [100 * UA, 4e9]], "base_current": 0.0,
             "transfer": [[0.0, 0.0], [0.2, 0.0], [0.6, 10 * UA], [0.7, 10 * UA]]}
    frequency = oscillator_from(table, VDD)
    # band 4: three cells at VDD, L at 0.4 V (5 uA), U at ground
    assert frequency(4, 0.4, 0.0) == pytest.approx(2e9 + 35 * UA / (100 * UA) * 2e9)
    # flat past the table's ends
    short = oscillator_from(dict(table, transfer=[[0.2, 0.0], [0.6, 10 * UA]]), VDD)
    assert short(4, 0.7, 0.0) == pytest.approx(short(4, 0.6, 0.0))
    assert short(4, 0.4, 0.1) == pytest.approx(short(4, 0.4, 0.0))
    with pytest.raises(ValueError):
        oscillator_from(dict(table, transfer=[[0.3, 0.0], [0.2, 1.0]]), VDD)


def test_scenario_walks_one_and_a_half_bands():
    table = {"vdd": VDD, "cell": {"trip_high": 0.5, "trip_low": 0.2, "leak": -1e-10,
                                  "net_charge": 3e-18}}
    frequency = lambda p, v_low, v_up: 3e9 + 1e9 * v_low + 1e9 * v_up
    scenario = bench.scenario_for(table, frequency)
    # from (vd, 0) at 3.2 GHz to (VDD, vu) at 4.2 GHz
    assert scenario["walk"] == pytest.approx(1.5e9)
    assert scenario["leak_sigma"] == pytest.approx(1e-10)
    assert scenario["charge_sigma"] == pytest.approx(3e-18)


# JITTER

def fake_jitter(monkeypatch, terms):
    module = types.ModuleType("jitter")
    module.jitter_terms = lambda corner, rundir, loop_model: dict(terms)
    monkeypatch.setitem(sys.modules, "jitter", module)


def test_jitter_terms_print_in_ps(monkeypatch):
    fake_jitter(monkeypatch, {"total": 3.1e-12, "ring": 2.2e-12})
    corner = types.SimpleNamespace(name="ss", rundir=Path("."))
    figures = bench.jitter_figures(corner, None)
    assert figures == {"jitter_ps": pytest.approx(3.1), "jitter_ring_ps": pytest.approx(2.2)}


@pytest.mark.parametrize("terms", [{"ring": 1e-12}, {"total": math.nan}, {"total": -1e-12},
                                   {"total": "3 ps"}])
def test_jitter_without_a_good_total_fails(monkeypatch, terms):
    fake_jitter(monkeypatch, terms)
    corner = types.SimpleNamespace(name="ss", rundir=Path("."))
    with pytest.raises(MeasureError):
        bench.jitter_figures(corner, None)


def test_missing_jitter_estimate_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "jitter", None)
    corner = types.SimpleNamespace(name="ss", rundir=Path("."))
    with pytest.raises(MeasureError, match="no jitter estimate"):
        bench.jitter_figures(corner, None)


# MODEL PARAMETERS

def test_calibration_takes_a_pump_law_that_does_not_rise(tmp_path):
    table = json.loads((CASES / "model_loop.json").read_text())
    good, _ = load(CASES / "model_loop.json")
    # The top leg always on: every code carries 16 steps more, so codes 0 and 16 match.
    step = (table["icp_prop"][31] - table["icp_prop"][0]) / 31
    table["icp_prop"] = [table["icp_prop"][code % 16] + 16 * step for code in range(32)]
    path = tmp_path / "stuck.json"
    path.write_text(json.dumps(table))
    stuck, _ = load(path)
    trim, count, fail = calibrate(stuck, 16, 4e9)
    good_trim, good_count, good_fail = calibrate(good, 16, 4e9)
    assert not good_fail and fail
    assert trim == 0 and count > good_count


def test_keeper_mismatch_is_drawn_on_its_own():
    loop_model, _ = load(CASES / "model_loop.json")
    plain = with_mismatch(loop_model, 3, trip_sigma=0.01, pump_sigma=0.02)
    spread = with_mismatch(loop_model, 3, trip_sigma=0.01, pump_sigma=0.02, keeper_sigma=0.2)
    assert [c.trip_high for c in plain.cells] == [c.trip_high for c in spread.cells]
    assert [c.icp_up for c in plain.cells] == [c.icp_up for c in spread.cells]
    assert all(c.keeper_gain == 1.0 for c in plain.cells)
    gains = [c.keeper_gain for c in spread.cells]
    assert len(set(gains)) == 8 and 0.3 < min(gains) and max(gains) < 1.7
    # the keepers' draws are not the offsets' draws
    keeper_draws = [round((g - 1) / 0.2, 9) for g in gains]
    trip_draws = [round((c.trip_high - b.trip_high) / 0.01, 9)
                  for c, b in zip(plain.cells, loop_model.cells)]
    assert keeper_draws != trip_draws


# AGREEMENT OF THE LOOP BENCH

def test_equal_trajectories_agree():
    errors = [36 * PS, 20 * PS, 5 * PS, 0.0]
    assert loop.agreement_pct(errors, list(errors), 50 * PS) == 0.0


def test_agreement_is_the_largest_difference_over_the_step_in_both_orders():
    transistors = [36 * PS, 20 * PS, 5 * PS, 0.0]
    model = [36 * PS, 25 * PS, 4 * PS, 0.0]
    assert loop.agreement_pct(model, transistors, 50 * PS) == pytest.approx(10.0)
    assert loop.agreement_pct(transistors, model, 50 * PS) == pytest.approx(10.0)
    assert loop.agreement_pct([-e for e in model], transistors, 50 * PS) == pytest.approx(144.0)


def test_agreement_spans_the_shorter_trajectory():
    assert loop.agreement_pct([1 * PS, 2 * PS], [1 * PS, 2 * PS, 40 * PS], 50 * PS) == 0.0


@pytest.mark.parametrize("model, transistors, step", [
    ([], [1 * PS], 50 * PS),
    ([1 * PS], [], 50 * PS),
    ([math.nan], [1 * PS], 50 * PS),
    (["1"], [1 * PS], 50 * PS),
    ([1 * PS], [1 * PS], 0.0),
])
def test_agreement_of_missing_or_garbled_trajectories_fails(model, transistors, step):
    with pytest.raises(MeasureError):
        loop.agreement_pct(model, transistors, step)


def test_loop_closes_where_vprop_steps():
    # vcm settles at 0.5 mV/ns over the first 4 ns, a switching kick of 0.05 mV
    # comes at every edge, and the first pump pulse steps vprop down by 1 mV in
    # 40 ps just before the edge at 22 ns.
    times = [k * 0.01e-9 for k in range(4000)]
    ref = [2e-9 + 4e-9 * k for k in range(9)]
    settling = [0.35 + 0.5e6 * min(t, 4e-9) for t in times]
    kicks = [v + (5e-5 if any(0 <= t - r < 10e-12 for r in ref) else 0.0)
             for t, v in zip(times, settling)]
    vprop = [v - 1e-3 * min(max((t - 21.96e-9) / 40e-12, 0.0), 1.0) for t, v in zip(times, kicks)]
    assert loop.closing_edge(ref, times, vprop) == 5
    rising = [v + 1e-3 * min(max((t - 21.96e-9) / 40e-12, 0.0), 1.0) for t, v in zip(times, kicks)]
    assert loop.closing_edge(ref, times, rising) == 5
    with pytest.raises(MeasureError):
        loop.closing_edge(ref, times, kicks)
    with pytest.raises(MeasureError):
        loop.closing_edge(ref, times[:-1], vprop)


def test_open_loop_offset_from_the_last_drift():
    # The feedback comes 1 ps later each cycle at the end, so the ring runs slow.
    errors = [-30 * PS, -22 * PS, -21 * PS]
    offset = loop.open_loop_offset(errors, 4e-9, 16)
    assert offset == pytest.approx(16 / (4e-9 + 1 * PS) - 4e9)
    assert offset < 0
    late = loop.open_loop_offset([-20 * PS, -21 * PS], 4e-9, 16)
    assert late == pytest.approx(16 / (4e-9 - 1 * PS) - 4e9)
    assert late > 0
    with pytest.raises(MeasureError):
        loop.open_loop_offset(errors[:1], 4e-9, 16)


def test_tuning_slope_from_the_search_points_nearest_the_lock():
    band = lambda v: {2: (v, "lower"), 3: (v, "lower"), 4: (max(v - 0.27, 0.0), "upper")}
    points = [("loop_p2_top", band(0.26), 9.9e9), ("loop_p3_top", band(0.66), 4.3e9),
              ("loop_level_0.3000", band(0.30), 4.05e9),
              ("loop_level_0.2500", band(0.25), 4.0e9), ("loop_p3_bottom", band(0.20), 3.9e9)]
    assert loop.tuning_slope(points, 3, 0.26) == pytest.approx(1e9)
    assert loop.tuning_slope(points, 3, 0.21) == pytest.approx(2e9)
    assert loop.tuning_slope(points, 3, 0.50) == pytest.approx(0.25e9 / 0.36)
    with pytest.raises(MeasureError):
        loop.tuning_slope(points[:2], 3, 0.26)


def test_model_trajectory_starts_at_the_step_and_closes_it():
    loop_model, _ = load(CASES / "model_loop.json")
    from model.figures import lock_point
    p, levels = lock_point(loop_model, 16, 1)
    late = loop.model_trajectory(loop_model, p, levels, 4, 30 * PS, 0.0, 60)
    early = loop.model_trajectory(loop_model, p, levels, 4, -30 * PS, 0.0, 60)
    assert late[0] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert early[0] == pytest.approx(-30 * PS, abs=0.05 * PS)
    assert abs(late[-1]) < 5 * PS and abs(early[-1]) < 5 * PS
    assert late[1] < late[0] and early[1] > early[0]


def test_line_slope_known_answer():
    points = [(0.1, 2.0), (0.2, 1.5), (0.3, 1.0), (0.5, 0.0)]
    assert bench.line_slope(points) == pytest.approx(-5.0)
    assert bench.line_slope(list(reversed(points))) == pytest.approx(-5.0)
    assert bench.line_slope([(0.0, 0.0), (1.0, 2.0), (2.0, 4.0)]) == pytest.approx(2.0)


def test_cell_parameters_take_cs_and_cr_from_the_netlists(monkeypatch):
    monkeypatch.setattr(bench, "cell_figures", lambda data, vdd: {"vdd": vdd, "kcap": 0.85, "kwire": 1.0})
    monkeypatch.setattr(bench, "netlist_capacitance",
                        lambda corner, subckt, node, params: (subckt, node, params["kcap"], params["kres"]))
    figures = bench.cell_parameters(types.SimpleNamespace(vdd=0.735, kres=0.85), {})
    assert figures["vdd"] == 0.735
    assert figures["cs"] == ("tsp_cell", "vc", 0.85, 0.85)
    assert figures["cr"] == ("tsp_cpprop", "vprop", 0.85, 0.85)


# PROPORTIONAL PATH

def staircase(frequencies, step=1e-12, settle_shift=0.0):
    """ph0 of a ring whose frequency is held over each window of the bench's grid
    run, as a sine with its phase carried across the steps."""
    windows = bench.grid_windows()
    stop = windows[-1][2]
    times, values, phase = [], [], 0.0
    edges = [0.0] + [start - bench.GRID_SETTLE + settle_shift for _, start, _ in windows[1:]]
    for k in range(int(stop / step) + 1):
        t = k * step
        level = sum(1 for e in edges if t >= e) - 1
        phase += frequencies[level] * step
        times.append(t)
        values.append(VDD / 2 * (1 + math.sin(2 * math.pi * phase)))
    return times, values


def test_grid_windows_follow_the_staircase():
    windows = bench.grid_windows()
    assert windows[0][0] == 0.0
    assert [w[0] for w in windows[1:]] == [x for x, _ in bench.GRID_STEPS]
    # each window ends where the next step begins, and the run where the last ends
    for (_, _, end), (_, start, _) in zip(windows[1:], windows[2:]):
        assert start - bench.GRID_SETTLE == pytest.approx(end)
    assert windows[-1][2] == pytest.approx(bench.osc.STOP + sum(h for _, h in bench.GRID_STEPS))
    # the deck's steps start where each window's settling begins
    deck = bench.ring_deck(types.SimpleNamespace(vdd=VDD), 20 * UA, steps=bench.GRID_STEPS)
    line = next(text for text in deck.splitlines() if text.startswith("Vprop"))
    for offset, start, _ in windows[1:]:
        assert f"{start - bench.GRID_SETTLE + bench.GRID_RAMP:.6g} {offset:.6g}" in line
    plain = bench.ring_deck(types.SimpleNamespace(vdd=VDD), 20 * UA, 0.04)
    assert "Vprop vprop vcm 0.04" in plain.splitlines()


def test_plateau_frequencies_of_a_known_staircase():
    # 4.0 GHz at vcm, steps that differ in both directions, and a ring that slows
    # below 2 GHz at the lowest offsets, as at ff N = 12
    known = [4.0e9, 4.25e9, 4.4e9, 4.6e9, 3.75e9, 1.9e9, 1.2e9]
    times, values = staircase(known)
    found = bench.plateau_frequencies(times, values, VDD / 2, bench.grid_windows())
    assert [x for x, _ in found] == [0.0] + [x for x, _ in bench.GRID_STEPS]
    for (_, frequency), expected in zip(found, known):
        assert frequency == pytest.approx(expected, rel=2e-4)
    table = bench.prop_table(found)
    assert [x for x, _ in table] == sorted([0.0] + [x for x, _ in bench.GRID_STEPS])
    assert PropPath(table).slope() == pytest.approx((4.25e9 - 3.75e9) / 0.08, rel=5e-3)


def test_a_staircase_with_a_swapped_step_fails():
    known = [4.0e9, 3.75e9, 4.4e9, 4.6e9, 4.25e9, 3.6e9, 3.4e9]
    times, values = staircase(known)
    found = bench.plateau_frequencies(times, values, VDD / 2, bench.grid_windows())
    with pytest.raises(MeasureError, match="proportional table"):
        bench.prop_table(found)


def test_a_window_without_edges_fails():
    times, values = staircase([4.0e9] * 7)
    values = [v if t < 3e-9 else 0.0 for t, v in zip(times, values)]
    with pytest.raises(MeasureError, match="rising edge"):
        bench.plateau_frequencies(times, values, VDD / 2, bench.grid_windows())
