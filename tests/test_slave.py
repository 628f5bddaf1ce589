import math

import numpy as np
import pytest

from uxsf.meta import MetaError
from uxsf.meta.bench import ISOLATED, isolated
from uxsf.meta.slave import (DECADES, GROW_FROM, GROW_TO, SlaveRun, bound, decade_offsets,
                             leaving, pair_growth, slave_tau, step_out)

PS = 1e-12
NS = 1e-9
VDD = 1.8
WINDOW = 3 * NS
TAU = 30 * PS

# the slave is isolated at START and the runs are read until STOP
START = 0.2 * NS
STOP = START + WINDOW


def hanging_pair(tau=TAU, apart=1e-5, level=0.85, resolve_at=None, stop=STOP):
    """Two runs of S either side of the slave's balance, their difference growing as
    exp(t / tau) from `apart` volts at START and saturating at the rails."""
    time = np.linspace(0, stop, 20001)
    grow = apart / 2 * np.exp(np.clip(time - START, 0, None) / tau)
    if resolve_at is not None:
        # the same growth, shifted so that the runs are 400 mV apart at resolve_at
        shift = resolve_at - START - tau * math.log(GROW_TO / apart)
        grow = apart / 2 * np.exp(np.clip(time - START - shift, 0, None) / tau)
    upper = level + (VDD - level) * np.tanh(grow / (VDD - level))
    lower = level - level * np.tanh(grow / level)
    return time, upper, time, lower


def test_growth_is_fitted_to_its_tau():
    growth = slave_tau(*hanging_pair(), START, STOP, WINDOW)
    assert growth.fitted
    assert growth.tau == pytest.approx(TAU, rel=0.05)
    assert growth.start < GROW_FROM


def test_slave_whose_s_and_sb_hang_40_mv_apart_is_fitted_to_its_tau():
    # S hangs at 0.88 V while SB, by a 30 mV different threshold and a gain of 6, would hang
    # 40 mV from it; the divergence of two runs of S does not see that offset
    time, upper, _, lower = hanging_pair(tau=35 * PS, level=0.88)
    sb_upper, sb_lower = 0.92 - (upper - 0.88), 0.92 - (lower - 0.88)
    assert abs(upper[0] - sb_upper[0]) == pytest.approx(0.04, abs=1e-4)
    growth = slave_tau(time, upper, time, lower, START, STOP, WINDOW)
    assert growth.fitted
    assert growth.tau == pytest.approx(35 * PS, rel=0.05)
    # the same runs read at SB give the same constant
    at_sb = slave_tau(time, sb_upper, time, sb_lower, START, STOP, WINDOW)
    assert at_sb.tau == pytest.approx(growth.tau, rel=1e-6, abs=0)


def test_runs_550_mv_apart_when_isolated_print_the_bound():
    time = np.linspace(0, STOP, 2001)
    high = np.where(time < START / 2, 0.9, 1.35 + 0.4 * (1 - np.exp(-(time - START) / TAU)))
    low = np.full_like(time, 0.8)
    growth = slave_tau(time, high, time, low, START, STOP, WINDOW)
    assert not growth.fitted
    assert growth.tau == pytest.approx(WINDOW / math.log(20), rel=1e-6, abs=0)
    assert "550 mV apart" in growth.reason


@pytest.mark.parametrize("first", ["upper", "lower"])
def test_runs_that_never_diverge_print_the_bound(first):
    time = np.linspace(0, STOP, 2001)
    flat = np.full_like(time, 0.9)
    near = flat + 1e-4 * np.sin(time / NS)
    pair = (time, flat, time, near) if first == "upper" else (time, near, time, flat)
    growth = slave_tau(*pair, START, STOP, WINDOW)
    assert not growth.fitted
    assert growth.tau == bound(WINDOW)
    assert growth.tau / PS > 60


def test_start_just_under_20_mv_is_fitted_and_just_over_is_bound():
    under = slave_tau(*hanging_pair(apart=0.0199), START, STOP, WINDOW)
    over = slave_tau(*hanging_pair(apart=0.0201), START, STOP, WINDOW)
    assert under.fitted and not over.fitted


def test_growth_reaching_400_mv_just_inside_the_window_is_fitted():
    inside = slave_tau(*hanging_pair(resolve_at=STOP - 2 * PS), START, STOP, WINDOW)
    outside = slave_tau(*hanging_pair(resolve_at=STOP + 2 * PS), START, STOP, WINDOW)
    assert inside.fitted
    assert inside.tau == pytest.approx(TAU, rel=0.05)
    assert not outside.fitted


def test_fit_starts_after_the_last_dip_under_20_mv():
    time, upper, _, lower = hanging_pair()
    # a kick at isolation that the fall of CLK couples in, 25 mV and gone in 10 ps
    kick = 0.025 * np.exp(-np.clip(time - START, 0, None) / (5 * PS)) * (time >= START)
    growth = slave_tau(time, upper + kick, time, lower, START + 20 * PS, STOP, WINDOW)
    assert growth.fitted
    assert growth.tau == pytest.approx(TAU, rel=0.05)


@pytest.mark.parametrize("bad", ["short", "nan", "backwards", "window", "empty"])
def test_missing_or_garbled_waveform_fails(bad):
    time, upper, _, lower = hanging_pair()
    start, stop = START, STOP
    if bad == "short":
        time_b, lower = time[:100], lower[:100]
    else:
        time_b = time.copy()
    if bad == "nan":
        lower = lower.copy()
        lower[5000] = np.nan
    if bad == "backwards":
        time_b = time_b[::-1].copy()
    if bad == "window":
        stop = STOP + 1 * NS
    if bad == "empty":
        stop = start
    with pytest.raises(MetaError):
        slave_tau(time, upper, time_b, lower, start, stop, WINDOW)


def test_bound_is_over_both_rows():
    assert bound(WINDOW) / PS == pytest.approx(1001.4, abs=0.1)
    assert bound(WINDOW) / PS > 60


# the decade search for the slave's own bracket

def test_decades_run_from_a_tenth_femtosecond_to_ten_picoseconds():
    assert DECADES == (16, 15, 14, 13, 12, 11)
    pairs = decade_offsets(0.0)
    assert pairs[0] == (-1e-16, 1e-16)
    assert pairs[-1] == (-1e-11, 1e-11)


@pytest.mark.parametrize("balance", [3e-13, -3e-13, 5e-12, -4e-16, 2e-17])
def test_step_out_finds_the_decade_that_holds_the_balance(balance):
    centre = 1e-11
    asked = []

    def decide(offset):
        asked.append(offset)
        return offset > centre + balance

    low, high = step_out(decide, centre)
    assert low < centre + balance < high
    # the nearest decades first, and no further than needed
    reach = max(abs(offset - centre) for offset in asked)
    assert reach <= 10 * max(abs(balance), 1e-16) * 1.0001


def test_step_out_without_a_turn_fails():
    with pytest.raises(MetaError, match="same way"):
        step_out(lambda offset: False, 0.0)
    with pytest.raises(MetaError, match="same way"):
        step_out(lambda offset: True, 0.0)


# isolation of the slave after CLK falls

def clock_edge(time, at, rising):
    ramp = np.clip((time - at) / (80 * PS) + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


@pytest.mark.parametrize("late", ["positive", "negative"])
def test_isolation_waits_for_the_later_clock(late):
    time = np.linspace(0, 2 * NS, 4001)
    early, later = 1.0 * NS, 1.1 * NS
    waves = {"time": time,
             "x1.ckp": clock_edge(time, later if late == "positive" else early, False),
             "x1.ckb": clock_edge(time, later if late == "negative" else early, True)}
    at = isolated(waves, VDD, (["ckp"], ["ckb"]), 0.5 * NS, 2 * NS)
    assert at == pytest.approx(later + (0.5 - ISOLATED) * 80 * PS, abs=1 * PS)


def test_isolation_of_a_clock_that_stops_short_of_the_rail_fails():
    time = np.linspace(0, 2 * NS, 4001)
    waves = {"time": time, "x1.ckp": 0.3 + clock_edge(time, 1 * NS, False) * 0.8,
             "x1.ckb": clock_edge(time, 1 * NS, True)}
    with pytest.raises(MetaError, match="ckp"):
        isolated(waves, VDD, (["ckp"], ["ckb"]), 0.5 * NS, 2 * NS)


def test_isolation_without_a_clock_vector_fails():
    time = np.linspace(0, 2 * NS, 4001)
    waves = {"time": time, "x1.ckp": clock_edge(time, 1 * NS, False)}
    with pytest.raises(MetaError, match="ckb"):
        isolated(waves, VDD, (["ckp"], ["ckb"]), 0.5 * NS, 2 * NS)


# each direction on its own

LEVEL = 0.78


def slave_run(offset, tau_rise, tau_fall, gain=1e11, stop=STOP):
    """S of one run: it leaves LEVEL at the isolation by gain x offset volts, upwards for an
    offset short of the balance at 0 (D not captured) with tau_rise, else downwards."""
    time = np.linspace(0, stop, 30001)
    after = np.clip(time - START, 0, None)
    if offset < 0:
        wave = LEVEL + (VDD - LEVEL) * np.tanh(-offset * gain * np.exp(after / tau_rise)
                                               / (VDD - LEVEL))
    else:
        wave = LEVEL - LEVEL * np.tanh(offset * gain * np.exp(after / tau_fall) / LEVEL)
    return SlaveRun(offset, offset > 0, time, wave, START, stop)


def bisection_runs(tau_rise, tau_fall, balance=3e-18):
    """Runs as a bisection leaves them, from the decade 1e-14 s down to a few 1e-18 s."""
    offsets = [-1e-14, 1e-14]
    low, high = -1e-14, 1e-14
    for _ in range(12):
        middle = (low + high) / 2
        offsets.append(middle)
        if middle > balance:
            high = middle
        else:
            low = middle
    return [slave_run(offset - balance, tau_rise, tau_fall) for offset in offsets]


def test_pair_that_leaves_together_reads_the_faster_direction():
    # both ends of the final bracket leave at once, and the faster one soon dominates their
    # divergence
    runs = [slave_run(-2e-18, 40 * PS, 27 * PS), slave_run(2e-18, 40 * PS, 27 * PS)]
    pair = pair_growth(*runs, WINDOW)
    assert pair.fitted
    assert pair.tau == pytest.approx(27 * PS, rel=0.05)


@pytest.mark.parametrize("captured_first", [True, False])
def test_leaving_names_the_run_that_left_first(captured_first):
    # the run nearer the balance hangs while the other one leaves
    near, far = (-1e-19, 4e-16) if captured_first else (1e-19, -4e-16)
    runs = sorted([slave_run(near, 40 * PS, 27 * PS), slave_run(far, 40 * PS, 27 * PS)],
                  key=lambda run: run.offset)
    pair = pair_growth(*runs, WINDOW)
    moves, falling = leaving(*runs, pair)
    assert falling == captured_first
    assert max(moves) > 0.3 and min(moves) < 0.01
    assert pair.tau == pytest.approx(27 * PS if captured_first else 40 * PS, rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: the pair times only the direction that "
                   "leaves first, so a slave that rises slower than it falls can read fast")
def test_bench_figure_covers_the_slower_direction():
    runs = [slave_run(-1e-19, 40 * PS, 27 * PS), slave_run(4e-16, 40 * PS, 27 * PS)]
    assert pair_growth(*runs, WINDOW).tau >= 0.95 * 40 * PS
