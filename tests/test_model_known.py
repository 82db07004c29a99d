import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

import model.figures as model_figures
from measure import MeasureError
from model.params import scenario_from
from signals import clock_points, sample

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench_known", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UA = 1e-6
NA = 1e-9
MV = 1e-3
PS = 1e-12
VDD = 0.7
CORNER = SimpleNamespace(vdd=VDD, kres=1.0, name="tt", process="tt")


def quiet(text):
    pass


# SCENARIO SETS
# Every case of the model's figures is replaced by a known value, with one case
# worse than the others. The worst case moves over every divider, cell state and
# seed, so that a case left out of the sweep changes a printed figure.
DIVIDERS = (12, 16, 18)
STATES = (1, 2)
SEEDS = (1, 2, 3)
CASES = [(n, tuning) for n in DIVIDERS for tuning in STATES]


def scenario():
    table = {"vdd": VDD, "cell": {"trip_high": 0.45, "trip_low": 0.25, "leak": -1e-10,
                                  "net_charge": 4e-18}}
    frequency = lambda p, v_low, v_up: 3e9 + 1e9 * v_low + 1e9 * v_up
    return scenario_from({"scenario": bench.scenario_for(table, frequency)})


@pytest.fixture
def cases(monkeypatch):
    visited = []

    def arrange(worst_case, worst_seed, worst_n):
        def cold_lock(loop, scenario, n):
            pll = SimpleNamespace(pointer=4, moves=[], errors=[(0.0, 0.0)], time=5e-6)
            return (2e-6 if n == worst_n else 1e-6), pll

        def response_at(loop, n, trim, p, levels):
            worst = levels == worst_case
            return ((5e6 if worst else 10e6), (2.0 if worst else 1.0)), 1e9

        def relock(loop, scenario, n, trim, tuning):
            visited.append((n, tuning))
            return (1e-6 if (n, tuning) == worst_case else 0.5e-6), 0.25

        def move_hit(loop, scenario, n, trim, seed):
            return (3e-12 if seed == worst_seed else 1e-12), 10 * seed

        monkeypatch.setattr(model_figures, "cold_lock", cold_lock)
        monkeypatch.setattr(model_figures, "calibrate", lambda loop, n, base: (11, 0, False))
        monkeypatch.setattr(model_figures, "lock_point", lambda loop, n, tuning: (4, (n, tuning)))
        monkeypatch.setattr(model_figures, "response_at", response_at)
        monkeypatch.setattr(model_figures, "relock", relock)
        monkeypatch.setattr(model_figures, "move_hit", move_hit)
        loop = SimpleNamespace(reference_n=16, tref=4e-9, k_prop=lambda trim, n=None: 0.8e9,
                               kp_at=lambda n: 10e9)
        return model_figures.evaluate(loop, scenario(), quiet)

    arrange.visited = visited
    return arrange


@pytest.mark.parametrize("index", range(len(CASES)))
def test_every_divider_state_and_seed_reaches_the_figures(cases, index):
    worst_case, worst_seed, worst_n = CASES[index], SEEDS[index % 3], DIVIDERS[index % 3]
    figures, failures = cases(worst_case, worst_seed, worst_n)
    assert failures == []
    assert figures["cold_lock_ns"] == pytest.approx(2000.0)
    assert figures["relock_ns"] == pytest.approx(1000.0)
    assert figures["peaking_db"] == pytest.approx(2.0)
    assert figures["bandwidth_min_mhz"] == pytest.approx(5.0)
    assert figures["bandwidth_max_mhz"] == pytest.approx(10.0)
    assert figures["move_hit_ps"] == pytest.approx(3.0)
    # ten moves for seed 1, twenty for 2 and thirty for 3
    assert figures["moves"] == 60


def test_each_case_is_taken_once(cases):
    cases(CASES[0], 1, 12)
    assert sorted(cases.visited) == sorted(CASES)


# CELL SWEEP
# A cell whose every current changes with the level, so that each figure is read
# at its own level: mid-swing for the currents, the hold fit over 0.385 to 0.63 V.
LEVELS = [round(0.02 + 0.005 * k, 6) for k in range(137)]


def ramp(v, low, high):
    return min(max((v - low) / (high - low), 0.0), 1.0)


def leak(v):
    return -0.2 * NA - 1.0 * NA * (v - 0.35) / 0.35


def hold_current(v):
    """1.2 Mohm over the fit, 0.6 Mohm below it and 3 Mohm above."""
    if v < 0.385:
        return (VDD - 0.385) / 1.2e6 + (0.385 - v) / 0.6e6
    if v > 0.63:
        return (VDD - 0.63) / 1.2e6 - (v - 0.63) / 3e6
    return (VDD - v) / 1.2e6


def keeper(v, current, knee, park):
    """A keeper's current, off between knee and park with ramps of 10 mV at both
    ends; near mid-swing it changes by current over 0.35 V, and from 0.1 V away on
    it stays at current, so that the flags lie exactly at knee and park."""
    distance = abs(v - 0.35)
    outer = 1 - ramp(distance, abs(knee - 0.35) - 0.005, abs(knee - 0.35) + 0.005)
    back = ramp(distance, abs(park - 0.35) - 0.005, abs(park - 0.35) + 0.005)
    slope = (v - 0.35) / 0.35 * (1 - ramp(distance, 0.05, 0.1))
    return current * (1 + slope) * max(outer, back)


def sweep_data():
    """Columns in ngspice's signs: current into a forced node flows into its source."""
    down = [9 * UA * ramp(v, 0.05, 0.15) for v in LEVELS]
    source = [30 * UA * (1 - ramp(v, 0.6, 0.7)) for v in LEVELS]
    keep_up = [keeper(v, 5 * NA, 0.482, 0.541) for v in LEVELS]
    keep_down = [keeper(v, 7 * NA, 0.183, 0.152) for v in LEVELS]
    idle = [leak(v) for v in LEVELS]
    return {
        "sweep": list(LEVELS),
        f"i(vforce{bench.SWEPT})": idle,
        "i(vmeter)": [-40 * UA * (v - 0.1) if v > 0.1 else 0.0 for v in LEVELS],
        f"i(vforce{bench.PUMP_CELLS['up']})": [i + s for i, s in zip(idle, source)],
        f"i(vforce{bench.PUMP_CELLS['down']})": [i - d for i, d in zip(idle, down)],
        f"i(vforce{bench.PUMP_CELLS['hold']})": [hold_current(v) for v in LEVELS],
        f"i(vforce{bench.PUMP_CELLS['keep_up']})": [i + k for i, k in zip(idle, keep_up)],
        f"i(vforce{bench.PUMP_CELLS['keep_down']})": [i - k for i, k in zip(idle, keep_down)],
        "v(vu)": [0.4] * len(LEVELS),
        "v(vd)": [0.3] * len(LEVELS),
        "v(isum)": [0.3 + 0.1 * v for v in LEVELS],
        "v(kcap_probe)": [1.0] * len(LEVELS),
        "v(kwire_probe)": [1.0] * len(LEVELS),
    }


@pytest.fixture
def model_bench(monkeypatch):
    monkeypatch.setattr(bench, "netlist_capacitance", lambda corner, subckt, node, params: 2e-12)
    monkeypatch.setattr(bench, "cpu_seconds", lambda: 0.0)
    return bench.ModelBench(CORNER, quiet)


def half_of(data, start, stop):
    """The points of a sweep from start to stop, in the order the run takes them."""
    low, high = min(start, stop), max(start, stop)
    keep = [k for k, v in enumerate(data["sweep"]) if low - 1e-9 <= v <= high + 1e-9]
    if start > stop:
        keep.reverse()
    return {name: [values[k] for k in keep] for name, values in data.items()}


def test_cell_figures_of_a_known_sweep(model_bench, monkeypatch):
    calls = []

    def run_dc(corner, name, body, vectors, source, start, stop, step, options=""):
        calls.append((name, source, start, stop, step))
        return half_of(sweep_data(), start, stop)

    monkeypatch.setattr(bench, "run_dc", run_dc)
    figures = model_bench.cells()
    assert calls == [("model_cell_sweep", "Vlevel", 0.02, pytest.approx(0.35), 5e-3),
                     ("model_cell_sweep_down", "Vlevel", VDD, pytest.approx(0.35), -5e-3)]
    assert figures["icp_down"] == pytest.approx(9 * UA)
    assert figures["icp_up"] == pytest.approx(9 * UA)
    assert figures["leak"] == pytest.approx(-0.2 * NA)
    # 5 nA up and 7 nA down at mid-swing
    assert (figures["keeper_up"], figures["keeper_down"]) == pytest.approx((5 * NA, 7 * NA))
    assert figures["keeper"] == pytest.approx(6 * NA)
    assert (figures["knee_high"], figures["park_high"]) == pytest.approx((0.482, 0.541), abs=1e-9)
    assert (figures["knee_low"], figures["park_low"]) == pytest.approx((0.183, 0.152), abs=1e-9)
    assert figures["isum"] == pytest.approx(0.335)
    assert figures["hold_resistance"] == pytest.approx(1.2e6, rel=1e-9)
    # the sink falls from 9 uA at 0.15 V to nothing at 0.05 V and is half at 0.1 V
    assert figures["compliance_low"] == pytest.approx(0.10, abs=1e-9)
    # the source's 30 uA falls to nothing over 0.6 to 0.7 V and meets 4.5 uA at 0.685 V
    assert figures["compliance_high"] == pytest.approx(0.685, abs=1e-9)
    assert (figures["vu"], figures["vd"]) == (0.4, 0.3)
    transfer = dict((round(v, 3), i) for v, i in figures["transfer"])
    # 40 uA/V from 0.1 V
    assert transfer[0.35] == pytest.approx(10 * UA)
    assert (transfer[0.6] - transfer[0.2]) / 0.4 == pytest.approx(40 * UA)
    assert figures["cs"] == figures["cr"] == 2e-12


def test_a_sweep_that_stops_short_fails(model_bench, monkeypatch):
    def run_dc(corner, name, body, vectors, source, start, stop, step, options=""):
        data = half_of(sweep_data(), start, stop)
        return {name: values[:40] for name, values in data.items()}

    monkeypatch.setattr(bench, "run_dc", run_dc)
    with pytest.raises(MeasureError):
        model_bench.cells()


# COMPARATORS
# The comparators latch at each rising edge of their clock and decide once the
# level has passed the trip point; their outputs rise 30 ps after that edge.

def pulse_rises(deck):
    """Rising edges of the inverted PULSE reference, i.e. of the comparator clock."""
    fields = re.search(r"^Vref ref 0 PULSE\(([^)]*)\)", deck, re.M).group(1).split()
    _, _, delay, rise, fall, width, period = (bench.cell.spice_number(f) for f in fields)
    first = delay + rise / 2
    return [first + k * period for k in range(200)]


def ramp_of(deck, index):
    fields = re.search(rf"^Vramp{index} \S+ 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
    values = [float(field) for field in fields]
    points = list(zip(values[::2], values[1::2]))

    def level(t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1] if t > points[-1][0] else points[0][1]

    return level


def comparator_run(trip_high, trip_low, halts=None):
    """Comparators that decide at the first clock edge past their trips. The run
    ends at its halt, the first point where both outputs stand above it, and
    halts records each halt condition."""
    def transient(name, body, vectors, stop, step, options, fallbacks=(), halt=None):
        clock = [t for t in pulse_rises(body) if t < stop]
        high, low = ramp_of(body, 1), ramp_of(body, 2)
        decide_high = next(t for t in clock if high(t) > trip_high)
        decide_low = next(t for t in clock if low(t) < trip_low)
        data = sample({"v(clk)": clock_points(clock, 0.5e-9, VDD),
                       "v(cmp_hi1)": clock_points([decide_high + 30e-12], stop, VDD),
                       "v(cmp_lo2)": clock_points([decide_low + 30e-12], stop, VDD)}, stop, 1e-12)
        if halts is not None:
            halts.append(halt)
        if halt:
            level = float(re.fullmatch(r"v\(decided\) > (\S+)", halt).group(1))
            end = next(k for k, t in enumerate(data["time"])
                       if t > bench.CMP_START and min(data["v(cmp_hi1)"][k], data["v(cmp_lo2)"][k]) > level)
            data = {column: values[:end + 1] for column, values in data.items()}
        return data

    return transient


@pytest.mark.parametrize("shift", [k * 0.25 * MV for k in range(16)])
def test_trips_are_read_within_one_step_on_the_right_side(model_bench, monkeypatch, shift):
    vu, vd = 0.4, 0.3
    trip_high, trip_low = vu + 7 * MV + shift, vd - 5 * MV - shift
    monkeypatch.setattr(model_bench.runs, "transient", comparator_run(trip_high, trip_low))
    high, low = model_bench.comparators(vu, vd, 20 * UA)
    assert 0.0 <= high - trip_high < 2 * MV + 1e-9
    assert 0.0 <= trip_low - low < 2 * MV + 1e-9


def test_comparator_run_halts_once_both_have_decided(model_bench, monkeypatch):
    halts = []
    monkeypatch.setattr(model_bench.runs, "transient", comparator_run(0.4 + 5 * MV, 0.3 - 7 * MV, halts))
    high, low = model_bench.comparators(0.4, 0.3, 20 * UA)
    assert 0.0 <= high - (0.4 + 5 * MV) < 2 * MV + 1e-9
    assert 0.0 <= (0.3 - 7 * MV) - low < 2 * MV + 1e-9
    assert halts == [f"v(decided) > {VDD / 2:.6g}"]
    body, _ = bench.comparator_deck(CORNER, 0.4, 0.3, 20 * UA)
    line = next(text for text in body.splitlines() if text.startswith("Bdecided"))
    assert "min(v(cmp_hi1), v(cmp_lo2))" in line and f"time > {bench.CMP_START:.6g}" in line


def test_a_comparator_that_never_decides_fails(model_bench, monkeypatch):
    monkeypatch.setattr(model_bench.runs, "transient", comparator_run(0.4 + 5 * MV, 0.3 - 5 * MV))
    real = model_bench.runs.transient

    def silent(*args, **kwargs):
        data = real(*args, **kwargs)
        data["v(cmp_lo2)"] = [0.0] * len(data["time"])
        return data

    monkeypatch.setattr(model_bench.runs, "transient", silent)
    with pytest.raises(MeasureError):
        model_bench.comparators(0.4, 0.3, 20 * UA)


# PFD
# up rises at ref and dn at fb, and both fall a reset pulse after the later one;
# up falls an offset later still. The two zero-error cycles (1 and 2) have resets
# of 38 and 42 ps and offsets of 0.5 and 1.5 ps, the first cycle after enable a
# 60 ps reset and the last a 25 ps one, and every other cycle 40 ps and 1 ps.
# upi follows up, clipped at 0.6 ns.
RESET = 40 * PS
OFFSET = 1 * PS
CLIP = 0.6e-9
RESETS = {0: 60 * PS, 1: 38 * PS, 2: 42 * PS, 6: 25 * PS}
OFFSETS = {1: 0.5 * PS, 2: 1.5 * PS}


def pfd_run(ignore=0):
    """ignore: the sign of the small errors that this PFD does not follow (0 for none)."""
    def transient(name, body, vectors, stop, step, options, fallbacks=(), halt=None):
        def falls(source):
            fields = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", body, re.M).group(1).split()
            values = [float(field) for field in fields]
            points = list(zip(values[::2], values[1::2]))
            return [t0 + (t1 - t0) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:])
                    if v0 > VDD / 2 >= v1]

        ref, fb = falls("Vref"), falls("Vfb")
        up, dn, upi = [], [], []
        for k, (r, f) in enumerate(zip(ref, fb)):
            if ignore and 0 < abs(f - r) < 5 * PS and (f - r) * ignore > 0:
                f = r
            end = max(r, f) + RESETS.get(k, RESET)
            offset = OFFSETS.get(k, OFFSET)
            up.append((r, end + offset))
            dn.append((f, end))
            upi.append((r, min(end + offset, r + CLIP)))

        def wave(pulses):
            points = [(0.0, 0.0)]
            for rise, fall in pulses:
                points += [(rise - 2e-12, 0.0), (rise + 2e-12, VDD), (fall - 2e-12, VDD),
                           (fall + 2e-12, 0.0)]
            return points

        return sample({"v(up)": wave(up), "v(dn)": wave(dn), "v(upi)": wave(upi)}, stop)

    return transient


def test_pfd_figures_of_a_known_pfd(model_bench, monkeypatch):
    monkeypatch.setattr(model_bench.runs, "transient", pfd_run())
    figures = model_bench.pfd()
    assert figures["reset_pulse"] == pytest.approx(RESET, abs=0.01 * PS)
    assert figures["static_offset"] == pytest.approx(OFFSET, abs=0.01 * PS)
    assert figures["dead_zone"] == 0.0
    assert figures["guard_clip"] == pytest.approx(CLIP, abs=0.01 * PS)


@pytest.mark.parametrize("ignore", [1, -1], ids=["late", "early"])
def test_a_pfd_deaf_to_small_errors_of_one_sign_has_a_dead_zone(model_bench, monkeypatch, ignore):
    monkeypatch.setattr(model_bench.runs, "transient", pfd_run(ignore))
    assert model_bench.pfd()["dead_zone"] == pytest.approx(2 * PS, abs=1e-18)


def test_a_pfd_run_without_upi_pulses_fails(model_bench, monkeypatch):
    real = pfd_run()

    def flat(*args, **kwargs):
        data = real(*args, **kwargs)
        data["v(upi)"] = [0.0] * len(data["time"])
        return data

    monkeypatch.setattr(model_bench.runs, "transient", flat)
    with pytest.raises(MeasureError):
        model_bench.pfd()


# TRANSFER SLOPE
# The case's ring runs 2.22 to 5.82 GHz over 40 to 120 uA (45 MHz/uA), and each
# cell adds 6 uA over 0.1 to 0.6 V (12 uA/V), so a cell tunes at 540 MHz/V
# anywhere inside its knees, and K_I is that times 11 uA over 1.8 pF.

def test_kt_and_k_int_from_the_transfer_slope():
    from model.params import load

    loop, _ = load(Path(__file__).resolve().parent / "cases" / "model_loop.json")
    kt, k_int = bench.summary(loop, quiet)
    assert kt == pytest.approx(540e6, rel=1e-6)
    assert k_int == pytest.approx(540e6 * 11e-6 / 1.8e-12, rel=1e-6)


# RING STAIRCASE
# The ring runs at 2 GHz plus 45 MHz/uA of the cells' current plus 3 GHz/V of
# vprop above vcm, and follows both sources at once. Each of the nine points and
# the top must come back at its own level's frequency.

def pwl_of(deck, source):
    fields = re.search(rf"^{source} .*PWL\(([^)]*)\)", deck, re.M).group(1).split()
    values = [float(field) for field in fields]
    points = list(zip(values[::2], values[1::2]))
    return lambda t: float(numpy.interp(t, [p[0] for p in points], [p[1] for p in points]))


def ring_law(current, vprop):
    return 2e9 + 4.5e13 * current + 3e9 * vprop


def staircase_run(law=ring_law, stall=None):
    def transient(name, body, vectors, stop, step, options, fallbacks=()):
        current, vprop = pwl_of(body, "Icells"), pwl_of(body, "Vprop")
        times = numpy.arange(0.0, stop + 0.5 * PS, 0.5 * PS)
        rates = numpy.array([law(current(t), vprop(t)) for t in times])
        if stall:
            rates[(times > stall[0]) & (times < stall[1])] = 0.0
        phase = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (rates[1:] + rates[:-1]) * 0.5 * PS)])
        return {"time": times.tolist(), "v(ph0)": (VDD / 2 * (1 - numpy.cos(2 * numpy.pi * phase))).tolist()}

    return transient


CURRENTS = [10 * UA + 7 * UA * k for k in range(bench.RING_POINTS)]


def test_ring_table_of_a_known_staircase(model_bench, monkeypatch):
    monkeypatch.setattr(model_bench.runs, "transient", staircase_run())
    ring, top = model_bench.ring_table(CURRENTS, 0.2)
    assert [i for i, _ in ring] == CURRENTS
    for current, frequency in ring:
        assert frequency == pytest.approx(ring_law(current, 0.0), rel=2e-4)
    assert top == pytest.approx(ring_law(CURRENTS[-1], 0.2), rel=2e-4)


def test_ring_table_reads_each_level_after_its_own_step(model_bench, monkeypatch):
    # The same ring with its sources late by most of a hold reads the level before.
    late = bench.RING_HOLD - 0.5 * bench.RING_SETTLE
    shifted = staircase_run()

    def transient(name, body, vectors, stop, step, options, fallbacks=()):
        pattern = r"(\d[\d.e+-]*) (-?[\d.e+-]+)"
        delayed = []
        for line in body.splitlines():
            if line.startswith(("Icells", "Vprop")):
                head, points = line.split("PWL(")
                pairs = re.findall(pattern, points)
                line = head + "PWL(" + " ".join(
                    f"{float(t) + late if float(t) > 0 else 0.0:.6g} {v}" for t, v in pairs) + ")"
            delayed.append(line)
        return shifted(name, "\n".join(delayed), vectors, stop, step, options)

    monkeypatch.setattr(model_bench.runs, "transient", transient)
    ring, top = model_bench.ring_table(CURRENTS, 0.2)
    assert ring[1][1] != pytest.approx(ring_law(CURRENTS[1], 0.0), rel=1e-2)
    assert top != pytest.approx(ring_law(CURRENTS[-1], 0.2), rel=1e-2)


def test_a_ring_that_stalls_in_one_level_fails(model_bench, monkeypatch):
    start, end = bench.ring_windows()[4]
    monkeypatch.setattr(model_bench.runs, "transient", staircase_run(stall=(start - 0.1e-9, end)))
    with pytest.raises(MeasureError, match="rising edge"):
        model_bench.ring_table(CURRENTS, 0.2)


def test_ring_windows_follow_the_staircase():
    windows = bench.ring_windows()
    assert len(windows) == bench.RING_POINTS + 1
    assert windows[0] == (bench.osc.SETTLED, bench.osc.STOP)
    for (_, end), (start, _) in zip(windows, windows[1:]):
        assert start - bench.RING_SETTLE == pytest.approx(max(end, bench.osc.STOP))
    deck = bench.ring_staircase_deck(CORNER, CURRENTS, 0.2)
    current, vprop = pwl_of(deck, "Icells"), pwl_of(deck, "Vprop")
    for (start, end), expected in zip(windows, CURRENTS + [CURRENTS[-1]]):
        assert current(start) == pytest.approx(expected) and current(end) == pytest.approx(expected)
    assert [vprop(start) for start, _ in windows] == [0.0] * bench.RING_POINTS + [pytest.approx(0.2)]


# PROPORTIONAL STAIRCASES
# The same ring, run through each N's staircase in one run: every level of every
# N must come back at its own current and offset.

def test_prop_tables_of_a_known_staircase(model_bench, monkeypatch):
    monkeypatch.setattr(model_bench.runs, "transient", staircase_run())
    ring = [(current, ring_law(current, 0.0)) for current in CURRENTS]
    tables = model_bench.prop_paths(ring)
    assert sorted(tables) == list(bench.GRID_DIVIDERS)
    for n, table in tables.items():
        current = (n / bench.TREF - 2e9) / 4.5e13
        assert [x for x, _ in table] == sorted([0.0] + [x for x, _ in bench.GRID_STEPS])
        for offset, frequency in table:
            assert frequency == pytest.approx(ring_law(current, offset), rel=2e-4)


def test_a_ring_that_stalls_in_one_staircase_fails(model_bench, monkeypatch):
    _, start, end = bench.prop_windows(len(bench.GRID_DIVIDERS))[1][3]
    monkeypatch.setattr(model_bench.runs, "transient", staircase_run(stall=(start - 0.1e-9, end)))
    ring = [(current, ring_law(current, 0.0)) for current in CURRENTS]
    with pytest.raises(MeasureError, match="rising edge"):
        model_bench.prop_paths(ring)


def test_prop_windows_follow_the_staircase():
    runs = bench.prop_windows(3)
    assert runs[0] == bench.grid_windows()
    for earlier, later in zip(runs, runs[1:]):
        assert later[0][1] - bench.RING_SETTLE == pytest.approx(earlier[-1][2])
        assert later[0][2] - later[0][1] == pytest.approx(bench.RING_HOLD - bench.RING_SETTLE)
        assert [x for x, _, _ in later[1:]] == [x for x, _, _ in earlier[1:]]
        assert [b - a for _, a, b in later[1:]] == pytest.approx([b - a for _, a, b in earlier[1:]])
    currents = [20 * UA, 30 * UA, 40 * UA]
    deck = bench.prop_staircase_deck(CORNER, currents)
    current, vprop = pwl_of(deck, "Icells"), pwl_of(deck, "Vprop")
    for expected, windows in zip(currents, runs):
        for offset, start, end in windows:
            for time in (start, end):
                assert current(time) == pytest.approx(expected)
                assert vprop(time) == pytest.approx(offset, abs=1e-12)
