import math
import re
from types import SimpleNamespace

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
    monkeypatch.setattr(loop, "lock_state", lambda corner, log, points=None: (4, {}, [], 6.4e9))
    monkeypatch.setattr(loop, "pump_currents", lambda corner, log: {c: (40 + 4 * c) * 1e-6
                                                                     for c in range(32)})
    monkeypatch.setattr(loop, "settling_deck", lambda *args: "")
    monkeypatch.setattr(loop, "agreement", lambda *args: 3.0)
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
                                                "agreement_pct": "3.00"}


@pytest.mark.parametrize("kind", ["nan", "missing fb edge", "slipped"])
def test_bench_with_a_garbled_record_prints_nothing_and_fails(bench, capsys, kind):
    assert bench(garbled(kind)) == 1
    assert printed(capsys.readouterr().out) == {}


def test_bench_with_a_short_record_prints_nothing_and_fails(bench, capsys):
    assert bench(record(SETTLING[-8:])) == 1
    assert printed(capsys.readouterr().out) == {}
