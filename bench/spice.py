"""Writing and running ngspice decks for the command benches."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CORNERS = {"tt": ("tt", 0.70, 25, 1.0), "ss": ("ss", 0.665, 100, 1.15),
                  "ff": ("ff", 0.735, 0, 0.85)}
OSDI = "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi"


class SimulationError(Exception):
    pass


class Corner:
    """The corner a bench runs at, from signoff's environment or a design corner name."""

    def __init__(self, name=None, rundir=None):
        if os.environ.get("SIGNOFF_HEADER"):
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
            if key not in DESIGN_CORNERS:
                raise SimulationError(f"unknown design corner {key}")
            self.name = key
            self.process, self.vdd, self.temp, self.kres = DESIGN_CORNERS[key]
            netlists = sorted((ROOT / "build" / "netlist").glob("tsp_*.spice"))
            self.includes = [str(ROOT / "build" / "corners" / f"{key}.inc")]
            self.includes += [str(path) for path in netlists]
            self.rundir = Path(rundir) if rundir else ROOT / "build" / "work" / "bench" / key
            self.signoff = False
        self.kit_cells = str(ROOT / "build" / "netlist" / "kit_cells.spice")
        self.rundir.mkdir(parents=True, exist_ok=True)
        if not self.signoff:
            (self.rundir / ".spiceinit").write_text(f"set num_threads=1\n{OSDI}\n")

    def include_lines(self):
        lines = [f'.include "{path}"' for path in self.includes]
        lines.append(f'.include "{self.kit_cells}"')
        return "\n".join(lines)


def run(corner, name, body, vectors, stop, step, options="", fallbacks=()):
    """Run one transient deck and return its vectors as lists, keyed by name.

    The run fails unless ngspice exits cleanly and the data reach the stop time.
    Where it fails, each fallback (other options, whether node-set hints stay, and
    a step limit or None for the same) is tried once in turn, and the log keeps
    every attempt.
    """
    attempts = [(options, True, step)] + list(fallbacks)
    failures = []
    for number, (attempt_options, keep_hints, attempt_step) in enumerate(attempts):
        try:
            return _run_once(corner, name, body, vectors, stop, attempt_step or step,
                             attempt_options, keep_hints, number)
        except SimulationError as error:
            failures.append(str(error))
    raise SimulationError("; ".join(failures))


def _run_once(corner, name, body, vectors, stop, step, options, keep_hints, number):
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
        f"tran {step} {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file.name} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])
    deck_file = corner.rundir / f"{name}.sp"
    deck_file.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=corner.rundir,
                            capture_output=True, text=True)
    suffix = "" if number == 0 else f".{number}"
    (corner.rundir / f"{name}.log{suffix}").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low:
            raise SimulationError(f"{name}: {line.strip()}")
    if not data_file.exists():
        raise SimulationError(f"{name}: no data written")
    columns = read_data(data_file)
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: stopped at {columns['time'][-1]:.4g} s of {stop:.4g} s")
    return columns


def read_data(path):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
    if len(columns[names[0]]) < 2:
        raise SimulationError(f"{path}: fewer than two points")
    columns["time"] = columns.pop(names[0])
    return columns
