"""python3 -m biowur.model pattern|gain, as signoff's command benches."""

import argparse
import math
import sys

from . import bench
from .spice import Setup, SimulationError

BENCHES = {"pattern": bench.pattern, "gain": bench.agreement}


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} could not be read from the simulations")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.model")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        print_figures(BENCHES[args.bench](Setup.from_environment()))
    except (SimulationError, ValueError) as problem:
        print(f"model {args.bench}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
