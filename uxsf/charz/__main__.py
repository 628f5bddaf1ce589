import argparse
import sys
import time

from . import CELLS, REFERENCE, CharzError, corners, result_path, write_result
from ..spice import SimulationError
from .measure import MeasureError


def _jobs():
    from functools import partial

    from . import constraint, delay, static
    return {"delay": delay.run, "static": static.run,
            "setup_rise": partial(constraint.run, "setup_rise"),
            "setup_fall": partial(constraint.run, "setup_fall"),
            "hold_rise": partial(constraint.run, "hold_rise"),
            "hold_fall": partial(constraint.run, "hold_fall"),
            "pulse": partial(constraint.run, "pulse")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.charz")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("job")
    args = parser.parse_args(argv)
    jobs = _jobs()
    try:
        cell = {**CELLS, **REFERENCE}[args.cell]
    except KeyError:
        parser.error(f"unknown cell {args.cell}")
    known = corners()
    if args.corner not in known:
        parser.error(f"unknown corner {args.corner}")
    if args.job not in jobs:
        parser.error(f"unknown job {args.job}")
    out = result_path(args.corner, args.cell, args.job)
    folder = out.with_suffix("")
    start = time.monotonic()
    try:
        result = jobs[args.job](cell, known[args.corner], folder)
    except (CharzError, SimulationError, MeasureError) as error:
        print(f"error: {args.cell} {args.corner} {args.job}: {error}", file=sys.stderr)
        return 1
    write_result(out, result)
    print(f"{args.cell} {args.corner} {args.job}: {result['transients']} transients, "
          f"{result['simulated_ns']:.0f} ns simulated, {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
