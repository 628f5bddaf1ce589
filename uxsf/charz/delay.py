"""Delay, slew and energy tables: one transient a slew row, the loads as copies."""

from ..spice import Session
from . import SLEWS, CharzError, devices, latch_levels, netlist
from .deck import Ramp, full_ramp, header, instance, param_line
from .measure import charge, crossing, mean, transition, value_at

NS = 1e-9
PICO = 1e-12

# settling after an edge that moves no output
QUIET = 1.5 * NS
SETTLE_SLEWS = 5
# the first row has no row before it to size its output windows
FIRST_WINDOW = 20 * NS
STEP = 10e-12
MAX_STEP = 100e-12


def output_window(slew, previous):
    """The ramp, then the expected delay and five output slews.

    The previous row's greatest delay and slew stand for this row's. The delay grows by
    less than half of the longer ramp, which the ramp's own term covers. Three slews
    would hold the 80% crossing, but a load still 0.8% short of the rail after them
    draws 0.013 pJ more at 0.5 pF, half of a buffer's own energy, so we wait five.
    """
    ramp = full_ramp(slew * NS)
    if previous is None:
        return ramp + FIRST_WINDOW
    delay, out_slew = previous
    return ramp + delay + SETTLE_SLEWS * out_slew


class Plan:
    """Edge times of one run, and the windows that the measurements read."""

    def __init__(self):
        self.first = 0.2 * NS
        self.now = self.first
        self.edges = {}
        self.windows = []

    def edge(self, source, length, event=None):
        self.edges.setdefault(source, []).append(self.now)
        if event:
            self.windows.append((event, self.now, self.now + length))
        self.now += length


def flop_plan(stages, ramp, window):
    """CLK and D edges for a flop or synchroniser of the given stage count.

    Every stage starts cleared by the deck's .ic. The output rises and falls once, then
    one more clock cycle moves nothing, for the clock pin's own energy.
    """
    quiet = ramp + QUIET
    plan = Plan()
    for sense in ("rise", "fall"):
        plan.edge("d", quiet, f"d_{sense}")
        for stage in range(stages):
            last = stage == stages - 1
            plan.edge("clk", window if last else quiet, f"q_{sense}" if last else None)
            plan.edge("clk", quiet)
    plan.edge("clk", quiet, "clk_rise")
    plan.edge("clk", quiet, "clk_fall")
    return plan


def buffer_plan(ramp, window, inverting=False):
    """A rises, then falls. The windows are named by the output's edge."""
    plan = Plan()
    senses = ("fall", "rise") if inverting else ("rise", "fall")
    for sense in senses:
        plan.edge("a", window, f"q_{sense}")
    return plan


class DelayJob:
    def __init__(self, cell, corner, folder, extracted=None):
        self.cell = cell
        self.corner = corner
        self.path = netlist(cell.name, extracted) if extracted else netlist(cell.name)
        self.folder = folder
        if cell.kind == "buffer":
            self.ramps = {"a": Ramp("a", "a", 0, 2)}
            self.related = cell.inputs[0]
        else:
            self.ramps = {"clk": Ramp("clk", "clk", 0, 4 * cell.stages + 2),
                          "d": Ramp("d", "d", 0, 2)}
            self.related = cell.clock

    def deck(self):
        cell = self.cell
        lines = header(f"{cell.name} delay, slew and energy, {self.corner.name}",
                       self.corner, self.path)
        lines.append(param_line(self.ramps.values()))
        lines += [ramp.line() for ramp in self.ramps.values()]
        saves = ["v(clk)" if "clk" in self.ramps else "v(a)"]
        for index, load in enumerate(cell.loads):
            nodes = {cell.output: f"out{index}"}
            for pin in cell.inputs:
                nodes[pin] = pin.lower()
            lines.append(f"vdd{index} vdd{index} 0 {{vdd}}")
            lines.append(instance(str(index), cell.name, self.path, nodes, f"vdd{index}"))
            lines.append(f"cload{index} out{index} 0 {load:g}p")
            saves += [f"v(out{index})", f"i(vdd{index})"]
            # every stage starts at 0, so no clock edge is spent on clearing
            if cell.latches:
                levels = latch_levels(cell, 0, 0, [0] * cell.stages)
                lines.append(".ic " + " ".join(f"v(x{index}.{node})={{{level}*vdd}}"
                                               for node, level in levels.items()))
        lines.append(".save " + " ".join(saves))
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def plan(self, slew, window):
        ramp = full_ramp(slew * NS)
        if self.cell.kind == "buffer":
            return buffer_plan(ramp, window, self.cell.inverting)
        return flop_plan(self.cell.stages, ramp, window)

    def run(self):
        session = Session(self.folder)
        session.load(self.deck())
        vdd = self.corner.vdd
        loads = self.cell.loads
        rows = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition",
                                    "fall_transition", "rise_power", "fall_power")}
        pin_power = {}
        previous = None
        for slew in SLEWS:
            window = output_window(slew, previous)
            plan = self.plan(slew, window)
            ramp = full_ramp(slew * NS)
            values = {}
            for name, source in self.ramps.items():
                values.update(source.values(ramp, plan.edges[name]))
            session.alter(**values)
            waves = session.tran(STEP, plan.now + 0.1 * NS, MAX_STEP)
            row = self.measure(waves, plan, vdd, loads)
            for key in rows:
                rows[key].append(row[key])
            for pin, energies in row["pins"].items():
                entry = pin_power.setdefault(pin, {"rise_power": [], "fall_power": []})
                entry["rise_power"].append(energies[0])
                entry["fall_power"].append(energies[1])
            previous = (max(row["cell_rise"] + row["cell_fall"]) * NS,
                        max(row["rise_transition"] + row["fall_transition"]) * NS)
        return {
            "cell": self.cell.name, "corner": self.corner.name, "job": "delay",
            "transients": session.transients, "simulated_ns": round(session.simulated_ns, 3),
            "devices": devices(self.path) * len(loads),
            "arc": {"pin": self.cell.output, "related_pin": self.related,
                    "index_1": SLEWS, "index_2": list(loads), **rows},
            "pin_power": {pin: {"index_1": SLEWS, **tables} for pin, tables in pin_power.items()},
        }

    def measure(self, waves, plan, vdd, loads):
        time = waves["time"]
        source = waves["clk"] if "clk" in waves else waves["a"]
        windows = {event: (start, stop) for event, start, stop in plan.windows}
        row = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition", "rise_power", "fall_power")}
        pins = {}
        for index, load in enumerate(loads):
            out = waves[f"out{index}"]
            current = waves[f"i(vdd{index})"]

            # The span before the first edge is the operating point, so its current is
            # the leakage. A later quiet span can still carry a large load's last charge.
            leak = mean(time, current, 0.0, plan.first)

            def energy(event):
                start, stop = windows[event]
                return -vdd * (charge(time, current, start, stop) - leak * (stop - start))

            for sense, rising in (("rise", True), ("fall", False)):
                start, stop = windows[f"q_{sense}"]
                if self.cell.kind == "buffer":
                    input_rises = rising != self.cell.inverting
                else:
                    input_rises = True
                t_in = crossing(time, source, vdd / 2, input_rises, start, stop)
                # On a slow ramp into a light load, ux_inv_1's Y passes 80% of its fall
                # before A reaches 50%, so a buffer's output is searched from the start
                # of its window, where the input ramp begins.
                after = start if self.cell.kind == "buffer" else t_in
                t_out = crossing(time, out, vdd / 2, rising, after, stop)
                slew, _ = transition(time, out, vdd, rising, after, stop)
                row[f"cell_{sense}"].append((t_out - t_in) / NS)
                row[f"{sense}_transition"].append(slew / NS)
                used = energy(f"q_{sense}")
                if self.cell.kind != "buffer":
                    used -= energy("clk_rise")
                if rising:
                    # the charge that the load took inside the window, not C V^2, so that
                    # its last percent, which arrives after the window, is left out on
                    # both sides
                    swing = value_at(time, out, stop) - value_at(time, out, start)
                    used -= load * PICO * vdd * swing
                row[f"{sense}_power"].append(used / PICO)
            if index == 0 and self.cell.kind != "buffer":
                pins["CLK"] = (energy("clk_rise") / PICO, energy("clk_fall") / PICO)
                pins["D"] = (energy("d_rise") / PICO, energy("d_fall") / PICO)
        row["pins"] = pins
        return row


def run(cell, corner, folder, extracted=None):
    if cell.kind not in ("flop", "sync", "buffer"):
        raise CharzError(f"no delay job for a {cell.kind}")
    return DelayJob(cell, corner, folder, extracted).run()
