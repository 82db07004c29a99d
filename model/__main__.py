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
        figures = evaluate(loop, scenario, log)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if "move_hit_ps" not in figures:
        print("model: no pointer move in lock over the long lock, so move_hit has no figure",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
