import math
from dataclasses import replace
from pathlib import Path

import pytest

from model.figures import cold_lock, settled
from model.loop import Pll
from model.params import load

CASE = Path(__file__).parent / "cases" / "model_loop.json"
N, TRIM = 16, 10


def stop_reference(pll, hold):
    loss = pll.next_ref
    pll.ref_gap = (loss, loss + hold)
    return loss


# STATIC OFFSET

@pytest.mark.parametrize("charge", [20e-18, -20e-18])
def test_net_charge_sets_static_offset(charge):
    # The loop cancels Q a cycle on each tuning cell with Icp * e = -Q: 20 aC at
    # 11 uA is 1.82 ps, with the divider early for a gaining cell.
    loop, _ = load(CASE)
    loop = replace(loop, cells=tuple(replace(c, net_charge=charge) for c in loop.cells))
    pll = settled(loop, N, TRIM, 2, 1500)
    assert pll.errors[-1][1] == pytest.approx(-charge / 11e-6, rel=0.02)


# REFERENCE LOSS, HOLD AND RESTART

def test_guard_clips_the_last_integral_pulse_and_a_miss_enters_hold():
    loop, _ = load(CASE)
    pll = settled(loop, N, TRIM, 2, 300)
    levels = list(pll.levels)
    stop_reference(pll, 1e-6)
    pll.run_until(pll.time + 5 * loop.tref)
    assert pll.hold and not pll.enabled
    assert [name for _, name in pll.events][-1] == "miss"
    # 0.5 ns of DN at 11 uA on 1.8 pF
    for k in (pll.pointer - 1, pll.pointer):
        assert levels[k] - pll.levels[k] == pytest.approx(11e-6 * 0.5e-9 / 1.8e-12, rel=0.02)


def test_no_guard_out_of_lock():
    loop, _ = load(CASE)
    pll = settled(loop, N, TRIM, 2, 300)
    pll.locked = pll.guard = False
    pll.clean = -10 ** 6
    levels = list(pll.levels)
    stop_reference(pll, 1e-6)
    pll.run_until(pll.time + 2 * loop.tref)
    k = pll.pointer
    assert levels[k] - pll.levels[k] > 2 * 11e-6 * 0.5e-9 / 1.8e-12


def test_hold_freezes_pointer_and_hold_ramps():
    loop, _ = load(CASE)
    pll = settled(loop, N, TRIM, 2, 300)
    pll.levels[0] = 0.6
    stop_reference(pll, 2e-6)
    pll.run_until(pll.time + 3 * loop.tref)
    assert pll.hold
    parked, pointer = pll.levels[0], pll.pointer
    pll.run_until(pll.time + 1.5e-6)
    assert pll.levels[0] == parked and pll.pointer == pointer


@pytest.mark.parametrize("fraction", [0.0, 0.5, 0.9])
def test_restart_realigns_within_one_vco_period(fraction):
    loop, _ = load(CASE)
    pll = settled(loop, N, TRIM, 2, 300)
    loss = stop_reference(pll, 1e-6)
    back = loss + 1e-6
    pll.restart_fraction = fraction
    pll.run_until(back + 8.5 * loop.tref)
    restarts = [t for t, name in pll.events if name == "restart"]
    # Eight good edges validate the reference and the next one restarts.
    assert restarts == [pytest.approx(back + 8 * loop.tref)]
    pll.run_until(back + 9.5 * loop.tref)
    first = [e for t, e in pll.errors if t > restarts[0]][0]
    period = 1 / pll.ring_frequency()
    # The cells lost 3 mV each to the clip, about 3.7 MHz, so the edge comes ~4 ps late.
    assert fraction * period < first < fraction * period + 8e-12


def test_integral_pumps_wait_twelve_cycles_after_restart():
    loop, _ = load(CASE)
    pll = settled(loop, N, TRIM, 2, 300)
    loss = stop_reference(pll, 1e-6)
    back = loss + 1e-6
    pll.restart_fraction = 0.5
    restart = back + 8 * loop.tref
    pll.run_until(restart + 0.5 * loop.tref)
    held = list(pll.levels)
    pll.run_until(restart + 11.5 * loop.tref)
    assert pll.levels == held
    pll.run_until(restart + 13.5 * loop.tref)
    assert pll.levels != held


def test_leak_moves_active_cells_in_hold():
    loop, _ = load(CASE)
    loop = replace(loop, cells=tuple(replace(c, leak=-0.4e-9) for c in loop.cells))
    pll = settled(loop, N, TRIM, 2, 300)
    stop_reference(pll, 6e-6)
    pll.run_until(pll.time + 3 * loop.tref)
    before = list(pll.levels)
    pll.run_until(pll.time + 5e-6)
    # 0.4 nA for 5 us on 1.8 pF
    for k in (pll.pointer - 1, pll.pointer):
        assert before[k] - pll.levels[k] == pytest.approx(0.4e-9 * 5e-6 / 1.8e-12, rel=1e-3)


# COLD LOCK

def test_cold_lock_from_mid_scale_slews_the_right_way():
    loop, scenario = load(CASE)
    time, pll = cold_lock(loop, replace(scenario, cold_cycles=1000), 18)
    # 4.5 GHz lies above mid-scale (3.75 GHz), so the pointer may only have moved up.
    assert pll.moves and all(direction == 1 for _, direction, _ in pll.moves)
    start = loop.bias_wait + loop.preset_cycles * loop.tref
    assert pll.errors[0][0] > start
    assert time is None or time > start


def test_held_cells_only_leak_in_hold():
    loop, _ = load(CASE)
    loop = replace(loop, cells=tuple(replace(c, leak=-0.4e-9) for c in loop.cells))
    pll = settled(loop, N, TRIM, 2, 300)
    stop_reference(pll, 6e-6)
    pll.run_until(pll.time + 3 * loop.tref)
    parked = pll.pointer - 2
    before = pll.levels[parked]
    pll.run_until(pll.time + 2e-6)
    assert before - pll.levels[parked] == pytest.approx(0.4e-9 * 2e-6 / 1.8e-12, rel=1e-3)



# HOLD LEVELS

@pytest.mark.parametrize("high, low", [(0.567, 0.133), (0.62, 0.05)])
def test_held_cells_ramp_to_their_measured_hold_levels(high, low):
    # A cell held high starts at VDD and one held low at 0.35 V; after three time
    # constants of the weak hold each has covered 95% of its way to its level.
    loop, _ = load(CASE)
    loop = replace(loop, hold_high=high, hold_low=low,
                   cells=tuple(replace(c, leak=0.0) for c in loop.cells))
    pll = settled(loop, N, TRIM, 2, 300)
    above, below = pll.pointer - 2, pll.pointer + 2
    pll.levels[above], pll.levels[below] = loop.vdd, 0.35
    tau = loop.hold_resistance * loop.cells[0].cs
    start = pll.time
    pll.run_until(start + 3 * tau)
    span = pll.time - start
    assert pll.levels[above] == pytest.approx(high + (loop.vdd - high) * math.exp(-span / tau),
                                              abs=2e-3)
    assert pll.levels[below] == pytest.approx(low + (0.35 - low) * math.exp(-span / tau),
                                              abs=2e-3)


def test_hold_levels_default_to_the_rails():
    loop, _ = load(CASE)
    assert loop.hold_high == loop.vdd and loop.hold_low == 0.0


# KEEPERS

@pytest.mark.parametrize("lower, upper, want", [
    (0.40, 0.30, (True, True)),     # both inside their linear spans
    (0.61, 0.30, (False, False)),   # L past its knee, short of its park flag
    (0.63, 0.30, (True, False)),    # L parked, U tunes alone
    (0.40, 0.09, (False, False)),   # U past its knee
    (0.40, 0.07, (False, True)),    # U parked, L tunes alone
    (0.63, 0.07, (True, True)),     # both parked
])
def test_keepers_follow_the_knee_and_park_flags(lower, upper, want):
    loop, _ = load(CASE)
    pll = Pll(loop, N, TRIM)
    pll.levels[pll.pointer - 1], pll.levels[pll.pointer] = lower, upper
    assert pll.keepers() == want


def test_keepers_move_the_pair_apart_with_equal_currents():
    # 5 nA on 1.8 pF over 1 us is 2.78 mV, L up and U down, with no pulses.
    loop, _ = load(CASE)
    pll = Pll(loop, N, TRIM)
    pll.levels[pll.pointer - 1], pll.levels[pll.pointer] = 0.40, 0.30
    pll.keeper_on = True
    pll.up = pll.down = False
    pll.next_ref = math.inf
    pll.n = 10 ** 9
    before = list(pll.levels)
    pll.run_until(1e-6)
    step = 5e-9 * 1e-6 / 1.8e-12
    assert pll.levels[pll.pointer - 1] - before[pll.pointer - 1] == pytest.approx(step, rel=1e-6)
    assert before[pll.pointer] - pll.levels[pll.pointer] == pytest.approx(step, rel=1e-6)
    # and nothing once the pumps stop
    pll.int_hold = 5
    before = list(pll.levels)
    pll.run_until(2e-6)
    assert pll.levels[pll.pointer - 1] == before[pll.pointer - 1]
