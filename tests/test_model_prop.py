import math
from dataclasses import replace
from pathlib import Path

import pytest

from model.loop import prop_cycles, prop_response, prop_segment
from model.params import load

CASE = Path(__file__).parent / "cases" / "model_loop.json"
R, CR, VCM, KP = 1.5e3, 2e-12, 0.35, 6.7e9
TAU = R * CR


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
    during = prop_cycles(VCM, current, R, CR, VCM, KP, width)
    assert during == pytest.approx(KP * current * R * (width - TAU * (1 - math.exp(-width / TAU))),
                                   rel=1e-9)
    v1 = prop_response(VCM, current, R, CR, VCM, width)
    after = prop_cycles(v1, 0.0, R, CR, VCM, KP, 200 * TAU)
    # K_P * dt: 6.7 GHz/V * 1.5 kohm * 80 uA * 100 ps = 0.0804 cycles
    assert during + after == pytest.approx(KP * R * current * width, rel=1e-9)
    assert during + after == pytest.approx(0.0804, rel=1e-9)


def test_segment_without_limit_is_the_closed_form():
    loop, _ = load(CASE)
    v1, cycles = prop_segment(loop.vcm, 80e-6, 100e-12, loop)
    assert v1 == pytest.approx(prop_response(loop.vcm, 80e-6, loop.r, loop.cr, loop.vcm, 100e-12))
    assert cycles == pytest.approx(prop_cycles(loop.vcm, 80e-6, loop.r, loop.cr, loop.vcm,
                                               loop.kp, 100e-12))


def test_segment_stops_at_the_pump_compliance():
    loop, _ = load(CASE)
    loop = replace(loop, prop_swing=0.05)
    # 80 uA into 1.5 kohm aims at vcm + 0.12 V and meets vcm + 0.05 V at tau ln(0.12 / 0.07).
    reach = TAU * math.log(0.12 / 0.07)
    v1, cycles = prop_segment(loop.vcm, 80e-6, 4e-9, loop)
    assert v1 == pytest.approx(loop.vcm + 0.05)
    expected = (prop_cycles(loop.vcm, 80e-6, R, CR, loop.vcm, loop.kp, reach)
                + loop.kp * 0.05 * (4e-9 - reach))
    assert cycles == pytest.approx(expected, rel=1e-9)
    low, _ = prop_segment(loop.vcm, -80e-6, 4e-9, loop)
    assert low == pytest.approx(loop.vcm - 0.05)
