import math
from types import SimpleNamespace

import pytest

import locked
from measure import MeasureError
from signals import clock_points, sample

PS = 1e-12
FS = 1e-15
VDD = 0.7
VCM = 0.35
TREF = 4e-9
T_VCO = 250e-12
MODULUS = 16

# THE LOCKED RUN
# Reference edge 0 closes the warm-up cycle and edges 1 to 11 bound the ten
# measured cycles. The reference is 30 ps late at edges 5, 6 and 7 (measured
# cycles 4 to 6) and back on time from edge 8.
REF_FIRST = 3.0e-9
LATE_EDGES = (5, 6, 7)
STEP = 30e-12
EDGES = 12

# vprop - vcm and the VCO period's change of each measured cycle. A late
# reference lowers vprop and lengthens the period in its own cycle (4), and the
# return raises and shortens them in cycle 7.
LEVELS = [0.0, 10e-6, 0.0, 10e-6, -500e-6, -400e-6, -300e-6, 300e-6, 200e-6, 100e-6]
PERIOD_CHANGES = [0.0, 0.0, 0.0, 0.0, 50 * FS, 40 * FS, 30 * FS, -30 * FS, -20 * FS, -10 * FS]

# Peak of the periodic deviation of the VCO edges in each measured cycle. The
# spur is taken over cycles 0 to 3, whose mean peak is 1.25 ps; the warm-up and
# the later cycles deviate by 3 ps. The deviation is even about the middle of a
# cycle, so that it leaves the first-to-last period of every cycle alone.
PEAKS = [1.0 * PS, 1.0 * PS, 1.0 * PS, 2.0 * PS] + [3.0 * PS] * 6
OTHER_PEAK = 3.0 * PS
SPUR = 20 * math.log10(math.pi / T_VCO * 1.25 * PS)

# fb follows the VCO edge that starts each cycle by 110 ps. The fb edge that
# opens the first measured cycle comes one VCO period late, so that cycle counts
# 15, and the warm-up's fb edge two early, so that the warm-up would count 19.
FB_LEAD = 110e-12
FB_SHIFTS = {0: -2 * T_VCO, 1: T_VCO}
COUNT_ERROR = 1


def reference():
    return [REF_FIRST + k * TREF + (STEP if k in LATE_EDGES else 0.0) for k in range(EDGES)]


def vco_edges(stop, peaks, changes):
    """VCO edges with slot 0 of cycle m FB_LEAD after reference edge m's nominal time."""
    edges, time, index = [], REF_FIRST + FB_LEAD - 8 * T_VCO, -8
    while time < stop:
        cycle = index // MODULUS - 1
        peak = peaks[cycle] if 0 <= cycle < len(peaks) else OTHER_PEAK
        slot = index % MODULUS
        edges.append(time + peak * math.cos(2 * math.pi * (slot - 7.5) / MODULUS))
        change = changes[cycle] if 0 <= cycle < len(changes) else 0.0
        time += T_VCO + change
        index += 1
    return edges


def run_data(levels=LEVELS, peaks=PEAKS, ref=None, fb_shifts=FB_SHIFTS, changes=PERIOD_CHANGES):
    ref = reference() if ref is None else ref
    stop = ref[-1] + TREF / 8
    vco = vco_edges(stop + T_VCO, peaks, changes)
    starts = vco[8::MODULUS]
    fb = [start - FB_LEAD + fb_shifts.get(m, 0.0) for m, start in enumerate(starts)
          if start - FB_LEAD < stop]

    def offset(t):
        for c in range(len(levels) - 1, -1, -1):
            if c + 1 < len(ref) and t >= ref[c + 1] + 100e-12:
                return VCM + levels[c]
        return VCM

    # The probe's pulse reaches ref well before the run's first edge.
    probe = [(0.0, 0.0), (0.59e-9, 0.0), (0.61e-9, VDD), (0.79e-9, VDD), (0.81e-9, 0.0)]
    ref_points = probe + clock_points(ref, TREF / 2, VDD)[1:]
    corners = sorted({c + d for c in ref[1:] for d in (99e-12, 101e-12)})
    return sample({"v(ref)": ref_points,
                   "v(ref_src)": [(t, VDD - v) for t, v in ref_points],
                   "v(fb)": clock_points(fb, TREF / 4, VDD),
                   "v(xloop.ph0)": clock_points([t for t in vco if t > 0], T_VCO / 2, VDD,
                                                ramp=10e-12),
                   "v(xloop.vprop)": [(t, offset(t)) for t in [0.0] + corners + [stop]],
                   "v(xloop.vcm)": [(0.0, VCM), (stop, VCM)]}, stop)


def quiet(text):
    pass


def test_the_schedule_matches_the_bench():
    edges = locked.reference_edges(REF_FIRST)
    assert edges == pytest.approx(reference(), abs=1e-18)


def test_the_known_run_gives_its_count_sign_and_spur():
    count_error, sign_ok, spur = locked.figures(run_data(), VDD, quiet)
    assert count_error == COUNT_ERROR
    assert sign_ok is True
    assert spur == pytest.approx(SPUR, abs=0.02)
    assert SPUR == pytest.approx(-36.08, abs=0.01)


@pytest.mark.parametrize("shifts, expected", [({1: 2 * T_VCO, 11: -T_VCO}, 2),
                                              ({1: T_VCO, 11: -3 * T_VCO}, 3)],
                         ids=["first 14, last 15", "first 15, last 13"])
def test_the_count_error_is_the_worse_of_the_first_and_last_cycles(shifts, expected):
    count_error, _, _ = locked.figures(run_data(fb_shifts=shifts), VDD, quiet)
    assert count_error == expected


def test_the_count_error_is_read_in_both_directions():
    # a first measured cycle of 17 instead of 15
    count_error, _, _ = locked.figures(run_data(fb_shifts={0: -2 * T_VCO, 1: -T_VCO}), VDD, quiet)
    assert count_error == 1
    count_error, _, _ = locked.figures(run_data(fb_shifts={}), VDD, quiet)
    assert count_error == 0


@pytest.mark.parametrize("flip", ["levels", "periods", "both"])
def test_a_correction_of_the_wrong_sign_fails(flip):
    levels = [-v for v in LEVELS] if flip in ("levels", "both") else LEVELS
    changes = [-v for v in PERIOD_CHANGES] if flip in ("periods", "both") else PERIOD_CHANGES
    _, sign_ok, _ = locked.figures(run_data(levels=levels, changes=changes), VDD, quiet)
    assert sign_ok is False


def test_a_correction_a_cycle_late_fails():
    late = [0.0, 10e-6, 0.0, 10e-6, 0.0, -500e-6, -400e-6, -300e-6, 300e-6, 200e-6]
    _, sign_ok, _ = locked.figures(run_data(levels=late), VDD, quiet)
    assert sign_ok is False


def test_a_correction_inside_the_drift_of_the_last_quiet_cycle_fails():
    # vprop moves 300 uV into cycle 3, so three times that is the floor, and the
    # 700 uV step of cycle 4 lies under it
    drifting = [0.0, 10e-6, 0.0, 300e-6, -400e-6, -400e-6, -300e-6, 300e-6, 200e-6, 100e-6]
    _, sign_ok, _ = locked.figures(run_data(levels=drifting), VDD, quiet)
    assert sign_ok is False
    steady = [0.0, 10e-6, 0.0, 10e-6] + drifting[4:]
    _, sign_ok, _ = locked.figures(run_data(levels=steady), VDD, quiet)
    assert sign_ok is True


def test_the_spur_follows_its_peak():
    peaks = [2 * p for p in PEAKS[:4]] + PEAKS[4:]
    _, _, spur = locked.figures(run_data(peaks=peaks), VDD, quiet)
    assert spur == pytest.approx(SPUR + 6.0206, abs=0.02)


# SHORT OR GARBLED RUNS

def test_a_run_with_a_reference_edge_missing_fails():
    with pytest.raises(MeasureError):
        locked.figures(run_data(ref=reference()[:-1]), VDD, quiet)


def test_a_run_with_an_extra_reference_edge_fails():
    ref = reference()
    with pytest.raises(MeasureError):
        locked.figures(run_data(ref=ref + [ref[-1] + TREF]), VDD, quiet)


@pytest.mark.parametrize("kind", ["nan", "stopped vco", "slipped fb", "no vprop"])
def test_a_garbled_run_fails(kind):
    data = run_data()
    if kind == "nan":
        data["v(xloop.vprop)"][len(data["time"]) // 3] = math.nan
    elif kind == "stopped vco":
        data["v(xloop.ph0)"] = [v if t < 20e-9 else 0.0 for t, v in zip(data["time"],
                                                                      data["v(xloop.ph0)"])]
    elif kind == "slipped fb":
        data = run_data(fb_shifts={6: TREF / 2 + 100e-12})
    elif kind == "no vprop":
        del data["v(xloop.vprop)"]
    with pytest.raises((MeasureError, KeyError)):
        locked.figures(data, VDD, quiet)


# ALIGNMENT
# The ring starts at 3.8 GHz and runs at its own frequency from 1.4 ns; the
# first fb edge comes 16 of its periods after restart's release at 1.1 ns, and a
# stray one at 0.9 ns, before the release, must be ignored. The probe's falling
# edge at 0.7 ns reaches ref 12 ps later.

DRIVER = 12e-12


def alignment_run(frequency, probes=1):
    def fake(corner, name, body, vectors, stop, step, options="", fallbacks=()):
        vco, t = [], 0.35e-9
        while t < stop:
            vco.append(t)
            t += 1 / (3.8e9 if t < 1.2e-9 else frequency)
        fb = [0.9e-9, locked.RESTART_RELEASE + 16 / frequency + 20e-12]
        source = [(0.0, 0.0)]
        for k in range(probes):
            start = 0.5e-9 + k * 0.4e-9
            source += [(start - 10e-12, 0.0), (start + 10e-12, VDD), (start + 0.19e-9, VDD),
                       (start + 0.21e-9, 0.0)]
        return sample({"v(ref_src)": source,
                       "v(ref)": [(t + DRIVER, VDD - v) for t, v in source],
                       "v(fb)": clock_points(fb, TREF / 4, VDD),
                       "v(xloop.ph0)": clock_points(vco, 0.5 / frequency, VDD, ramp=10e-12)}, stop)

    return fake


@pytest.fixture
def aligned(monkeypatch):
    import osc

    monkeypatch.setattr(locked, "cpu_seconds", lambda: 0.0)
    levels = osc.band_levels(4, 0.3, 0.0, VDD)

    def arrange(frequency, probes=1):
        monkeypatch.setattr(locked, "run", alignment_run(frequency, probes))
        return locked.align(SimpleNamespace(vdd=VDD), 4, levels, 11, quiet)

    return arrange


def test_alignment_gives_the_first_fb_edge_and_the_driver_delay(aligned):
    number, first, delay = aligned(4.008e9)
    assert number == 0
    assert first == pytest.approx(locked.RESTART_RELEASE + 16 / 4.008e9 + 20e-12, abs=1e-15)
    assert delay == pytest.approx(DRIVER, abs=1e-16)


@pytest.mark.parametrize("frequency", [4.012e9, 3.988e9], ids=["fast", "slow"])
def test_a_ring_off_the_target_by_three_tenths_of_a_percent_fails(aligned, frequency):
    with pytest.raises(MeasureError, match="ring runs at"):
        aligned(frequency)


def test_alignment_with_a_second_probe_edge_fails(aligned):
    with pytest.raises(MeasureError, match="probe"):
        aligned(4.0e9, probes=2)
