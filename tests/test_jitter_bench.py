import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import integrate as quad_integrate

import jitter
from jitter import (BenchError, Measured, estimate, isf_samples, kick_delays, output_factor,
                    periodic, read_noise, rusage, stage_devices)
from measure import MeasureError
from model.jitter import FlickerWhite, LoopGains, Spectrum



def approx(expected, rel=1e-6, abs=0.0):
    # Relative only: the figures here are far below pytest's default absolute tolerance.
    return pytest.approx(expected, rel=rel, abs=abs)


CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
CLASSES = 16


# KICKED PHASE RECORD

def record(kicks, delays, settle_error=5e-12, stop=12e-9, drop=None):
    """Crossings of CLASSES edge kinds, each kick delaying every later edge by its delay.

    Edges within one period after a kick carry a decaying error, as the ring's
    amplitude would, which the fit must leave out.
    """
    classes = []
    for kind in range(CLASSES):
        times = []
        nominal = 0.5e-9 + kind * PERIOD / CLASSES + 7e-12
        while nominal < stop:
            shift = sum(d for k, d in zip(kicks, delays) if k < nominal)
            recent = [k for k in kicks if 0 < nominal - k <= PERIOD]
            if recent:
                shift += settle_error * math.exp(-(nominal - recent[-1]) / (0.2 * PERIOD))
            times.append(nominal + shift)
            nominal += PERIOD
        classes.append(times)
    if drop is not None:
        del classes[drop][20]
    return classes


KICKS = [2.0e-9 + k * 2.618 * PERIOD for k in range(6)]
DELAYS = [3e-13, -2e-13, 5e-14, 0.0, -4e-13, 1e-15]


def test_kick_delays_recovers_each_kick_with_its_sign():
    delays, period, residual, offsets = kick_delays(record(KICKS, DELAYS), KICKS, PERIOD, PERIOD)
    assert np.allclose(delays, DELAYS, atol=1e-18)
    assert period == approx(PERIOD, rel=1e-9)
    assert residual < 1e-18
    assert offsets[0] == approx(0.5e-9 + 7e-12 + 5 * PERIOD, abs=1e-15)


def test_kick_delays_leaves_the_settling_edges_out():
    # Kept in, the settling error would read as part of the kick.
    delays, *_ = kick_delays(record(KICKS, DELAYS), KICKS, PERIOD, 0.01 * PERIOD)
    assert not np.allclose(delays, DELAYS, atol=1e-15)


def test_kick_delays_refuses_a_missed_crossing():
    with pytest.raises(MeasureError):
        kick_delays(record(KICKS, DELAYS, drop=3), KICKS, PERIOD, PERIOD)


def test_kick_delays_refuses_edges_that_stop_before_the_last_kick():
    with pytest.raises(MeasureError):
        kick_delays(record(KICKS, DELAYS, stop=KICKS[-1]), KICKS, PERIOD, PERIOD)


def test_kick_delays_refuses_unordered_kicks():
    with pytest.raises(MeasureError):
        kick_delays(record(KICKS, DELAYS), KICKS[::-1], PERIOD, PERIOD)


def test_isf_samples_divide_by_the_charge_and_keep_the_phase():
    offset = 1.0e-9 + 0.1 * PERIOD
    schedule = [(offset + 12.25 * PERIOD, "ph0"), (offset + 20.75 * PERIOD, "ph0"),
                (offset + 30.5 * PERIOD, "xring.hph0")]
    samples = isf_samples(schedule, [-4e-13, 2e-13, 1e-14], offset, PERIOD, charge=20e-18)
    assert samples["ph0"] == [approx((0.25, -2e4)), approx((0.75, 1e4))]
    assert samples["xring.hph0"] == [approx((0.5, 500.0))]


def test_periodic_interpolation_wraps_round_the_period():
    points = [(0.1, 1.0), (0.9, 3.0)]
    assert periodic(points, [0.0])[0] == approx(2.0)
    assert periodic(points, [0.5])[0] == approx(2.0)
    assert periodic(points, [1.1])[0] == approx(1.0)


# NOISE FILES

def test_noise_reader_returns_densities():
    spectra = read_noise(CASES / "jitter_noise.data", ["onoise_n.xring.nmn1", "onoise_spectrum"])
    device = spectra["onoise_n.xring.nmn1"]
    assert device(1e3) == approx(2e-17 / 1e3 + 3e-24, rel=1e-6)
    assert device(1e10) == approx(2e-27 + 3e-24, rel=1e-6)
    assert spectra["onoise_spectrum"](1e6) == approx(1.6e-23, rel=1e-6)


@pytest.mark.parametrize("name", ["jitter_noise_truncated.data", "jitter_noise_garbled.data",
                                  "jitter_noise_gap.data",
                                  "jitter_noise_cut.data", "no_such_file.data"])
def test_noise_reader_refuses_a_bad_file(name):
    with pytest.raises(BenchError):
        read_noise(CASES / name, ["onoise_spectrum"])


def test_noise_reader_refuses_a_missing_column():
    with pytest.raises(BenchError):
        read_noise(CASES / "jitter_noise.data", ["onoise_n.xring.nmp1"])


def test_rusage_reads_time_points():
    text = "Transient timepoints = 9338\nAccepted timepoints = 9300\nRejected timepoints = 38\n" \
           "Total analysis time (seconds) = 30.5\n"
    assert rusage(text) == {"points": 9338, "accepted": 9300, "rejected": 38, "analysis": 30.5}


# STAGE DEVICES

RING = """\
.subckt tsp_ring vdd vss vbp vbn vprop start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
NMP1 hph0 vbp vdd vdd pmos_lvt l=40n nfin=8
NMP2 ph0 ph3 hph0 vdd pmos_lvt l=20n nfin=2
NMN1 ph0 ph3 fph0 vss nmos_lvt l=20n nfin=2
NMN2 fph0 vbn vss vss nmos_lvt l=40n nfin=4
NMP10 ph0 ph4 vdd vdd pmos_lvt l=40n nfin=1
NMP9 ph4 ph0 vdd vdd pmos_lvt l=40n nfin=1
NMP5 hph4 vbp vdd vdd pmos_lvt l=40n nfin=8
.ends
"""


def test_stage_devices_are_those_with_a_channel_at_the_stage():
    devices = stage_devices(RING)
    assert devices == {"nmp1": ("hph0", "vdd"), "nmp2": ("ph0", "hph0"), "nmn1": ("ph0", "fph0"),
                       "nmn2": ("fph0", "vss"), "nmp10": ("ph0", "vdd")}


def test_a_device_joining_the_stage_to_another_node_fails():
    with pytest.raises(BenchError):
        stage_devices(RING.replace("NMN2 fph0 vbn vss", "NMN2 fph0 vbn ph5"))
    with pytest.raises(BenchError):
        stage_devices(RING.replace(".ends", ""))


def test_output_factor_undoes_each_devices_weight():
    # The output is i(ph0) + 3 i(hph0) - 2 i(fph0).
    assert output_factor("ph0", "hph0") == approx(4.0)
    assert output_factor("ph0", "fph0") == approx(9.0)
    assert output_factor("hph0", "vdd") == approx(9.0)
    assert output_factor("fph0", "vss") == approx(4.0)
    assert output_factor("ph0", "vdd") == approx(1.0)


# ESTIMATE

FREQUENCIES = np.geomspace(1e3, 1e10, 15)
GAINS = LoopGains(k_prop=0.8e9, k_int=6.5e15, n=16, tau=3.97e-9, tref=4e-9)
LOOP = SimpleNamespace(r=1725.0, cr=2.3e-12, kp=6.4e9, reset_pulse=40e-12, tref=4e-9)


def flat(level):
    return Spectrum(FREQUENCIES, np.full(15, level))


def measured(**changes):
    base = Measured(carrier=4e9, ring=FlickerWhite(1e-10, 3e-15), ring_period_variance=1e-27,
                    hz_per_amp=4e13, isum=flat(1e-22), vbn_branch=flat(1e-15), vbn_gain=1.2e10,
                    vcm=flat(1e-16), bias_frequency=flat(1.6e5),
                    pump_prop=flat(1e-22),
                    pump_int=flat(1e-23), icp_prop=72e-6, icp_int=9.5e-6)
    return replace(base, **changes)


NAMES = ("ring", "isum", "mirror_vbn", "resistor", "vcm", "pump_prop", "pump_int", "pfd")


def test_estimate_total_is_the_quadrature_of_its_terms():
    terms = estimate(measured(), GAINS, LOOP, 100)
    assert set(terms) == set(NAMES) | {"total"}
    assert terms["total"] == approx(math.sqrt(sum(terms[name] ** 2 for name in NAMES)))


def band_integral(density):
    pieces = np.geomspace(100e3, 125e6, 9)
    return math.sqrt(sum(quad_integrate.quad(density, a, b, limit=200)[0]
                         for a, b in zip(pieces, pieces[1:])))


def test_terms_match_direct_integrals():
    # Flat spectra: isum 1e-22 A^2/Hz at 4e13 Hz/A, vcm 1e-16 V^2/Hz at 6.4 GHz/V,
    # 1725 ohm at 100 C, pumps on for 40 ps of 4 ns, 20 gate delays of 1e-27 s^2 / 8.
    terms = estimate(measured(), GAINS, LOOP, 100)
    vco = lambda f: abs(GAINS.oscillator(f)) ** 2 / (2 * math.pi * f) ** 2
    kelvin = 373.15
    resistor = lambda f: 4 * 1.380649e-23 * kelvin * 1725 / (1 + (2 * math.pi * f * 1725 * 2.3e-12) ** 2)
    duty = 0.01
    expected = {
        "isum": band_integral(lambda f: (4e13 / 4e9) ** 2 * 1e-22 * vco(f)),
        "vcm": band_integral(lambda f: (6.4e9 / 4e9) ** 2 * 1e-16 * vco(f)),
        "mirror_vbn": band_integral(lambda f: (1.2e10 / 4e9) ** 2 * 1e-15 * vco(f)),
        "resistor": band_integral(lambda f: (6.4e9 / 4e9) ** 2 * resistor(f) * vco(f)),
        "pump_prop": band_integral(lambda f: duty * 1e-22 * (4e-9 / 72e-6) ** 2
                                   * abs(GAINS.proportional(f)) ** 2),
        "pump_int": band_integral(lambda f: duty * 1e-23 * (4e-9 / 9.5e-6) ** 2
                                  * abs(GAINS.integral(f)) ** 2),
        "pfd": band_integral(lambda f: 2 * 4e-9 * 20 * 1e-27 / 8 * abs(GAINS.reference(f)) ** 2),
    }
    for name, value in expected.items():
        assert terms[name] == approx(value, rel=1e-4), name


def test_ring_term_matches_a_direct_integral():
    white = 1e-21
    terms = estimate(measured(ring=FlickerWhite(0.0, white)), GAINS, LOOP, 100)
    density = lambda f: white / (2 * math.pi * f) ** 2 * abs(GAINS.oscillator(f)) ** 2
    pieces = np.geomspace(100e3, 125e6, 9)
    total = sum(quad_integrate.quad(density, a, b, limit=200)[0] for a, b in zip(pieces, pieces[1:]))
    assert terms["ring"] == approx(math.sqrt(total), rel=1e-4)


@pytest.mark.parametrize("change, term, factor", [
    ({"hz_per_amp": 8e13}, "isum", 2.0),
    ({"isum": flat(4e-22)}, "isum", 2.0),
    ({"vcm": flat(4e-16)}, "vcm", 2.0),
    ({"vbn_branch": flat(4e-15)}, "mirror_vbn", 2.0),
    ({"vbn_gain": 2.4e10}, "mirror_vbn", 2.0),
    ({"icp_prop": 144e-6}, "pump_prop", 0.5),
    ({"icp_int": 19e-6}, "pump_int", 0.5),
    ({"ring_period_variance": 4e-27}, "pfd", 2.0),
    ({"ring": FlickerWhite(4e-10, 1.2e-14)}, "ring", 2.0),
])
def test_each_term_scales_with_its_own_measurement(change, term, factor):
    before = estimate(measured(), GAINS, LOOP, 100)
    after = estimate(measured(**change), GAINS, LOOP, 100)
    assert after[term] == approx(factor * before[term], rel=1e-9)
    for other in jitter.TERMS:
        if other != term:
            assert after[other] == approx(before[other], rel=1e-9)


def test_carrier_scales_the_terms_that_move_its_frequency():
    before = estimate(measured(), GAINS, LOOP, 100)
    after = estimate(measured(carrier=8e9), GAINS, LOOP, 100)
    for name in jitter.TERMS:
        factor = 0.5 if name in ("isum", "mirror_vbn", "resistor", "vcm") else 1.0
        assert after[name] == approx(factor * before[name], rel=1e-9)


def test_bias_check_reads_the_same_as_isum_for_the_same_frequency_noise():
    # 4e13 Hz/A on 1e-22 A^2/Hz is 1.6e5 Hz^2/Hz of frequency noise.
    terms = estimate(measured(), GAINS, LOOP, 100)
    assert jitter.bias_check(measured(), GAINS) == approx(terms["isum"], rel=1e-9)


def test_ring_phase_noise_of_white_frequency_noise():
    # L(f) = f0^2 rate / (2 f^2) for a rate density rate (1/Hz).
    ring = FlickerWhite(0.0, 1e-16)
    expected = 10 * math.log10(4e9 ** 2 * 1e-16 / (2 * 1e6 ** 2))
    assert jitter.ring_phase_noise(measured(ring=ring), 1e6) == approx(expected, rel=1e-9)


def test_resistor_term_follows_kp_and_the_resistor():
    base = estimate(measured(), GAINS, LOOP, 100)["resistor"]
    doubled = estimate(measured(), GAINS, replace_namespace(LOOP, kp=12.8e9), 100)["resistor"]
    assert doubled == approx(2 * base, rel=1e-9)
    cold = estimate(measured(), GAINS, LOOP, -273.15 + 373.15 / 4)["resistor"]
    assert cold == approx(base / 2, rel=1e-9)


def test_pump_terms_take_their_own_paths():
    terms = estimate(measured(pump_prop=flat(1e-22), pump_int=flat(1e-22), icp_prop=10e-6,
                              icp_int=10e-6), GAINS, LOOP, 100)
    assert abs(terms["pump_prop"] / terms["pump_int"] - 1) > 0.1


def replace_namespace(namespace, **changes):
    values = dict(vars(namespace))
    values.update(changes)
    return SimpleNamespace(**values)


# LOCK STATE

def test_cell_levels_give_each_cell_its_role():
    levels = [0.665, 0.665, 0.43, 0.06, 0.0, 0.0, 0.0, 0.0]
    table = jitter.cell_levels(3, levels)
    assert table[1] == (0.665, "hi") and table[2] == (0.665, "hi")
    assert table[3] == (0.43, "lower") and table[4] == (0.06, "upper")
    assert all(table[k] == (0.0, "lo") for k in range(5, 9))


# VBN BRANCH

def test_own_branch_is_what_vbp_does_not_explain():
    vbp = Spectrum(FREQUENCIES, np.full(15, 4e-15))
    vbn = Spectrum(FREQUENCIES, np.full(15, 3e-15))
    # vbn takes a quarter of vbp's density through the branch, 1e-15, and adds 2e-15.
    branch = jitter.own_branch(vbn, vbp, np.full(15, 0.25), np.full(15, 1.0))
    assert branch(1e6) == approx(2e-15)


def test_own_branch_refuses_less_noise_than_it_takes():
    vbp = Spectrum(FREQUENCIES, np.full(15, 4e-15))
    vbn = Spectrum(FREQUENCIES, np.full(15, 0.5e-15))
    with pytest.raises(BenchError):
        jitter.own_branch(vbn, vbp, np.full(15, 0.25), np.full(15, 1.0))


# STAGE RATE

def test_stage_rate_takes_source_less_drain_and_undoes_the_output_weight():
    count = 4
    samples = {"ph0": [(k / count, 1e4) for k in range(count)],
               "xring.hph0": [(k / count, 4e3) for k in range(count)],
               "xring.fph0": [(k / count, 0.0) for k in range(count)]}
    devices = {"a": ("ph0", "vdd"), "b": ("ph0", "hph0")}
    flicker, white = 2e-17, 3e-24
    density = flicker / FREQUENCIES + white
    spectra = [{"a": Spectrum(FREQUENCIES, output_factor("ph0", "vdd") * density),
                "b": Spectrum(FREQUENCIES, output_factor("ph0", "hph0") * density)}
               for _ in range(count)]
    rate = jitter.stage_rate(samples, devices, spectra, lambda text: None)
    squares = 1e4 ** 2 + 6e3 ** 2
    assert rate.flicker == approx(jitter.STAGES * squares * flicker, rel=1e-6)
    assert rate.white == approx(jitter.STAGES * squares * white, rel=1e-6)


def test_stage_rate_needs_every_node_kicked():
    samples = {"ph0": [(0.0, 1e4), (0.5, -1e4)]}
    spectra = [{"a": Spectrum(FREQUENCIES, np.full(15, 1e-23))}]
    with pytest.raises(BenchError):
        jitter.stage_rate(samples, {"a": ("ph0", "vdd")}, spectra, lambda text: None)


def test_ring_netlist_is_found_through_an_include(tmp_path):
    (tmp_path / "ring.spice").write_text(".subckt tsp_ring vdd vss\nM1 a b c d nmos_lvt\n.ends\n")
    (tmp_path / "cells.spice").write_text('.include "ring.spice"\n')
    (tmp_path / "header.spice").write_text("* header\n")
    corner = SimpleNamespace(includes=[str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")])
    assert ".subckt tsp_ring" in jitter.ring_text(corner)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(jitter.BenchError):
        jitter.ring_text(corner)
