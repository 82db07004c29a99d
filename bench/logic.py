#!/usr/bin/env python3
"""Logic benches: the closed-loop Verilator bench (logic) and the Icarus reset bench (reset)."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tsp_ctrl.sv"
BENCHES = {
    "logic": {"bench": ROOT / "tb" / "tb_tsp_loop.sv", "top": "tb_tsp_loop",
              "figures": ("failures", "cases")},
    "reset": {"bench": ROOT / "tb" / "tb_tsp_reset.sv", "top": "tb_tsp_reset",
              "figures": ("unknown_outputs",)},
}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """The named figures from the last lines of a bench's output, in order."""
    matches = [FIGURE.match(line.strip()) for line in text.splitlines()]
    printed = [(match.group(1), int(match.group(2))) for match in matches if match]
    missing = [name for name in names if name not in dict(printed)]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line in the bench's output")
    # The figures close the bench's own output (the simulator's finish notes
    # follow), so a bench that stopped early can't pass.
    if [name for name, _ in printed[-len(names):]] != list(names):
        raise BenchError(f"the bench's figures do not end with {', '.join(names)}")
    return dict(printed[-len(names):])


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def build_and_run(name, work):
    bench = BENCHES[name]
    work.mkdir(parents=True, exist_ok=True)
    if name == "logic":
        run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-WIDTH", "-Wno-UNUSED",
             "-Wno-INITIALDLY", "-Wno-ZERODLY", "--top-module", bench["top"], "-Mdir", "obj",
             "-o", bench["top"], str(bench["bench"]), str(RTL)], work, work / "build.log")
        return run([str(work / "obj" / bench["top"])], work, work / f"{name}.log")
    run(["iverilog", "-g2012", "-o", f"{bench['top']}.vvp", str(bench["bench"]), str(RTL)],
        work, work / "build.log")
    return run(["vvp", "-n", f"{bench['top']}.vvp"], work, work / f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="logic", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="accepted for a uniform command line; RTL has no corner")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / args.bench)
    try:
        output = build_and_run(args.bench, work)
        figures = read_figures(output, BENCHES[args.bench]["figures"])
    except (BenchError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("case ", "FAIL", "unknown ")):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
