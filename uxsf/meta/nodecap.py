"""Capacitance on a cell's internal nodes, split into extracted wiring and devices."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..spice import MODELS
from . import MetaError

FF = 1e-15
VDD = 1.8
TEMP = 25
PROCESS = "tt"

# a held node must sit this close to a rail, as a share of the supply
BAND = 0.05

# one capture of D, then CLK low so the slave holds
CLK_RISE = 0.2e-9
CLK_FALL = 1.2e-9
RAMP = 50e-12
STOP = 3e-9
MEASURE_AT = 2.9e-9
STEP = 5e-12

SUPPLIES = {"vpwr", "vpb"}
GROUNDS = {"vgnd", "vnb"}

# BSIM4 instance values. The intrinsic cdd and css follow the device's own orientation,
# which ngspice swaps when vds is negative, while capbd, capbs, cgdo and cgso stay with
# the netlist's drain and source.
GATE_VALUES = ("cgg", "cgdo", "cgso", "cgbo")
DIFFUSION_VALUES = ("vds", "cdd", "css", "capbd", "capbs", "cgdo", "cgso")

# An on device at vds = 0 still gets unequal cdd and css from the model (0.45 and 0.24 fF
# on a 0.6 um pfet), and the sign of a vds of 1e-7 V decides which end is which. Below
# this vds we take the mean of the two ends, so the figure does not hang on that sign.
VDS_ZERO = 1e-3

_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?$", re.I)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$",
                      re.I | re.M)
_FAILED = re.compile(r"error|failed|not available|no such|cannot|can't find", re.I)


class NodecapError(MetaError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    def terminals(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source,
                "body": self.body}


@dataclass
class Subcircuit:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def nodes(self):
        found = set(self.ports)
        for transistor in self.transistors:
            found.update(transistor.terminals().values())
        for _, first, second, _ in self.capacitors + self.resistors:
            found.update((first, second))
        return found


def value(word):
    match = _NUMBER.match(word)
    if not match:
        raise NodecapError(f"cannot read the value {word!r}")
    number = word[:len(word) - len(match.group(3) or "")]
    return float(number) * _SCALE[(match.group(3) or "").lower()]


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NodecapError(f"line {number}: continuation before any element")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _transistor(words):
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word.lower())
    params = words[1 + len(positional):]
    if len(positional) != 5 or any("=" not in word for word in params):
        raise NodecapError(f"cannot read {words[0]}: expected four nodes, a model and "
                           f"name=value parameters")
    model = positional[4]
    if not model.startswith("sky130_fd_pr__") or "fet" not in model:
        raise NodecapError(f"{words[0]} is not a sky130 transistor ({model})")
    for param in params:
        key, _, text = param.partition("=")
        # each finger is expected as its own device, as Magic writes them
        if key.lower() in ("m", "mult", "nf") and value(text) != 1:
            raise NodecapError(f"{words[0]} has {param}; only single devices are read")
    return Transistor(words[0].lower(), *positional[:4], model)


def parse(text, cell):
    """The transistors, capacitors and resistors of .subckt cell; node names in lower case."""
    found = None
    for number, line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NodecapError(f"line {number}: .subckt without a name")
            if words[1].lower() == cell.lower():
                found = Subcircuit(words[1], [word.lower() for word in words[2:]])
            continue
        if found is None:
            continue
        if keyword == ".ends":
            return found
        try:
            kind = keyword[0]
            if kind == "x":
                found.transistors.append(_transistor(words))
            elif kind in "cr":
                if len(words) != 4:
                    raise NodecapError(f"{words[0]} needs two nodes and a value")
                farads = value(words[3])
                if farads < 0:
                    raise NodecapError(f"{words[0]} is negative")
                element = (words[0], words[1].lower(), words[2].lower(), farads)
                (found.capacitors if kind == "c" else found.resistors).append(element)
            else:
                raise NodecapError(f"cannot read element {words[0]}")
        except NodecapError as error:
            raise NodecapError(f"line {number}: {error}") from None
    if found is not None:
        raise NodecapError(f"subcircuit {cell} has no .ends")
    raise NodecapError(f"no subcircuit {cell}")


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NodecapError(f"no netlist at {path}")
    return parse(path.read_text(), cell)


def joined_by_resistors(circuit, start):
    """start and every node that a chain of resistors reaches from it."""
    joined = defaultdict(set)
    for _, first, second, _ in circuit.resistors:
        joined[first].add(second)
        joined[second].add(first)
    group, waiting = {start}, [start]
    while waiting:
        for neighbour in joined[waiting.pop()] - group:
            group.add(neighbour)
            waiting.append(neighbour)
    return group


def pieces(circuit, node):
    """Every piece of the node: the node and what resistors join to it.

    On an rc extraction the pieces are also named NODE__*, and the two must agree.
    """
    target = node.lower()
    nodes = circuit.nodes()
    if target not in nodes:
        raise NodecapError(f"{circuit.name} has no node {node}")
    group = joined_by_resistors(circuit, target)
    named = {name for name in nodes if name == target or name.startswith(target + "__")}
    if group != named:
        raise NodecapError(f"{node}: resistors join {sorted(group - named)} and leave out "
                           f"{sorted(named - group)} of the pieces named {target}__*")
    return group


def net_of(name):
    return name.split("__")[0]


def wiring(circuit, group):
    """Extracted capacitance from the pieces to every other net, by net, in farads.

    Capacitors between two pieces of the node are left out, and so are the resistors.
    """
    by_net = defaultdict(float)
    for _, first, second, farads in circuit.capacitors:
        if (first in group) == (second in group):
            continue
        other = second if first in group else first
        by_net[net_of(other)] += farads
    return dict(by_net)


def touching(circuit, group):
    """(transistor, terminal) for every transistor with a gate, drain or source on the node."""
    found = []
    for transistor in circuit.transistors:
        on = [role for role, node in transistor.terminals().items() if node in group]
        if not on:
            continue
        if "body" in on:
            raise NodecapError(f"{transistor.name} has its body on {net_of(min(group))}")
        if len(on) > 1:
            raise NodecapError(f"{transistor.name} has {' and '.join(on)} on one node, "
                               f"which this split does not cover")
        found.append((transistor, on[0]))
    return found


def device_path(prefix, transistor):
    return f"m.{prefix}.{transistor.name}.m{transistor.model}".lower()


def queries(devices, prefix):
    wanted = []
    for transistor, role in devices:
        names = GATE_VALUES if role == "gate" else DIFFUSION_VALUES
        for name in names:
            query = f"@{device_path(prefix, transistor)}[{name}]"
            if query not in wanted:
                wanted.append(query)
    return wanted


@dataclass
class Parts:
    wiring: float = 0.0
    gate: float = 0.0
    junction: float = 0.0
    overlap: float = 0.0
    channel: float = 0.0

    KINDS = ("wiring", "gate", "junction", "overlap", "channel")

    @property
    def devices(self):
        return self.gate + self.junction + self.overlap + self.channel

    @property
    def total(self):
        return self.wiring + self.devices

    def mean(self, other):
        return Parts(*[(getattr(self, kind) + getattr(other, kind)) / 2
                       for kind in self.KINDS])


def device_parts(devices, prefix, values):
    """The device capacitance on one node from the printed instance values, in farads.

    We take the model's capacitances only, so its own source and drain resistance (some
    200 ohm a diffusion) is left out. An ac run of the held ux_dff_hard_1 gave 2 to 3% less
    on S and SB than these parts, and exactly these parts with that resistance set to zero.
    """
    def get(transistor, name):
        query = f"@{device_path(prefix, transistor)}[{name}]"
        if query not in values:
            raise NodecapError(f"ngspice gave no value for {query}")
        return values[query]

    parts = Parts()
    for transistor, role in devices:
        if role == "gate":
            parts.gate += sum(get(transistor, name) for name in GATE_VALUES)
            continue
        own, far = ("d", "s") if role == "drain" else ("s", "d")
        vds = get(transistor, "vds")
        if abs(vds) < VDS_ZERO:
            parts.channel += (get(transistor, "cdd") + get(transistor, "css")) / 2
        else:
            parts.channel += get(transistor, f"c{own}{own}" if vds > 0 else f"c{far}{far}")
        parts.junction += get(transistor, f"capb{own}")
        parts.overlap += get(transistor, f"cg{own}o")
    return parts


def run(folder, deck):
    """Run a deck in ngspice batch mode and return what it printed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        raise NodecapError(f"ngspice exited with {done.returncode}, see {folder}/deck.log")
    for line in output.splitlines():
        if _FAILED.search(line):
            raise NodecapError(f"ngspice: {line.strip()} (see {folder}/deck.log)")
    values = {}
    for name, number in _PRINTED.findall(output):
        values[name.lower()] = float(number)
    return values


def held_level(volts, vdd=VDD):
    """0 or 1 for a node at a rail, and an error for one in between."""
    if volts <= BAND * vdd:
        return 0
    if volts >= (1 - BAND) * vdd:
        return 1
    raise NodecapError(f"a node at {volts:.3f} V is not held at either rail")


# the instances that capture D low and D high
STATES = {"dlow": 0.0, "dhigh": VDD}


def instance_line(circuit, name, data):
    words = []
    for port in circuit.ports:
        if port in SUPPLIES:
            words.append("vpwr")
        elif port in GROUNDS:
            words.append("0")
        elif port == "clk":
            words.append("clk")
        elif port == "d":
            words.append(data)
        elif port == "q":
            words.append(f"q{name}")
        else:
            raise NodecapError(f"port {port} of {circuit.name} has no stimulus")
    return f"x{name} " + " ".join(words) + f" {circuit.name}"


def hold_deck(circuit, netlist, nodes, devices):
    """Two copies of the cell, each holding what it captured, and every value printed."""
    clock = (f"pwl(0 0 {CLK_RISE:g} 0 {CLK_RISE + RAMP:g} {VDD:g} {CLK_FALL:g} {VDD:g} "
             f"{CLK_FALL + RAMP:g} 0)")
    lines = [f"* nodecap: {circuit.name} holding each value at {PROCESS}",
             f".lib {MODELS} {PROCESS}",
             f".temp {TEMP:g}",
             f".include {Path(netlist).resolve()}",
             f"vpwr vpwr 0 {VDD:g}",
             f"vclk clk 0 {clock}"]
    for name, level in STATES.items():
        lines += [f"v{name} {name} 0 {level:g}", instance_line(circuit, name, name)]
    lines += [".control", f"tran {STEP:g} {STOP:g}"]
    for name in STATES:
        for node in nodes:
            lines.append(f"meas tran v_{name}_{node.lower()} find v(x{name}.{node.lower()}) "
                         f"at={MEASURE_AT:g}")
        for query in queries(devices, f"x{name}"):
            lines.append(f"print {query}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class NodeResult:
    node: str
    by_net: dict
    low: Parts
    high: Parts

    @property
    def mean(self):
        return self.low.mean(self.high)


def coupling(circuit, first, second):
    return sum(farads for _, one, other, farads in circuit.capacitors
               if (one in first and other in second) or (one in second and other in first))


def node_result(node, devices, by_net, values):
    """The node's parts in each copy, filed under the value that the node held there."""
    held = {}
    for name in STATES:
        key = f"v_{name}_{node.lower()}"
        if key not in values:
            raise NodecapError(f"ngspice gave no voltage for {node} in x{name}")
        parts = device_parts(devices, f"x{name}", values)
        parts.wiring = sum(by_net.values())
        held[held_level(values[key])] = parts
    if len(held) != 2:
        raise NodecapError(f"{node} held the same value after D low and D high")
    return NodeResult(node, by_net, held[0], held[1])


def measure(netlist, cell, nodes, folder):
    """Wiring and device parts of each node with the node held low and held high."""
    circuit = read(netlist, cell)
    groups = {node: pieces(circuit, node) for node in nodes}
    touched = {node: touching(circuit, group) for node, group in groups.items()}
    every = [device for node in nodes for device in touched[node]]
    values = run(folder, hold_deck(circuit, netlist, nodes, every))

    results = [node_result(node, touched[node], wiring(circuit, groups[node]), values)
               for node in nodes]
    return circuit, groups, results


def report(cell, circuit, groups, results, out):
    print(f"{cell}, {PROCESS} {VDD:g} V {TEMP:g} C, fF; parts are the mean of the node "
          f"held low and held high", file=out)
    heads = ("node", *Parts.KINDS, "total", "at_0", "at_vdd")
    print(" ".join(f"{head:>9}" for head in heads), file=out)
    for result in results:
        mean = result.mean
        figures = [getattr(mean, kind) for kind in Parts.KINDS]
        figures += [mean.total, result.low.total, result.high.total]
        print(f"{result.node:>9} " + " ".join(f"{figure / FF:9.3f}" for figure in figures),
              file=out)
    for index, first in enumerate(results):
        for second in results[index + 1:]:
            between = coupling(circuit, groups[first.node], groups[second.node])
            product = math.sqrt(first.mean.total * second.mean.total)
            print(f"{first.node}-{second.node}: wiring between them {between / FF:.3f} fF, "
                  f"sqrt(C_{first.node} C_{second.node}) = {product / FF:.3f} fF", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.meta.nodecap")
    parser.add_argument("cell")
    parser.add_argument("netlist")
    parser.add_argument("nodes", nargs="+")
    parser.add_argument("--folder", help="run folder, build/nodecap/CELL unless given")
    args = parser.parse_args(argv)
    folder = Path(args.folder or f"build/nodecap/{args.cell}")
    try:
        circuit, groups, results = measure(args.netlist, args.cell, args.nodes, folder)
    except (NodecapError, OSError) as error:
        print(f"nodecap of {args.cell} failed: {error}", file=sys.stderr)
        return 1
    report(args.cell, circuit, groups, results, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
