"""Clock skew between the stages of a synchroniser, at its clocked devices' gates."""

from itertools import combinations
from pathlib import Path

from ..charz.measure import MeasureError, crossing
from ..netlist import NetlistError, subckt_transistors
from . import MetaError

# the local clock pair of our synchronisers, as the CDL names it
CLOCK_NETS = ("ckp", "ckb")


def base(node):
    """The net of a node: an rc extraction names a net's other pieces NET__*."""
    return node.split("__", 1)[0].lower()


def devices(path, cell):
    """Drain, gate and source of every transistor in the cell's subcircuit."""
    try:
        return subckt_transistors(Path(path).read_text(), cell)
    except (OSError, NetlistError) as error:
        raise MetaError(f"cannot read the transistors of {cell} in {path}: {error}")


def clock_terminals(path, cell, latches, clocks=CLOCK_NETS):
    """The gate node of each clocked device, by clock net and stage.

    A device belongs to the stage whose latch nets its drain or source touches, so the
    input gate of stage 2 (from stage 1's output to M2) counts for stage 2. Devices that
    touch no latch net, such as the clock pair itself, are left out.
    """
    stages = [{net.lower() for net in nets} for nets in latches]
    if len(stages) < 2:
        raise MetaError(f"{cell} has one stage, so it has no skew")
    terminals = {clock: [set() for _ in stages] for clock in clocks}
    for drain, gate, source in devices(path, cell):
        clock = base(gate)
        if clock not in terminals:
            continue
        owners = {index for index, nets in enumerate(stages)
                  if base(drain) in nets or base(source) in nets}
        if len(owners) > 1:
            raise MetaError(f"a device with its gate on {gate} touches the latches of "
                            f"stages {sorted(index + 1 for index in owners)}")
        if owners:
            terminals[clock][owners.pop()].add(gate.lower())
    for clock, by_stage in terminals.items():
        for index, nodes in enumerate(by_stage):
            if not nodes:
                raise MetaError(f"stage {index + 1} of {cell} has no device clocked by {clock}")
        for first, second in combinations(range(len(by_stage)), 2):
            if by_stage[first] == by_stage[second]:
                raise MetaError(f"stages {first + 1} and {second + 1} of {cell} resolve to one "
                                f"node of {clock} ({', '.join(sorted(by_stage[first]))}), so "
                                f"their skew cannot be told")
    return terminals


def vector(node):
    return f"x1.{node}"


def greatest_skew(waves, terminals, vdd, edges):
    """The greatest difference in the vdd/2 crossing between nodes of two stages.

    edges maps a name to (start, stop); each clock net is timed at every edge, in
    whichever sense it moves. Returns the greatest difference and every edge's own.
    """
    if "time" not in waves:
        raise MetaError("the run has no time vector")
    time = waves["time"]
    each = {}
    for clock, by_stage in terminals.items():
        for edge, (start, stop) in edges.items():
            arrivals = []
            for nodes in by_stage:
                times = []
                for node in sorted(nodes):
                    if vector(node) not in waves:
                        raise MetaError(f"the run has no vector {vector(node)}")
                    wave = waves[vector(node)]
                    times.append(clock_crossing(time, wave, vdd, start, stop, node))
                arrivals.append(times)
            spread = max(abs(a - b) for first, second in combinations(arrivals, 2)
                         for a in first for b in second)
            each[f"{clock}_{edge}"] = spread
    return max(each.values()), each


def clock_crossing(time, wave, vdd, start, stop, node):
    """The one crossing of vdd/2 of a clock node between start and stop, either sense."""
    found = []
    for rising in (True, False):
        try:
            found.append(crossing(time, wave, vdd / 2, rising, start, stop))
        except MeasureError:
            pass
    if len(found) != 1:
        raise MetaError(f"{node} crosses vdd/2 {'never' if not found else 'both ways'} "
                        f"between {start:.4g} and {stop:.4g} s")
    return found[0]
