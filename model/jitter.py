import math
from dataclasses import dataclass

import numpy as np

from model.linear import integral_gain, open_loop

BOLTZMANN = 1.380649e-23
BAND = (100e3, 125e6)
GRID_POINTS = 4000


class JitterError(Exception):
    pass


# SPECTRA

class Spectrum:
    """One-sided power spectral density measured at rising frequencies.

    It is read between its points on log-log axes and never outside them, so a
    spectrum that does not cover the band fails instead of being extended.
    """

    def __init__(self, frequencies, values, name="spectrum"):
        self.name = name
        frequencies = np.asarray(frequencies, dtype=float)
        values = np.asarray(values, dtype=float)
        if frequencies.ndim != 1 or frequencies.shape != values.shape:
            raise JitterError(f"{name}: frequencies and values differ in shape")
        if frequencies.size < 2:
            raise JitterError(f"{name}: fewer than two points")
        if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(values)):
            raise JitterError(f"{name}: a value that is not finite")
        if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
            raise JitterError(f"{name}: frequencies must be positive and rise")
        if np.any(values <= 0):
            raise JitterError(f"{name}: a density that is not positive")
        self.frequencies = frequencies
        self.values = values

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequencies[0], self.frequencies[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise JitterError(f"{self.name}: asked outside its measured span "
                              f"{low:.3g} to {high:.3g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequencies), np.log(self.values)))


@dataclass(frozen=True)
class FlickerWhite:
    """Density flicker / f + white."""
    flicker: float
    white: float

    def __call__(self, frequency):
        return self.flicker / np.asarray(frequency, dtype=float) + self.white


def fit_flicker_white(frequencies, values, tolerance=0.1, name="spectrum"):
    """Least-squares fit of flicker / f + white in relative error.

    A spectrum that the two terms miss anywhere by more than tolerance is not of
    this form, and the fit fails rather than hide it.
    """
    spectrum = Spectrum(frequencies, values, name)
    f, s = spectrum.frequencies, spectrum.values
    design = np.column_stack([1 / (f * s), 1 / s])
    (flicker, white), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    flicker, white = max(flicker, 0.0), max(white, 0.0)
    fitted = flicker / f + white
    worst = float(np.max(np.abs(fitted / s - 1)))
    if worst > tolerance:
        raise JitterError(f"{name}: flicker plus white misses the spectrum by {100 * worst:.0f}%")
    return FlickerWhite(float(flicker), float(white))


# LOOP TRANSFERS

@dataclass(frozen=True)
class LoopGains:
    """The locked loop's linearised gains, as in model.linear.open_loop."""
    k_prop: float        # Hz a second of phase error, K_P
    k_int: float         # Hz/s a second of phase error, K_I of the tuning cells
    n: int
    tau: float           # s, R Cr
    tref: float

    def _paths(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * self.tref)
        proportional = open_loop(z, self.k_prop, 0.0, self.n, self.tau, self.tref)
        integral = open_loop(z, 0.0, self.k_int, self.n, self.tau, self.tref)
        return proportional, integral

    def reference(self, frequency):
        """Output time over a time error at the PFD (reference, PFD, dividers)."""
        proportional, integral = self._paths(frequency)
        return (proportional + integral) / (1 + proportional + integral)

    def oscillator(self, frequency):
        """Output time over the free-running oscillator's time error."""
        proportional, integral = self._paths(frequency)
        return 1 / (1 + proportional + integral)

    def proportional(self, frequency):
        """Output time over a time error seen by the proportional pump alone."""
        proportional, integral = self._paths(frequency)
        return proportional / (1 + proportional + integral)

    def integral(self, frequency):
        """Output time over a time error seen by the integral pump alone."""
        proportional, integral = self._paths(frequency)
        return integral / (1 + proportional + integral)


def loop_gains(loop, n, trim, p, levels):
    return LoopGains(loop.k_prop(trim, n), integral_gain(loop, n, p, levels), n, loop.tau, loop.tref)


# SOURCES AS TIME-ERROR DENSITIES (s^2/Hz, one-sided)

def timing_of_rate(rate, frequency):
    """Time error of a rate dx/dt, the relative frequency error with its sign turned."""
    return rate / (2 * np.pi * np.asarray(frequency, dtype=float)) ** 2


def rate_of_frequency(density, gain, carrier):
    """Relative frequency noise of a source moving the frequency by gain a unit."""
    return (gain / carrier) ** 2 * density


def resistor_voltage(resistance, capacitance, temperature, frequency):
    """Thermal noise of R across R || C (V^2/Hz), temperature in degrees C."""
    kelvin = temperature + 273.15
    corner = 2 * np.pi * np.asarray(frequency, dtype=float) * resistance * capacitance
    return 4 * BOLTZMANN * kelvin * resistance / (1 + corner ** 2)


def pulsed_pump_time(source, duty, current, tref, floor):
    """Time error at the PFD of a pump whose current noise flows for duty of a cycle.

    The gate passes duty^2 of the noise near each frequency, and folds duty - duty^2
    of it down from the harmonics of the reference, given as floor (the mean
    density there). One cycle's charge is worth tref / current seconds of error.
    """
    if not 0 < duty <= 1:
        raise JitterError(f"pump duty {duty} is outside (0, 1]")
    if not current > 0:
        raise JitterError("pump current must be positive")
    if not floor >= 0:
        raise JitterError("the folded floor must not be negative")
    scale = (tref / current) ** 2
    return lambda f: scale * (duty ** 2 * source(f) + (duty - duty ** 2) * floor)


def folded_floor(source, tref, highest):
    """Mean density at the reference's harmonics up to highest, which a short pulse folds down."""
    harmonics = np.arange(1, int(highest * tref) + 1) / tref
    if harmonics.size == 0:
        raise JitterError("no harmonic of the reference lies below the highest frequency")
    return float(np.mean(source(harmonics)))


def sampled_white_time(variance, tref):
    """One time error of the given variance a reference cycle, as a one-sided density."""
    return 2 * variance * tref


def ring_rate(sensitivities, flicker, white, stages):
    """Rate density flicker / f + white of a ring from its stages' devices.

    Arrays are devices by instants of one period, equally spaced in time. A
    device's sensitivity is the delay that a unit of charge in its channel,
    drain to source, leaves on every later edge (s/C, the impulse sensitivity of
    its source node less that of its drain), and its noise at an instant is
    flicker / f + white (A^2/Hz) at that instant's bias point. After Hajimiri and
    Lee (A General Theory of Phase Noise in Electrical Oscillators), white noise
    enters through the mean square of sensitivity times noise, and flicker
    through the square of its mean, the DC term of the effective sensitivity. The
    stages are identical and shifted in time, so each adds the same.
    """
    sensitivities = np.asarray(sensitivities, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    white = np.asarray(white, dtype=float)
    if (sensitivities.ndim != 2 or flicker.shape != sensitivities.shape
            or white.shape != sensitivities.shape):
        raise JitterError("sensitivities and noise must be devices by instants")
    if sensitivities.size == 0:
        raise JitterError("no devices or no instants")
    for array in (sensitivities, flicker, white):
        if not np.all(np.isfinite(array)):
            raise JitterError("a sensitivity or noise value is not finite")
    if np.any(flicker < 0) or np.any(white < 0):
        raise JitterError("a noise density is negative")
    flicker_part = stages * float(np.sum(np.mean(sensitivities * np.sqrt(flicker), axis=1) ** 2))
    white_part = stages * float(np.sum(np.mean(sensitivities ** 2 * white, axis=1)))
    return FlickerWhite(flicker_part, white_part)


# INTEGRATION

def band_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.geomspace(low, high, points)


def integrate(frequencies, density):
    """Integral of a density over its grid, trapezoidal in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise JitterError("grid and density differ in shape")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("a density in the band is negative or not finite")
    weights = density * frequencies
    return float(np.sum(0.5 * (weights[1:] + weights[:-1]) * np.diff(np.log(frequencies))))


def shaped_rms(source, transfer, low=BAND[0], high=BAND[1], points=GRID_POINTS):
    """RMS time error (s) at the output of a source density through a transfer."""
    grid = band_grid(low, high, points)
    return math.sqrt(integrate(grid, source(grid) * np.abs(transfer(grid)) ** 2))


def quadrature(terms):
    """Total of independent terms (s rms)."""
    values = list(terms.values()) if isinstance(terms, dict) else list(terms)
    if not values:
        raise JitterError("no terms to sum")
    for value in values:
        if not (math.isfinite(value) and value >= 0):
            raise JitterError(f"a term of {value} is not a finite rms")
    return math.sqrt(sum(value * value for value in values))
