import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model.figures import settled
from model.linear import bandwidth_peaking, integral_gain
from model.params import load

CASE = Path(__file__).parent / "cases" / "model_loop.json"
TREF = 4e-9
N = 16


# SAMPLED TYPE-II LOOP IN CLOSED FORM
#
# With no ripple capacitor (tau = 0) a pulse dt puts K_P * dt cycles into the
# next update only, and the cells step the frequency by K_I * dt from then on.
# With g = K_P * Tref / N and h = K_I * Tref^2 / N the open loop is
#   L(z) = (g + h / (1 - 1/z)) / (z - 1) = ((g + h) z - g) / (z - 1)^2
# and the closed loop
#   H(z) = ((g + h) z - g) / (z^2 + b z + d),  b = g + h - 2,  d = 1 - g.
# On the unit circle, with c = cos(2 pi f Tref),
#   |num|^2 = n0 - n1 c,            n0 = (g + h)^2 + g^2,  n1 = 2 g (g + h)
#   |den|^2 = d0 + d1 c + d2 c^2,   d0 = b^2 + (1 - d)^2, d1 = 2 b (1 + d), d2 = 4 d
# The -3 dB point solves 2 (n0 - n1 c) = d0 + d1 c + d2 c^2, a quadratic in c.
# The peak of |H|^2 sets its derivative in c to zero:
#   n1 d2 c^2 - 2 n0 d2 c - (n1 d0 + n0 d1) = 0.
# For g = 0.3 and h = 0.05 these give 22.248 MHz and 2.441 dB.

def closed_form(g, h):
    n0, n1 = (g + h) ** 2 + g ** 2, 2 * g * (g + h)
    b, d = g + h - 2, 1 - g
    d0, d1, d2 = b ** 2 + (1 - d) ** 2, 2 * b * (1 + d), 4 * d

    def roots(a, b_, c):
        root = math.sqrt(b_ * b_ - 4 * a * c)
        return [x for x in ((-b_ + root) / (2 * a), (-b_ - root) / (2 * a)) if -1 <= x <= 1]

    edge = roots(d2, d1 + 2 * n1, d0 - 2 * n0)[0]
    bandwidth = math.acos(edge) / (2 * math.pi * TREF)
    power = lambda c: (n0 - n1 * c) / (d0 + d1 * c + d2 * c * c)
    peak = max([power(c) for c in roots(n1 * d2, -2 * n0 * d2, -(n1 * d0 + n0 * d1))] + [1.0])
    return bandwidth, 10 * math.log10(peak)


@pytest.mark.parametrize("g, h", [(0.3, 0.05), (0.5, 0.1)])
def test_sampled_type_two_loop_matches_its_closed_form(g, h):
    bandwidth, peaking = bandwidth_peaking(g * N / TREF, h * N / TREF ** 2, N, 0.0, TREF)
    expected_bandwidth, expected_peaking = closed_form(g, h)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-4)
    assert peaking == pytest.approx(expected_peaking, abs=1e-3)


def test_closed_form_numbers_of_the_comment():
    bandwidth, peaking = closed_form(0.3, 0.05)
    assert bandwidth == pytest.approx(22.248e6, rel=1e-4)
    assert peaking == pytest.approx(2.441, abs=1e-3)


def test_doubled_gains_move_the_figures():
    base = bandwidth_peaking(0.3 * N / TREF, 0.05 * N / TREF ** 2, N, 0.0, TREF)
    prop = bandwidth_peaking(0.6 * N / TREF, 0.05 * N / TREF ** 2, N, 0.0, TREF)
    integral = bandwidth_peaking(0.3 * N / TREF, 0.1 * N / TREF ** 2, N, 0.0, TREF)
    assert prop[0] > 1.5 * base[0]
    assert integral[1] > base[1] + 0.5


# TIME-DOMAIN LOOP AGAINST ITS LINEARISED H(z)

def error_transfer(k_prop, k_int, n, tau, tref):
    """Numerator and denominator in 1/z of E = 1 / (1 + L), with L as in model.linear."""
    a = math.exp(-tref / tau)
    f0 = n / tref
    den = f0 * np.polymul(np.polymul([1, -1], [1, -1]), [1, -a])
    kick = np.polyadd(k_prop * (1 - a) * np.array([1, -1]), k_int * tref * np.array([1, -a]))
    # Coefficients run in rising powers of 1/z, so pad at the end, not as polyadd would.
    loop = np.concatenate(([0.0], kick, [0.0]))
    return den, den + loop


def test_small_phase_step_follows_the_linear_loop():
    loop, _ = load(CASE)
    trim = 10
    pll = settled(loop, N, trim, 2, 300)
    step = 2e-12
    begin = pll.time
    pll.divider_phase -= step * pll.ring_frequency()
    pll.run_until(begin + 60 * loop.tref)
    errors = np.array([e for t, e in pll.errors if t > begin][:40])

    k_int = integral_gain(loop, N, pll.pointer, pll.levels)
    num, den = error_transfer(loop.k_prop(trim), k_int, N, loop.tau, loop.tref)
    expected = signal.lfilter(num, den, np.full(40, step))
    assert errors[0] == pytest.approx(step, rel=1e-3)
    assert np.max(np.abs(errors - expected)) < 0.002 * step


def test_late_divider_draws_up_pulses_and_an_earlier_edge():
    loop, _ = load(CASE)
    pll = settled(loop, N, 10, 2, 300)
    levels, vprop = list(pll.levels), pll.vprop
    begin = pll.time
    pll.divider_phase -= 20e-12 * pll.ring_frequency()
    pll.run_until(begin + 2.5 * loop.tref)
    errors = [e for t, e in pll.errors if t > begin]
    assert errors[0] == pytest.approx(20e-12, rel=1e-2)
    assert 0 < errors[1] < errors[0]
    assert pll.vprop > vprop
    for k in (pll.pointer - 1, pll.pointer):
        assert pll.levels[k] > levels[k]


def test_early_divider_draws_down_pulses():
    loop, _ = load(CASE)
    pll = settled(loop, N, 10, 2, 300)
    levels = list(pll.levels)
    begin = pll.time
    pll.divider_phase += 20e-12 * pll.ring_frequency()
    pll.run_until(begin + 2.5 * loop.tref)
    errors = [e for t, e in pll.errors if t > begin]
    assert errors[0] == pytest.approx(-20e-12, rel=1e-2)
    assert errors[0] < errors[1] < 0
    for k in (pll.pointer - 1, pll.pointer):
        assert pll.levels[k] < levels[k]


def test_integral_gain_sums_both_tuning_cells():
    loop, _ = load(CASE)
    pll = settled(loop, N, 10, 2, 100)
    both = integral_gain(loop, N, pll.pointer, pll.levels)
    # The example's cell moves 6 uA over 0.5 V into a ring of 45 GHz/mA.
    slope = 6e-6 / 0.5 * (5.82e9 - 2.22e9) / 80e-6
    assert both == pytest.approx(2 * slope * 11e-6 / 1.8e-12, rel=1e-6)
    weaker = replace(loop, cells=tuple(replace(c, cs=2 * c.cs) for c in loop.cells))
    assert integral_gain(weaker, N, pll.pointer, pll.levels) == pytest.approx(both / 2, rel=1e-9)
