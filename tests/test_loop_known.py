import math
import re
from types import SimpleNamespace

import numpy
import pytest

import loop
from measure import MeasureError
from signals import clock_points, sample

PS = 1e-12
VDD = 0.7
FIRST = 2.6e-9

# Phase errors of a settling run, in ps, one a reference edge after the first.
# Over the last ten the largest is +7 (tenth from the end) and the smallest -4
# (the last), so the lock error is 7 ps and the spread 11 ps. The eleventh from
# the end is +10 and the ninth to second lie within 2 ps, so a window of nine or
# eleven cycles, or one moved a cycle earlier, reads another pair of figures.
SETTLING = [20, 15, 10, 8, 6, 5, 4, 4, 3, 10, 7, 1, -2, 2, 0, -1, 1, 2, -1, -4]
LOCK_ERROR = 7 * PS
SPREAD = 11 * PS

# Other windows and what they would read, (lock error, spread) in ps
WRONG_WINDOWS = {"nine": (4, 6), "eleven": (10, 14), "one earlier": (10, 12)}

# The same in the other order: the largest error is the last one, -9 ps, and the
# tenth from the end is the largest value, so the figures are 9 and 12 ps.
ENDING = [20, 15, 10, 8, 6, 5, 4, 4, 3, 12, 3, 1, -2, 2, 0, -1, 1, 2, -1, -9]
ENDING_WINDOWS = {"nine": (9, 11), "eleven": (12, 21), "one earlier": (12, 14)}


def record(errors_ps, vdd=VDD):
    """ref and fb of a run whose feedback edge k lands errors_ps[k - 1] ps after
    reference edge k; the first pair is aligned, as the bench's first edge is
    left out. fb's edges are slower than ref's, so that only a crossing at half
    the supply reads the errors."""
    ref = [FIRST + k * loop.TREF for k in range(len(errors_ps) + 1)]
    fb = [ref[0]] + [edge + error * PS for edge, error in zip(ref[1:], errors_ps)]
    stop = ref[-1] + loop.TREF / 2
    return sample({"v(ref)": clock_points(ref, loop.TREF / 2, vdd),
                   "v(fb)": clock_points(fb, loop.TREF / 4, vdd, ramp=60e-12)}, stop)


def quiet(text):
    pass


def window_figures(errors_ps, first, last):
    chosen = errors_ps[first:last] if last else errors_ps[first:]
    return max(abs(e) for e in chosen), max(chosen) - min(chosen)


@pytest.mark.parametrize("errors_ps, figures, wrong", [(SETTLING, (7, 11), WRONG_WINDOWS),
                                                       (ENDING, (9, 12), ENDING_WINDOWS)])
def test_the_records_read_other_figures_in_every_other_window(errors_ps, figures, wrong):
    assert window_figures(errors_ps, -10, None) == figures
    assert window_figures(errors_ps, -9, None) == wrong["nine"]
    assert window_figures(errors_ps, -11, None) == wrong["eleven"]
    assert window_figures(errors_ps, -11, -1) == wrong["one earlier"]


# KNOWN ANSWERS

def test_lock_error_and_spread_of_the_last_ten_cycles():
    errors, error, spread = loop.settling_figures(record(SETTLING), VDD, quiet)
    assert errors == pytest.approx([e * PS for e in SETTLING], abs=1e-16)
    assert error == pytest.approx(LOCK_ERROR, abs=1e-16)
    assert spread == pytest.approx(SPREAD, abs=1e-16)


def test_the_largest_error_at_the_window_end_and_early():
    errors, error, spread = loop.settling_figures(record(ENDING), VDD, quiet)
    assert errors[-1] == pytest.approx(-9 * PS, abs=1e-16)
    assert error == pytest.approx(9 * PS, abs=1e-16)
    assert spread == pytest.approx(12 * PS, abs=1e-16)


def test_an_early_feedback_edge_counts_by_its_size():
    errors, error, spread = loop.settling_figures(record([-e for e in SETTLING]), VDD, quiet)
    assert errors[-1] == pytest.approx(4 * PS, abs=1e-16)
    assert error == pytest.approx(LOCK_ERROR, abs=1e-16)
    assert spread == pytest.approx(SPREAD, abs=1e-16)


def test_figures_follow_the_supply_level():
    _, error, spread = loop.settling_figures(record(SETTLING, vdd=0.665), 0.665, quiet)
    assert (error, spread) == pytest.approx((LOCK_ERROR, SPREAD), abs=1e-16)


def test_a_record_of_exactly_the_window_is_read():
    errors_ps = SETTLING[-9:]
    _, error, spread = loop.settling_figures(record(errors_ps), VDD, quiet)
    # ten reference edges: the aligned first one and the last nine errors
    assert error == pytest.approx(4 * PS, abs=1e-16)
    assert spread == pytest.approx(6 * PS, abs=1e-16)


# SHORT OR GARBLED RECORDS

def test_a_record_shorter_than_the_window_fails():
    with pytest.raises(MeasureError):
        loop.settling_figures(record(SETTLING[-8:]), VDD, quiet)


def garbled(kind):
    data = record(SETTLING)
    if kind == "nan":
        data["v(fb)"][len(data["time"]) // 2] = math.nan
    elif kind == "time":
        middle = len(data["time"]) // 2
        data["time"][middle], data["time"][middle + 1] = data["time"][middle + 1], data["time"][middle]
    elif kind == "short column":
        data["v(fb)"] = data["v(fb)"][:-3]
    elif kind == "missing fb edge":
        # fb held low over the fourth cycle from the end
        start = FIRST + (len(SETTLING) - 4) * loop.TREF - loop.TREF / 4
        data["v(fb)"] = [0.0 if start <= t < start + loop.TREF else v
                         for t, v in zip(data["time"], data["v(fb)"])]
    elif kind == "slipped":
        # fb half a period late from the fifth cycle from the end
        late = clock_points([FIRST] + [FIRST + k * loop.TREF + (loop.TREF / 2 if k > 15 else 0.0)
                                       for k in range(1, len(SETTLING) + 1)], loop.TREF / 4, VDD)
        data = sample({"v(ref)": list(zip(data["time"], data["v(ref)"])), "v(fb)": late},
                      data["time"][-1])
    elif kind == "no fb":
        del data["v(fb)"]
    return data


@pytest.mark.parametrize("kind", ["nan", "time", "short column", "missing fb edge", "slipped",
                                  "no fb"])
def test_a_garbled_record_fails(kind):
    with pytest.raises((MeasureError, KeyError)):
        loop.settling_figures(garbled(kind), VDD, quiet)


# BENCH

@pytest.fixture
def bench(monkeypatch, tmp_path):
    """main() with the lock search, trim and agreement replaced, and the settling
    run's data given."""
    corner = SimpleNamespace(vdd=VDD, kres=1.0)
    monkeypatch.setattr(loop, "Corner", lambda name, rundir: corner)
    monkeypatch.setattr(loop, "lock_state",
                        lambda corner, log, points=None, states=None: (4, {}, [], 6.4e9))
    monkeypatch.setattr(loop, "pump_currents", lambda corner, log: {c: (40 + 4 * c) * 1e-6
                                                                     for c in range(32)})
    monkeypatch.setattr(loop, "settling_deck", lambda *args: "")
    monkeypatch.setattr(loop, "agreement", lambda *args: 3.0)
    monkeypatch.setattr(loop, "forced_case", lambda *args: (4.5, -0.131, 0.142))
    monkeypatch.setattr(loop.spice, "COSTS", [])

    def arrange(data):
        monkeypatch.setattr(loop, "run", lambda *args, **kwargs: data)
        return loop.main(["--rundir", str(tmp_path)])

    return arrange


def printed(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def test_bench_prints_the_known_figures(bench, capsys):
    assert bench(record(SETTLING)) == 0
    assert printed(capsys.readouterr().out) == {"lock_error_ps": "7.000",
                                                "settle_spread_ps": "11.000",
                                                "agreement_step_pct": "3.00",
                                                "agreement_forced_pct": "4.50",
                                                "forced_vprop_low_mv": "-131.0",
                                                "forced_vprop_high_mv": "142.0",
                                                "agreement_pct": "4.50"}


@pytest.mark.parametrize("kind", ["nan", "missing fb edge", "slipped"])
def test_bench_with_a_garbled_record_prints_nothing_and_fails(bench, capsys, kind):
    assert bench(garbled(kind)) == 1
    assert printed(capsys.readouterr().out) == {}


def test_bench_with_a_short_record_prints_nothing_and_fails(bench, capsys):
    assert bench(record(SETTLING[-8:])) == 1
    assert printed(capsys.readouterr().out) == {}


# FORCED CASE

GHZ = 1e9
BASE = 4.0 * GHZ
SHIFT = 0.3 * GHZ
RING_HIGH = 100e-12


def forced_record(up_shift=SHIFT, down_shift=-SHIFT, vdd=VDD, slow=None, drop=None, stop_at=None):
    """ph0, vprop and vcm of a forced run whose ring runs at BASE, moved by
    up_shift over the high half of each forced-up cycle and by down_shift over
    that of each forced-down cycle, on the bench's schedule. Each cycle then adds
    up_shift or down_shift times half a period. Where slow is given, cycle k of
    a direction has its shift scaled by 1 - slow**(k + 1), as a state that has
    not settled. drop removes the ring edge nearest a time, and stop_at stops
    the ring."""
    period = loop.TREF
    times = loop.forced_schedule()
    pulses = []
    for first, count, shift in ((times["up_first"], loop.FORCED_UP, up_shift),
                                (times["down_first"], loop.FORCED_DOWN, down_shift)):
        for k in range(count):
            scale = 1.0 if slow is None else 1 - slow ** (k + 1)
            pulses.append((first + period / 4 + k * period, shift * scale))

    # phase at every breakpoint, exact because the frequency is constant between them
    marks = []
    for rise, shift in pulses:
        marks += [(rise, shift), (rise + period / 2, 0.0)]
    marks.append((times["stop"] + period, 0.0))
    moments, phases, frequency = [0.0], [0.0], BASE
    for moment, shift in marks:
        phases.append(phases[-1] + frequency * (moment - moments[-1]))
        moments.append(moment)
        frequency = BASE + shift
    rises = list(numpy.interp(numpy.arange(1, int(phases[-1])), phases, moments))
    rises = [t for t in rises if t < times["stop"] - 50e-12]
    if drop is not None:
        rises.remove(min(rises, key=lambda t: abs(t - drop)))
    if stop_at is not None:
        rises = [t for t in rises if t < stop_at]

    def vprop(t):
        for rise, shift in pulses:
            if rise <= t < rise + period / 2:
                return vdd / 2 + (0.1 if shift > 0 else -0.12)
        return vdd / 2

    columns = {"v(ph0)": clock_points(rises, RING_HIGH, vdd),
               "v(vprop)": vprop, "v(vcm)": lambda t: vdd / 2}
    return sample(columns, times["stop"], step=50e-12)


def test_forced_cycles_of_a_known_frequency_shift():
    added, base, (low, high) = loop.forced_figures(forced_record(), VDD)
    assert base == pytest.approx(BASE, rel=1e-9)
    expected = [0.6] * loop.FORCED_UP + [-0.6] * loop.FORCED_DOWN
    assert added == pytest.approx(expected, abs=1e-6)
    assert (low, high) == pytest.approx((-0.12, 0.1), abs=1e-9)
    assert loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN) == pytest.approx((0.6, -0.6),
                                                                                     abs=1e-6)


def test_forced_cycles_of_unequal_shifts_keep_their_direction():
    added, _, _ = loop.forced_figures(forced_record(up_shift=0.2 * GHZ, down_shift=-0.45 * GHZ),
                                      VDD)
    assert loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN) == pytest.approx((0.4, -0.9),
                                                                                     abs=1e-6)


def test_a_doubled_shift_reads_double():
    added, _, _ = loop.forced_figures(forced_record(up_shift=2 * SHIFT, down_shift=-2 * SHIFT), VDD)
    up, down = loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN)
    assert up == pytest.approx(1.2, abs=1e-6) and down == pytest.approx(-1.2, abs=1e-6)


def test_forced_cycles_follow_the_supply_level():
    added, base, _ = loop.forced_figures(forced_record(vdd=0.665), 0.665)
    assert base == pytest.approx(BASE, rel=1e-9)
    assert added[-1] == pytest.approx(-0.6, abs=1e-6)


def test_swapped_up_and_down_fail():
    added, _, _ = loop.forced_figures(forced_record(up_shift=-SHIFT, down_shift=SHIFT), VDD)
    with pytest.raises(MeasureError, match="forced-up"):
        loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN)


def test_a_state_that_has_not_settled_fails():
    # 0.3**2 leaves 9% of the shift in the last cycle, 30% in the one before
    added, _, _ = loop.forced_figures(forced_record(slow=0.3), VDD)
    with pytest.raises(MeasureError, match="no forced state"):
        loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN)


def test_a_state_within_the_repeat_share_is_read():
    # 0.01**2 leaves 0.01% of the shift in the last cycle, 1% in the one before
    added, _, _ = loop.forced_figures(forced_record(slow=0.01), VDD)
    up, down = loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN)
    assert up == pytest.approx(0.6 * (1 - 0.01 ** loop.FORCED_UP), abs=1e-6)
    assert down == pytest.approx(-0.6 * (1 - 0.01 ** loop.FORCED_DOWN), abs=1e-6)


def forced_garbled(kind):
    data = forced_record()
    last_up = loop.forced_schedule()["up_first"] + (loop.FORCED_UP - 1) * loop.TREF
    if kind == "nan":
        data["v(ph0)"][len(data["time"]) // 2] = math.nan
    elif kind == "no ph0":
        del data["v(ph0)"]
    elif kind == "no vprop":
        del data["v(vprop)"]
    elif kind == "short vcm":
        data["v(vcm)"] = data["v(vcm)"][:-5]
    elif kind == "missing edge":
        data = forced_record(drop=last_up + 2e-9)
    elif kind == "ring stops":
        data = forced_record(stop_at=last_up + loop.TREF + 2e-9)
    elif kind == "no base":
        data = forced_record()
        data["v(ph0)"] = [0.0 if t < loop.FORCED_BASE[1] else v
                          for t, v in zip(data["time"], data["v(ph0)"])]
    return data


@pytest.mark.parametrize("kind", ["nan", "no ph0", "no vprop", "short vcm", "missing edge",
                                  "ring stops", "no base"])
def test_a_garbled_forced_record_fails(kind):
    with pytest.raises(MeasureError):
        added, _, _ = loop.forced_figures(forced_garbled(kind), VDD)
        loop.forced_state(added, loop.FORCED_UP, loop.FORCED_DOWN)


@pytest.mark.parametrize("edges", [[], [1e-9, 1.25e-9, 1.5e-9], [1e-9, 1.5e-9, 1.25e-9, 1.75e-9, 2e-9]])
def test_added_cycles_needs_ascending_edges_around_each_bound(edges):
    with pytest.raises(MeasureError):
        loop.added_cycles(edges, 1.3e-9, 0.2e-9, 1, BASE)


@pytest.mark.parametrize("base", [0.0, -BASE, math.nan])
def test_added_cycles_needs_a_positive_base(base):
    edges = [k * 0.25e-9 for k in range(40)]
    with pytest.raises(MeasureError):
        loop.added_cycles(edges, 2e-9, 4e-9, 1, base)


def test_forced_state_needs_two_cycles_each_way():
    with pytest.raises(MeasureError):
        loop.forced_state([0.6, -0.6], 1, 1)
    with pytest.raises(MeasureError):
        loop.forced_state([0.6, 0.6, -0.6], 2, 2)


# MODEL SIDE

def linear_loop(kp=10e9, current=50e-6, swing=0.3):
    from model.params import Loop
    from model.prop import PropPath
    return Loop(frequency=None, cells=(), kp=None, r=1.5e3, cr=2e-12, icp_prop=(current,) * 32,
                prop={16: PropPath.line(kp)}, prop_swing=swing)


def test_model_forced_state_of_a_straight_path():
    # With a 50% duty current the mean offset is I R / 2, so a cycle adds
    # Kp I R Tref / 2 = 10 GHz/V x 75 mV x 2 ns = 1.5 cycles.
    added, starts = loop.forced_model(linear_loop(), 0, 64, 64)
    assert added[63] == pytest.approx(1.5, rel=1e-6)
    assert added[-1] == pytest.approx(-1.5, rel=1e-6)
    assert added[0] < added[1] < added[63]
    # A cycle starts a quarter period after the pulse, where R || Cr has relaxed
    # from I R / (1 + a) by exp(-Tref / 4 tau), with a = exp(-Tref / 2 tau).
    a, quarter = math.exp(-2 / 3), math.exp(-1 / 3)
    assert starts[0] == 0.0
    assert starts[63] == pytest.approx(0.075 * quarter / (1 + a), rel=1e-6)
    assert starts[-1] == pytest.approx(-0.075 * quarter / (1 + a), rel=1e-6)
    assert loop.forced_settings(linear_loop(), 0) == pytest.approx((starts[63], starts[-1]))


def test_model_forced_cycles_start_at_their_settings():
    model = linear_loop()
    settings = loop.forced_settings(model, 0)
    added, starts = loop.forced_model(model, 0, 3, 3, settings)
    assert starts[0] == pytest.approx(settings[0]) and starts[3] == pytest.approx(settings[1])
    assert added == pytest.approx([1.5] * 3 + [-1.5] * 3, rel=1e-6)
    swapped, _ = loop.forced_model(model, 0, 3, 3, settings[::-1])
    assert swapped[0] < 1.45 and swapped[3] > -1.45


def test_model_forced_cycles_add_up_to_the_calibration_count():
    from model.figures import CAL_CYCLES, calibration_count
    model = linear_loop()
    added, _ = loop.forced_model(model, 0, CAL_CYCLES, CAL_CYCLES)
    # The base adds exactly N cycles a reference cycle, so the count difference is
    # that of the floors of the added cycles alone (23.93 and 0.07 divider cycles).
    up, both = sum(added[:CAL_CYCLES]) / 16, sum(added) / 16
    assert (up, both) == pytest.approx((23.93, 0.067), abs=0.01)
    assert calibration_count(model, 16, 0, 4e9) == 2 * math.floor(up) - math.floor(both) == 46


def test_model_forced_state_stops_at_the_compliance():
    # I R = 75 mV against a 30 mV compliance: vprop sits at the bound for most of the pulse
    added, _ = loop.forced_model(linear_loop(swing=0.03), 0, 16, 16)
    assert 0 < added[15] < 10e9 * 0.03 * 4e-9
    assert added[-1] == pytest.approx(-added[15], rel=1e-6)


# WORSE OF TWO

def test_forced_share_is_the_worse_direction():
    assert loop.forced_share((1.1, -2.0), (1.0, -2.0)) == pytest.approx(10.0)
    assert loop.forced_share((1.0, -2.2), (1.0, -2.0)) == pytest.approx(10.0)
    assert loop.forced_share((0.9, -2.1), (1.0, -2.0)) == pytest.approx(10.0)
    assert loop.forced_share((1.0, -1.8), (1.0, -2.0)) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor", [((1.0,), (1.0, -2.0)), ((), ()),
                                               ((1.0, -2.0), (0.0, -2.0)),
                                               ((math.nan, -2.0), (1.0, -2.0)),
                                               ((1.0, -2.0), (1.0, math.inf))])
def test_forced_share_refuses_garbled_states(model, transistor):
    with pytest.raises(MeasureError):
        loop.forced_share(model, transistor)


@pytest.mark.parametrize("step, forced", [(3.0, 12.0), (12.0, 3.0)])
def test_agreement_is_the_worse_of_the_two_cases(step, forced):
    assert loop.worse_agreement(step, forced) == 12.0


@pytest.mark.parametrize("step, forced", [(math.nan, 3.0), (3.0, -1.0), (None, 3.0), (3.0, True)])
def test_agreement_refuses_a_value_that_is_no_percentage(step, forced):
    with pytest.raises(MeasureError):
        loop.worse_agreement(step, forced)
