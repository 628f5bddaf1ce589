"""SPICE decks of the characterisation jobs: copies of one cell fed by ramps."""

from ..spice import MODELS
from . import CharzError, ports

SUPPLIES = {"VPWR", "VPB"}
GROUNDS = {"VGND", "VNB"}

# a 20% to 80% slew is 0.6 of a straight ramp's full swing
RAMP_SHARE = 0.6


def full_ramp(slew):
    return slew / RAMP_SHARE


def header(title, corner, netlist_path):
    return [
        f"* {title}",
        f".lib {MODELS} {corner.process}",
        f".include {netlist_path}",
        f".temp {corner.temp:g}",
        # trtol and chgtol hold a 40 ps output slew to 0.1 ps at a 100 ps step limit, and
        # KLU factors the rc netlists three times faster than the default solver. A
        # reltol of 1e-4 moved no delay by more than 1 ps and no setup or hold by more
        # than 4 ps, and took 1.5 to 1.7 times as long.
        ".options reltol=1e-3 trtol=1 chgtol=1e-16 klu",
        f".param vdd={corner.vdd:g}",
    ]


def instance(name, cell, netlist_path, nodes, supply):
    """One copy, its signal ports on the given nodes and its supplies on its own source."""
    words = []
    for port in ports(netlist_path, cell):
        if port in SUPPLIES:
            words.append(supply)
        elif port in GROUNDS:
            words.append("0")
        elif port in nodes:
            words.append(nodes[port])
        else:
            raise CharzError(f"port {port} of {cell} has no node")
    return f"x{name} " + " ".join(words) + f" {cell}"


class Ramp:
    """An input that starts at a level and toggles at each edge by a straight ramp.

    Every edge time and the ramp length are deck parameters, so one loaded deck serves
    every run of a job through alterparam.
    """

    def __init__(self, name, node, initial, edges):
        self.name = name
        self.node = node
        self.initial = initial
        self.edges = edges

    def defaults(self):
        """Placeholder values that load cleanly, replaced by alterparam before each run."""
        return self.values(1e-11, [(index + 1) * 1e-9 for index in range(self.edges)])

    def line(self):
        level = self.initial
        points = [f"0 {{{level}*vdd}}"]
        for index in range(self.edges):
            start = f"{self.name}_t{index}"
            points.append(f"{{{start}}} {{{level}*vdd}}")
            level = 1 - level
            points.append(f"{{{start}+{self.name}_r}} {{{level}*vdd}}")
        return f"v{self.name} {self.node} 0 pwl(" + " ".join(points) + ")"

    def values(self, ramp, times):
        if len(times) != self.edges:
            raise CharzError(f"{self.name} has {self.edges} edges, given {len(times)}")
        for first, second in zip(times, times[1:]):
            if second < first + ramp:
                raise CharzError(f"{self.name}: an edge at {second:.4g} s starts inside the "
                                 f"ramp of the one at {first:.4g} s")
        if times and times[0] <= 0:
            raise CharzError(f"{self.name}: the first edge must come after time zero")
        values = {f"{self.name}_r": ramp}
        values.update({f"{self.name}_t{index}": time for index, time in enumerate(times)})
        return values

    def level_after(self, count):
        """Level once count edges have passed."""
        return self.initial if count % 2 == 0 else 1 - self.initial


def param_line(ramps):
    values = {}
    for ramp in ramps:
        values.update(ramp.defaults())
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
