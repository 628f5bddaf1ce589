"""The slave's own resolution constant, from the divergence of two runs either side of
its balance."""

import math
from dataclasses import dataclass

import numpy as np

from ..charz.measure import MeasureError, _checked
from . import MetaError

GROW_FROM = 0.02
GROW_TO = 0.4
GRID = 0.5e-12

# decades of offset from the master's balance that the slave's bracket is sought over
DECADES = (16, 15, 14, 13, 12, 11)


@dataclass(frozen=True)
class Growth:
    tau: float              # s; the bound where nothing grew inside the window
    fitted: bool
    start: float            # V, the divergence when the slave is isolated
    reason: str = ""
    grow_from: float = 0.0  # s, where the fitted stretch starts and ends
    grow_to: float = 0.0
    rms: float = 0.0        # of ln(divergence) about the line

    def record(self):
        return {"tau_s": self.tau, "fitted": self.fitted, "start_v": self.start,
                "reason": self.reason, "grow_from_s": self.grow_from, "grow_to_s": self.grow_to,
                "ln_rms": self.rms}


def bound(window):
    """The constant that growth by 20 times would have across the whole window."""
    return window / math.log(20)


def divergence(time_a, wave_a, time_b, wave_b, start, stop):
    """|wave_a - wave_b| on a common grid from start to stop."""
    try:
        time_a, wave_a = _checked(time_a, wave_a)
        time_b, wave_b = _checked(time_b, wave_b)
    except MeasureError as error:
        raise MetaError(f"slave waveform: {error}")
    if not start < stop:
        raise MetaError(f"the slave's window from {start:.4g} to {stop:.4g} s is empty")
    for time in (time_a, time_b):
        if time[0] > start or time[-1] < stop:
            raise MetaError(f"a run spans {time[0]:.4g} to {time[-1]:.4g} s, not the slave's "
                            f"window from {start:.4g} to {stop:.4g} s")
    grid = np.append(np.arange(start, stop, GRID), stop)
    return grid, np.abs(np.interp(grid, time_a, wave_a) - np.interp(grid, time_b, wave_b))


def slave_tau(time_a, wave_a, time_b, wave_b, start, stop, window):
    """Fit ln|a - b| from 20 to 400 mV where it grows from below 20 mV after start.

    Where the runs are already 20 mV apart at start, or never 400 mV apart by stop, the
    slave has shown no growth of its own and the bound window / ln(20) stands in for tau.
    """
    grid, apart = divergence(time_a, wave_a, time_b, wave_b, start, stop)
    first = float(apart[0])
    if first >= GROW_FROM:
        return Growth(bound(window), False, first,
                      f"the runs are {1e3 * first:.0f} mV apart when the slave is isolated")
    reached = np.nonzero(apart >= GROW_TO)[0]
    if not len(reached):
        return Growth(bound(window), False, first,
                      f"the runs are at most {1e3 * apart.max():.1f} mV apart by the window's end")
    top = reached[0]
    bottom = np.nonzero(apart[:top] < GROW_FROM)[0][-1] + 1
    times, levels = grid[bottom:top + 1], apart[bottom:top + 1]
    if len(times) < 3:
        raise MetaError(f"the runs grow from {1e3 * GROW_FROM:g} to {1e3 * GROW_TO:g} mV in "
                        f"{len(times)} samples, too few to fit")
    slope, level = np.polyfit(times, np.log(levels), 1)
    if not slope > 0:
        raise MetaError("the divergence does not grow across the fitted stretch")
    rms = float(np.sqrt(np.mean((level + slope * times - np.log(levels)) ** 2)))
    return Growth(1 / slope, True, first, grow_from=float(times[0]), grow_to=float(times[-1]),
                  rms=rms)


def decade_offsets(centre):
    """Offsets out from the master's balance, nearest first, a pair each decade."""
    return [(centre - 10.0**-exponent, centre + 10.0**-exponent) for exponent in DECADES]


def step_out(decide, centre):
    """The neighbouring offsets, out from centre by decades, where decide turns from False
    to True."""
    outcomes = {}
    for pair in decade_offsets(centre):
        for offset in pair:
            outcomes[offset] = decide(offset)
        ordered = sorted(outcomes)
        for low, high in zip(ordered, ordered[1:]):
            if not outcomes[low] and outcomes[high]:
                return low, high
    raise MetaError(f"the slave resolves the same way at every offset from 1e-{DECADES[0]} to "
                    f"1e-{DECADES[-1]} s either side of the master's balance")


@dataclass
class SlaveRun:
    offset: float
    captured: bool      # S low at the window's end
    time: np.ndarray
    wave: np.ndarray    # S
    start: float        # when the slave is isolated
    stop: float


def pair_growth(first, second, window):
    return slave_tau(first.time, first.wave, second.time, second.wave,
                     max(first.start, second.start), min(first.stop, second.stop), window)


def leaving(low_run, high_run, growth):
    """Which run of the pair left its balance first: how far each S moved over the fitted
    stretch, and whether the captured run (S falling) moved further."""
    moves = []
    for run in (low_run, high_run):
        ends = np.interp([growth.grow_from, growth.grow_to], run.time, run.wave)
        moves.append(float(abs(ends[1] - ends[0])))
    return moves, moves[1] > moves[0]
