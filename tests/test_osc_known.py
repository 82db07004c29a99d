import re
from types import SimpleNamespace

import numpy
import pytest

import osc
from measure import MeasureError
from signals import clock_points, sample

VDD = 0.7
VU, VD = 0.57 * VDD, 0.43 * VDD
RING_MAX = 8.0e9
KP = 5e9

# CELLS
# Each cell adds its weight times its level over VDD to a base frequency. Unequal
# weights give each pair of bands its own overlap: the least is that of bands 6
# and 7 (8.60%) with the first set and that of bands 1 and 2 (9.82%) with the second.
BASE = 1.0e9
GHZ = 1e9
FIRST_SET = tuple(w * GHZ for w in (0.40, 0.60, 0.45, 0.55, 0.50, 0.70, 0.35, 0.65))
SECOND_SET = tuple(w * GHZ for w in (0.70, 0.30, 0.45, 0.55, 0.50, 0.60, 0.55, 0.65))


def ring(levels, weights):
    return BASE + sum(weights[k - 1] * level / VDD for k, (level, _) in levels.items())


def band_ends(weights):
    """Bottom and top of each band from the cells' levels, written out here."""
    bands = {}
    for p in range(1, 8):
        below = sum(weights[:p - 1])
        bands[p] = (BASE + below + weights[p - 1] * VD / VDD,
                    BASE + below + weights[p - 1] + weights[p] * VU / VDD)
    return bands


def least_overlap(bands):
    shares = []
    for p in range(1, 7):
        narrower = min(bands[p][1] - bands[p][0], bands[p + 1][1] - bands[p + 1][0])
        shares.append(100 * (bands[p][1] - bands[p + 1][0]) / narrower)
    return min(shares), shares.index(min(shares)) + 1


def test_the_weight_sets_put_the_least_overlap_at_either_end():
    assert least_overlap(band_ends(FIRST_SET)) == pytest.approx((8.596, 6), abs=1e-3)
    assert least_overlap(band_ends(SECOND_SET)) == pytest.approx((9.825, 1), abs=1e-3)


# BENCH

@pytest.fixture
def bench(monkeypatch, tmp_path):
    """main() with each ring run replaced by the cell model and each divider run by
    a rule; every divider call is kept."""
    calls = []
    monkeypatch.setattr(osc, "Corner", lambda name, rundir, temp=None, vdd=None: SimpleNamespace(
        vdd=VDD, process="tt", temp=25.0, kres=1.0))
    monkeypatch.setattr(osc, "cpu_seconds", lambda: 0.0)

    def arrange(weights=FIRST_SET, fails=lambda multiple, code: False, mode=()):
        def ring_frequency(corner, name, levels, vprop_offset=0.0, extra=(), ring_ics=""):
            return ring(levels, weights) + KP * vprop_offset, {}

        def staircase_frequencies(corner, name, cases):
            return [RING_MAX if case == "osc_top" else ring(levels, weights) + KP * offset
                    for case, levels, offset in cases]

        def divides(corner, freq, code, log):
            multiple = round(freq / RING_MAX, 3)
            calls.append((multiple, code))
            return not fails(multiple, code)

        monkeypatch.setattr(osc, "ring_frequency", ring_frequency)
        monkeypatch.setattr(osc, "staircase_frequencies", staircase_frequencies)
        monkeypatch.setattr(osc, "divides", divides)
        return osc.main(["--rundir", str(tmp_path), *mode])

    arrange.calls = calls
    return arrange


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("weights", [FIRST_SET, SECOND_SET], ids=["first", "second"])
def test_band_edges_and_overlap_of_known_cells(bench, capsys, weights):
    assert bench(weights) == 0
    figures = printed(capsys.readouterr().out)
    bands = band_ends(weights)
    assert figures["fmin_ghz"] == pytest.approx(bands[1][0] / 1e9, abs=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(bands[7][1] / 1e9, abs=1e-4)
    assert figures["overlap_pct"] == pytest.approx(least_overlap(bands)[0], abs=0.006)


def test_known_cells_give_these_figures(bench, capsys):
    assert bench(FIRST_SET) == 0
    figures = printed(capsys.readouterr().out)
    # band 1 from cell 1 at vd; band 7 to cells 1 to 7 at VDD and cell 8 at vu
    assert figures["fmin_ghz"] == pytest.approx(1.0 + 0.40 * 0.43, abs=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(1.0 + 3.55 + 0.65 * 0.57, abs=1e-4)
    # bands 6 and 7 share 0.14 of cell 7's 0.35 GHz, and band 7 spans 0.57 of
    # cells 7 and 8
    assert figures["overlap_pct"] == pytest.approx(100 * 0.14 * 0.35 / (0.57 * 1.0), abs=0.006)


@pytest.mark.parametrize("weights", [FIRST_SET, SECOND_SET], ids=["first", "second"])
def test_range_mode_gives_the_lowest_and_highest_band_ends_alone(bench, capsys, weights):
    assert bench(weights, mode=["--range"]) == 0
    figures = printed(capsys.readouterr().out)
    bands = band_ends(weights)
    assert sorted(figures) == ["fmax_ghz", "fmin_ghz"]
    assert figures["fmin_ghz"] == pytest.approx(bands[1][0] / 1e9, abs=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(bands[7][1] / 1e9, abs=1e-4)
    assert bench.calls == []


@pytest.mark.parametrize("weights", [FIRST_SET, SECOND_SET], ids=["first", "second"])
def test_bands_mode_gives_the_band_figures_without_dividers(bench, capsys, weights):
    assert bench(weights, mode=["--bands"]) == 0
    figures = printed(capsys.readouterr().out)
    bands = band_ends(weights)
    assert sorted(figures) == ["fmax_ghz", "fmin_ghz", "overlap_pct"]
    assert figures["overlap_pct"] == pytest.approx(least_overlap(bands)[0], abs=0.006)
    assert bench.calls == []


def test_range_mode_with_a_failed_ring_run_fails(bench, monkeypatch, capsys):
    def broken(corner, name, cases):
        raise osc.SimulationError("osc_range: ngspice exited with 1")

    monkeypatch.setattr(osc, "range_points",
                        lambda corner, log: broken(corner, "osc_range", []))
    assert bench(FIRST_SET, mode=["--range"]) == 1
    assert printed(capsys.readouterr().out) == {}


def test_range_and_bands_modes_exclude_each_other(bench):
    with pytest.raises(SystemExit):
        bench(FIRST_SET, mode=["--range", "--bands"])


# DIVIDER SEARCH

CODES = (0, 1, 2, 3)


def test_every_code_is_divided_at_every_tested_frequency(bench, capsys):
    assert bench() == 0
    assert sorted(bench.calls) == sorted((multiple, code) for multiple in (1.1, 2.0) for code in CODES)
    figures = printed(capsys.readouterr().out)
    assert figures["divider_margin_pct"] == pytest.approx(100.0)
    assert "divider_fail_ghz" not in figures


@pytest.mark.parametrize("code", CODES)
def test_one_code_failing_at_twice_the_top_names_the_bracket(bench, capsys, code):
    assert bench(fails=lambda multiple, tried: tried == code and multiple >= 1.8) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["divider_margin_pct"] == pytest.approx(55.0)
    assert figures["divider_fail_ghz"] == pytest.approx(16.0)
    assert sorted(bench.calls) == sorted((multiple, tried) for multiple in (1.1, 2.0, 1.55)
                                         for tried in CODES)


@pytest.mark.parametrize("code", CODES)
def test_one_code_failing_at_the_first_frequency_brackets_downward(bench, capsys, code):
    assert bench(fails=lambda multiple, tried: tried == code and multiple >= 1.05) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["divider_margin_pct"] == pytest.approx(0.0)
    assert figures["divider_fail_ghz"] == pytest.approx(8.8)


def test_every_code_failing_prints_the_whole_margin_lost(bench, capsys):
    assert bench(fails=lambda multiple, code: code == 3) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["divider_margin_pct"] == pytest.approx(-100.0)
    assert figures["divider_fail_ghz"] == pytest.approx(8.0)


# DIVISION

def divider_run(ratio_of=lambda m1, m0: 2 * (6 + 2 * m1 + m0), delay=30e-12, first_extra=0):
    """A run function whose fb divides the deck's clock by ratio_of(m1, m0) from the
    reset's release, with first_extra clock periods more between its first two edges."""
    def fake(corner, name, body, vectors, stop, step, options="", fallbacks=()):
        freq = float(re.search(r"^Vclk clk_src 0 SIN\(\S+ \S+ (\S+)", body, re.M).group(1))
        pins = re.search(r"^Xdivm vdd vss q rst (\S+) (\S+) fb tsp_divm$", body, re.M)
        m1, m0 = (1 if pin == "vdd" else 0 for pin in pins.groups())
        release = float(re.search(r"^Vrst rst_src 0 PWL\(0 0 (\S+) 0", body, re.M).group(1))
        period = ratio_of(m1, m0) / freq
        rises, t = [], release + delay + period
        while t < stop:
            rises.append(t)
            t += period
        rises[1:] = [rise + first_extra / freq for rise in rises[1:]]
        return sample({"v(fb)": clock_points(rises, period / 2, VDD)}, stop)

    return fake


@pytest.mark.parametrize("freq", [8.8e9, 16e9])
@pytest.mark.parametrize("code", CODES)
def test_a_divider_at_its_own_ratio_divides_correctly(monkeypatch, freq, code):
    monkeypatch.setattr(osc, "run", divider_run())
    assert osc.divides(SimpleNamespace(vdd=VDD), freq, code, lambda text: None) is True


@pytest.mark.parametrize("code", CODES)
def test_a_divider_one_off_its_ratio_is_wrong(monkeypatch, code):
    for error in (-2, 2):
        monkeypatch.setattr(osc, "run", divider_run(lambda m1, m0: 2 * (6 + 2 * m1 + m0) + error))
        assert osc.divides(SimpleNamespace(vdd=VDD), 8.8e9, code, lambda text: None) is False


def test_a_divider_with_its_pins_swapped_is_wrong(monkeypatch):
    monkeypatch.setattr(osc, "run", divider_run(lambda m1, m0: 2 * (6 + 2 * m0 + m1)))
    outcomes = [osc.divides(SimpleNamespace(vdd=VDD), 8.8e9, code, lambda text: None)
                for code in CODES]
    assert outcomes == [True, False, False, True]


@pytest.mark.parametrize("code", CODES)
def test_a_divider_whose_first_division_after_reset_is_wrong_fails(monkeypatch, code):
    monkeypatch.setattr(osc, "run", divider_run(first_extra=2))
    assert osc.divides(SimpleNamespace(vdd=VDD), 16e9, code, lambda text: None) is False


def test_a_divider_that_never_starts_is_wrong(monkeypatch):
    monkeypatch.setattr(osc, "run", divider_run(delay=1e-6))
    assert osc.divides(SimpleNamespace(vdd=VDD), 8.8e9, 2, lambda text: None) is False


def test_a_garbled_divider_run_fails(monkeypatch):
    good = divider_run()

    def garbled(*args, **kwargs):
        data = good(*args, **kwargs)
        data["time"] = data["time"][::-1]
        return data

    monkeypatch.setattr(osc, "run", garbled)
    with pytest.raises(MeasureError):
        osc.divides(SimpleNamespace(vdd=VDD), 8.8e9, 1, lambda text: None)


# BAND POINTS

def test_a_missing_band_fails_the_bench(bench, monkeypatch, capsys):
    real = osc.band_points

    def short(corner, log):
        points, top, vd, vu = real(corner, log)
        return {key: value for key, value in points.items() if key[0] != 5}, top, vd, vu

    monkeypatch.setattr(osc, "band_points", short)
    assert bench(FIRST_SET) == 1
    assert printed(capsys.readouterr().out) == {}


# RING FREQUENCY
# The cells' operating point gives their summed current, and the ring run with
# that current in their place runs at 3 GHz plus 30 MHz/uA, and 5 GHz/V of vprop.
# Its first edges, up to 0.7 ns, come 10% slower, as a ring that is still starting.

def cell_current(level):
    return 20e-6 * (level / VDD) ** 2


def ring_runs(calls):
    def fake(corner, name, body, vectors, stop, step, options="", fallbacks=()):
        calls.append(name)
        if name.endswith("_op"):
            levels = [float(v) for v in re.findall(r"v\(xcell\d\.vc\)=(\S+)", body)]
            data = {"time": [0.0, 1e-14], "i(vcells)": [sum(map(cell_current, levels))] * 2}
            data.update({f"v({node})": [0.3, 0.3] for node in osc.BIAS_NODES})
            return data
        current = float(re.search(r"^Icells isum vss (\S+)", body, re.M).group(1))
        offset = float(re.search(r"^Vprop vprop vcm (\S+)", body, re.M).group(1))
        frequency = 3e9 + 3e13 * current + KP * offset
        rises, t = [], 0.35e-9
        while t < stop:
            rises.append(t)
            t += (1.1 if t < 0.7e-9 else 1.0) / frequency
        return sample({"v(ph0)": clock_points(rises, 0.5 / frequency, VDD, ramp=10e-12)}, stop)

    return fake


@pytest.mark.parametrize("offset", [0.0, 0.16, -0.16])
def test_ring_frequency_from_the_cells_current(monkeypatch, offset):
    calls = []
    monkeypatch.setattr(osc, "run", ring_runs(calls))
    levels = osc.band_levels(3, 0.4, 0.1, VDD)
    frequency, _ = osc.ring_frequency(SimpleNamespace(vdd=VDD), "osc_case", levels, offset)
    # cells 1 and 2 at VDD, 3 at 0.4 V and 4 at 0.1 V
    current = 2 * 20e-6 + cell_current(0.4) + cell_current(0.1)
    assert frequency == pytest.approx(3e9 + 3e13 * current + KP * offset, rel=1e-9)
    assert calls == ["osc_case_op", "osc_case"]


def test_a_ring_that_stops_fails(monkeypatch):
    real = ring_runs([])

    def stopped(*args, **kwargs):
        data = real(*args, **kwargs)
        if "v(ph0)" in data:
            data["v(ph0)"] = [v if t < 1.0e-9 else 0.0 for t, v in zip(data["time"], data["v(ph0)"])]
        return data

    monkeypatch.setattr(osc, "run", stopped)
    with pytest.raises(MeasureError):
        osc.ring_frequency(SimpleNamespace(vdd=VDD), "osc_case", osc.band_levels(3, 0.4, 0.1, VDD))


# RING STAIRCASE
# The same ring and cells, with every band end and the top read from one run of
# the cells' current. The ring follows the sink and vprop at once, and its first
# edges come 10% slower. Each operating point gives bias levels of its own, so
# the run's starting levels show which point it started from.

PS = 1e-12


def pwl_of(body, source):
    fields = re.search(rf"^{source} .*PWL\(([^)]*)\)", body, re.M).group(1).split()
    values = [float(field) for field in fields]
    return values[::2], values[1::2]


def ring_law(current, offset):
    return 3e9 + 3e13 * current + KP * offset


def staircase_runs(calls, delay=0.0, stall=None):
    def fake(corner, name, body, vectors, stop, step, options="", fallbacks=(), limit=None):
        calls.append((name, body))
        if name.endswith("_op"):
            levels = [float(v) for v in re.findall(r"v\(xcell\d\.vc\)=(\S+)", body)]
            current = sum(map(cell_current, levels))
            data = {"time": [0.0, 1e-14], "i(vcells)": [current] * 2}
            data.update({f"v({node})": [0.3 + 1e3 * current] * 2 for node in osc.BIAS_NODES})
            return data
        times = numpy.arange(0.0, stop + 0.25 * PS, 0.5 * PS)
        sink, prop = pwl_of(body, "Icells"), pwl_of(body, "Vprop")
        late = [t + delay if t > 0 else 0.0 for t in sink[0]]
        rates = ring_law(numpy.interp(times, late, sink[1]), numpy.interp(times, late, prop[1]))
        rates[times < 0.7e-9] /= 1.1
        if stall:
            rates[(times > stall[0]) & (times < stall[1])] = 0.0
        phase = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (rates[1:] + rates[:-1]) * 0.5 * PS)])
        return {"time": times.tolist(), "v(ph0)": (VDD / 2 * (1 - numpy.cos(2 * numpy.pi * phase))).tolist()}

    return fake


def expected_points():
    vu, vd = osc.VU_SHARE * VDD, osc.VD_SHARE * VDD
    points = {}
    for p in range(1, 8):
        for v_low, v_up in ((vd, 0.0), (VDD, vu)):
            levels = osc.band_levels(p, v_low, v_up, VDD)
            points[(p, v_low, v_up)] = sum(cell_current(level) for level, _ in levels.values())
    return points


def test_band_ends_and_top_of_a_known_staircase(monkeypatch):
    calls = []
    monkeypatch.setattr(osc, "run", staircase_runs(calls))
    points, top, _, _ = osc.band_points(SimpleNamespace(vdd=VDD), lambda text: None)
    currents = expected_points()
    assert points.keys() == currents.keys()
    for key, current in currents.items():
        assert points[key] == pytest.approx(ring_law(current, 0.0), rel=2e-4)
    # the top has every cell at VDD
    assert top == pytest.approx(ring_law(8 * cell_current(VDD), osc.PROP_SWING), rel=2e-4)
    names = [name for name, _ in calls]
    assert len(names) == 16 and names[-1] == "osc_ring"
    assert all(name.endswith("_op") for name in names[:-1])

    # the run starts at the bias levels of the lowest current, the bottom of band 1
    lowest = min(currents.values())
    assert f"v(isum)={0.3 + 1e3 * lowest:.9g}" in calls[-1][1]


def test_cases_in_either_order_keep_their_own_frequencies(monkeypatch):
    monkeypatch.setattr(osc, "run", staircase_runs([]))
    cases = [(f"osc_case{k}", osc.band_levels(p, level, 0.1, VDD), offset)
             for k, (p, level, offset) in enumerate([(6, 0.5, 0.0), (2, 0.2, 0.0), (4, 0.6, 0.1)])]
    for ordered in (cases, cases[::-1]):
        found = osc.staircase_frequencies(SimpleNamespace(vdd=VDD), "osc_ring", ordered)
        for (_, levels, offset), frequency in zip(ordered, found):
            current = sum(cell_current(level) for level, _ in levels.values())
            assert frequency == pytest.approx(ring_law(current, offset), rel=2e-4)


def test_staircase_windows_follow_the_deck():
    windows = osc.staircase_windows(5)
    assert windows[0] == (osc.SETTLED, osc.STOP)
    for (_, end), (start, _) in zip(windows, windows[1:]):
        assert start - osc.STAIRCASE_SETTLE == pytest.approx(end)
    currents = [10e-6, 20e-6, 35e-6, 50e-6, 60e-6]
    offsets = [0.0, 0.0, 0.0, 0.0, 0.16]
    deck = osc.staircase_deck(SimpleNamespace(vdd=VDD), currents, offsets, {"vcm": 0.35})
    sink, prop = pwl_of(deck, "Icells"), pwl_of(deck, "Vprop")
    for (start, end), current, offset in zip(windows, currents, offsets):
        begin = start - osc.STAIRCASE_SETTLE + osc.STAIRCASE_RAMP
        for t in (begin, end):
            assert numpy.interp(t, *sink) == pytest.approx(current)
            assert numpy.interp(t, *prop) == pytest.approx(offset)


def test_a_staircase_read_late_misses_its_levels(monkeypatch):
    # sources late by most of a hold put the level before in each window
    late = osc.STAIRCASE_HOLD - 0.5 * osc.STAIRCASE_SETTLE
    monkeypatch.setattr(osc, "run", staircase_runs([], delay=late))
    points, top, _, _ = osc.band_points(SimpleNamespace(vdd=VDD), lambda text: None)
    currents = expected_points()
    lowest = min(currents, key=currents.get)
    assert points[lowest] == pytest.approx(ring_law(currents[lowest], 0.0), rel=2e-4)
    wrong = [key for key in currents if points[key] != pytest.approx(ring_law(currents[key], 0.0), rel=1e-3)]
    assert len(wrong) == 13
    assert top != pytest.approx(ring_law(8 * cell_current(VDD), osc.PROP_SWING), rel=1e-2)


def test_a_ring_that_stalls_in_one_level_fails(monkeypatch):
    start, end = osc.staircase_windows(15)[6]
    monkeypatch.setattr(osc, "run", staircase_runs([], stall=(start - 0.1e-9, end)))
    with pytest.raises(MeasureError, match="rising edge"):
        osc.band_points(SimpleNamespace(vdd=VDD), lambda text: None)


@pytest.mark.parametrize("damage", ["reversed", "nan", "short"])
def test_a_garbled_staircase_fails(monkeypatch, damage):
    real = staircase_runs([])

    def garbled(*args, **kwargs):
        data = real(*args, **kwargs)
        if "v(ph0)" in data:
            if damage == "reversed":
                data["time"] = data["time"][::-1]
            elif damage == "nan":
                data["v(ph0)"][len(data["v(ph0)"]) // 2] = float("nan")
            else:
                data["v(ph0)"] = data["v(ph0)"][:-1]
        return data

    monkeypatch.setattr(osc, "run", garbled)
    with pytest.raises(MeasureError):
        osc.band_points(SimpleNamespace(vdd=VDD), lambda text: None)
