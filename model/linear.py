import math

import numpy as np

from model.oscillator import frequency_of_levels


def open_loop(z, k_prop, k_int, n, tau, tref):
    """Open-loop gain from the divider's time error to itself, one update a reference edge.

    k_int is the sum over the tuning cells of Kt * Icp_i / Cs. A pulse of width dt
    puts K_P * dt cycles into the ring through R || Cr, spread over the following
    updates by the pole a = exp(-Tref / tau), and steps the frequency by
    k_int * dt from the next update on.
    """
    a = math.exp(-tref / tau) if tau > 0 else 0.0
    f0 = n / tref
    cycles = k_prop * (1 - a) / (1 - a / z) + k_int * tref / (1 - 1 / z)
    return cycles / (f0 * (z - 1))


def closed_loop(frequencies, k_prop, k_int, n, tau, tref):
    z = np.exp(2j * np.pi * np.asarray(frequencies) * tref)
    gain = open_loop(z, k_prop, k_int, n, tau, tref)
    return gain / (1 + gain)


def bandwidth_peaking(k_prop, k_int, n, tau, tref, points=20000):
    """-3 dB frequency (Hz) and peaking (dB) of the closed loop up to half the reference."""
    nyquist = 0.5 / tref
    grid = np.linspace(nyquist / points, nyquist, points)
    magnitude = np.abs(closed_loop(grid, k_prop, k_int, n, tau, tref))
    peak = float(np.max(magnitude))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if peak <= 0 or not np.isfinite(peak):
        raise ValueError("the closed loop has no finite response")
    if below.size == 0:
        raise ValueError("the closed loop stays above -3 dB up to half the reference")

    # Refine the first crossing by bisection on the exact response.
    k = below[0]
    low, high = (grid[k - 1], grid[k]) if k > 0 else (0.0, grid[0])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(closed_loop(middle, k_prop, k_int, n, tau, tref)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    bandwidth = 0.5 * (low + high)

    # Refine the peak by golden section between the grid's neighbours.
    k = int(np.argmax(magnitude))
    left, right = grid[max(k - 1, 0)], grid[min(k + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if (abs(closed_loop(inner_left, k_prop, k_int, n, tau, tref))
                < abs(closed_loop(inner_right, k_prop, k_int, n, tau, tref))):
            left = inner_left
        else:
            right = inner_right
    peak = max(peak, float(abs(closed_loop(0.5 * (left + right), k_prop, k_int, n, tau, tref))))
    return bandwidth, 20 * math.log10(max(peak, 1.0))


# GAINS AT A LOCKED POINT

def cell_slopes(loop, p, levels, step=1e-3):
    """Ring slope (Hz/V) against each active cell's level at the given state."""
    slopes = []
    for k in (p - 1, p):
        upper = list(levels)
        lower = list(levels)
        upper[k] += step
        lower[k] -= step
        slopes.append((frequency_of_levels(loop.frequency, p, upper, loop.vdd)
                       - frequency_of_levels(loop.frequency, p, lower, loop.vdd)) / (2 * step))
    return slopes


def integral_gain(loop, n, p, levels):
    total = 0.0
    for k, slope in zip((p - 1, p), cell_slopes(loop, p, levels)):
        up, down = loop.icp_integral(k, n)
        total += slope * 0.5 * (up + down) / loop.cells[k].cs
    return total


def response_at(loop, n, trim, p, levels):
    k_int = integral_gain(loop, n, p, levels)
    return bandwidth_peaking(loop.k_prop(trim, n), k_int, n, loop.tau, loop.tref), k_int
