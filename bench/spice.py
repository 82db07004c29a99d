"""Writing and running ngspice decks for the command benches."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CORNERS = {"tt": ("tt", 0.70, 25, 1.0), "ss": ("ss", 0.665, 100, 1.15),
                  "ff": ("ff", 0.735, 0, 0.85)}
CROSSINGS = {"ss_cold": ("ss", 0.665, 0, 0.85), "ff_hot": ("ff", 0.665, 100, 1.15)}

# Each design corner with kwire = 2 in its header (build/corners/tt_w2.inc)
WIRE2 = {f"{name}_w2": values for name, values in DESIGN_CORNERS.items()}
OSDI = Path("asap7") / "models" / "osdi" / "bsimcmg.osdi"

# ngspice can exit 0 after a failed run, so its log is searched for these and for
# lines that begin with Error.
FAILURE_MARKS = ("simulation interrupted", "timestep too small", "simulation(s) aborted",
                 "no simulations run")


# rusage all prints these counts after every analysis.
COUNTS = {"points": "Transient timepoints", "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints", "iterations": "Total iterations"}

# Every attempt of every run in this process, in order, with its CPU seconds and
# the counts of its log (None where the attempt failed before printing them).
COSTS = []


class SimulationError(Exception):
    pass


def run_counts(text):
    """Time points, accepted and rejected steps and iterations from ngspice's rusage lines.

    The last value of each is taken, which is the analysis's own. A missing or
    unreadable count fails, because the run cannot be priced without it.
    """
    counts = {}
    for key, label in COUNTS.items():
        found = re.findall(rf"^{label} = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"no '{label}' line in the log")
        try:
            counts[key] = int(found[-1])
        except ValueError:
            raise SimulationError(f"'{label}' is no count ({found[-1]!r})") from None
    if counts["accepted"] + counts["rejected"] != counts["points"]:
        raise SimulationError(f"{counts['accepted']} accepted and {counts['rejected']} rejected "
                              f"time points do not add up to {counts['points']}")
    return counts


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def osdi_path():
    """The kit's BSIM-CMG model under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds asap7")
    path = Path(root) / OSDI
    if not path.is_file():
        raise SimulationError(f"no OSDI model at {path} (PDK_ROOT={root})")
    return path


class Corner:
    """The corner a bench runs at, from signoff's environment or the name of a design
    corner, a crossing or a design corner with doubled wire loads.

    Outside signoff, temp and vdd move a named corner to another temperature or
    supply with its own process and passives, as signoff's at = {...} does for a
    row; the header is then written into the run folder.
    """

    def __init__(self, name=None, rundir=None, temp=None, vdd=None):
        if os.environ.get("SIGNOFF_HEADER"):
            if temp is not None or vdd is not None:
                raise SimulationError("signoff sets the temperature and supply; "
                                      "give them through the row's at = {...}")
            self.name = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.kres = float(os.environ["SIGNOFF_KRES"])
            self.includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
            self.rundir = Path(os.environ["SIGNOFF_DIR"])
            self.signoff = True
        else:
            key = name or "tt"
            corners = {**DESIGN_CORNERS, **CROSSINGS, **WIRE2}
            if key not in corners:
                raise SimulationError(f"unknown corner {key}")
            osdi = osdi_path()
            self.name = key
            self.process, self.vdd, self.temp, self.kres = corners[key]
            netlists = sorted((ROOT / "build" / "netlist").glob("tsp_*.spice"))
            self.includes = [str(ROOT / "build" / "corners" / f"{key}.inc")]
            self.includes += [str(path) for path in netlists]
            self.rundir = Path(rundir) if rundir else ROOT / "build" / "work" / "bench" / key
            self.signoff = False
        self.kit_cells = str(ROOT / "build" / "netlist" / "kit_cells.spice")
        self.rundir.mkdir(parents=True, exist_ok=True)
        if temp is not None or vdd is not None:
            self.temp = self.temp if temp is None else float(temp)
            self.vdd = self.vdd if vdd is None else float(vdd)
            header = (self.rundir / "corner.inc").resolve()
            header.write_text(moved_header(self.includes[0], self.temp, self.vdd))
            self.includes[0] = str(header)
        if not self.signoff:
            (self.rundir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    def include_lines(self):
        lines = [f'.include "{path}"' for path in self.includes]
        lines.append(f'.include "{self.kit_cells}"')
        return "\n".join(lines)


def moved_header(path, temp, vdd):
    """A design corner's header with its temperature and supply replaced.

    The header must hold exactly one .temp line and one .param line that sets vdd;
    anything else fails, so that a moved corner never keeps the old values.
    """
    lines = Path(path).read_text().splitlines()
    temps = [k for k, line in enumerate(lines) if line.startswith(".temp ")]
    params = [k for k, line in enumerate(lines) if re.match(r"\.param .*\bvdd=\S+", line)]
    if len(temps) != 1 or len(params) != 1:
        raise SimulationError(f"{path}: expected one .temp line and one .param line with vdd")
    lines[temps[0]] = f".temp {temp:g}"
    lines[params[0]] = re.sub(r"\bvdd=\S+", f"vdd={vdd:g}", lines[params[0]])
    return "\n".join([f"* moved to {temp:g} C and {vdd:g} V from {Path(path).name}"] + lines) + "\n"


def run(corner, name, body, vectors, stop, step, options="", fallbacks=(), limit=None, halt=None):
    """Run one transient deck and return its vectors as lists, keyed by name.

    The run fails unless ngspice exits cleanly and the data reach the stop time.
    Where it fails, each fallback (other options, whether node-set hints stay, a
    step or None for the same, and optionally a step limit) is tried once in turn,
    and the log keeps every attempt. Without a limit the step is also the step
    limit. With halt, an ngspice condition such as "v(done) > 0.5", the run also
    ends at the first time point where the condition holds.
    """
    attempts = [(options, True, step, limit)]
    attempts += [tuple(fallback) + (None,) * (4 - len(fallback)) for fallback in fallbacks]
    halting = {} if halt is None else {"halt": halt}
    failures = []
    for number, (attempt_options, keep_hints, attempt_step, attempt_limit) in enumerate(attempts):
        analysis = f"tran {attempt_step or step} {stop}"
        if attempt_limit:
            analysis += f" 0 {attempt_limit}"
        try:
            return _run_once(corner, name, body, vectors, analysis, stop, attempt_options,
                             keep_hints, number, **halting)
        except SimulationError as error:
            failures.append(str(error))
    raise SimulationError("; ".join(failures))


def run_dc(corner, name, body, vectors, source, start, stop, step, options=""):
    """Run one DC sweep of a source and return its vectors as lists, keyed by name.

    The sweep values come back under "sweep". The run fails unless ngspice exits
    cleanly and the sweep reaches its stop value.
    """
    analysis = f"dc {source} {start:.12g} {stop:.12g} {step:.12g}"
    columns = _run_once(corner, name, body, vectors, analysis, stop, options, True, 0,
                        falling=step < 0)
    columns["sweep"] = columns.pop("time")
    return columns


def _run_once(corner, name, body, vectors, analysis, stop, options, keep_hints, number,
              falling=False, halt=None):
    data_file = corner.rundir / f"{name}.data"
    if data_file.exists():
        data_file.unlink()
    if not keep_hints:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(".nodeset"))
    deck = "\n".join([
        f"{name}",
        corner.include_lines(),
        body,
        f".options {options}" if options else "",
        ".control",
        *([] if halt is None else [f"stop when {halt}"]),
        analysis,
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file.name} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])
    deck_file = corner.rundir / f"{name}.sp"
    deck_file.write_text(deck)
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=corner.rundir,
                            capture_output=True, text=True)
    cost = {"run": name, "attempt": number, "cpu_s": cpu_seconds() - before}
    COSTS.append(cost)
    suffix = "" if number == 0 else f".{number}"
    (corner.rundir / f"{name}.log{suffix}").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")

    # A run stopped by its halt condition reports itself interrupted, which is
    # taken as its end only where ngspice also names the condition as met.
    halted = halt is not None and "condition met: stop" in (result.stdout + result.stderr).lower()
    for line in (result.stdout + result.stderr).splitlines():
        low = line.strip().lower()
        if halted and low == "tran simulation interrupted":
            continue
        if low.startswith("error") or any(mark in low for mark in FAILURE_MARKS):
            raise SimulationError(f"{name}: {line.strip()}")
    if not data_file.exists():
        raise SimulationError(f"{name}: no data written")
    columns = read_data(data_file, falling)
    for vector in vectors:
        if vector.lower() not in columns:
            raise SimulationError(f"{name}: no column {vector} in the data")
    end = columns["time"][-1]
    if not halted and ((end > stop + 1e-6 * abs(stop)) if falling
                       else (end < stop - 1e-6 * abs(stop))):
        raise SimulationError(f"{name}: stopped at {end:.4g} of {stop:.4g}")
    try:
        cost.update(run_counts(result.stdout))
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None
    return columns


def read_data(path, falling=False):
    """Columns of an ngspice wrdata file written with one scale and vector names.

    The scale (time, or the swept source of a DC run) is returned as "time". It must
    rise, or fall for a DC sweep run downward (falling).
    """
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    names = lines[0].split()
    if not names or len(set(names)) != len(names):
        raise SimulationError(f"{path}: unreadable header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}:{number}: a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise SimulationError(f"{path}: fewer than two points")
    scale = columns[names[0]]
    for earlier, later in zip(scale, scale[1:]):
        if (later > earlier) if falling else (later < earlier):
            raise SimulationError(f"{path}: {names[0]} is not "
                                  + ("descending" if falling else "ascending"))
    columns["time"] = columns.pop(names[0])
    return columns
