"""Setup, hold and minimum pulse width tables, bisected on the 10% clock-to-Q push-out.

Every point of a table is its own copy of the cell in one deck, with its own CLK and D.
We take each copy's clock-to-Q from a reference run with D settled. Each copy then walks
its own coarse grid outwards from the middle until a fail and a pass are neighbours, and
bisects that bracket to a picosecond. All copies share one transient a step, so a job
takes as many steps as its slowest copy.
"""

import math
from dataclasses import dataclass

import numpy as np

from ..spice import Session
from . import CONSTRAINT_SLEWS, CharzError, devices, latch_levels, netlist
from .deck import full_ramp, header, instance
from .measure import MeasureError, crossing, value_at

NS = 1e-9
PS = 1e-12

# pF on Q, the middle load of the delay tables
LOAD = 0.0034346
PUSH_OUT = 1.1
SETTLED = 0.1
RESOLUTION = 1 * PS
STEP = 20 * PS
MAX_STEP = 100 * PS

# Every stage starts at the opposite of the captured value by the deck's .ic, and one
# clock pulse with fast ramps then passes before the tested edge. Nodes that float while
# CLK is low, such as the stack between the clocked feedback devices, must carry the
# charge of a clock phase as in use. From .ic alone p1 of ux_dff_tg_1 sat at VPWR
# instead of about 1.0 V, and setup_rise came out up to 12 ps small at ss.
START = 0.1 * NS
PULSE_RAMP = 0.05 * NS
PULSE_HIGH = 0.75 * NS
PULSE_LOW = 0.75 * NS

# D waits HOLD_MARGIN after that pulse's first edge while the master is shut, and is
# settled QUIET before the tested edge. A reference pulse is WIDE longer than its ramp.
HOLD_MARGIN = 0.5 * NS
QUIET = 0.5 * NS
WIDE = 1.5 * NS

# A run lasts until every copy's output has had 1.1 references after the tested edge
# and one reference after any later CLK or D edge, plus TAIL references to settle. The
# reference run, with no clock-to-Q known yet, lasts FIRST_WINDOW past its last edge.
FIRST_WINDOW = 1.5 * NS
TAIL = 0.5

# the hold reference's D edge, after the end of every run
NEVER = 1e-6
# the narrowest pulse of a coarse sweep
PULSE_FLOOR = 10 * PS

# coarse grid and bisection
COARSE = 5
GRID_STEP = 250 * PS
STEPS = 8

# Each copy's grid is centred on c0 + c1 rc + c2 rd + c3 rc rd + c4 tcq, with the full
# CLK and D ramps and the reference clock-to-Q in ns, and the grid reaches 0.5 ns to
# either side of its centre. We fitted the setup and pulse coefficients to wide sweeps of
# ux_dff_tg_1 and ux_dff_hard_1 at both corners, which they miss by up to 0.22 ns. The
# buffered D moved hold by up to 1 ns, so the hold coefficients are fitted again to
# 13-point sweeps of ux_dff_tg_1, ux_dff_hard_1 and ux_sync2_1 on the buffered-D core at
# both corners, which they miss by up to 0.12 ns.
CENTRES = {
    "setup_rise": (0.006, -0.104, 0.184, 0.006, -0.025),
    "setup_fall": (0.086, -0.061, 0.274, -0.01, -0.039),
    "hold_rise": (-0.030, 0.059, -0.086, 0.001, -0.033),
    "hold_fall": (-0.083, 0.089, -0.201, -0.010, 0.126),
    "high": (-0.176, 0.056, 0.0, 0.0, 0.912),
    "low": (0.008, 0.234, 0.0, 0.0, 0.613),
}


class Wave:
    """A pwl source whose corner times and levels, as shares of vdd, are deck parameters."""

    def __init__(self, name, node, count):
        self.name = name
        self.node = node
        self.count = count

    def line(self):
        points = [f"0 {{{self.name}_v0*vdd}}"]
        points += [f"{{{self.name}_t{index}}} {{{self.name}_v{index}*vdd}}"
                   for index in range(1, self.count)]
        return f"v{self.name} {self.node} 0 pwl(" + " ".join(points) + ")"

    def values(self, points):
        if len(points) != self.count:
            raise CharzError(f"{self.name} has {self.count} points, given {len(points)}")
        if points[0][0] != 0:
            raise CharzError(f"{self.name} must start at time zero")
        values = {f"{self.name}_v0": points[0][1]}
        for index, ((before, _), (time, level)) in enumerate(zip(points, points[1:]), 1):
            if not time > before:
                raise CharzError(f"{self.name}: point {index} at {time:.6g} s does not come "
                                 f"after {before:.6g} s")
            values[f"{self.name}_t{index}"] = time
            values[f"{self.name}_v{index}"] = level
        return values

    def defaults(self):
        return self.values([(index * NS, 0) for index in range(self.count)])


class Trace:
    """Corner points of one input, built edge by edge."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, start, ramp):
        if start <= self.points[-1][0]:
            raise CharzError(f"an edge at {start:.6g} s starts before the last one ends")
        self.points += [(start, self.level), (start + ramp, 1 - self.level)]
        return start + ramp

    def pulse(self, start, ramp, width):
        """A pulse of the given 50% width with edges of one slope, clipped short of the
        rail when it is narrower than the ramp. Returns the end of its second edge."""
        if start <= self.points[-1][0]:
            raise CharzError(f"a pulse at {start:.6g} s starts before the last edge ends")
        low = self.level
        high = 1 - low
        if width >= ramp:
            self.points += [(start, low), (start + ramp, high), (start + width, high)]
        else:
            # two points a picosecond apart on the two slopes, for the tip
            peak = (width + ramp) / 2
            tip = 0.5 * PS
            self.points += [(start, low),
                            (start + peak - tip, low + (high - low) * (peak - tip) / ramp),
                            (start + peak + tip, low + (high - low) * (peak - tip) / ramp)]
        self.points.append((start + width + ramp, low))
        return start + width + ramp


@dataclass
class Plan:
    clk: list
    d: list
    edge: float              # 50% time of the CLK rise that is measured
    start: float             # the output must be at the opposite rail here
    opens: float             # and must not cross before here
    inputs_end: float        # the end of the last input edge inside the run
    late_end: float = None   # the end of an input edge after the measured one


@dataclass
class Verdict:
    passed: bool
    why: str
    delay: float = None


def output_delay(time, wave, vdd, rising, edge, start, stop, opens=None):
    """Clock-to-output of one run, and the reason if the run fails.

    The output must first sit at the opposite rail, then cross 50% after the CLK ramp
    starts and before the stop, and then stay settled. A waveform that cannot be read
    raises MeasureError.
    """
    time = np.asarray(time, dtype=float) if time is not None else None
    if time is None or wave is None:
        raise MeasureError("the output waveform is missing")
    if len(time) < 2 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run ends before {stop:.4g} s")
    stop = min(stop, time[-1])
    target = vdd if rising else 0.0
    before = value_at(time, wave, start)
    if abs(before - (vdd - target)) > SETTLED * vdd:
        raise MeasureError(f"the output is at {before:.3g} V before the edge, not at the "
                           f"opposite rail")
    try:
        at = crossing(time, wave, vdd / 2, rising, start, stop)
    except MeasureError:
        return None, "never crosses"
    if opens is not None and at < opens:
        return None, "moves before the edge"
    try:
        back = crossing(time, wave, vdd / 2, not rising, at, stop)
        return at - edge, f"returns at {back:.4g} s"
    except MeasureError:
        pass
    final = value_at(time, wave, stop)
    if abs(final - target) > SETTLED * vdd:
        return at - edge, f"ends at {final:.3g} V"
    return at - edge, ""


def judge(time, wave, vdd, rising, edge, start, stop, reference, opens=None):
    delay, why = output_delay(time, wave, vdd, rising, edge, start, stop, opens)
    if why:
        return Verdict(False, why, delay)
    if delay > PUSH_OUT * reference:
        return Verdict(False, f"pushed out {100 * (delay / reference - 1):.1f}%", delay)
    return Verdict(True, "", delay)


def bisection_steps(width, resolution=RESOLUTION):
    return max(0, math.ceil(math.log2(width / resolution - 1e-9)))


class Search:
    """One copy's offsets: low fails and high passes.

    The first probe is the middle of the grid. A pass moves the next probe one grid step
    down and a fail one step up, until a fail and a pass are neighbours. STEPS bisections
    of that bracket follow. A finished copy rides along at its passing end, and its
    verdicts are not used.
    """

    def __init__(self, grid, name=""):
        self.grid = list(grid)
        self.name = name
        self.index = len(self.grid) // 2
        self.low = None
        self.high = None
        self.probes = 0
        self.steps = 0

    def bracketed(self):
        return self.low is not None and self.high is not None

    def done(self):
        return self.bracketed() and self.steps >= STEPS

    def offset(self):
        if self.done():
            return self.high
        if self.bracketed():
            return (self.low + self.high) / 2
        return self.grid[self.index]

    def record(self, offset, passed):
        if self.done():
            return
        if self.bracketed():
            self.steps += 1
        else:
            self.probes += 1
        if passed:
            self.high = offset
        else:
            self.low = offset
        if self.bracketed():
            return

        self.index += -1 if passed else 1
        if self.index < 0:
            raise CharzError(f"{self.name}: every offset of the coarse grid passes "
                             f"({self.grid[0] / PS:.0f} ps and up)")
        if self.index >= len(self.grid):
            raise CharzError(f"{self.name}: no offset of the coarse grid passes "
                             f"(up to {self.grid[-1] / PS:.0f} ps)")

    def width(self):
        return self.high - self.low


def published(high):
    """The table value in ns for a bracket's passing end.

    We round up to the whole picosecond. The passing end sits on the push-out limit, and
    a run with other time steps moves clock-to-Q by about 0.1 ps, which was enough to
    fail a re-run exactly at the bracket's end.
    """
    return round(math.ceil(high / RESOLUTION - 1e-6) * RESOLUTION / NS, 6)


class Copy:
    """One point of a table: a copy of the cell with its own CLK and D.

    at is the 50% time of the first edge of the tested clock pulse. Every copy of a job
    shares it, so that the copies' busy stretches overlap, and it is set for the
    reference run and again for the sweeps, each time as early as their offsets allow.
    An offset of None stands for the reference: D settled long before the edge, or a
    wide pulse.
    """

    def __init__(self, index, kind, captured, stages, clk_slew, d_slew):
        self.index = index
        self.kind = kind
        self.captured = captured
        self.stages = stages
        self.clk_slew = clk_slew
        self.d_slew = d_slew
        self.rc = full_ramp(clk_slew * NS)
        self.rd = full_ramp(d_slew * NS)
        # a low pulse starts from CLK high, so its first pulse is a low one
        self.clock_level = 1 if kind == "low" else 0
        self.warmed = START + PULSE_HIGH + PULSE_RAMP
        if kind == "low":
            self.d_start = self.warmed + HOLD_MARGIN
        else:
            self.d_start = START + PULSE_RAMP + HOLD_MARGIN
        self.at = self.earliest([None])
        plan = self.plan(None)
        self.clk = Wave(f"clk{index}", f"clk{index}", len(plan.clk))
        self.d = Wave(f"d{index}", f"d{index}", len(plan.d))

    def cleared(self, cell):
        """Latch levels at the start: every stage holds the opposite of the captured value."""
        opposite = 1 - self.captured
        return latch_levels(cell, self.clock_level, opposite, [opposite] * self.stages)

    def __str__(self):
        if self.kind in ("high", "low"):
            return (f"{self.kind} pulse capturing {self.captured}, "
                    f"CLK slew {self.clk_slew:g} ns")
        return f"CLK slew {self.clk_slew:g} ns, D slew {self.d_slew:g} ns"

    def earliest(self, offsets):
        """The earliest at that leaves room for every one of the offsets."""
        at = self.warmed + PULSE_LOW + self.rc / 2
        settled = self.d_start + self.rd + QUIET + self.rc / 2
        for offset in offsets:
            if offset is None or self.kind in ("high", "low"):
                at = max(at, settled)
            elif self.kind == "setup":
                at = max(at, self.d_start + offset + self.rd / 2)
            else:
                at = max(at, settled, self.d_start + 1.5 * self.rd - offset + PS)
        return at

    def plan(self, offset):
        clk = Trace(self.clock_level)
        clk.edge(START, PULSE_RAMP)
        clk.edge(START + PULSE_HIGH, PULSE_RAMP)
        d = Trace(1 - self.captured)
        start = self.at - self.rc / 2
        room = self.earliest([offset])
        if room > self.at * (1 + 1e-12):
            shown = "the reference" if offset is None else f"{offset / PS:.1f} ps"
            raise CharzError(f"{self}: {shown} needs the edge at {room / NS:.4f} ns, "
                             f"not {self.at / NS:.4f} ns")
        if self.kind == "setup":
            clk.edge(start, self.rc)
            first = self.d_start if offset is None else self.at - offset - self.rd / 2
            d_end = d.edge(max(first, self.d_start), self.rd)
            return Plan(clk.points, d.points, self.at, start, start, max(start + self.rc, d_end))
        d.edge(self.d_start, self.rd)
        if self.kind == "hold":
            clk.edge(start, self.rc)
            if offset is None:
                d.edge(NEVER, self.rd)
                return Plan(clk.points, d.points, self.at, start, start, start + self.rc)
            late = d.edge(self.at + offset - self.rd / 2, self.rd)
            return Plan(clk.points, d.points, self.at, start, start, max(start + self.rc, late),
                        late)
        width = self.rc + WIDE if offset is None else offset
        if width < PS:
            raise CharzError(f"{self}: a pulse of {width / PS:.1f} ps is too narrow to draw")
        end = clk.pulse(start, self.rc, width)
        if self.kind == "high":
            return Plan(clk.points, d.points, self.at, start, start, end, end)
        rise = start + width if width >= self.rc else start + (width + self.rc) / 2
        return Plan(clk.points, d.points, self.at + width, start, rise, end)


JOBS = {
    "setup_rise": ("setup", 1),
    "setup_fall": ("setup", 0),
    "hold_rise": ("hold", 0),
    "hold_fall": ("hold", 1),
    "pulse": ("pulse", 1),
}


class ConstraintJob:
    def __init__(self, cell, corner, folder, job, extracted=None, points=None):
        if cell.kind not in ("flop", "sync"):
            raise CharzError(f"no {job} job for a {cell.kind}")
        self.cell = cell
        self.corner = corner
        self.folder = folder
        self.job = job
        self.path = netlist(cell.name, extracted) if extracted else netlist(cell.name)
        kind, captured = JOBS[job]
        if kind == "pulse":
            # a pulse must serve either value that the edge captures
            points = points or [(pulse, slew, CONSTRAINT_SLEWS[0], value)
                                for pulse in ("high", "low") for slew in CONSTRAINT_SLEWS
                                for value in (1, 0)]
        else:
            points = points or [(kind, clk, d, captured) for clk in CONSTRAINT_SLEWS
                                for d in CONSTRAINT_SLEWS]
        self.copies = [Copy(index, point[0], point[3], cell.stages, point[1], point[2])
                       for index, point in enumerate(points)]
        self.probe = cell.probe or cell.output
        self.log = []
        self._sent = {}

    def output(self, copy):
        return f"x{copy.index}.{self.probe}".lower() if self.cell.probe else f"q{copy.index}"

    def deck(self):
        cell = self.cell
        lines = header(f"{cell.name} {self.job}, {self.corner.name}", self.corner, self.path)
        defaults = {}
        for copy in self.copies:
            defaults.update(copy.clk.defaults())
            defaults.update(copy.d.defaults())
        lines.append(".param " + " ".join(f"{name}={value:.6g}"
                                          for name, value in defaults.items()))
        lines.append("vdd vdd 0 {vdd}")
        saves = []
        for copy in self.copies:
            index = copy.index
            lines += [copy.clk.line(), copy.d.line()]
            nodes = {cell.clock: f"clk{index}", cell.data: f"d{index}",
                     cell.output: f"q{index}"}
            lines.append(instance(str(index), cell.name, self.path, nodes, "vdd"))
            lines.append(f"cload{index} q{index} 0 {LOAD:g}p")
            lines.append(".ic " + " ".join(f"v(x{index}.{node})={{{level}*vdd}}"
                                           for node, level in copy.cleared(cell).items()))
            saves.append(f"v({self.output(copy)})")
        lines.append(".save " + " ".join(saves))
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def stop(self, plan, reference):
        if reference is None:
            return plan.inputs_end + FIRST_WINDOW
        end = plan.edge + PUSH_OUT * reference
        if plan.late_end is not None:
            end = max(end, plan.late_end + reference)
        return max(end, plan.inputs_end) + TAIL * reference

    def transient(self, session, label, offsets, references):
        """One run with each copy at its own offset, and each copy's verdict."""
        plans = [copy.plan(offset) for copy, offset in zip(self.copies, offsets)]
        stop = max(self.stop(plan, reference) for plan, reference in zip(plans, references))
        stop = math.ceil(stop / PS) * PS
        values = {}
        for copy, plan in zip(self.copies, plans):
            values.update(copy.clk.values(plan.clk))
            values.update(copy.d.values(plan.d))
        changed = {name: value for name, value in values.items()
                   if self._sent.get(name) != value}
        session.alter(**changed)
        self._sent.update(changed)
        waves = session.tran(STEP, stop, MAX_STEP)
        vdd = self.corner.vdd
        verdicts = []
        for copy, plan, reference in zip(self.copies, plans, references):
            wave = waves.get(self.output(copy))
            if wave is None:
                raise MeasureError(f"the run saved no {self.output(copy)}")
            if reference is None:
                delay, why = output_delay(waves["time"], wave, vdd, copy.captured == 1,
                                          plan.edge,
                                          plan.start, stop, plan.opens)
                verdicts.append(Verdict(not why, why, delay))
            else:
                verdicts.append(judge(waves["time"], wave, vdd, copy.captured == 1, plan.edge,
                                      plan.start, stop, reference, plan.opens))
        self.log.append((label, stop, list(offsets), verdicts))
        return verdicts

    def run(self):
        session = Session(self.folder)
        session.load(self.deck())
        try:
            searches, references = self.search(session)
        finally:
            self.write_log()
        return self.result(session, references, searches)

    def search(self, session):
        copies = self.copies

        # reference
        self.place([[None] for _ in copies])
        verdicts = self.transient(session, "reference", [None] * len(copies),
                                  [None] * len(copies))
        for copy, verdict in zip(copies, verdicts):
            if not verdict.passed:
                raise CharzError(f"{self.cell.name} {self.job}, {copy}: the reference run "
                                 f"{verdict.why}")
        references = [verdict.delay for verdict in verdicts]
        if min(references) <= 0:
            raise CharzError(f"{self.cell.name} {self.job}: a reference clock-to-Q is not "
                             f"positive ({min(references) / PS:.1f} ps)")

        # coarse walk and bisection, each copy on its own grid and bracket
        grids = [self.grid(copy, reference) for copy, reference in zip(copies, references)]
        self.place(grids)
        searches = [Search(grid, f"{self.cell.name} {self.job}, {copy}")
                     for copy, grid in zip(copies, grids)]
        for step in range(COARSE // 2 + 1 + STEPS):
            if all(search.done() for search in searches):
                break
            offsets = [search.offset() for search in searches]
            verdicts = self.transient(session, f"step {step + 1}", offsets, references)
            for search, offset, verdict in zip(searches, offsets, verdicts):
                search.record(offset, verdict.passed)
        for copy, search in zip(copies, searches):
            if not search.done() or search.width() > RESOLUTION * (1 + 1e-6):
                raise CharzError(f"{self.cell.name} {self.job}, {copy}: no bracket of "
                                 f"{RESOLUTION / PS:g} ps after {STEPS} bisection steps")
        return searches, references

    def place(self, offsets):
        """Put the tested edge of every copy as early as all their offsets allow."""
        at = max(copy.earliest(chosen) for copy, chosen in zip(self.copies, offsets))
        for copy in self.copies:
            copy.at = at

    def grid(self, copy, reference):
        key = copy.kind if copy.kind in ("high", "low") else self.job
        constant, clk, data, both, delay = dict(self.cell.centres).get(key, CENTRES[key])
        rc = copy.rc / NS
        rd = copy.rd / NS
        centre = (constant + clk * rc + data * rd + both * rc * rd + delay * reference / NS) * NS
        first = centre - GRID_STEP * (COARSE - 1) / 2
        if copy.kind in ("high", "low"):
            first = max(first, PULSE_FLOOR)
        return [first + GRID_STEP * step for step in range(COARSE)]

    def write_log(self):
        lines = []
        for label, stop, offsets, verdicts in self.log:
            lines.append(f"{label}, stop {stop / NS:.3f} ns")
            for copy, offset, verdict in zip(self.copies, offsets, verdicts):
                delay = "" if verdict.delay is None else f"{verdict.delay / PS:8.1f} ps"
                state = "pass" if verdict.passed else "fail"
                shown = "reference" if offset is None else f"{offset / PS:.1f} ps"
                lines.append(f"  {str(copy):36} {shown:>12}  {state}  {delay}  {verdict.why}")
        (self.folder / "sweeps.txt").write_text("\n".join(lines) + "\n")

    def result(self, session, references, searches):
        least = {}
        failing = {}
        for copy, search in zip(self.copies, searches):
            # the two captured values of a pulse share a key, and the wider pulse holds
            key = (copy.kind, copy.clk_slew, copy.d_slew)
            if key in least and least[key] >= published(search.high):
                continue
            least[key] = published(search.high)
            failing[key] = round(search.low / NS, 5)
        kind, _ = JOBS[self.job]
        clk_slews = sorted({copy.clk_slew for copy in self.copies})
        if kind == "pulse":
            d_slew = self.copies[0].d_slew

            def table(found):
                return {"rise_constraint": [found[("high", slew, d_slew)] for slew in clk_slews],
                        "fall_constraint": [found[("low", slew, d_slew)] for slew in clk_slews]}

            values = {"pin": self.cell.clock, "timing_type": "min_pulse_width",
                      "index_1": clk_slews, **table(least)}
        else:
            d_slews = sorted({copy.d_slew for copy in self.copies})

            def table(found):
                return [[found[(kind, clk, d)] for d in d_slews] for clk in clk_slews]

            values = {"pin": self.cell.data, "related_pin": self.cell.clock,
                      "timing_type": f"{kind}_rising",
                      "sense": "rise" if self.job.endswith("rise") else "fall",
                      "index_1": clk_slews, "index_2": d_slews, "values": table(least)}
        return {
            "cell": self.cell.name, "corner": self.corner.name, "job": self.job,
            "transients": session.transients, "simulated_ns": round(session.simulated_ns, 3),
            "devices": devices(self.path) * len(self.copies),
            "table": values,
            "probe": self.probe,
            "reference_ns": [round(reference / NS, 5) for reference in references],
            "last_failing": table(failing),
        }


def run(job, cell, corner, folder, extracted=None):
    return ConstraintJob(cell, corner, folder, job, extracted).run()
