import math
import re
from pathlib import Path

import pytest

import cell
from measure import (MeasureError, cycle_samples, largest_magnitude, net_charge, park_shift,
                     pulse_charges, release_percent, ring_slope)

TREF = 4e-9
CS = 2e-12
DELAY = 3e-9
CASES = Path(__file__).resolve().parent / "cases"


def storage_wave(cycles, drift, ripple=0.0, settle=None, start=0.35, step=10e-12):
    """vc of a cell that gains drift volts a cycle at a steady rate, with a spike
    at every pulse edge and a kick from the comparator clock half a cycle later.
    settle, a number of cycles, makes the drift approach its value exponentially."""
    times, values = [], []
    level = start
    count = int(round(cycles * TREF / step))
    for index in range(count + 1):
        t = index * step
        phase = t % TREF
        rate = drift if settle is None else drift * (1 - math.exp(-t / (settle * TREF)))
        level += rate * step / TREF if index else 0.0
        spike = ripple if phase < 50e-12 else 0.0
        kick = -ripple / 3 if 2e-9 <= phase < 2.2e-9 else 0.0
        times.append(t)
        values.append(level + spike + kick)
    return times, values


def edges(cycles):
    return [k * TREF for k in range(cycles)]


# NET CHARGE

def test_net_charge_of_a_known_slope():
    times, values = storage_wave(12, 20e-6, ripple=3e-3)
    charge, change = net_charge(times, values, edges(11), DELAY, CS)
    assert charge == pytest.approx(40e-18, abs=0.05e-18)
    assert change == pytest.approx(0.0, abs=0.05e-18)


def test_net_charge_keeps_its_sign():
    times, values = storage_wave(12, -7e-6, ripple=3e-3)
    charge, _ = net_charge(times, values, edges(11), DELAY, CS)
    assert charge == pytest.approx(-14e-18, abs=0.05e-18)


def test_net_charge_scales_with_the_capacitance():
    times, values = storage_wave(12, 20e-6)
    charge, _ = net_charge(times, values, edges(11), DELAY, 2 * CS)
    assert charge == pytest.approx(80e-18, abs=0.05e-18)


def test_a_settling_cell_shows_its_change():
    times, values = storage_wave(12, 20e-6, settle=3.0)
    charge, change = net_charge(times, values, edges(11), DELAY, CS)
    assert change > 5e-18
    assert charge < 40e-18


def test_samples_fall_at_the_delay_after_each_edge():
    times = [0.0, 10e-9]
    values = [0.0, 1.0]
    assert cycle_samples(times, values, [1e-9, 4e-9], 3e-9) == pytest.approx([0.4, 0.7])


def test_pulse_charges_of_a_staircase():
    times, values = [0.0], [0.0]
    steps = [1e-3, 2e-3, -0.5e-3]
    level = 0.0
    for k, size in enumerate(steps):
        edge = (k + 1) * TREF
        times += [edge, edge + 50e-12]
        values += [level, level + size]
        level += size
    times.append(5 * TREF)
    values.append(level)
    charges = pulse_charges(times, values, [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9], DELAY, CS)
    assert charges == pytest.approx([CS * s for s in steps], rel=1e-9)


def test_garbled_or_short_waveforms_fail():
    times, values = storage_wave(6, 20e-6)
    with pytest.raises(MeasureError):
        net_charge(times, values, edges(4), DELAY, CS)
    with pytest.raises(MeasureError):
        net_charge(times, values, edges(7), DELAY, CS)
    with pytest.raises(MeasureError):
        net_charge(times, values, edges(5), DELAY, 0.0)
    broken = list(values)
    broken[100] = math.nan
    with pytest.raises(MeasureError):
        net_charge(times, broken, edges(5), DELAY, CS)
    shuffled = list(times)
    shuffled[100], shuffled[101] = shuffled[101], shuffled[100]
    with pytest.raises(MeasureError):
        net_charge(shuffled, values, edges(5), DELAY, CS)
    with pytest.raises(MeasureError):
        net_charge(times, values[:-1], edges(5), DELAY, CS)
    with pytest.raises(MeasureError):
        net_charge(times, values, [0.0, 8e-9, 4e-9, 12e-9, 16e-9], DELAY, CS)
    with pytest.raises(MeasureError):
        cycle_samples(times, values, [], DELAY)


# RELEASE

def current_train(currents, width=300e-12):
    """vc of a cell fed one current pulse at the start of each cycle."""
    times, values = [0.0], [0.0]
    level = 0.0
    for k, current in enumerate(currents):
        start = (k + 0.5) * TREF
        for t in (start, start + width):
            times.append(t)
            values.append(level if t == start else level + current * width / CS)
        level = values[-1]
    times.append((len(currents) + 1) * TREF)
    values.append(level)
    return times, values


def test_release_percentage_of_a_weak_first_pulse():
    window = [k * TREF for k in range(4)]
    times, values = current_train([8e-6, 10e-6, 11e-6])
    released = pulse_charges(times, values, window, 1e-9, CS)
    times, values = current_train([11e-6, 11e-6, 11e-6])
    settled = pulse_charges(times, values, window, 1e-9, CS)
    assert release_percent(released[0], settled[0]) == pytest.approx(100 * 8 / 11, rel=1e-6)
    assert release_percent(released[2], settled[2]) == pytest.approx(100.0, rel=1e-6)


def test_release_percentage_of_down_pulses_is_positive():
    window = [k * TREF for k in range(2)]
    times, values = current_train([-9e-6])
    released = pulse_charges(times, values, window, 1e-9, CS)
    times, values = current_train([-10e-6])
    settled = pulse_charges(times, values, window, 1e-9, CS)
    assert release_percent(released[0], settled[0]) == pytest.approx(90.0, rel=1e-6)


def test_release_without_a_settled_pulse_fails():
    with pytest.raises(MeasureError):
        release_percent(1e-15, 0.0)
    with pytest.raises(MeasureError):
        release_percent(math.nan, 1e-15)


def release_pulses(first_up, first_down):
    """Cycle charges of the release run's four cells, with the released cells'
    first pulses at the given shares of the active cells' ones."""
    up = 11e-6 * cell.LONG_OFFSET
    down = -10e-6 * cell.LONG_OFFSET
    return {
        cell.BELOW: [0.4e-15, first_down * down],
        cell.LOWER: [0.3 * up, down],
        cell.UPPER: [up, 0.5 * down],
        cell.ABOVE: [first_up * up, down],
    }


def test_release_figures_of_the_release_run():
    assert cell.release_figures(release_pulses(0.9, 0.8)) == pytest.approx((90.0, 80.0))
    assert cell.release_figures(release_pulses(0.8, 0.9)) == pytest.approx((80.0, 90.0))


def test_release_figures_need_every_cycle():
    pulses = release_pulses(1.0, 1.0)
    pulses[cell.ABOVE] = pulses[cell.ABOVE][:1]
    with pytest.raises(MeasureError):
        cell.release_figures(pulses)
    del pulses[cell.ABOVE]
    with pytest.raises(MeasureError):
        cell.release_figures(pulses)


# PUMP CURRENT

def pump_cycles(up, down, reset=25e-12):
    """Cycle charges of the offset cycles, for a reset pulse on both sides."""
    charges = []
    for offset in cell.PUMP_OFFSETS:
        if offset > 0:
            charges.append(up * (offset + reset) - down * reset)
        else:
            charges.append(up * reset - down * (reset - offset))
    return charges


def test_pump_currents_without_the_reset_pulse():
    assert cell.pump_currents(pump_cycles(11e-6, 9e-6)) == pytest.approx((11e-6, 9e-6))
    assert cell.pump_currents(pump_cycles(9e-6, 11e-6)) == pytest.approx((9e-6, 11e-6))


def test_pump_currents_refuse_short_or_swapped_cycles():
    charges = pump_cycles(11e-6, 9e-6)
    with pytest.raises(MeasureError):
        cell.pump_currents(charges[:3])
    with pytest.raises(MeasureError):
        cell.pump_currents([charges[1], charges[0], charges[3], charges[2]])


# WORST OF SEVERAL

def test_largest_magnitude_in_both_orders():
    assert largest_magnitude([12.0, -31.0, 25.0]) == -31.0
    assert largest_magnitude([25.0, -31.0, 12.0]) == -31.0
    assert largest_magnitude([-3.0, 4.0]) == 4.0
    assert largest_magnitude([4.0, -3.0]) == 4.0
    with pytest.raises(MeasureError):
        largest_magnitude([])
    with pytest.raises(MeasureError):
        largest_magnitude([1.0, math.nan])


def test_printed_figures_take_the_worst_in_both_orders():
    charges = {"low": 12e-18, "mid": -31e-18, "high": 25e-18}
    first = cell.figures(charges, (99.5, 97.0), (11.2e-6, 10.9e-6), [0.05e6, 0.3e6])
    second = cell.figures(dict(reversed(list(charges.items()))), (97.0, 99.5),
                          (10.9e-6, 11.2e-6), [0.3e6, 0.05e6])
    for result in (first, second):
        assert result["charge_ac"] == pytest.approx(31.0)
        assert result["charge_mid_ac"] == pytest.approx(-31.0)
        assert result["charge_high_ac"] == pytest.approx(25.0)
        assert result["release_pct"] == pytest.approx(97.0)
        assert result["pump_ua"] == pytest.approx(10.9)
        assert result["park_mhz"] == pytest.approx(0.3)


# RING SLOPE AND PARK SHIFT

def test_ring_slope_and_park_shift():
    slope = ring_slope(25e-6, 3.6e9, 35e-6, 3.9e9)
    assert slope == pytest.approx(3e13)
    assert ring_slope(35e-6, 3.9e9, 25e-6, 3.6e9) == pytest.approx(3e13)
    assert park_shift(19.83e-6, 17.27e-6, slope) == pytest.approx(76.8e6)
    assert park_shift(0.2e-6, 1.0e-6, slope) == pytest.approx(24e6)


def test_ring_slope_refuses_a_falling_or_degenerate_ring():
    with pytest.raises(MeasureError):
        ring_slope(25e-6, 3.9e9, 35e-6, 3.6e9)
    with pytest.raises(MeasureError):
        ring_slope(25e-6, 3.6e9, 25e-6, 3.9e9)
    with pytest.raises(MeasureError):
        park_shift(1e-6, math.nan, 3e13)
    with pytest.raises(MeasureError):
        park_shift(1e-6, 2e-6, -3e13)


# CLOCKS

def pwl_ramps(deck, source):
    """Midpoints and final levels of a PWL source's ramps."""
    line = next(line for line in deck.splitlines() if line.startswith(source))
    values = [float(field) for field in re.search(r"PWL\((.*)\)", line).group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    return [((a[0] + b[0]) / 2, b[1]) for a, b in zip(points[1::2], points[2::2])]


def test_feedback_moves_by_its_offset():
    deck = cell.clock_sources(0.7, [0.0, 300e-12, -100e-12])
    ref = [t for t, level in pwl_ramps(deck, "Vref") if level == 0.0]
    fb = [t for t, level in pwl_ramps(deck, "Vfb") if level == 0.0]
    assert len(ref) == len(fb) == 3
    assert [b - a for a, b in zip(ref, fb)] == pytest.approx([0.0, 300e-12, -100e-12], abs=1e-18)
    assert ref[1] - ref[0] == pytest.approx(TREF)


# STORAGE CAPACITANCE

def test_storage_capacitance_from_the_netlist():
    text = (CASES / "cell_storage.spice").read_text()
    params = {"kcap": 1.15, "kwire": 2.0, "kres": 1.15}
    assert cell.storage_capacitance(text, params) == pytest.approx(2.3e-12 + 100e-15 + 0.3e-15)


def test_storage_capacitance_refuses_a_missing_or_garbled_netlist():
    text = (CASES / "cell_storage.spice").read_text()
    params = {"kcap": 1.0, "kwire": 1.0, "kres": 1.0}
    with pytest.raises(MeasureError):
        cell.storage_capacitance(text.replace("tsp_cell", "tsp_nocell"), params)
    with pytest.raises(MeasureError):
        cell.storage_capacitance(text.replace("C1 vc vss", "C1 vx vss").replace(
            "Cextra vss vc", "Cextra vss vx").replace("Cwire1 vc", "Cwire1 vx"), params)
    with pytest.raises(MeasureError):
        cell.storage_capacitance(text.replace("{2p *kcap}", "{2,p *kcap}"), params)
    with pytest.raises(MeasureError):
        cell.storage_capacitance(text, {"kcap": 1.0})


def test_storage_capacitance_through_an_include():
    text = cell.netlist_text(CASES / "cell_storage_top.spice")
    params = {"kcap": 1.0, "kwire": 1.0, "kres": 1.0}
    assert cell.storage_capacitance(text, params) == pytest.approx(2.1e-12 + 0.15e-15)


def test_a_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text('.include "nofile.spice"\n')
    with pytest.raises(OSError):
        cell.netlist_text(top)

