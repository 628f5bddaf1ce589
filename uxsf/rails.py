"""Effective resistance from the VPWR and VGND ports to the drains and sources on them."""

import argparse
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import cho_factor, cho_solve

from .meta.nodecap import NodecapError, joined_by_resistors, parse

ROOT = Path(__file__).resolve().parents[1]
RAILS = ("VPWR", "VGND")

# every cell of ours and the kit's of the same function, extracted rc beside the C-only
# netlists of build/extracted
CELLS = ("ux_dff_tg_1", "ux_dff_hard_1", "ux_dff_c2mos_1", "ux_sync2_1", "sky130_fd_sc_hd__dfxtp_1",
         "ux_clkbuf_4", "sky130_fd_sc_hd__clkbuf_4", "ux_inv_1", "sky130_fd_sc_hd__inv_1", "ux_buf_2",
         "sky130_fd_sc_hd__buf_2")
KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
RUN = "build/rails"
CONFIG = f"{RUN}/rc.toml"
EXTRACTED = f"{RUN}/extracted"
CONFIG_TEXT = 'include = "signoff/uxsyncflop.toml"\n' + "".join(
    f'[[cell]]\nname = "{cell}"\nparasitics = "rc"\n'
    + (f'layout = "{KIT}/gds/sky130_fd_sc_hd.gds"\nschematic = "{KIT}/cdl/sky130_fd_sc_hd.cdl"\n'
       if cell.startswith("sky130_") else "")
    for cell in CELLS if cell != "ux_sync2_1")


class RailError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    device: str
    role: str
    node: str
    ohms: float


@dataclass
class Network:
    rail: str
    port: str
    nodes: set
    resistors: list


@dataclass
class RailResult:
    cell: str
    rail: str
    terminals: list

    @property
    def worst(self):
        return max(self.terminals, key=lambda terminal: terminal.ohms)

    @property
    def median(self):
        return statistics.median(terminal.ohms for terminal in self.terminals)


# netlist

def read(path):
    """The first subcircuit of a flat netlist, node names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RailError(f"cannot read {path}: {error}") from None

    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise RailError(f"{path}: .subckt without a name")
            cell = words[1]
            break
    if cell is None:
        raise RailError(f"{path}: no .subckt")

    try:
        circuit = parse(text, cell)
    except NodecapError as error:
        raise RailError(f"{path}: {error}") from None
    for name, _, _, ohms in circuit.resistors:
        if ohms <= 0:
            raise RailError(f"{path}: {name} has {ohms:g} ohm, which is not positive")
    return circuit


def network(circuit, rail):
    """The resistors and nodes that the rail's port reaches through resistors."""
    port = rail.lower()
    if port not in circuit.ports:
        raise RailError(f"{circuit.name} has no port {rail}")

    nodes = joined_by_resistors(circuit, port)

    # A C-only extraction leaves every terminal on the port itself, where the solve would
    # give zero ohm throughout, so we refuse a rail without resistors at all.
    if len(nodes) == 1:
        raise RailError(f"{circuit.name} is not an rc netlist for {rail}: no resistor "
                        f"joins the port {rail}")
    resistors = [(first, second, ohms) for _, first, second, ohms in circuit.resistors
                 if first in nodes]
    return Network(rail, port, nodes, resistors)


def terminals_on(circuit, network):
    """(device, role, node) for every drain and source on the network."""
    found = []
    for transistor in circuit.transistors:
        for role in ("drain", "source"):
            node = getattr(transistor, role)
            if node in network.nodes:
                found.append((transistor.name, role, node))
            elif node.startswith(network.port + "__"):
                raise RailError(f"{circuit.name}: the {role} of {transistor.name} is on "
                                f"{node}, a piece of {network.rail} that no resistor joins "
                                f"to the port")
    if not found:
        raise RailError(f"{circuit.name} has no drain or source on {network.rail}")
    return found


# solve

def resistances(network, wanted):
    """Two-point resistance from the port to each wanted node, in ohm.

    The Laplacian with the port's row and column struck out is positive definite for a
    connected network, so each column of its inverse is the node voltages for 1 A into
    one node with the port grounded.
    """
    others = sorted(network.nodes - {network.port})
    index = {node: number for number, node in enumerate(others)}
    laplacian = np.zeros((len(others), len(others)))
    for first, second, ohms in network.resistors:
        conductance = 1.0 / ohms
        for one, other in ((first, second), (second, first)):
            if one in index:
                laplacian[index[one], index[one]] += conductance
                if other in index:
                    laplacian[index[one], index[other]] -= conductance

    targets = sorted(set(wanted) - {network.port})
    found = {network.port: 0.0}
    if targets:
        currents = np.zeros((len(others), len(targets)))
        for column, node in enumerate(targets):
            currents[index[node], column] = 1.0
        voltages = cho_solve(cho_factor(laplacian), currents)
        for column, node in enumerate(targets):
            found[node] = float(voltages[index[node], column])
    return found


def measure(path, rail):
    circuit = read(path)
    rail_network = network(circuit, rail)
    found = terminals_on(circuit, rail_network)
    ohms = resistances(rail_network, [node for _, _, node in found])
    terminals = [Terminal(device, role, node, ohms[node]) for device, role, node in found]
    return RailResult(circuit.name, rail, terminals)


# extraction

def extract():
    """Extract the three cells rc into build/rails and return their netlists."""
    root = ROOT / RUN
    root.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(CONFIG_TEXT)

    # a netlist left from an earlier run must not stand in for one that signoff failed to write
    netlists = [ROOT / EXTRACTED / f"{cell}.spice" for cell in CELLS]
    for netlist in netlists:
        netlist.unlink(missing_ok=True)

    command = ["signoff", "extract", CONFIG, *CELLS, "--to", EXTRACTED, "--out", f"{RUN}/log"]
    log = root / "extract.log"
    try:
        with log.open("w") as out:
            done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    except OSError as error:
        raise RailError(f"cannot run signoff: {error}") from None
    if done.returncode != 0:
        raise RailError(f"signoff extract exited with {done.returncode}, see {RUN}/extract.log")
    missing = [str(netlist.relative_to(ROOT)) for netlist in netlists if not netlist.is_file()]
    if missing:
        raise RailError(f"signoff extract wrote no {', '.join(missing)}")
    return netlists


# report

def table(results, out):
    heads = ("cell", "rail", "terminals", "worst ohm", "device", "node", "median ohm")
    rows = []
    for result in results:
        worst = result.worst
        rows.append((result.cell, result.rail, str(len(result.terminals)),
                     f"{worst.ohms:.1f}", f"{worst.device} {worst.role}", worst.node,
                     f"{result.median:.1f}"))
    widths = [max(len(row[column]) for row in rows + [heads]) for column in range(len(heads))]
    numeric = {2, 3, 6}
    for row in [heads] + rows:
        cells = [word.rjust(width) if column in numeric else word.ljust(width)
                 for column, (word, width) in enumerate(zip(row, widths))]
        print("  ".join(cells).rstrip(), file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.rails")
    parser.add_argument("netlists", nargs="*", help="rc netlists from signoff extract")
    parser.add_argument("--extract", action="store_true",
                        help=f"extract {', '.join(CELLS)} rc into {RUN} and measure them")
    args = parser.parse_args(argv)
    if args.extract == bool(args.netlists):
        parser.error("give either netlists or --extract")

    try:
        netlists = extract() if args.extract else args.netlists
        results = [measure(netlist, rail) for netlist in netlists for rail in RAILS]
    except RailError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 2
    table(results, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
