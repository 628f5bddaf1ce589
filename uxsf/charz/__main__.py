import argparse
import sys
import time

from . import CELLS, REFERENCE, CharzError, corners, read_result, result_path
from ..spice import SimulationError
from .key import COMMITTED, bring_up_to_date, present_key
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
    parser.add_argument("--fresh", action="store_true",
                        help="run even where the committed result's key is the present one")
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
    label = f"{args.cell} {args.corner} {args.job}"
    wall = time.monotonic()
    cpu = time.process_time()
    try:
        present = present_key(cell, known[args.corner], args.job)
        action, reasons = bring_up_to_date(
            result_path(args.corner, args.cell, args.job, COMMITTED), out, present,
            lambda: jobs[args.job](cell, known[args.corner], folder), args.fresh,
            args.cell, args.corner, args.job)
    except (CharzError, SimulationError, MeasureError) as error:
        print(f"error: {label}: {error}", file=sys.stderr)
        return 1
    if action == "committed":
        print(f"{label}: committed result, key {present.digest[:12]}")
    elif action == "built":
        print(f"{label}: built result, key {present.digest[:12]}, not yet committed")
    else:
        result = read_result(out)
        print(f"{label}: {result['transients']} transients, {result['simulated_ns']:.0f} ns "
              f"simulated, {time.monotonic() - wall:.0f} s, {time.process_time() - cpu:.0f} CPU s "
              f"({', '.join(reasons)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
