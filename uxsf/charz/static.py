"""Pin capacitance and leakage in every input state: one transient, one copy a case."""

from itertools import product

from ..spice import Session
from . import CharzError, devices, netlist
from .deck import Ramp, full_ramp, header, instance, param_line
from .measure import MeasureError, charge, mean, worst

NS = 1e-9
PICO = 1e-12
NANO = 1e-9

SLEW = 0.1 * NS
SLOT = full_ramp(SLEW) + 1.5 * NS
# leakage is the mean supply current over the last nanosecond, after this much quiet
SETTLE = 3 * NS
STEP = 10e-12
MAX_STEP = 100e-12


class Copy:
    """One instance with its own input sources, and the edges that put it in its case."""

    def __init__(self, name, levels, edges):
        self.name = name
        self.levels = levels
        self.edges = edges
        self.ramps = {pin: Ramp(f"{name}_{pin.lower()}", f"{name}_{pin.lower()}", level,
                                len(edges.get(pin, ())))
                      for pin, level in levels.items()}


def leakage_copies(cell):
    """A copy for each state of the inputs and the output, as the Liberty's when names it.

    The output is first loaded through as many clock edges as the cell has stages with D
    at its value. A copy left with CLK high gets its new D after the rising edge, so that
    the edge does not load it.
    """
    copies = []
    if cell.kind == "buffer":
        (pin,) = cell.inputs
        for level in (0, 1):
            when = pin if level else f"!{pin}"
            copies.append((when, Copy(f"l{len(copies)}", {pin: level}, {})))
        return copies
    for clock, data, out in product((0, 1), repeat=3):
        clock_edges = []
        slot = 1
        for _ in range(cell.stages):
            clock_edges += [slot, slot + 1]
            slot += 2
        if clock:
            clock_edges.pop()
        data_edges = [slot] if data != out else []
        when = "&".join(name if level else f"!{name}" for name, level in
                        ((cell.clock, clock), (cell.data, data), (cell.output, out)))
        copies.append((when, Copy(f"l{len(copies)}", {cell.clock: 0, cell.data: out},
                                  {cell.clock: clock_edges, cell.data: data_edges})))
    return copies


def capacitance_copies(cell):
    """A copy for each input pin and side state, with the pin rising then falling.

    The flop's output is made equal to D first, so that a clock edge moves nothing else.
    """
    copies = []
    if cell.kind == "buffer":
        (pin,) = cell.inputs
        copies.append((pin, "", Copy(f"c{len(copies)}", {pin: 0}, {pin: [1, 2]})))
        return copies
    for data in (0, 1):
        pre = []
        slot = 1
        for _ in range(cell.stages):
            pre += [slot, slot + 1]
            slot += 2
        copies.append((cell.clock, f"{cell.data}={data}",
                       Copy(f"c{len(copies)}", {cell.clock: 0, cell.data: data},
                            {cell.clock: pre + [slot, slot + 1], cell.data: []})))
    for clock in (0, 1):
        copies.append((cell.data, f"{cell.clock}={clock}",
                       Copy(f"c{len(copies)}", {cell.clock: 0, cell.data: 0},
                            {cell.clock: [1] if clock else [], cell.data: [2, 3]})))
    return copies


class StaticJob:
    def __init__(self, cell, corner, folder, extracted=None):
        self.cell = cell
        self.corner = corner
        self.folder = folder
        self.path = netlist(cell.name, extracted) if extracted else netlist(cell.name)
        self.leakage = leakage_copies(cell)
        self.capacitance = capacitance_copies(cell)

    def copies(self):
        return [copy for _, copy in self.leakage] + [copy for _, _, copy in self.capacitance]

    def deck(self):
        cell = self.cell
        lines = header(f"{cell.name} pin capacitance and leakage, {self.corner.name}",
                       self.corner, self.path)
        ramps = [ramp for copy in self.copies() for ramp in copy.ramps.values()]
        lines.append(param_line(ramps))
        saves = []
        for copy in self.copies():
            lines += [ramp.line() for ramp in copy.ramps.values()]
            nodes = {pin: ramp.node for pin, ramp in copy.ramps.items()}
            nodes[cell.output] = f"{copy.name}_out"
            lines.append(f"vdd_{copy.name} vdd_{copy.name} 0 {{vdd}}")
            lines.append(instance(copy.name, cell.name, self.path, nodes, f"vdd_{copy.name}"))
            saves.append(f"i(vdd_{copy.name})")
            saves += [f"i(v{ramp.name})" for ramp in copy.ramps.values()]
        lines.append(".save " + " ".join(saves))
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self):
        session = Session(self.folder)
        session.load(self.deck())
        ramp = full_ramp(SLEW)
        values = {}
        last_slot = 0
        for copy in self.copies():
            for pin, source in copy.ramps.items():
                slots = copy.edges.get(pin, [])
                values.update(source.values(ramp, [slot * SLOT for slot in slots]))
                last_slot = max([last_slot] + slots)
        stop = (last_slot + 1) * SLOT + SETTLE
        session.alter(**values)
        waves = session.tran(STEP, stop + 0.1 * NS, MAX_STEP)
        return {
            "cell": self.cell.name, "corner": self.corner.name, "job": "static",
            "transients": session.transients, "simulated_ns": round(session.simulated_ns, 3),
            "devices": devices(self.path) * len(self.copies()),
            "capacitance": self.measure_capacitance(waves),
            "leakage": self.measure_leakage(waves, stop),
        }

    def measure_leakage(self, waves, stop):
        time = waves["time"]
        found = []
        for when, copy in self.leakage:
            current = -mean(time, waves[f"i(vdd_{copy.name})"], stop - NS, stop)
            found.append({"when": when, "value": self.corner.vdd * current / NANO})
        return found

    def measure_capacitance(self, waves):
        time = waves["time"]
        vdd = self.corner.vdd
        sides = {}
        for pin, side, copy in self.capacitance:
            source = copy.ramps[pin]
            current = waves[f"i(v{source.name})"]
            slots = copy.edges[pin][-2:]
            found = {}
            for sense, slot in zip(("rise", "fall"), slots):
                start = slot * SLOT
                delivered = -charge(time, current, start, start + SLOT)
                found[sense] = abs(delivered) / vdd / PICO
                if (delivered > 0) != (sense == "rise"):
                    raise MeasureError(f"{pin} {sense} with {side or 'no side input'} moved "
                                       f"charge the wrong way")
            for sense in ("rise", "fall"):
                sides.setdefault(pin, {}).setdefault(sense, {})[side] = found[sense]
        result = {}
        for pin, senses in sides.items():
            rise_side, rise = worst(senses["rise"])
            fall_side, fall = worst(senses["fall"])
            result[pin] = {"rise": rise, "fall": fall, "rise_side": rise_side,
                           "fall_side": fall_side}
        return result


def run(cell, corner, folder, extracted=None):
    if not cell.inputs:
        raise CharzError(f"{cell.name} has no inputs")
    return StaticJob(cell, corner, folder, extracted).run()
