import json
import math
from dataclasses import dataclass, replace

import numpy as np

from model.oscillator import oscillator_from
from model.prop import PropPath


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    icp_up: float                  # A at N = reference_n
    icp_down: float
    cs: float                      # F
    leak: float = 0.0              # A, positive toward VDD
    net_charge: float = 0.0        # C a reference cycle at zero phase error, tuning only
    compliance_low: float = 0.0    # V, the pump stops here
    compliance_high: float = 0.7
    trip_high: float = 0.525       # cmp_hi at or above
    trip_low: float = 0.175        # cmp_lo at or below
    keeper_gain: float = 1.0       # this cell's keeper against the loop's keeper current


@dataclass(frozen=True)
class Loop:
    frequency: object              # F(p, vL, vU) in Hz, see model.oscillator
    cells: tuple
    kp: float                      # Hz/V of vprop - vcm at reference_n, from prop if given
    r: float                       # ohm
    cr: float                      # F
    icp_prop: tuple                # A for trim codes 0 to 31
    prop: dict = None              # N to PropPath, measured at each N's lock point
    vdd: float = 0.7
    vcm: float = 0.35
    prop_swing: float = 0.16       # V either side of vcm
    tref: float = 4e-9
    reference_n: int = 16          # Icp_i scales with N / reference_n
    reset_pulse: float = 40e-12
    guard_clip: float = 0.5e-9
    lock_window: float = 50e-12
    hold_resistance: float = 1.2e6
    hold_high: float = None        # V where a cell held high comes to rest, VDD if None
    hold_low: float = 0.0          # V where a cell held low comes to rest
    keeper: float = 0.0            # A, each keeper's current toward its rail
    knee_high: float = None        # V, L's knee flag at or above, VDD if None
    knee_low: float = 0.0          # V, U's knee flag at or below
    park_high: float = None        # V, L's own keeper at or above, VDD if None
    park_low: float = 0.0          # V, U's own keeper at or below
    cal_target: int = 51
    trim_reset: int = 16
    bias_wait: float = 256e-9
    preset_cycles: int = 16
    restart_hold_cycles: int = 12
    validate_edges: int = 8

    def __post_init__(self):
        for key in ("hold_high", "knee_high", "park_high"):
            if getattr(self, key) is None:
                object.__setattr__(self, key, self.vdd)

        # A loop given by tables takes its Kp from them, so a changed kp beside
        # them would be silently lost and is refused instead.
        if self.prop is not None:
            if self.reference_n not in self.prop:
                raise ModelError(f"no proportional table at N = {self.reference_n}")
            slope = self.prop[self.reference_n].slope()
            if self.kp is not None and not math.isclose(self.kp, slope, rel_tol=1e-9):
                raise ModelError(f"kp {self.kp:.6g} Hz/V differs from the table's slope "
                                 f"{slope:.6g} Hz/V at N = {self.reference_n}")
            object.__setattr__(self, "kp", slope)
        elif self.kp is None or not self.kp > 0:
            raise ModelError("the loop needs kp or a proportional table")

    @property
    def tau(self):
        return self.r * self.cr

    def icp_integral(self, index, n):
        cell = self.cells[index]
        scale = n / self.reference_n
        return cell.icp_up * scale, cell.icp_down * scale

    def prop_at(self, n):
        """The proportional path at N's lock point."""
        if self.prop is None:
            return PropPath.line(self.kp)
        if n not in self.prop:
            raise ModelError(f"no proportional table at N = {n}")
        return self.prop[n]

    def kp_at(self, n):
        return self.prop_at(n).slope()

    def k_prop(self, trim, n=None):
        """K_P at a trim code, with Kp as the slope at vcm at N (reference_n unless given)."""
        return self.kp_at(self.reference_n if n is None else n) * self.r * self.icp_prop[trim]


@dataclass(frozen=True)
class Scenario:
    dividers: tuple = (12, 16, 18)
    lock_tolerance: float = 5e-12
    hold_time: float = 5e-6
    restart_points: int = 16
    cold_cycles: int = 2500
    relock_cycles: int = 400
    settle_cycles: int = 150
    long_lock_cycles: int = 250000
    walk: float = 0.0              # Hz, triangular drift of the ring over the long lock
    seeds: tuple = (1,)
    trip_sigma: float = 0.0        # V, comparator offset, each trip point
    pump_sigma: float = 0.0        # relative, each pump current
    leak_sigma: float = 0.0        # A
    charge_sigma: float = 0.0      # C a cycle
    keeper_sigma: float = 0.0      # relative, each cell's keeper


# LOADING

def _number(table, key, where, default=None, positive=False):
    if key not in table:
        if default is None:
            raise ModelError(f"{where}: {key} is missing")
        return default
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise ModelError(f"{where}: {key} must be positive ({value!r})")
    return float(value)


CELL_KEYS = ("icp_up", "icp_down", "cs", "leak", "net_charge", "compliance_low",
             "compliance_high", "trip_high", "trip_low")


def _cell(table, where, vdd):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: a cell must be a table")
    unknown = set(table) - set(CELL_KEYS)
    if unknown:
        raise ModelError(f"{where}: unknown keys {sorted(unknown)}")
    values = {}
    for key in ("icp_up", "icp_down", "cs"):
        values[key] = _number(table, key, where, positive=True)
    for key in ("leak", "net_charge", "compliance_low"):
        values[key] = _number(table, key, where, default=0.0)
    values["compliance_high"] = _number(table, "compliance_high", where, default=vdd)
    values["trip_high"] = _number(table, "trip_high", where)
    values["trip_low"] = _number(table, "trip_low", where)
    if not values["compliance_low"] < values["trip_low"] < values["trip_high"] < values["compliance_high"]:
        raise ModelError(f"{where}: needs compliance_low < trip_low < trip_high < compliance_high")
    return Cell(**values)


LOOP_NUMBERS = ("kp", "r", "cr", "vdd", "vcm", "prop_swing", "tref", "reset_pulse", "guard_clip",
                "lock_window", "hold_resistance", "keeper", "bias_wait")
LOOP_COUNTS = ("reference_n", "cal_target", "trim_reset", "preset_cycles", "restart_hold_cycles",
               "validate_edges")


def _prop_tables(tables):
    """N to PropPath from {"N": [[offset, frequency], ...]}."""
    if not isinstance(tables, dict) or not tables:
        raise ModelError("parameters: prop must map each N to its table")
    paths = {}
    for key, points in tables.items():
        if not (isinstance(key, str) and key.isdigit() and 12 <= int(key) <= 18 and int(key) % 2 == 0):
            raise ModelError(f"prop: {key!r} is no divider (even, 12 to 18)")
        try:
            paths[int(key)] = PropPath(points)
        except ValueError as error:
            raise ModelError(f"prop at N = {key}: {error}") from error
    return paths


def loop_from(table):
    if not isinstance(table, dict):
        raise ModelError("parameters: the top level must be a table")
    # runs names the simulation behind each measured value and is not read further.
    known = set(LOOP_NUMBERS) | set(LOOP_COUNTS) | {"oscillator", "cells", "cell", "icp_prop",
                                                    "scenario", "runs", "hold_high", "hold_low",
                                                    "prop", "knee_high", "knee_low", "park_high",
                                                    "park_low"}
    unknown = set(table) - known
    if unknown:
        raise ModelError(f"parameters: unknown keys {sorted(unknown)}")

    values = {}
    defaults = Loop.__dataclass_fields__
    # proportional path, a table at each N or one slope
    if ("kp" in table) == ("prop" in table):
        raise ModelError("parameters: give either kp or prop, the proportional tables")
    values["prop"] = _prop_tables(table["prop"]) if "prop" in table else None
    for key in LOOP_NUMBERS:
        if key == "kp" and values["prop"] is not None:
            values[key] = None
            continue
        required = key in ("kp", "r", "cr")
        default = None if required else float(defaults[key].default)
        values[key] = _number(table, key, "parameters", default=default,
                              positive=key not in ("keeper",))
    for key in LOOP_COUNTS:
        value = _number(table, key, "parameters", default=float(defaults[key].default))
        if value != int(value) or value < 0:
            raise ModelError(f"parameters: {key} must be a whole number ({value!r})")
        values[key] = int(value)

    # hold levels, the rails unless measured
    values["hold_high"] = _number(table, "hold_high", "parameters", default=values["vdd"])
    values["hold_low"] = _number(table, "hold_low", "parameters", default=0.0)
    if not 0.0 <= values["hold_low"] < values["vdd"] / 2 < values["hold_high"] <= values["vdd"]:
        raise ModelError("parameters: needs 0 <= hold_low < VDD/2 < hold_high <= VDD")

    # keeper flags, which never stand unless measured
    flags = {"knee_high": values["vdd"], "knee_low": 0.0, "park_high": values["vdd"],
             "park_low": 0.0}
    for key, default in flags.items():
        values[key] = _number(table, key, "parameters", default=default)
    if not (0.0 <= values["park_low"] <= values["knee_low"] < values["vdd"] / 2
            < values["knee_high"] <= values["park_high"] <= values["vdd"]):
        raise ModelError("parameters: needs 0 <= park_low <= knee_low < VDD/2 < knee_high "
                         "<= park_high <= VDD")

    # pump codes
    codes = table.get("icp_prop")
    if not isinstance(codes, list) or len(codes) != 32:
        raise ModelError("parameters: icp_prop must list 32 currents, one a trim code")
    for code, current in enumerate(codes):
        _number({"icp_prop": current}, "icp_prop", f"parameters, trim code {code}", positive=True)
    # The codes are taken as measured, rising or not, because calibration is a
    # binary search that ends wherever the pump's own law leads it.
    values["icp_prop"] = tuple(float(c) for c in codes)

    # cells
    vdd = values["vdd"]
    if "cells" in table:
        cells = table["cells"]
        if not isinstance(cells, list) or len(cells) != 8:
            raise ModelError("parameters: cells must list 8 cells")
        values["cells"] = tuple(_cell(c, f"cell {k + 1}", vdd) for k, c in enumerate(cells))
    elif "cell" in table:
        values["cells"] = (_cell(table["cell"], "cell", vdd),) * 8
    else:
        raise ModelError("parameters: cell or cells is missing")

    if "oscillator" not in table:
        raise ModelError("parameters: oscillator is missing")
    try:
        values["frequency"] = oscillator_from(table["oscillator"], vdd)
    except (TypeError, ValueError, KeyError) as error:
        raise ModelError(f"oscillator: {error}") from error
    return Loop(**values)


def scenario_from(table):
    table = table.get("scenario", {})
    if not isinstance(table, dict):
        raise ModelError("scenario must be a table")
    unknown = set(table) - set(Scenario.__dataclass_fields__)
    if unknown:
        raise ModelError(f"scenario: unknown keys {sorted(unknown)}")
    values = {}
    for key, spec in Scenario.__dataclass_fields__.items():
        if key not in table:
            continue
        if key in ("dividers", "seeds"):
            items = table[key]
            if not isinstance(items, list) or not items or any(
                    isinstance(i, bool) or not isinstance(i, int) for i in items):
                raise ModelError(f"scenario: {key} must list whole numbers")
            values[key] = tuple(items)
        elif isinstance(spec.default, int):
            value = _number(table, key, "scenario", positive=True)
            if value != int(value):
                raise ModelError(f"scenario: {key} must be a whole number")
            values[key] = int(value)
        else:
            values[key] = _number(table, key, "scenario")
    scenario = Scenario(**values)
    if any(n % 2 or not 12 <= n <= 18 for n in scenario.dividers):
        raise ModelError("scenario: dividers must be even, 12 to 18")
    return scenario


def load(path):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error
    loop = loop_from(table)
    scenario = scenario_from(table)
    for n in scenario.dividers:
        loop.prop_at(n)
    return loop, scenario


# MISMATCH

def with_mismatch(loop, seed, trip_sigma=0.0, pump_sigma=0.0, leak_sigma=0.0, charge_sigma=0.0,
                  keeper_sigma=0.0):
    generator = np.random.default_rng(seed)
    # Keepers draw from a stream of their own, so that a seed gives the same
    # offsets and pump currents with or without keeper mismatch.
    keepers = np.random.default_rng([seed, 1])
    cells = []
    for cell in loop.cells:
        # Plain floats hold the same values as numpy's and are much faster to add.
        draw = [float(value) for value in generator.standard_normal(6)]
        draw.append(float(keepers.standard_normal()))
        cells.append(replace(
            cell,
            trip_high=cell.trip_high + trip_sigma * draw[0],
            trip_low=cell.trip_low + trip_sigma * draw[1],
            icp_up=cell.icp_up * (1 + pump_sigma * draw[2]),
            icp_down=cell.icp_down * (1 + pump_sigma * draw[3]),
            leak=cell.leak + leak_sigma * draw[4],
            net_charge=cell.net_charge + charge_sigma * draw[5],
            keeper_gain=cell.keeper_gain * (1 + keeper_sigma * draw[6])))
    return replace(loop, cells=tuple(cells))
