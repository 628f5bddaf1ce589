"""Plain ngspice batch decks for second opinions, apart from uxsf.spice."""

import os
import re
import subprocess
import sys
from pathlib import Path


def ngspice(folder, lines):
    """Run a deck in batch mode and return every printed name = value, in order."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless its init file says otherwise
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(lines + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    assert done.returncode == 0, output[-2000:]
    assert not re.search(r"\berror\b|failed!", output, re.I), output[-2000:]
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", output,
                                  re.M | re.I):
        values.setdefault(name.lower(), []).append(float(value))
    return values


# Liberty attributes as liberty-parser returns them

def unquoted(value):
    return str(value).strip().strip('"')


def numbers(value, where, error=ValueError):
    """A quoted list of numbers, given alone or as a one-item list; error names the test's own."""
    text = value[0] if isinstance(value, list) and len(value) == 1 else value
    try:
        return [float(item) for item in unquoted(text).split(",")]
    except ValueError:
        raise error(f"{where} is not a list of numbers: {unquoted(text)!r}")


MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
ROOT = Path(__file__).resolve().parents[1]


def tt_header(folder):
    """The lines that signoff's header gives a bench at tt, 1.8 V and 25 C."""
    header = folder / "header.spice"
    header.write_text(f".lib {MODELS} tt\n.temp 25\n.param vdd=1.8\n")
    return header


# a flop bench at tt, loaded in a process of its own, as libngspice allows one session each
BENCH = """
import sys
from uxsf.meta.bench import FlopBench
from uxsf.meta.probes import probes
bench = FlopBench(sys.argv[3], sys.argv[1], sys.argv[2], 1.8, sys.argv[4], "tt",
                  probes(sys.argv[3]))
bench.load()
"""


def bench_steps(folder, cell, netlist, steps, timeout=600):
    """Run the bench's own steps on a netlist at tt and return what they print."""
    done = subprocess.run([sys.executable, "-c", BENCH + steps, str(tt_header(folder)),
                           str(netlist), cell, str(folder / "bench")], cwd=ROOT,
                          capture_output=True, text=True, timeout=timeout)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout
