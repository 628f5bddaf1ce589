"""Metastability and balance runs on one extracted cell, in one ngspice session."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..charz.deck import instance
from ..charz.measure import MeasureError, crossing, last_crossing, value_at
from ..spice import Session
from . import MetaError
from .fit import (FitError, agreement_pct, bisect, check_offsets, fall_excess_pct, fit,
                  fit_offsets, narrow, tau_between)
from .skew import clock_terminals, greatest_skew
from .slave import SlaveRun, leaving, pair_growth, step_out

NS = 1e-9
PS = 1e-12
FF = 1e-15

# 50 ps from 20% to 80% is a straight ramp of 83.3 ps from rail to rail
RAMP = 50 * PS / 0.6
LOAD = 5 * FF
BUFFER_LOAD = 20 * FF

# the clearing pulse, then the tested edge; CLK stays high for the window after it
CLEAR_START = 0.1 * NS
CLEAR_END = 0.6 * NS
EDGE_START = 1.2 * NS
EDGE = EDGE_START + RAMP / 2
WINDOW = 3 * NS

# bisection of the data-to-clock offset, D's 50% point before CLK's
BRACKET = (-200 * PS, 200 * PS)
STEPS = 24

# the slave's own balance, halved from the decade where it turns
SLAVE_STEPS = 12

# the slave is isolated once its gate's clocks are this close to the rails
ISOLATED = 0.1

# D settled this long before an edge for the clock-to-Q balance run
SETTLE = 0.5 * NS
HIGH = 1.0 * NS
FAR = 1e-6

# Far tighter than characterisation, because the sweep resolves offsets of 1e-15 s. At
# reltol 1e-5 clock-to-Q of dfxtp_1 scattered by 10 ps at 1e-14 and 1e-15 s, and its
# fit missed the 5% residual bound.
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 klu"
STEP = 1 * PS
MAX_STEP = 5 * PS


@dataclass
class Record:
    """Every run of a bench, for its JSON file and the docs' worked example."""
    cell: str
    corner: str
    runs: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)

    def write(self, path, session):
        data = {"cell": self.cell, "corner": self.corner, "transients": session.transients,
                "simulated_ns": round(session.simulated_ns, 3), "figures": self.figures,
                **self.details, "runs": self.runs}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")


class Bench:
    def __init__(self, cell, header, netlist, vdd, folder, corner=""):
        self.cell = cell
        self.vdd = vdd
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.session = Session(folder)
        self.record = Record(cell, corner)
        self.warning = ""

    def top(self, title, nodes):
        """Title, signoff's header and netlist, the bench's options, the supply and the cell."""
        return [f"* {self.cell} {title}", f".include {self.header}",
                f".include {self.netlist}", OPTIONS, "vdd vdd 0 {vdd}",
                instance("1", self.cell, self.netlist, nodes, "vdd")]


class FlopBench(Bench):
    """Clock-to-Q against the data-to-clock offset of a rising-edge flop, and the slave's
    own resolution after CLK falls. A synchroniser is read at stage 1."""

    def __init__(self, cell, header, netlist, vdd, folder, corner="", probes=None):
        super().__init__(cell, header, netlist, vdd, folder, corner)
        if probes is None:
            raise MetaError(f"{cell} has no probe nodes")
        self.probes = probes
        self.output = probes.output
        self.slave_runs = {}
        positive, negative = probes.clocks
        if probes.stages > 1:
            self.terminals = clock_terminals(self.netlist, cell, probes.latches,
                                             probes.clocks)
            self.isolating = (sorted(self.terminals[positive][0]),
                              sorted(self.terminals[negative][0]))
        else:
            self.terminals = None
            self.isolating = ([positive], [negative])

    def saved(self):
        nodes = [self.probes.slave, self.probes.slave_inverse, *self.isolating[0],
                 *self.isolating[1]]
        if self.terminals:
            nodes += [node for by_stage in self.terminals.values() for stage in by_stage
                      for node in sorted(stage)]
        vectors = ["v(clk)", "v(d)", "v(q)"]
        if self.output != "q":
            vectors.append(f"v({self.output})")
        for node in nodes:
            if f"v(x1.{node})" not in vectors:
                vectors.append(f"v(x1.{node})")
        return ".save " + " ".join(vectors)

    def deck(self):
        clk = ["0 0"]
        for index in range(5):
            level, after = ("0", "{vdd}") if index % 2 == 0 else ("{vdd}", "0")
            clk += [f"{{c{index}}} {level}", f"{{c{index}+ramp}} {after}"]
        data = ["0 0", "{d0} 0", "{d0+ramp} {vdd}", "{d1} {vdd}", "{d1+ramp} 0"]
        defaults = {"ramp": RAMP, **{f"c{index}": (index + 1) * NS for index in range(5)},
                    "d0": 1.5 * NS, "d1": 2.5 * NS}
        lines = self.top("metastability bench", {"CLK": "clk", "D": "d", "Q": "q"}) + [
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in defaults.items()),
            "vclk clk 0 pwl(" + " ".join(clk) + ")",
            "vd d 0 pwl(" + " ".join(data) + ")",
            f"cq q 0 {LOAD:g}",
            self.saved(),
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def load(self):
        self.session.load(self.deck())

    def run(self, clock, data, stop):
        values = {f"c{index}": time for index, time in enumerate(clock)}
        values.update(d0=data[0], d1=data[1])
        # six digits, the session's default, would round an offset of 1e-17 s away on a
        # 1.2 ns edge
        self.session.alter(digits=17, **values)
        return self.session.tran(STEP, stop, MAX_STEP)

    # one capture of a rising D at an offset

    def capture(self, offset):
        d_start = EDGE - offset - RAMP / 2
        clock = [CLEAR_START, CLEAR_END, EDGE_START, FAR, 2 * FAR]
        stop = EDGE + WINDOW
        waves = self.run(clock, [d_start, FAR], stop)
        cleared(waves, self.vdd, EDGE_START, self.output)
        return waves, stop

    def captured(self, offset):
        waves, stop = self.capture(offset)
        high = settled_high(waves, self.vdd, stop, self.output)
        self.record.runs.append({"step": "bisection", "offset_s": offset, "captured": high})
        return high

    def delay_at(self, offset, step):
        waves, stop = self.capture(offset)
        tcq = resolution_delay(waves, self.vdd, EDGE, stop, self.output)
        self.record.runs.append({"step": step, "offset_s": offset, "tcq_s": tcq})
        return tcq

    # steps of the bench

    def balance(self):
        low, high = bisect(self.captured, *BRACKET, STEPS)
        self.record.details["bracket_s"] = [low, high]
        return low, high

    def tau(self, low, high):
        seed = (low + high) / 2
        offsets = fit_offsets(high)
        delays = [self.delay_at(offset, "sweep") for offset in offsets]
        self.record.details["fit_seed_s"] = seed
        found = fit(offsets, delays, seed)
        near, far = sorted(check_offsets(found.dt0))
        tcq_near = self.delay_at(near, "check")
        tcq_far = self.delay_at(far, "check")
        check = tau_between(near - found.dt0, far - found.dt0, tcq_near, tcq_far)
        self.record.details["fit"] = {"a_s": found.a, "tau_s": found.tau, "dt0_s": found.dt0,
                                      "rms_s": found.rms}
        return found, check

    # the slave's own balance, with CLK high for a pulse only

    def slave_run(self, offset):
        d_start = EDGE - offset - RAMP / 2
        fall = EDGE + self.pulse - RAMP / 2
        clock = [CLEAR_START, CLEAR_END, EDGE_START, fall, FAR]
        # whole picoseconds, because the session writes the stop time to six digits
        stop = math.ceil((fall + RAMP + WINDOW) / PS) * PS
        waves = self.run(clock, [d_start, FAR], stop)
        cleared(waves, self.vdd, EDGE_START, self.output)
        return waves, fall, stop

    def slave_captured(self, offset):
        """Whether the slave holds a captured rising D at the window's end."""
        waves, fall, stop = self.slave_run(offset)
        time, level = wave(waves, f"x1.{self.probes.slave}")
        # the run may end a rounding short of the stop time that it was given
        if len(time) and stop - STEP < time[-1] < stop:
            stop = float(time[-1])
        try:
            low = value_at(time, level, stop) < self.vdd / 2
        except MeasureError as error:
            raise MetaError(f"the slave at the window's end: {error}")
        start = isolated(waves, self.vdd, self.isolating, fall, stop)
        self.slave_runs[offset] = SlaveRun(offset, low, time, level, start, stop)
        self.record.runs.append({"step": "slave", "offset_s": offset, "captured": low,
                                 "isolated_s": start})
        return low

    def slave(self, low, high):
        """The divergence of the two runs at the ends of the slave's final bracket."""
        centre = (low + high) / 2
        outer = step_out(self.slave_captured, centre)
        low, high = narrow(self.slave_captured, *outer, SLAVE_STEPS)
        runs = self.slave_runs
        pair = pair_growth(runs[low], runs[high], WINDOW)
        details = {"pulse_s": self.pulse, "decade_bracket_s": list(outer),
                   "bracket_s": [low, high], **pair.record()}
        if pair.fitted:
            details["moves_v"], details["falling"] = leaving(runs[low], runs[high], pair)
        self.record.details["slave"] = details
        return pair

    def balance_run(self):
        """Clock-to-Q of a settled rising D at one edge and a settled falling D at the next."""
        rise_edge = EDGE_START
        fall_start = rise_edge + RAMP + HIGH
        fall_d = fall_start + RAMP + 0.3 * NS
        fall_edge = fall_d + RAMP + SETTLE
        clock = [CLEAR_START, CLEAR_END, rise_edge, fall_start, fall_edge]
        d_start = rise_edge - SETTLE - RAMP
        stop = fall_edge + RAMP / 2 + WINDOW / 2
        waves = self.run(clock, [d_start, fall_d], stop)
        rise, fall = edge_delays(waves, self.vdd, rise_edge + RAMP / 2, fall_d,
                                 fall_edge + RAMP / 2, stop, self.output)
        self.record.runs.append({"step": "balance", "tcq_rise_s": rise, "tcq_fall_s": fall})
        if self.terminals:
            edges = {"rise": (rise_edge, fall_start), "fall": (fall_start, fall_edge)}
            skew, each = greatest_skew(waves, self.terminals, self.vdd, edges)
            self.record.details["skew_s"] = each
            self.record.figures["skew_ps"] = skew / PS
        return rise, fall

    def measure(self):
        """Every figure that the runs give. A fit that fails leaves out tau and what rests
        on it, so that their rows fail for want of a figure, and keeps the rest."""
        self.load()
        rise, fall = self.balance_run()
        excess = fall_excess_pct(rise, fall)
        figures = self.record.figures
        figures.update(tcq_rise_ps=rise / PS, tcq_fall_ps=fall / PS,
                       tcq_mismatch_pct=abs(excess), tcq_fall_excess_pct=excess)
        low, high = self.balance()
        figures["dt0_bisected_ps"] = (low + high) / 2 / PS

        # CLK falls as late as a settled D would reach the output
        self.pulse = (rise + fall) / 2
        growth = self.slave(low, high)
        figures["tau_slave_ps"] = growth.tau / PS
        figures["tau_slave_fitted"] = int(growth.fitted)
        if growth.fitted:
            figures["tau_slave_falling"] = int(self.record.details["slave"]["falling"])
        else:
            self.warning = f"tau_slave is the bound, with no growth of the slave's own: " \
                           f"{growth.reason}"
        try:
            found, check = self.tau(low, high)
        except FitError as error:
            self.record.details["fit_failed"] = str(error)
            if error.rms_share is not None:
                figures["fit_rms_pct"] = 100 * error.rms_share
            self.warning = "; ".join(filter(None, (self.warning, f"no tau: {error}")))
            return figures
        figures.update(tau_ps=found.tau / PS, t0_s=found.t0, tau_check_ps=check / PS,
                       tau_agree_pct=agreement_pct(found.tau, check),
                       dt0_ps=found.dt0 / PS, fit_rms_pct=100 * found.rms / found.tau)
        return figures


class BufferBench(Bench):
    """Rise and fall delay of a buffer at one load, one transient an edge."""

    def deck(self):
        lines = self.top("delay balance bench", {"A": "a", "X": "x"}) + [
            f".param ramp={RAMP:.6g} start=0.5n first=0",
            "va a 0 pwl(0 {first*vdd} {start} {first*vdd} {start+ramp} {(1-first)*vdd})",
            f"cx x 0 {BUFFER_LOAD:g}",
            ".save v(a) v(x)",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def measure(self):
        self.session.load(self.deck())
        start = 0.5 * NS
        stop = start + RAMP + 2 * NS
        delays = {}
        for sense, first in (("rise", 0), ("fall", 1)):
            self.session.alter(first=first)
            waves = self.session.tran(STEP, stop, MAX_STEP)
            delays[sense] = buffer_delay(waves, self.vdd, sense == "rise", start + RAMP / 2,
                                         stop)
            self.record.runs.append({"step": sense, "tpd_s": delays[sense]})
        excess = fall_excess_pct(delays["rise"], delays["fall"])
        self.record.figures.update(tpd_rise_ps=delays["rise"] / PS,
                                   tpd_fall_ps=delays["fall"] / PS,
                                   tpd_mismatch_pct=abs(excess), tpd_fall_excess_pct=excess)
        return self.record.figures


# waveform readings, each failing on a wave that is missing or cannot be read

def wave(waves, name):
    if "time" not in waves or name not in waves:
        raise MetaError(f"the run has no vector {name}")
    return waves["time"], waves[name]


def cleared(waves, vdd, at, node="q"):
    """Q must be low after the clearing edge, when the tested edge starts."""
    time, q = wave(waves, node)
    try:
        level = value_at(time, q, at)
    except MeasureError as error:
        raise MetaError(f"Q before the tested edge: {error}")
    if level > 0.1 * vdd:
        raise MetaError(f"Q is at {level:.3g} V before the tested edge, not cleared")


def settled_high(waves, vdd, stop, node="q"):
    time, q = wave(waves, node)
    try:
        return value_at(time, q, stop) > vdd / 2
    except MeasureError as error:
        raise MetaError(f"Q at the window's end: {error}")


def resolution_delay(waves, vdd, edge, stop, node="q"):
    """CLK's 50% point to Q's last crossing of vdd/2 before the window ends, which must
    leave Q high."""
    time, q = wave(waves, node)
    try:
        at, rose = last_crossing(time, q, vdd / 2, edge, stop)
    except MeasureError as error:
        raise MetaError(f"Q never resolved after the edge: {error}")
    if not rose:
        raise MetaError(f"Q resolved low at {at / NS:.4g} ns, inside the offsets that capture")
    return at - edge


def edge_delays(waves, vdd, rise_edge, fall_d, fall_edge, stop, node="q"):
    time, q = wave(waves, node)
    try:
        rise = crossing(time, q, vdd / 2, True, rise_edge, fall_d) - rise_edge
        fall = crossing(time, q, vdd / 2, False, fall_edge, stop) - fall_edge
    except MeasureError as error:
        raise MetaError(f"clock-to-Q with D settled: {error}")
    return rise, fall


def isolated(waves, vdd, clocks, start, stop):
    """When the slave's gate clocks have passed within ISOLATED x vdd of the rails after CLK
    starts to fall: the positive phase falling, the negative rising."""
    positive, negative = clocks
    times = []
    for nodes, rising, level in ((positive, False, ISOLATED * vdd),
                                 (negative, True, (1 - ISOLATED) * vdd)):
        for node in nodes:
            time, level_wave = wave(waves, f"x1.{node}")
            try:
                times.append(crossing(time, level_wave, level, rising, start, stop))
            except MeasureError as error:
                raise MetaError(f"clock {node} after CLK falls: {error}")
    return max(times)


def buffer_delay(waves, vdd, rising, edge, stop):
    time, x = wave(waves, "x")
    try:
        return crossing(time, x, vdd / 2, rising, edge - RAMP, stop) - edge
    except MeasureError as error:
        raise MetaError(f"X after the input edge: {error}")


def print_figures(figures, out):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MetaError(f"{name} is not a number")
        print(f"{name} = {value:.6g}", file=out)
