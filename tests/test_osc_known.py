import re
from types import SimpleNamespace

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
    monkeypatch.setattr(osc, "Corner", lambda name, rundir: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(osc, "cpu_seconds", lambda: 0.0)

    def arrange(weights=FIRST_SET, fails=lambda multiple, code: False):
        def ring_frequency(corner, name, levels, vprop_offset=0.0, extra=(), ring_ics=""):
            if name == "osc_top":
                return RING_MAX, {}
            return ring(levels, weights) + KP * vprop_offset, {}

        def divides(corner, freq, code, log):
            multiple = round(freq / RING_MAX, 3)
            calls.append((multiple, code))
            return not fails(multiple, code)

        monkeypatch.setattr(osc, "ring_frequency", ring_frequency)
        monkeypatch.setattr(osc, "divides", divides)
        return osc.main(["--rundir", str(tmp_path)])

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
        points, vd, vu = real(corner, log)
        return {key: value for key, value in points.items() if key[0] != 5}, vd, vu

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
