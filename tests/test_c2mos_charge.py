"""ux_dff_c2mos_1 holds M and S while the data gate of an off clocked stack moves."""

import re
from pathlib import Path

import pytest
from plain import ngspice, tt_header

ROOT = Path(__file__).resolve().parents[1]
CELL = "ux_dff_c2mos_1"
NETLIST = ROOT / f"build/extracted/{CELL}.spice"
VDD = 1.8
LOAD = "3.4346f"
EDGE = 0.05

# The clock devices sit on the rail side of every clocked stack, so the node between the
# two devices is left at the rail while the stack is on. When the stack turns off and its
# data gate then opens, that node shares its charge with the held M or S. Each step below
# opens one such node against the held level that it disturbs most.
# (name, node, window start and end in ns, sense)
STEPS = [
    ("master_n", "m", 2.0, 3.0, "dip"),       # D rises while M is held high
    ("slave_p", "s", 5.0, 6.0, "rise"),       # M falls while S is held low
    ("master_p", "m", 7.0, 8.0, "rise"),      # D falls while M is held low
    ("slave_n", "s", 9.0, 10.0, "dip"),       # M rises while S is held high
]
# The data gate's own edge couples the other way through its overlap capacitance, so a
# step can come out near zero. The bar is the margin to the switching point of the
# inverters that read M and S.
LIMIT = 0.25 * VDD

CLK = [(0, 0), (1.0, 0), (1.0 + EDGE, 1), (5.0, 1), (5.0 + EDGE, 0), (6.0, 0),
       (6.0 + EDGE, 1), (9.0, 1), (9.0 + EDGE, 0)]
D = [(0, 0), (2.0, 0), (2.0 + EDGE, 1), (3.0, 1), (3.0 + EDGE, 0), (3.5, 0), (3.5 + EDGE, 1),
     (7.0, 1), (7.0 + EDGE, 0)]


class ChargeError(ValueError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{t}n {level * VDD:g}" for t, level in points) + ")"


def ports(netlist):
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ChargeError(f"{netlist} has no subcircuit {CELL}")
    return found.group(1).split()


def deck(folder, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ChargeError(f"no extracted netlist {netlist}")
    nets = {"CLK": "clk", "D": "d", "Q": "q", "VGND": "0", "VNB": "0", "VPB": "vdd",
            "VPWR": "vdd"}
    order = ports(netlist)
    if set(order) != set(nets):
        raise ChargeError(f"{CELL} ports {order}, expected {sorted(nets)}")
    lines = [f"* {CELL} held through data edges of its off stacks",
             f".include {tt_header(folder)}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vclk clk 0 {pwl(CLK)}", f"vd d 0 {pwl(D)}",
             f"x1 {' '.join(nets[port] for port in order)} {CELL}", f"cload q 0 {LOAD}",
             ".options reltol=1e-4",
             ".tran 2p 10.5n"]
    for name, node, start, stop, sense in STEPS:
        kind = "min" if sense == "dip" else "max"
        lines.append(f".meas tran {name} {kind} v(x1.{node}) from={start}n to={stop}n")
    lines.append(".meas tran q_low max v(q) from=1.6n to=6n")
    lines.append(".meas tran q_high min v(q) from=6.6n to=10.5n")
    return lines


def steps(values):
    """Each step's excursion from its held level, in V."""
    found = {}
    for name, _, _, _, sense in STEPS:
        if name not in values:
            raise ChargeError(f"the deck printed no {name}")
        level = values[name][0]
        found[name] = VDD - level if sense == "dip" else level
    return found


def test_held_nodes_stay_clear_of_the_inverters_threshold(tmp_path):
    values = ngspice(tmp_path, deck(tmp_path, NETLIST))
    found = steps(values)
    print(" ".join(f"{name}={step * 1000:.0f}mV" for name, step in found.items()))
    assert values["q_low"][0] < 0.1 * VDD
    assert values["q_high"][0] > 0.9 * VDD
    for name, step in found.items():
        assert step < LIMIT, name


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ChargeError, match="no extracted netlist"):
        deck(tmp_path, tmp_path / "none.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit_cell A Y\n.ends\n")
    with pytest.raises(ChargeError, match="no subcircuit"):
        deck(tmp_path, path)


def test_missing_measure_fails():
    with pytest.raises(ChargeError, match="no slave_n"):
        steps({"master_n": [1.7], "slave_p": [0.1], "master_p": [0.1]})
