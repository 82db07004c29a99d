import argparse
import sys

from model.figures import evaluate
from model.params import ModelError, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Loop figures of the z-domain model")
    parser.add_argument("parameters", help="JSON file of loop parameters")
    args = parser.parse_args(argv)
    log = lambda text: print(f"# {text}", flush=True)
    try:
        loop, scenario = load(args.parameters)
        figures, failures = evaluate(loop, scenario, log)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
