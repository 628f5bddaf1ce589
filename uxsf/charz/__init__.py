"""Characterisation of the library's cells on signoff's extracted netlists."""

import json
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/uxsyncflop.limits.toml"
EXTRACTED = ROOT / "build/extracted"
OUT = ROOT / "build/charz"


class CharzError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]))
        except KeyError as missing:
            raise CharzError(f"corner {entry.get('name', '?')} has no {missing}")
    if not found:
        raise CharzError(f"{limits} names no corner")
    return found


def geometric(first, last, count):
    ratio = (last / first) ** (1 / (count - 1))
    return [round(first * ratio**step, 7) for step in range(count)]


# input slew in ns (20% to 80%) and output load in pF, the series of sky130_fd_sc_hd
SLEWS = geometric(0.01, 1.5, 7)
LOADS_DRIVE_1 = geometric(0.0005, 0.1620583, 7)
LOADS_DRIVE_2 = geometric(0.0005, 0.315867, 7)
# the kit's inv_1 series, so that ux_inv_1's entries are the kit inverter's
LOADS_INV_1 = geometric(0.0005, 0.1812843, 7)
LOADS_DRIVE_4 = geometric(0.0005, 0.5172828, 7)
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                   # flop, sync or buffer
    inputs: tuple
    output: str
    loads: tuple
    clock: str = ""
    data: str = ""
    stages: int = 1
    probe: str = ""             # stage 1's output, where a synchroniser's constraints are taken
    latches: tuple = field(default=())      # master, its inverse, slave, its inverse; a stage each
    centres: tuple = field(default=())      # (job, coefficients) in place of constraint.CENTRES
    inverting: bool = False     # a buffer whose output falls when its input rises


CELLS = {
    # D reaches the master through an inverter, so MB follows D and SB is the slave
    # node that falls once a 1 is captured; stage 2 of ux_sync2_1 takes Q1 = D uninverted
    "ux_dff_tg_1": Cell("ux_dff_tg_1", "flop", ("CLK", "D"), "Q", tuple(LOADS_DRIVE_1),
                        clock="CLK", data="D", latches=(("mb", "m", "sb", "s"),)),
    "ux_dff_hard_1": Cell("ux_dff_hard_1", "flop", ("CLK", "D"), "Q", tuple(LOADS_DRIVE_1),
                          clock="CLK", data="D", latches=(("mb", "m", "sb", "s"),)),
    # D drives the master's clocked inverter, so M is inverted D and the nodes read as above
    "ux_dff_c2mos_1": Cell("ux_dff_c2mos_1", "flop", ("CLK", "D"), "Q", tuple(LOADS_DRIVE_1),
                           clock="CLK", data="D", latches=(("mb", "m", "sb", "s"),)),
    "ux_sync2_1": Cell("ux_sync2_1", "sync", ("CLK", "D"), "Q", tuple(LOADS_DRIVE_1),
                       clock="CLK", data="D", stages=2, probe="q1",
                       latches=(("mb1", "m1", "sb1", "s1"), ("m2", "mb2", "s2", "sb2"))),
    "ux_clkbuf_4": Cell("ux_clkbuf_4", "buffer", ("A",), "X", tuple(LOADS_DRIVE_4)),
    "ux_inv_1": Cell("ux_inv_1", "buffer", ("A",), "Y", tuple(LOADS_INV_1), inverting=True),
    "ux_buf_2": Cell("ux_buf_2", "buffer", ("A",), "X", tuple(LOADS_DRIVE_2)),
}

# Kit cells characterised only to set our figures against the kit's own Liberty. They are
# kept out of CELLS, so they never reach our Liberty or specify blocks.
REFERENCE = {
    # latch nodes by their extracted names in the kit's layout: a_466_413 is the master
    # (inverted D) and a_634_159 its inverter, a_891_413 the slave (Q) and a_1059_315 its
    # inverter, which drives the Q buffer
    "sky130_fd_sc_hd__dfxtp_1": Cell("sky130_fd_sc_hd__dfxtp_1", "flop", ("CLK", "D"), "Q",
                                     tuple(LOADS_DRIVE_1), clock="CLK", data="D",
                                     latches=(("a_634_159", "a_466_413", "a_1059_315",
                                               "a_891_413"),),
                                     # Its hold_rise falls with the D slew where ours rises,
                                     # and the common centre missed it by up to 1.0 ns. We
                                     # fitted these to 13-point sweeps of it at both
                                     # corners, which they miss by up to 0.12 ns.
                                     centres=(("hold_rise", (-0.001, 0.062, -0.088, 0.002,
                                                             -0.124)),)),
    "sky130_fd_sc_hd__inv_1": Cell("sky130_fd_sc_hd__inv_1", "buffer", ("A",), "Y",
                                   tuple(LOADS_INV_1), inverting=True),
    "sky130_fd_sc_hd__buf_2": Cell("sky130_fd_sc_hd__buf_2", "buffer", ("A",), "X",
                                   tuple(LOADS_DRIVE_2)),
}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def latch_levels(cell, clock, data, outputs):
    """Levels of every latch node with the given CLK, D and stage outputs.

    The slave node is the inverse of its stage's output. The master follows its input
    while CLK is low and holds its stage's output while CLK is high.
    """
    if len(outputs) != len(cell.latches):
        raise CharzError(f"{cell.name} has {len(cell.latches)} stages, given {len(outputs)}")
    levels = {}
    feed = data
    for (master, master_inverse, slave, slave_inverse), out in zip(cell.latches, outputs):
        held = out if clock else feed
        levels.update({master: held, master_inverse: 1 - held, slave: 1 - out,
                       slave_inverse: out})
        feed = out
    return levels


def netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharzError(f"no extracted netlist {path}: run signoff extract first")
    return path


def ports(path, cell):
    """Port names of the subcircuit, in the netlist's order."""
    for name, rest in SUBCKT.findall(Path(path).read_text()):
        if name == cell:
            return rest.split()
    raise CharzError(f"{path} has no subcircuit {cell}")


def devices(path):
    """Transistors in the netlist, for the cost of a job."""
    return sum(1 for line in Path(path).read_text().splitlines()
               if line[:1] in "Xx" and "sky130_fd_pr__" in line)


def result_path(corner, cell, job, out=OUT):
    return Path(out) / corner / cell / f"{job}.json"


def write_result(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise CharzError(f"no characterisation result {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharzError(f"{path} is not JSON: {error}")
