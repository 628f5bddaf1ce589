"""Pin capacitance and leakage in every input state: one transient, one copy a case."""

from itertools import product

from ..spice import Session
from . import CharzError, devices, latch_levels, netlist
from .deck import Ramp, full_ramp, header, instance, param_line
from .measure import MeasureError, charge, worst

NS = 1e-9
PICO = 1e-12
NANO = 1e-9

SLEW = 0.1 * NS
SLOT = full_ramp(SLEW) + 1.5 * NS
TAIL = 0.2 * NS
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


class Case:
    """One copy held at one state by DC inputs, with its latches steered by .nodeset."""

    def __init__(self, name, when, inputs, nodes, out=None):
        self.name = name
        self.when = when
        self.inputs = inputs
        self.nodes = nodes
        self.out = out

    def lines(self, cell, path):
        lines = [f"v{self.name}_{pin.lower()} {self.name}_{pin.lower()} 0 {{{level}*vdd}}"
                 for pin, level in self.inputs.items()]
        nodes = {pin: f"{self.name}_{pin.lower()}" for pin in self.inputs}
        nodes[cell.output] = f"{self.name}_out"
        lines.append(f"vdd_{self.name} vdd_{self.name} 0 {{vdd}}")
        lines.append(instance(self.name, cell.name, path, nodes, f"vdd_{self.name}"))
        if self.nodes:
            lines.append(".nodeset " + " ".join(f"v(x{self.name}.{node})={{{level}*vdd}}"
                                                for node, level in self.nodes.items()))
        return lines


def leakage_cases(cell):
    """A case for each state of the inputs and the output, as the Liberty's when names it.

    A transient that leaves a flop in its state is not settled for hundreds of
    nanoseconds, because stack nodes between two off devices charge through subthreshold
    current, so leakage comes from an operating point. A synchroniser's stage 1 is taken
    at the output's level.
    """
    if cell.kind == "buffer":
        (pin,) = cell.inputs
        return [Case(f"l{level}", pin if level else f"!{pin}", {pin: level}, {},
                     1 - level if cell.inverting else level)
                for level in (0, 1)]
    cases = []
    for clock, data, out in product((0, 1), repeat=3):
        when = "&".join(name if level else f"!{name}" for name, level in
                        ((cell.clock, clock), (cell.data, data), (cell.output, out)))
        nodes = latch_levels(cell, clock, data, [out] * cell.stages)
        cases.append(Case(f"l{len(cases)}", when, {cell.clock: clock, cell.data: data}, nodes,
                          out))
    return cases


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
        self.leakage = leakage_cases(cell)
        self.capacitance = capacitance_copies(cell)

    def copies(self):
        return [copy for _, _, copy in self.capacitance]

    def deck(self):
        cell = self.cell
        lines = header(f"{cell.name} pin capacitance and leakage, {self.corner.name}",
                       self.corner, self.path)
        # KLU can take over 1,500 Newton steps on the operating point of an rc netlist,
        # whose supply mesh holds resistors of up to 5.7e11 ohm, and ngspice then falls back
        # to gmin stepping, which drops the nodesets and leaves the latches in any state.
        # Sparse solves it directly.
        lines.append(".options sparse")
        ramps = [ramp for copy in self.copies() for ramp in copy.ramps.values()]
        lines.append(param_line(ramps))
        saves = []
        for case in self.leakage:
            lines += case.lines(cell, self.path)
            saves += [f"i(vdd_{case.name})", f"v({case.name}_out)"]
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
        stop = (last_slot + 1) * SLOT + TAIL
        session.alter(**values)
        leakage = self.measure_leakage(session.op())
        waves = session.tran(STEP, stop + 0.1 * NS, MAX_STEP)
        return {
            "cell": self.cell.name, "corner": self.corner.name, "job": "static",
            "transients": session.transients, "simulated_ns": round(session.simulated_ns, 3),
            "devices": devices(self.path) * (len(self.copies()) + len(self.leakage)),
            "capacitance": self.measure_capacitance(waves),
            "leakage": leakage,
        }

    def measure_leakage(self, point):
        found = []
        vdd = self.corner.vdd
        for case in self.leakage:
            out = float(point[f"{case.name}_out"][0])
            if abs(out - case.out * vdd) > 0.1 * vdd:
                raise MeasureError(f"{case.when}: the operating point left the output at "
                                   f"{out:.3f} V")
            current = -float(point[f"i(vdd_{case.name})"][0])
            if current <= 0:
                raise MeasureError(f"{case.when} draws no current from VPWR ({current:.3g} A)")
            found.append({"when": case.when, "value": vdd * current / NANO})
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
            states = {side: {sense: senses[sense][side] for sense in ("rise", "fall")}
                      for side in senses["rise"]}
            result[pin] = {"rise": rise, "fall": fall, "rise_side": rise_side,
                           "fall_side": fall_side, "states": states}
        return result


def run(cell, corner, folder, extracted=None):
    if not cell.inputs:
        raise CharzError(f"{cell.name} has no inputs")
    return StaticJob(cell, corner, folder, extracted).run()
