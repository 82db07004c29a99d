import math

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
# The first fb edge comes at 4.9 ns. Reference edges 0 to 10 follow it a period
# apart from one period after it and bound the ten measured cycles. The reference
# is 30 ps late at edges 4, 5 and 6 (cycles 4 to 6) and back on time from edge 7.
FIRST_FB = 4.9e-9
LATE_EDGES = (4, 5, 6)
STEP = 30e-12
EDGES = 11
DRIVER = 12e-12
STRAY_FB = 0.6e-9

# vprop - vcm and the VCO period's change of each measured cycle. A late
# reference lowers vprop and lengthens the period in its own cycle (4), and the
# return raises and shortens them in cycle 7. Cycle 6 holds the levels of cycle 5,
# so that a return taken a cycle early is not seen as one.
LEVELS = [0.0, 10e-6, 0.0, 10e-6, -500e-6, -400e-6, -400e-6, 300e-6, 200e-6, 100e-6]
PERIOD_CHANGES = [0.0, 0.0, 0.0, 0.0, 50 * FS, 40 * FS, 40 * FS, -30 * FS, -20 * FS, -10 * FS]

# Peak of the periodic deviation of the VCO edges in each measured cycle. The
# spur is taken over cycles 0 to 3, whose mean peak is 1.25 ps; the cycle before
# the first reference edge and the later cycles deviate by 3 ps. The deviation
# is even about the middle of a cycle, so that it leaves the first-to-last period
# of every cycle alone. Before the first fb edge the ring runs clean.
PEAKS = [1.0 * PS, 1.0 * PS, 1.0 * PS, 2.0 * PS] + [3.0 * PS] * 6
OTHER_PEAK = 3.0 * PS
SPUR = 20 * math.log10(math.pi / T_VCO * 1.25 * PS)

# fb edge m follows the VCO edge that starts cycle m - 1 by 110 ps, so fb edge 0
# is the first one and fb edge m + 1 meets reference edge m. fb edge 1 comes one
# VCO period late, so the first measured cycle counts 15, and fb edge 0 two
# early, so that a count from the first fb edge would give 19.
FB_LEAD = 110e-12
FB_SHIFTS = {0: -2 * T_VCO, 1: T_VCO}
COUNT_ERROR = 1

# Supply current of the loop in each measured cycle, with 1 mA drawn before and
# after them. Cycle 3 is 30 ps long and cycle 6 30 ps short.
CURRENTS = [0.30e-3 + k * 0.01e-3 for k in range(10)]
POWER_MW = VDD * (sum(CURRENTS) * TREF + STEP * (CURRENTS[3] - CURRENTS[6])) / (10 * TREF) * 1e3


def reference():
    return [FIRST_FB + (k + 1) * TREF + (STEP if k in LATE_EDGES else 0.0) for k in range(EDGES)]


def vco_edges(stop, peaks, other_peak, changes, ring):
    """VCO edges with slot 0 of cycle m FB_LEAD after fb edge m + 1's nominal time,
    and a clean ring at the given frequency before cycle -1."""
    anchor = FIRST_FB + FB_LEAD
    edges = [anchor - k / ring for k in range(int((anchor - 0.35e-9) * ring), 0, -1)]
    time, index = anchor, 0
    while time < stop:
        cycle = index // MODULUS - 1
        peak = peaks[cycle] if 0 <= cycle < len(peaks) else other_peak
        slot = index % MODULUS
        edges.append(time + peak * math.cos(2 * math.pi * (slot - 7.5) / MODULUS))
        change = changes[cycle] if 0 <= cycle < len(changes) else 0.0
        time += T_VCO + change
        index += 1
    return edges


def run_data(levels=LEVELS, peaks=PEAKS, ref=None, fb_shifts=FB_SHIFTS, changes=PERIOD_CHANGES,
             other_peak=OTHER_PEAK, ring=1 / T_VCO, probes=1):
    ref = reference() if ref is None else ref
    stop = ref[-1] + TREF / 8
    vco = vco_edges(stop + T_VCO, peaks, other_peak, changes, ring)
    starts = [t for t in vco if t >= FIRST_FB + FB_LEAD - T_VCO / 2][::MODULUS]
    fb = [STRAY_FB] + [start - FB_LEAD + fb_shifts.get(m, 0.0) for m, start in enumerate(starts)
                       if start - FB_LEAD < stop]

    def offset(t):
        for c in range(len(levels) - 1, -1, -1):
            if c < len(ref) and t >= ref[c] + 100e-12:
                return VCM + levels[c]
        return VCM

    def current(t):
        for c in range(len(ref) - 1, -1, -1):
            if t >= ref[c]:
                return -CURRENTS[c] if c < len(CURRENTS) else -1e-3
        return -1e-3

    # The source is high for each probe pulse and for half a period before each
    # edge, and the driver inverts it DRIVER later.
    rises = [0.5e-9 + k * 0.4e-9 for k in range(probes)] + [t - TREF / 2 - DRIVER for t in ref]
    highs = [0.2e-9] * probes + [TREF / 2] * len(ref)
    source = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        source += [(rise - 10e-12, 0.0), (rise + 10e-12, VDD), (rise + high - 10e-12, VDD),
                   (rise + high + 10e-12, 0.0)]
    held_fb = FIRST_FB - locked.GATE_RAMP / 2
    delay_from = locked.PROBE[1]
    corners = sorted({c + d for c in ref for d in (99e-12, 101e-12)})
    steps = sorted({c + d for c in ref for d in (-0.5e-15, 0.5e-15)})
    return sample({"v(ref_src)": source,
                   "v(ref)": [(t + DRIVER, VDD - v) for t, v in source],
                   "v(xtop.fb)": clock_points(fb, TREF / 4, VDD),
                   "v(xtop.xloop.ph0)": clock_points([t for t in vco if t > 0], T_VCO / 2, VDD,
                                                ramp=10e-12),
                   "v(xtop.xloop.vprop)": [(t, offset(t)) for t in [0.0] + corners + [stop]],
                   "v(xtop.xloop.vcm)": [(0.0, VCM), (stop, VCM)],
                   "v(xtop.xctrl.first_fb)": [(0.0, 0.0), (held_fb, held_fb * 1e9), (stop, held_fb * 1e9)],
                   "v(xtop.xctrl.driver_delay)": [(0.0, 0.0), (delay_from, 0.0), (delay_from + DRIVER, DRIVER * 1e9),
                                       (stop, DRIVER * 1e9)],
                   "i(vdd_loop)": [(t, current(t)) for t in [0.0] + steps + [stop]],
                   "i(vdd_spine)": [(0.0, -SPINE_A), (stop, -SPINE_A)]}, stop)


def quiet(text):
    pass


def test_the_schedule_matches_the_bench():
    edges = [FIRST_FB + t for t in locked.reference_edges()]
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
        data["v(xtop.xloop.vprop)"][len(data["time"]) // 3] = math.nan
    elif kind == "stopped vco":
        data["v(xtop.xloop.ph0)"] = [v if t < 20e-9 else 0.0 for t, v in zip(data["time"],
                                                                      data["v(xtop.xloop.ph0)"])]
    elif kind == "slipped fb":
        data = run_data(fb_shifts={6: TREF / 2 + 100e-12})
    elif kind == "no vprop":
        del data["v(xtop.xloop.vprop)"]
    with pytest.raises((MeasureError, KeyError)):
        locked.figures(data, VDD, quiet)


# POWER
# The spine draws a steady 4 mA, 2.8 mW at 0.7 V, unlike the loop's stepped
# current, so a swap of the two supplies shows.
SPINE_A = 4e-3


def test_the_loop_and_spine_powers_are_taken_over_the_measured_cycles():
    loop_mw, spine_mw = locked.powers(run_data(), VDD)
    assert loop_mw == pytest.approx(POWER_MW, abs=1e-6)
    assert POWER_MW == pytest.approx(0.2414843, abs=1e-6)
    assert spine_mw == pytest.approx(2.8, abs=1e-6)


def test_a_run_without_either_supply_current_fails():
    for name in ("i(vdd_loop)", "i(vdd_spine)"):
        data = run_data()
        del data[name]
        with pytest.raises(KeyError):
            locked.powers(data, VDD)
        data = run_data()
        data[name] = data[name][:-1]
        with pytest.raises(MeasureError):
            locked.powers(data, VDD)


# FAR LANE

def test_lane_counts_in_a_window():
    lanes = [[k * 0.25e-9 + phase * 31.25e-12 for k in range(40)] for phase in range(8)]
    assert locked.lane_counts(lanes, 1e-9, 5e-9) == [16] * 8
    assert locked.lane_counts([lanes[0][::2]], 1e-9, 5e-9) == [8]


def test_lane_counts_refuse_an_empty_window_or_garbled_edges():
    with pytest.raises(MeasureError):
        locked.lane_counts([[1e-9, 2e-9]], 5e-9, 1e-9)
    with pytest.raises(MeasureError):
        locked.lane_counts([[2e-9, 1e-9]], 0.0, 5e-9)
    with pytest.raises(MeasureError):
        locked.lane_counts([[1e-9, math.nan]], 0.0, 5e-9)


def test_every_phase_must_reach_the_far_lane():
    assert locked.far_lane_ok([160, 161, 159, 160, 160, 160, 160, 160], 160)
    assert not locked.far_lane_ok([160] * 7 + [158], 160)
    assert not locked.far_lane_ok([158] + [160] * 7, 160)
    assert not locked.far_lane_ok([160] * 7 + [0], 160)
    assert not locked.far_lane_ok([160] * 8, 80)
    with pytest.raises(MeasureError):
        locked.far_lane_ok([160] * 7, 160)


# ALIGNMENT
# The run as above with fb on time and no deviation of the VCO edge that gives
# the first fb edge, so that this edge is exactly where the reference was placed
# from. A stray fb edge at 0.6 ns, before restart's release,
# must be ignored.

def aligned(**changes):
    return locked.check_alignment(run_data(fb_shifts={}, other_peak=0.0, **changes), VDD, quiet)


@pytest.mark.parametrize("frequency", [4.008e9, 3.992e9], ids=["fast", "slow"])
def test_the_alignment_gives_the_first_fb_edge_after_the_release(frequency):
    assert aligned(ring=frequency) == pytest.approx(FIRST_FB, abs=1e-16)


@pytest.mark.parametrize("frequency", [4.012e9, 3.988e9], ids=["fast", "slow"])
def test_a_ring_off_the_target_by_three_tenths_of_a_percent_fails(frequency):
    with pytest.raises(MeasureError, match="ring runs at"):
        aligned(ring=frequency)


def test_alignment_with_a_second_probe_edge_fails():
    with pytest.raises(MeasureError, match="3 reference edges and 2 source edges"):
        aligned(probes=2)
