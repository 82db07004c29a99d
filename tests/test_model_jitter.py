import math

import numpy as np
import pytest

from model.jitter import (BOLTZMANN, FlickerWhite, JitterError, LoopGains, Spectrum,
                          fit_flicker_white, folded_floor, integrate, pulsed_pump_time, quadrature,
                          rate_of_frequency, resistor_voltage, ring_rate, sampled_white_time,
                          shaped_rms, timing_of_rate)



def approx(expected, rel=1e-6, abs=0.0):
    # Relative only: the figures here are far below pytest's default absolute tolerance.
    return pytest.approx(expected, rel=rel, abs=abs)


LOW, HIGH = 100e3, 125e6
CORNER = 10e6


def high_pass(f):
    f = np.asarray(f, dtype=float)
    return 1j * f / (CORNER + 1j * f)


def low_pass(f):
    f = np.asarray(f, dtype=float)
    return CORNER / (CORNER + 1j * np.asarray(f))


def arctan_span(corner):
    return math.atan(HIGH / corner) - math.atan(LOW / corner)


# CLOSED FORMS

def test_white_frequency_noise_through_a_first_order_high_pass():
    # S_x = c / (2 pi f)^2 times f^2 / (f^2 + fc^2) integrates to
    # c / (4 pi^2 fc) (atan(f2 / fc) - atan(f1 / fc)).
    rate = 3e-22
    rms = shaped_rms(lambda f: timing_of_rate(np.full_like(f, rate), f), high_pass)
    expected = math.sqrt(rate / (4 * math.pi ** 2 * CORNER) * arctan_span(CORNER))
    assert rms == approx(expected, rel=1e-4)


def test_white_phase_noise_through_a_first_order_low_pass():
    level = 2e-33
    rms = shaped_rms(lambda f: np.full_like(f, level), low_pass)
    assert rms == approx(math.sqrt(level * CORNER * arctan_span(CORNER)), rel=1e-4)


def test_frequency_gain_enters_squared_over_the_carrier():
    assert rate_of_frequency(4.0, 2e9, 4e9) == approx(1.0)
    assert timing_of_rate(1.0, 1 / (2 * math.pi)) == approx(1.0)


def test_integral_of_a_power_law_on_the_log_grid():
    f = np.geomspace(1e3, 1e6, 3000)
    assert integrate(f, 1 / f) == approx(math.log(1e3), rel=1e-6)
    assert integrate(f, np.ones_like(f)) == approx(1e6 - 1e3, rel=1e-5)


def test_resistor_noise_at_100_degrees():
    assert resistor_voltage(1725, 0.0, 100, 1e6) == approx(4 * BOLTZMANN * 373.15 * 1725)
    tau = 1725 * 2.3e-12
    corner = 1 / (2 * math.pi * tau)
    assert resistor_voltage(1725, 2.3e-12, 100, corner) == approx(
        0.5 * resistor_voltage(1725, 0.0, 100, corner))


# SUMS

@pytest.mark.parametrize("terms", [{"a": 3e-12, "b": 4e-12}, {"b": 4e-12, "a": 3e-12}, [4e-12, 3e-12]])
def test_independent_terms_add_in_quadrature(terms):
    assert quadrature(terms) == approx(5e-12)


@pytest.mark.parametrize("terms", [{}, [float("nan")], [-1e-12], [1e-12, float("inf")]])
def test_quadrature_refuses_what_is_no_rms(terms):
    with pytest.raises(JitterError):
        quadrature(terms)


# SPECTRA

def test_spectrum_reads_between_its_points_on_log_axes():
    spectrum = Spectrum([1e3, 1e5], [1e-20, 1e-22])
    assert spectrum(1e4) == approx(1e-21)


@pytest.mark.parametrize("frequencies, values", [
    ([], []),
    ([1e3], [1e-20]),
    ([1e3, 1e4], [1e-20]),
    ([1e4, 1e3], [1e-20, 1e-21]),
    ([1e3, 1e3], [1e-20, 1e-21]),
    ([0.0, 1e3], [1e-20, 1e-21]),
    ([1e3, 1e4], [1e-20, float("nan")]),
    ([1e3, 1e4], [1e-20, -1e-21]),
    ([1e3, 1e4], [1e-20, 0.0]),
])
def test_missing_or_garbled_spectrum_fails(frequencies, values):
    with pytest.raises(JitterError):
        Spectrum(frequencies, values)


def test_spectrum_is_never_extended_past_its_span():
    spectrum = Spectrum([1e3, 1e6], [1e-20, 1e-23])
    with pytest.raises(JitterError):
        spectrum(2e6)
    with pytest.raises(JitterError):
        shaped_rms(spectrum, low_pass)


def test_flicker_and_white_are_recovered():
    f = np.geomspace(1e3, 1e10, 15)
    fit = fit_flicker_white(f, 2e-17 / f + 3e-24)
    assert fit.flicker == approx(2e-17, rel=1e-6)
    assert fit.white == approx(3e-24, rel=1e-6)


def test_a_spectrum_of_another_form_fails_the_fit():
    f = np.geomspace(1e3, 1e10, 15)
    with pytest.raises(JitterError):
        fit_flicker_white(f, 1e-10 / f ** 2 + 3e-24)


# LOOP TRANSFERS

def first_order(n=16, tref=4e-9, k_prop=0.8e9):
    return LoopGains(k_prop=k_prop, k_int=0.0, n=n, tau=0.0, tref=tref)


def test_proportional_loop_is_the_sampled_first_order_low_pass():
    # With no ripple capacitor and no integral path, H(z) = g / (z - 1 + g), g = K_P Tref / N.
    gains = first_order()
    g = 0.8e9 * 4e-9 / 16
    for f in (1e5, 3e6, 2e7, 1.2e8):
        z = np.exp(2j * np.pi * f * 4e-9)
        assert gains.reference(f) == approx(g / (z - 1 + g), rel=1e-9)
        assert gains.oscillator(f) == approx((z - 1) / (z - 1 + g), rel=1e-9)


def test_paths_add_up():
    gains = LoopGains(k_prop=0.8e9, k_int=6.5e15, n=16, tau=4e-9, tref=4e-9)
    f = np.geomspace(LOW, HIGH, 7)
    assert np.allclose(gains.reference(f) + gains.oscillator(f), 1.0)
    assert np.allclose(gains.proportional(f) + gains.integral(f), gains.reference(f))
    assert abs(gains.oscillator(LOW)) < 0.01 < abs(gains.oscillator(HIGH))
    assert abs(gains.integral(HIGH)) < abs(gains.proportional(HIGH))


# RING

def test_constant_sensitivity_passes_flicker_and_white():
    tau, flicker, white = 2e4, 1e-17, 1e-23
    rate = ring_rate(np.full((1, 8), tau), np.full((1, 8), flicker), np.full((1, 8), white), stages=8)
    assert rate.flicker == approx(8 * tau ** 2 * flicker)
    assert rate.white == approx(8 * tau ** 2 * white)


def test_symmetric_sensitivity_cancels_flicker_only():
    tau = np.array([[2e4, -2e4, 2e4, -2e4]])
    rate = ring_rate(tau, np.full((1, 4), 1e-17), np.full((1, 4), 1e-23), stages=8)
    assert rate.flicker == approx(0.0, abs=1e-30)
    assert rate.white == approx(8 * 4e8 * 1e-23)


def test_noise_follows_its_own_instant():
    # Noise only while the sensitivity is high counts fully, and only while it is
    # zero counts not at all.
    tau = np.array([[1e4, 0.0]])
    aligned = ring_rate(tau, np.array([[0.0, 0.0]]), np.array([[2e-23, 0.0]]), stages=1)
    crossed = ring_rate(tau, np.array([[0.0, 0.0]]), np.array([[0.0, 2e-23]]), stages=1)
    assert aligned.white == approx(1e8 * 2e-23 / 2)
    assert crossed.white == 0.0


def test_devices_add_as_independent_sources():
    one = ring_rate(np.array([[1e4, 1e4]]), np.full((1, 2), 1e-17), np.full((1, 2), 1e-23), 1)
    two = ring_rate(np.array([[1e4, 1e4], [-1e4, -1e4]]), np.full((2, 2), 1e-17),
                    np.full((2, 2), 1e-23), 1)
    assert two.flicker == approx(2 * one.flicker)
    assert two.white == approx(2 * one.white)


@pytest.mark.parametrize("shapes", [((1, 4), (1, 3), (1, 4)), ((4,), (4,), (4,)), ((0, 0), (0, 0), (0, 0))])
def test_ring_arrays_of_the_wrong_shape_fail(shapes):
    with pytest.raises(JitterError):
        ring_rate(*(np.ones(shape) for shape in shapes), stages=8)


def test_ring_noise_that_is_negative_fails():
    with pytest.raises(JitterError):
        ring_rate(np.ones((1, 2)), np.ones((1, 2)), -np.ones((1, 2)), stages=8)


# PUMPS AND PFD

def test_pulsed_white_pump_keeps_duty_of_its_noise():
    source = FlickerWhite(0.0, 4e-23)
    density = pulsed_pump_time(source, 0.01, 80e-6, 4e-9, folded_floor(source, 4e-9, 1e10))
    assert density(1e6) == approx(0.01 * 4e-23 * (4e-9 / 80e-6) ** 2)


def test_pulsed_flicker_keeps_duty_squared():
    source = FlickerWhite(1e-16, 0.0)
    density = pulsed_pump_time(source, 0.01, 80e-6, 4e-9, 0.0)
    assert density(1e6) == approx(1e-4 * 1e-22 * (4e-9 / 80e-6) ** 2)


@pytest.mark.parametrize("duty, current", [(0.0, 1e-5), (1.5, 1e-5), (0.01, 0.0)])
def test_pump_outside_its_range_fails(duty, current):
    with pytest.raises(JitterError):
        pulsed_pump_time(FlickerWhite(0.0, 1e-23), duty, current, 4e-9, 1e-23)


def test_folded_floor_is_the_mean_at_the_harmonics():
    spectrum = Spectrum([1e8, 1e9], [1e-22, 1e-22])
    assert folded_floor(spectrum, 4e-9, 1e9) == approx(1e-22)
    with pytest.raises(JitterError):
        folded_floor(spectrum, 4e-9, 1e8)


def test_one_error_a_cycle_spreads_over_half_the_reference():
    density = sampled_white_time(1e-24, 4e-9)
    grid = np.geomspace(1e3, 125e6, 4000)
    assert integrate(grid, np.full_like(grid, density)) == approx(1e-24, rel=1e-4)
