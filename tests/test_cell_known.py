import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import cell
from signals import sample

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
AC = 1e-18
UA = 1e-6

# The storage capacitance that cell_storage.spice gives at kcap = kwire = 1
CS = 2.10015e-12

# DRIVER
# ref and fb reach the blocks 8 ps after their sources cross half the supply.
DELAY = 8e-12


def pwl(deck, source):
    line = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", deck, re.M).group(1)
    values = [float(field) for field in line.split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def falls(points, level):
    """Times at which a PWL source falls through level; an inverter's output rises then."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 > level >= v1:
            found.append(t0 + (v0 - level) * (t1 - t0) / (v0 - v1))
    return found


# CELL
# A cell that is not held takes each pulse of the PFD: the pump's current times
# the phase offset, plus a net charge a cycle that depends on its level. Pulses
# 0 and 1 after the start carry 80 aC more, as a pump that is still settling would.
# Zero-offset pulses from 2 on scatter by half an aC about the net charge, so that
# the mean of pulses 2 to 5 is the net charge itself, and from 6 on they carry
# 1.5 aC more. A cell just released takes only a share of its first pulse.
SETTLING = 80 * AC
SCATTER = {2: -0.5 * AC, 3: 0.5 * AC, 4: 0.5 * AC, 5: -0.5 * AC}
LATE = 1.5 * AC


def up_current(v):
    return 11 * UA * (1 - 0.3 * (v - 0.35) / 0.35)


def down_current(v):
    return 10 * UA * (1 + 0.2 * (v - 0.35) / 0.35)


def transfer(v):
    """Current that a cell at v sinks from the mirror."""
    return 20 * UA * (v / VDD) ** 2


class Circuit:
    def __init__(self, net_charge, first_share=(0.8, 0.9), up=up_current, down=down_current,
                 ring=(3.0e9, 3e13), scatter=SCATTER, skew=0.0):
        self.net_charge = net_charge
        self.skew = skew
        self.scatter = scatter
        self.first_share = dict(zip(("up", "down"), first_share))
        self.up, self.down = up, down
        self.ring = ring
        self.runs = []

    def held(self, deck, index, time):
        for side in ("hi", "lo"):
            points = pwl(deck, f"V{side}{index}")
            if level_at(points, time) < VDD / 2:
                return True
        return False

    def pulse(self, level, offset, index):
        if offset > 0:
            charge = self.up(level) * offset
        elif offset < 0:
            charge = self.down(level) * offset
        else:
            charge = self.scatter.get(index, LATE if index >= 6 else 0.0)
        charge += self.net_charge(level)
        if index < 2:
            charge += SETTLING
        return charge

    def levels(self, deck):
        return {int(k): float(v) for k, v in re.findall(r"v\(xcell(\d)\.vc\)=(\S+)", deck)}

    def run(self, corner, name, body, vectors, stop, step, options="", fallbacks=()):
        self.runs.append(name)
        if name.startswith("cell_ring"):
            current = float(re.search(r"^Icells isum vss (\S+)", body, re.M).group(1))
            frequency = self.ring[0] + self.ring[1] * current
            rises = [k / frequency for k in range(1, int(stop * frequency) + 1)]
            points = [(0.0, 0.0)]
            for rise in rises:
                points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD), (rise + 0.5 / frequency - 5e-12, VDD),
                           (rise + 0.5 / frequency + 5e-12, 0.0)]
            return sample({"v(ph0)": points}, stop)
        start = self.levels(body)
        isum = sum(transfer(v) for v in start.values())
        columns = {"i(vcells)": [(0.0, isum), (stop, isum)],
                   "v(kcap_probe)": [(0.0, 1.0), (stop, 1.0)],
                   "v(kwire_probe)": [(0.0, 1.0), (stop, 1.0)]}
        if name.startswith("cell_park"):
            return sample(columns, stop)

        ref_src, fb_src = pwl(body, "Vref"), pwl(body, "Vfb")
        ref = [t + DELAY for t in falls(ref_src, VDD / 2)]
        fb = [t + DELAY + self.skew for t in falls(fb_src, VDD / 2)]
        columns["v(ref)"] = [(t + DELAY, VDD - v) for t, v in ref_src]
        columns["v(fb)"] = [(t + DELAY + self.skew, VDD - v) for t, v in fb_src]
        for index, level in start.items():
            points, vc, released = [(0.0, level)], level, False
            for k, (edge, fb_edge) in enumerate(zip(ref, fb)):
                if self.held(body, index, edge):
                    continue
                charge = self.pulse(level, fb_edge - edge, k)
                if self.held(body, index, 0.0) and not released:
                    released = True
                    charge *= self.first_share["up" if fb_edge > edge else "down"]
                points += [(edge, vc), (edge + abs(fb_edge - edge) + 50e-12, vc + charge / CS)]
                vc += charge / CS
            points.append((stop, vc))
            columns[f"v(xcell{index}.vc)"] = points
        return sample(columns, stop)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    corner = SimpleNamespace(vdd=VDD, kres=1.0, includes=[str(CASES / "cell_storage.spice")],
                             name="tt")
    monkeypatch.setattr(cell, "Corner", lambda name, rundir: corner)

    def arrange(circuit):
        monkeypatch.setattr(cell, "run", circuit.run)
        return cell.main(["--rundir", str(tmp_path)])

    return arrange


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def net_by_level(low, mid, high):
    table = {round(0.3 * VDD, 6): low * AC, round(0.5 * VDD, 6): mid * AC,
             round(0.7 * VDD, 6): high * AC}
    return lambda v: table.get(round(v, 6), 0.0)


# CHARGE

@pytest.mark.parametrize("charges, worst", [((12, -31, 25), 31), ((-40, 10, 20), 40),
                                            ((5, -10, 33), 33)])
def test_charge_is_the_worst_level_over_pulses_two_to_five(bench, capsys, charges, worst):
    assert bench(Circuit(net_by_level(*charges))) == 0
    figures = printed(capsys.readouterr().out)
    for name, charge in zip(("low", "mid", "high"), charges):
        assert figures[f"charge_{name}_ac"] == pytest.approx(charge, abs=0.05)
    assert figures["charge_ac"] == pytest.approx(worst, abs=0.05)


def test_pump_currents_from_the_offset_cycles(bench, capsys):
    assert bench(Circuit(net_by_level(12, -31, 25))) == 0
    # 11 uA up and 10 uA down at mid-swing
    assert printed(capsys.readouterr().out)["pump_ua"] == pytest.approx(10.0, abs=1e-3)


def test_the_weaker_pump_direction_is_printed(bench, capsys):
    circuit = Circuit(net_by_level(12, -31, 25), up=lambda v: 9 * UA * (1 + (v - 0.35)),
                      down=lambda v: 12 * UA)
    assert bench(circuit) == 0
    assert printed(capsys.readouterr().out)["pump_ua"] == pytest.approx(9.0, abs=1e-3)


def test_a_cell_still_settling_in_the_window_fails(bench, capsys):
    drifting = {2: -3 * AC, 3: -1 * AC, 4: 1 * AC, 5: 3 * AC}
    assert bench(Circuit(net_by_level(12, -31, 25), scatter=drifting)) == 1
    captured = capsys.readouterr()
    assert printed(captured.out) == {}
    assert "not settled" in captured.err


@pytest.mark.parametrize("skew, code", [(0.15e-12, 0), (0.25e-12, 1), (-0.25e-12, 1)])
def test_ref_and_fb_must_reach_the_pfd_within_a_fifth_of_a_ps(bench, capsys, skew, code):
    assert bench(Circuit(net_by_level(12, -31, 25), skew=skew)) == code
    if code:
        assert "apart at the PFD" in capsys.readouterr().err


# RELEASE

@pytest.mark.parametrize("shares", [(0.8, 0.9), (0.9, 0.8)])
def test_release_is_the_worse_first_pulse_against_an_active_cell(bench, capsys, shares):
    assert bench(Circuit(net_by_level(12, -31, 25), first_share=shares)) == 0
    out = capsys.readouterr().out
    assert printed(out)["release_pct"] == pytest.approx(80.0, abs=1e-3)
    up, down = (100 * share for share in shares)
    assert f"release: first pulse {up:.2f}% at 0.125 V, {down:.2f}% at 0.575 V" in out


# PARK

def test_park_shift_is_the_larger_rail_excursion(bench, capsys):
    assert bench(Circuit(net_by_level(12, -31, 25))) == 0
    figures = printed(capsys.readouterr().out)
    # cell 1 from 0.575 V to VDD moves the summed current more than cell 4 from
    # 0.125 V to ground, at a ring slope of 30 MHz/uA
    shift = (transfer(VDD) - transfer(VDD - cell.FLAT_ZONE)) * 3e13 / 1e6
    assert figures["park_mhz"] == pytest.approx(shift, rel=1e-3)


# MISSING OR GARBLED RUNS

def test_a_run_with_an_edge_missing_fails(bench, capsys):
    circuit = Circuit(net_by_level(12, -31, 25))
    real = circuit.run

    def short(corner, name, body, vectors, stop, step, options="", fallbacks=()):
        data = real(corner, name, body, vectors, stop, step, options, fallbacks)
        if name == "cell_charge_high":
            data["v(fb)"] = [v if t < 10e-9 else 0.0 for t, v in zip(data["time"], data["v(fb)"])]
        return data

    circuit.run = short
    assert bench(circuit) == 1
    assert printed(capsys.readouterr().out) == {}


def test_a_release_run_without_a_cell_fails(bench, capsys):
    circuit = Circuit(net_by_level(12, -31, 25))
    real = circuit.run

    def short(corner, name, body, vectors, stop, step, options="", fallbacks=()):
        data = real(corner, name, body, vectors, stop, step, options, fallbacks)
        if name == "cell_release":
            del data["v(xcell4.vc)"]
        return data

    circuit.run = short
    with pytest.raises(KeyError):
        bench(circuit)
