import argparse
import os
import sys
import time
from pathlib import Path

from ..charz import CharzError, ports
from ..charz.measure import MeasureError
from ..spice import SimulationError
from . import MetaError
from .bench import BufferBench, FlopBench, print_figures
from .probes import probes


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MetaError(f"${name} is not set; signoff sets it for a command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.meta")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        vdd = float(environment("SIGNOFF_VDD"))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        pins = set(ports(netlist, args.cell))
        if {"CLK", "D", "Q"} <= pins:
            bench = FlopBench(args.cell, header, netlist, vdd, f"{folder}/meta", corner,
                              probes(args.cell))
        elif {"A", "X"} <= pins:
            bench = BufferBench(args.cell, header, netlist, vdd, f"{folder}/meta", corner)
        else:
            raise MetaError(f"{args.cell} is neither a flop (CLK, D, Q) nor a buffer (A, X)")
        try:
            figures = bench.measure()
        finally:
            bench.record.write(f"{folder}/meta.json", bench.session)
        print_figures(figures, sys.stdout)
        if bench.warning:
            print(f"{args.cell} {corner}: {bench.warning}", file=sys.stderr)
    except (MetaError, CharzError, SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"meta bench of {args.cell} failed: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} {corner}: {bench.session.transients} transients, "
          f"{bench.session.simulated_ns:.1f} ns simulated, {time.monotonic() - start:.0f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
