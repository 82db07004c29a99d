import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from model.figures import calibration_count
from model.loop import prop_response, prop_segment
from model.params import ModelError, load
from model.prop import PropPath

CASE = Path(__file__).parent / "cases" / "model_loop.json"
R, CR, VCM, KP = 1.5e3, 2e-12, 0.35, 6.7e9
TAU = R * CR


def prop_cycles(v0, current, time, kp=KP):
    return PropPath.line(kp).cycles(v0 - VCM, current * R, time, TAU)


# R || Cr PULSE RESPONSE
#
# A current I into R || Cr (R to vcm) from vprop = vcm gives
#   v(t) = vcm + I R (1 - exp(-t / tau)) during a pulse of width w,
#   v(t) = vcm + I R (1 - exp(-w / tau)) exp(-(t - w) / tau) after it.
# The ring gains Kp * integral of (v - vcm), which over all time is Kp * R * I * w,
# because every coulomb leaves through R. Over the pulse alone it is
#   Kp * I * R * (w - tau (1 - exp(-w / tau))).

def test_pulse_voltage_matches_closed_form():
    current, width = 80e-6, 100e-12
    v1 = prop_response(VCM, current, R, CR, VCM, width)
    assert v1 - VCM == pytest.approx(current * R * (1 - math.exp(-width / TAU)), rel=1e-12)
    assert v1 - VCM == pytest.approx(3.9340e-3, rel=1e-4)
    later = prop_response(v1, 0.0, R, CR, VCM, 2e-9)
    assert later - VCM == pytest.approx((v1 - VCM) * math.exp(-2e-9 / TAU), rel=1e-12)


def test_down_pulse_pulls_below_vcm():
    v1 = prop_response(VCM, -80e-6, R, CR, VCM, 100e-12)
    assert v1 - VCM == pytest.approx(-3.9340e-3, rel=1e-4)


def test_cycles_over_the_pulse_and_after_it():
    current, width = 80e-6, 100e-12
    during = prop_cycles(VCM, current, width)
    assert during == pytest.approx(KP * current * R * (width - TAU * (1 - math.exp(-width / TAU))),
                                   rel=1e-9)
    v1 = prop_response(VCM, current, R, CR, VCM, width)
    after = prop_cycles(v1, 0.0, 200 * TAU)
    # K_P * dt: 6.7 GHz/V * 1.5 kohm * 80 uA * 100 ps = 0.0804 cycles
    assert during + after == pytest.approx(KP * R * current * width, rel=1e-9)
    assert during + after == pytest.approx(0.0804, rel=1e-9)


def test_segment_without_limit_is_the_closed_form():
    loop, _ = load(CASE)
    v1, cycles = prop_segment(loop.vcm, 80e-6, 100e-12, loop)
    assert v1 == pytest.approx(prop_response(loop.vcm, 80e-6, loop.r, loop.cr, loop.vcm, 100e-12))
    assert cycles == pytest.approx(prop_cycles(loop.vcm, 80e-6, 100e-12, loop.kp))


def test_segment_stops_at_the_pump_compliance():
    loop, _ = load(CASE)
    loop = replace(loop, prop_swing=0.05)
    # 80 uA into 1.5 kohm aims at vcm + 0.12 V and meets vcm + 0.05 V at tau ln(0.12 / 0.07).
    reach = TAU * math.log(0.12 / 0.07)
    v1, cycles = prop_segment(loop.vcm, 80e-6, 4e-9, loop)
    assert v1 == pytest.approx(loop.vcm + 0.05)
    expected = (prop_cycles(loop.vcm, 80e-6, reach, loop.kp)
                + loop.kp * 0.05 * (4e-9 - reach))
    assert cycles == pytest.approx(expected, rel=1e-9)
    low, _ = prop_segment(loop.vcm, -80e-6, 4e-9, loop)
    assert low == pytest.approx(loop.vcm - 0.05)


# MEASURED TABLES

GRID = (-0.16, -0.08, -0.04, 0.0, 0.04, 0.08, 0.16)


def straight(slope, centre=4e9):
    return [[x, centre + slope * x] for x in GRID]


def kinked():
    """6.4 GHz/V within 40 mV of vcm, then 3.0 and 2.1 GHz/V above and 4.0 and
    2.0 GHz/V below, as the ring's proportional legs leave saturation."""
    above = {0.04: 0.256e9, 0.08: 0.376e9, 0.16: 0.544e9}
    below = {-0.04: -0.256e9, -0.08: -0.416e9, -0.16: -0.576e9}
    moved = {0.0: 0.0, **above, **below}
    return [[x, 3.9e9 + moved[x]] for x in GRID]


def integrated(path, start, target, span, steps=20000):
    """Midpoint sum of the path's deviation along the exponential."""
    dt = span / steps
    return sum(path.deviation(target + (start - target) * math.exp(-(k + 0.5) * dt / TAU)) * dt
               for k in range(steps))


def test_table_of_known_slope():
    path = PropPath(straight(6e9))
    assert path.slope() == pytest.approx(6e9, rel=1e-12)
    assert path.deviation(0.1) == pytest.approx(0.6e9, rel=1e-12)
    assert path.deviation(-0.1) == pytest.approx(-0.6e9, rel=1e-12)
    # beyond the grid, along the end slope
    assert path.deviation(0.25) == pytest.approx(1.5e9, rel=1e-12)
    assert PropPath(straight(12e9)).slope() == pytest.approx(12e9, rel=1e-12)
    # the same cycles as the closed form of a straight line
    assert path.cycles(0.0, 0.12, 100e-12, TAU) == pytest.approx(
        PropPath.line(6e9).cycles(0.0, 0.12, 100e-12, TAU), rel=1e-12)


def test_table_with_a_kink():
    path = PropPath(kinked())
    assert path.slope() == pytest.approx(6.4e9, rel=1e-12)
    assert path.deviation(0.06) == pytest.approx(0.316e9, rel=1e-12)
    assert path.deviation(0.12) == pytest.approx(0.46e9, rel=1e-12)
    assert path.deviation(-0.06) == pytest.approx(-0.336e9, rel=1e-12)
    assert path.deviation(-0.12) == pytest.approx(-0.496e9, rel=1e-12)


@pytest.mark.parametrize("start, target, span", [
    (0.0, 0.12, 4e-9),      # up through 40 and 80 mV
    (0.0, -0.12, 4e-9),     # down through both
    (0.15, 0.0, 12e-9),     # decay from past 80 mV
    (-0.2, 0.3, 6e-9),      # from beyond the grid across it
    (0.03, 0.03, 1e-9),     # at rest
])
def test_cycles_over_a_kinked_table_follow_the_path(start, target, span):
    path = PropPath(kinked())
    assert path.cycles(start, target, span, TAU) == pytest.approx(
        integrated(path, start, target, span), rel=1e-6, abs=1e-9)


def test_kink_costs_cycles_against_the_line():
    # 100 uA for 12 ns takes vprop to 0.147 V past vcm, where the kinked ring
    # gains 0.60 of what the line through its slope at vcm gains, and 0.88 of it
    # over the first 2 ns, which end at 73 mV.
    kink, line = PropPath(kinked()), PropPath.line(6.4e9)
    ratio = kink.cycles(0.0, 0.15, 12e-9, TAU) / line.cycles(0.0, 0.15, 12e-9, TAU)
    assert ratio == pytest.approx(0.600, abs=0.002)
    ratio = kink.cycles(0.0, 0.15, 2e-9, TAU) / line.cycles(0.0, 0.15, 2e-9, TAU)
    assert ratio == pytest.approx(0.877, abs=0.002)


@pytest.mark.parametrize("points", [
    straight(6e9)[:2],                                         # short
    [[-0.04, 3.9e9], [0.04, 4.1e9], [0.08, 4.2e9]],            # no point at vcm
    [[0.0, 4e9], [0.04, 4.1e9], [0.08, 4.2e9]],                # vcm at an end
    [[0.04, 4.1e9], [-0.04, 3.9e9], [0.0, 4e9]],               # offsets out of order
    [[-0.04, 4.1e9], [0.0, 4e9], [0.04, 3.9e9]],               # falling, a swapped sign
    [[-0.04, 3.9e9], [0.0, math.nan], [0.04, 4.1e9]],
    [[-0.04, 3.9e9], [0.0, "4e9"], [0.04, 4.1e9]],
    [[-0.04, 3.9e9], [0.0], [0.04, 4.1e9]],
    "0.0 4e9",
])
def test_garbled_or_short_table_fails(points):
    with pytest.raises(ValueError):
        PropPath(points)


# TABLES IN THE LOOP

def with_tables(tables, **changes):
    table = json.loads(CASE.read_text())
    table.pop("kp")
    table["prop"] = {str(n): points for n, points in tables.items()}
    table.update(changes)
    return table


def written(tmp_path, table):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(table))
    return path


def test_loop_takes_each_n_from_its_own_table(tmp_path):
    tables = {12: straight(9e9, 3e9), 16: straight(6.7e9), 18: kinked()}
    loop, _ = load(written(tmp_path, with_tables(tables)))
    assert loop.kp == pytest.approx(6.7e9)
    assert loop.kp_at(12) == pytest.approx(9e9)
    assert loop.kp_at(18) == pytest.approx(6.4e9)
    assert loop.k_prop(4, 12) == pytest.approx(9e9 * loop.r * loop.icp_prop[4])
    # K_P/N at the same code follows each N's Kp
    assert calibration_count(loop, 12, 10, 3e9) > calibration_count(loop, 16, 10, 3e9 * 16 / 12)


def test_calibration_count_of_a_line_and_of_a_kink(tmp_path):
    # A line counts 256 K_P Tref / N. The kinked ring gains less on the pulses'
    # excursion, so it counts fewer at the same slope at vcm.
    line, _ = load(written(tmp_path, with_tables({12: straight(6.4e9), 16: straight(6.4e9),
                                                  18: straight(6.4e9)})))
    kink, _ = load(written(tmp_path, with_tables({12: kinked(), 16: kinked(), 18: kinked()})))
    trim = 20
    expected = line.k_prop(trim, 16) / 16 * 256 * line.tref
    assert abs(calibration_count(line, 16, trim, 4e9) - expected) <= 2
    assert calibration_count(kink, 16, trim, 4e9) < expected - 4


@pytest.mark.parametrize("change, message", [
    (lambda t: t.update(kp=6.7e9), "either kp or prop"),
    (lambda t: t["prop"].pop("18"), "no proportional table at N = 18"),
    (lambda t: t["prop"].pop("16"), "no proportional table at N = 16"),
    (lambda t: t["prop"].update({"13": straight(6e9)}), "no divider"),
    (lambda t: t["prop"].update({"12": straight(6e9)[:2]}), "N = 12"),
    (lambda t: t.update(prop=[]), "prop must map"),
])
def test_missing_or_garbled_tables_fail(tmp_path, change, message):
    table = with_tables({12: straight(6e9), 16: straight(6e9), 18: straight(6e9)})
    change(table)
    with pytest.raises(ModelError, match=message):
        load(written(tmp_path, table))


def test_a_changed_kp_beside_tables_is_refused(tmp_path):
    loop, _ = load(written(tmp_path, with_tables({12: kinked(), 16: kinked(), 18: kinked()})))
    with pytest.raises(ModelError, match="differs"):
        replace(loop, kp=2 * loop.kp)
    assert replace(loop, cr=3e-12).kp == loop.kp
