import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from plain import MODELS, ngspice, tt_header

from uxsf.charz.measure import MeasureError, last_crossing
from uxsf.meta import MetaError
from uxsf.meta.bench import (cleared, edge_delays, print_figures, resolution_delay,
                             settled_high)
from uxsf.meta.fit import (FIT_EXPONENTS, FitError, agreement_pct, bisect, check_rms,
                           fall_excess_pct, fit, fit_offsets, tau_between)

PS = 1e-12
NS = 1e-9
VDD = 1.8

# a flop with tau 70 ps, its balance 25 ps before CLK
TAU = 70 * PS
SEED = 25 * PS
LEVEL = -1.6 * NS


def curve(offsets, dt0, tau=TAU, level=LEVEL, knee=None):
    """tcq = a - tau ln(dt - dt0); a knee flattens it at offsets near and above it."""
    past = np.asarray(offsets) - dt0
    if knee is None:
        return level - tau * np.log(past)
    return level - tau * np.log(past) + tau * np.log(1 + past / knee)


# fit on synthetic curves

def test_fit_gives_tau_and_t0_of_an_exact_curve():
    offsets = fit_offsets(SEED)
    found = fit(offsets, curve(offsets, SEED), SEED - 1e-17)
    assert found.tau == pytest.approx(TAU, rel=1e-4, abs=0)
    assert found.t0 == pytest.approx(math.exp(LEVEL / TAU), rel=1e-3, abs=0)
    assert found.tcq(SEED + 1e-13) == pytest.approx(LEVEL - TAU * math.log(1e-13), abs=0.01 * PS)


def test_fit_holds_tau_on_a_curve_that_flattens_at_large_offsets():
    offsets = fit_offsets(SEED)
    delays = curve(offsets, SEED, knee=3e-11)
    # the largest offset sits 3% of tau above the straight line
    assert delays[0] - (LEVEL - TAU * math.log(1e-12)) == pytest.approx(0.033 * TAU, rel=0.05, abs=0)
    assert fit(offsets, delays, SEED).tau == pytest.approx(TAU, rel=0.02)


def test_fit_holds_tau_with_noise_at_small_offsets():
    offsets = fit_offsets(SEED)
    noise = np.random.default_rng(7).normal(0, 0.02 * TAU, len(offsets))
    noise[:4] = 0
    delays = curve(offsets, SEED) + noise
    assert fit(offsets, delays, SEED).tau == pytest.approx(TAU, rel=0.02)


@pytest.mark.parametrize("shift", [5e-16, -5e-16], ids=["late", "early"])
def test_fit_finds_a_balance_point_half_a_femtosecond_off(shift):
    offsets = fit_offsets(SEED)
    delays = curve(offsets, SEED + shift)
    found = fit(offsets, delays, SEED)
    assert found.tau == pytest.approx(TAU, rel=0.02)
    assert found.dt0 - SEED == pytest.approx(shift, abs=2e-17)
    # with dt0 held at the seed, a straight fit of the same points is off by 4% or more
    slope = np.polyfit(np.log(np.asarray(offsets) - SEED), delays, 1)[0]
    assert abs(-slope - TAU) > 0.04 * TAU


def test_residual_just_past_five_percent_of_tau_fails():
    check_rms(0.0499 * TAU, TAU)
    with pytest.raises(FitError, match="5.0% of tau") as caught:
        check_rms(0.0501 * TAU, TAU)
    assert caught.value.rms_share == pytest.approx(0.0501)


def test_fit_of_a_bent_curve_fails_with_its_residual():
    offsets = fit_offsets(SEED)
    delays = curve(offsets, SEED)
    delays[1::2] += 0.15 * TAU
    with pytest.raises(FitError) as caught:
        fit(offsets, delays, SEED)
    assert caught.value.rms_share > 0.05


def test_flat_clock_to_q_has_no_tau():
    offsets = fit_offsets(SEED)
    # clock-to-Q a picosecond longer at the largest offset than at the smallest
    with pytest.raises(FitError):
        fit(offsets, np.full(len(offsets), 300 * PS) + np.linspace(1, 0, 7) * PS, SEED)


@pytest.mark.parametrize("bad", ["nan", "short", "before"])
def test_fit_refuses_input_it_cannot_use(bad):
    offsets = np.array(fit_offsets(SEED))
    delays = curve(offsets, SEED)
    if bad == "nan":
        delays[3] = np.nan
    elif bad == "short":
        offsets, delays = offsets[:3], delays[:3]
    else:
        offsets[-1] = SEED - 1e-16
    with pytest.raises(MetaError):
        fit(offsets, delays, SEED)


def test_fit_window_is_one_to_a_thousand_femtoseconds_in_half_decades():
    assert np.allclose(np.diff(FIT_EXPONENTS), 0.5)
    assert (FIT_EXPONENTS[0], FIT_EXPONENTS[-1]) == (12, 15)


# the independent slope and its agreement

def test_slope_between_two_offsets_is_tau_on_an_exact_curve():
    near, far = 10**-14.25, 10**-12.75
    tcq_near, tcq_far = curve([SEED + near, SEED + far], SEED)
    assert tau_between(near, far, tcq_near, tcq_far) == pytest.approx(TAU, rel=1e-9, abs=0)
    with pytest.raises(MetaError):
        tau_between(far, near, tcq_far, tcq_near)


def test_agreement_is_a_share_of_the_fitted_tau_in_both_orders():
    assert agreement_pct(70 * PS, 77 * PS) == pytest.approx(10)
    assert agreement_pct(70 * PS, 63 * PS) == pytest.approx(10)


# bisection of the balance point

def test_bisection_closes_on_the_balance_point():
    balance = 37.3 * PS
    runs = []

    def decide(offset):
        runs.append(offset)
        return offset >= balance

    low, high = bisect(decide, -200 * PS, 200 * PS, 24)
    assert low < balance <= high
    assert high - low == pytest.approx(400 * PS / 2**24, rel=1e-6, abs=0)
    assert len(runs) == 26


@pytest.mark.parametrize("balance", [201 * PS, -201 * PS], ids=["above", "below"])
def test_bracket_that_does_not_hold_the_balance_point_fails(balance):
    with pytest.raises(MetaError, match="bracket"):
        bisect(lambda offset: offset >= balance, -200 * PS, 200 * PS, 24)


# readings of a run's waveforms

def edge(time, start, length, rising):
    share = np.clip((time - start) / length, 0, 1)
    return VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("ends_high", [True, False], ids=["rising", "falling"])
def test_last_crossing_takes_the_last_of_several(ends_high):
    time = np.linspace(0, 4 * NS, 4001)
    wave = edge(time, 1 * NS, 0.1 * NS, True) - VDD + edge(time, 2 * NS, 0.1 * NS, False)
    if ends_high:
        wave += edge(time, 3 * NS, 0.1 * NS, True)
    at, rose = last_crossing(time, wave, VDD / 2, 0, 4 * NS)
    assert at == pytest.approx((3.05 if ends_high else 2.05) * NS, abs=1.1 * PS)
    assert rose == ends_high


def test_resolution_delay_is_clock_to_the_last_crossing():
    time = np.linspace(0, 4 * NS, 4001)
    # a glitch up and back, then the resolution at 2.2 ns
    q = np.clip(edge(time, 2.1 * NS, 0.2 * NS, True)
                + 0.6 * VDD * ((time > 1.5 * NS) & (time < 1.6 * NS)), 0, VDD)
    delay = resolution_delay({"time": time, "q": q}, VDD, 1.2 * NS, 4 * NS)
    assert delay == pytest.approx(1.0 * NS, abs=1.1 * PS)


def test_output_that_resolves_low_fails():
    time = np.linspace(0, 4 * NS, 4001)
    q = VDD * ((time > 1.5 * NS) & (time < 1.9 * NS))
    with pytest.raises(MetaError, match="resolved low"):
        resolution_delay({"time": time, "q": q}, VDD, 1.2 * NS, 4 * NS)


@pytest.mark.parametrize("bad", ["missing", "nan", "flat", "short"])
def test_missing_or_garbled_output_fails(bad):
    time = np.linspace(0, 4 * NS, 4001)
    waves = {"time": time, "q": edge(time, 2 * NS, 0.1 * NS, True)}
    if bad == "missing":
        del waves["q"]
    elif bad == "nan":
        waves["q"][100] = np.nan
    elif bad == "flat":
        waves["q"] = np.zeros_like(time)
    else:
        waves = {"time": time[:1], "q": waves["q"][:1]}
    with pytest.raises((MetaError, MeasureError)):
        resolution_delay(waves, VDD, 1.2 * NS, 4 * NS)
    if bad != "flat":
        with pytest.raises((MetaError, MeasureError)):
            settled_high(waves, VDD, 4 * NS)


def test_output_not_cleared_before_the_edge_fails():
    time = np.linspace(0, 4 * NS, 4001)
    with pytest.raises(MetaError, match="not cleared"):
        cleared({"time": time, "q": np.full_like(time, VDD)}, VDD, 1.2 * NS)
    cleared({"time": time, "q": np.zeros_like(time)}, VDD, 1.2 * NS)


# rise and fall balance

def balance_run(rise_delay, fall_delay):
    """A settled run: CLK at 1 ns captures a 1, D falls at 2 ns, CLK at 3 ns captures a 0."""
    time = np.linspace(0, 5 * NS, 5001)
    ramp = 40 * PS
    q = edge(time, 1 * NS + rise_delay - ramp / 2, ramp, True) \
        - VDD + edge(time, 3 * NS + fall_delay - ramp / 2, ramp, False)
    return {"time": time, "q": q}


def test_swapped_edges_change_the_sign_of_the_mismatch():
    rise, fall = edge_delays(balance_run(300 * PS, 330 * PS), VDD, 1 * NS, 2 * NS, 3 * NS,
                             5 * NS)
    assert (rise, fall) == (pytest.approx(300 * PS, abs=1 * PS),
                            pytest.approx(330 * PS, abs=1 * PS))
    late_fall = fall_excess_pct(rise, fall)
    rise, fall = edge_delays(balance_run(330 * PS, 300 * PS), VDD, 1 * NS, 2 * NS, 3 * NS,
                             5 * NS)
    late_rise = fall_excess_pct(rise, fall)
    assert late_fall == pytest.approx(200 * 30 / 630, rel=0.01)
    assert late_rise == pytest.approx(-late_fall, rel=0.01)


def test_mismatch_of_unequal_edges_in_both_orders():
    assert fall_excess_pct(100 * PS, 105 * PS) == pytest.approx(200 * 5 / 205)
    assert fall_excess_pct(105 * PS, 100 * PS) == pytest.approx(-200 * 5 / 205)
    with pytest.raises(MetaError):
        fall_excess_pct(0, 100 * PS)


def test_a_figure_that_is_not_a_number_is_not_printed(capsys):
    print_figures({"tau_ps": 70.0}, None)
    assert capsys.readouterr().out == "tau_ps = 70\n"
    with pytest.raises(MetaError, match="tau_agree_pct"):
        print_figures({"tau_agree_pct": float("nan")}, None)


# figures against plain ngspice decks, written apart from the session code

ROOT = Path(__file__).resolve().parents[1]
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"
FULL_RAMP = 50e-12 / 0.6


def run_bench(folder, cell, netlist):
    """The bench's command at tt, as signoff runs it, and the record it leaves."""
    header = tt_header(folder)
    (folder / "bench").mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "bench"), SIGNOFF_VDD="1.8",
                       SIGNOFF_CORNER="tt_025C_1v80")
    done = subprocess.run([sys.executable, "-m", "uxsf.meta", cell], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads((folder / "bench/meta.json").read_text())


def plain_deck(folder, lines):
    """Run a batch deck and return its one measure, in s."""
    values = ngspice(folder, lines)
    found = values.get("tcq", values.get("tpd"))
    assert found and len(found) == 1, values
    return found[0]


# dfxtp_1 cleared by one CLK pulse, then the tested edge from 1.2 ns
CLOCK = (f"0 0 0.1n 0 {0.1e-9 + FULL_RAMP!r} 1.8 0.6n 1.8 {0.6e-9 + FULL_RAMP!r} 0 "
         f"1.2n 0 {1.2e-9 + FULL_RAMP!r} 1.8")


def kit_flop_deck(title, netlist, clock, d_start, stop):
    """dfxtp_1 at tt with D rising at d_start and 5 fF on Q."""
    return [
        f"* dfxtp_1 {title}",
        f".lib {MODELS} tt",
        f".include {netlist}",
        ".temp 25",
        OPTIONS,
        "vdd vdd 0 1.8",
        f"vclk clk 0 pwl({clock})",
        f"vd d 0 pwl(0 0 {d_start!r} 0 {d_start + FULL_RAMP!r} 1.8)",
        f"x1 clk d 0 0 vdd vdd q {KIT_FLOP}",
        "cq q 0 5f",
        f".tran 1p {stop!r} 0 5p",
    ]


def flop_deck(netlist, d_start, sense):
    """Clock-to-Q of the edge at 1.2 ns."""
    target = "cross=LAST" if sense == "last" else "rise=1"
    return kit_flop_deck("clock-to-Q", netlist, CLOCK, d_start, 4.25e-9) + [
        f".meas tran tcq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 {target}",
    ]


@pytest.mark.ngspice
def test_dfxtp_1_on_the_bench_against_plain_decks(tmp_path):
    extract = subprocess.run(["signoff", "extract", "signoff/uxsyncflop.toml", KIT_FLOP],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = ROOT / "build/extracted" / f"{KIT_FLOP}.spice"
    record = run_bench(tmp_path, KIT_FLOP, netlist)
    tau, dt0 = record["fit"]["tau_s"], record["fit"]["dt0_s"]
    clock = 1.2e-9 + FULL_RAMP / 2

    # the slope between two offsets that neither the fit nor the bench's check used
    near, far = 10**-14.75, 10**-13.25
    tcq_near = plain_deck(tmp_path / "near",
                          flop_deck(netlist, clock - dt0 - near - FULL_RAMP / 2, "last"))
    tcq_far = plain_deck(tmp_path / "far",
                         flop_deck(netlist, clock - dt0 - far - FULL_RAMP / 2, "last"))
    slope = (tcq_near - tcq_far) / math.log(far / near)
    assert slope == pytest.approx(tau, rel=0.1)
    assert 50e-12 < tau < 90e-12

    # clock-to-Q with D settled half a nanosecond before the edge
    settled = plain_deck(tmp_path / "settled",
                         flop_deck(netlist, 1.2e-9 - 0.5e-9 - FULL_RAMP, "first"))
    assert record["figures"]["tcq_rise_ps"] * PS == pytest.approx(settled, abs=0.5 * PS)

    # the slave's growth by hand: a plain run at the centre of the slave's final bracket
    # hangs at its balance level, and one further out on the capturing side leaves it
    # downwards; two points of the latter, 20 and 400 mV under that level, give tau
    slave = record["slave"]
    low, high = slave["bracket_s"]
    centre = (low + high) / 2
    settle = max(run["isolated_s"] for run in record["runs"] if run["step"] == "slave") + 50e-12
    level = slave_deck(tmp_path / "hanging", netlist, centre, slave["pulse_s"],
                       [f"find v(x1.a_1059_315) at={settle!r}"])["s0"]
    assert 0.5 < level < 1.3
    # a run a little past the bracket starts a few mV under that level once the slave is
    # isolated
    times = slave_deck(tmp_path / "leaving", netlist, centre + 2.5e-16, slave["pulse_s"],
                       [f"when v(x1.a_1059_315)={level - drop!r} fall=1 td={settle!r}"
                        for drop in (0.02, 0.4)] + [f"find v(x1.a_1059_315) at={settle!r}"])
    assert 0 < level - times["s2"] < 0.02
    by_hand = (times["s1"] - times["s0"]) / math.log(20)
    assert 40e-12 < by_hand < 100e-12
    # dfxtp_1's slave leaves its balance about equally fast both ways, so the pair at the
    # ends of the bracket must give the same growth
    assert record["figures"]["tau_slave_ps"] * PS == pytest.approx(by_hand, rel=0.2)


def slave_deck(folder, netlist, offset, pulse, measures):
    """The slave of dfxtp_1 after a CLK pulse with D rising offset before its edge."""
    edge = 1.2e-9 + FULL_RAMP / 2
    fall = edge + pulse - FULL_RAMP / 2
    clock = f"{CLOCK} {fall!r} 1.8 {fall + FULL_RAMP!r} 0"
    lines = kit_flop_deck("slave after a short CLK pulse", netlist, clock,
                          edge - offset - FULL_RAMP / 2, fall + 2.5e-9)
    lines += [f".meas tran s{index} {measure}" for index, measure in enumerate(measures)]
    values = ngspice(folder, lines)
    return {name: found[0] for name, found in values.items() if re.fullmatch(r"s\d", name)}


@pytest.mark.ngspice
def test_buffer_delays_on_the_bench_against_plain_decks(tmp_path):
    netlist = ROOT / "build/extracted/ux_clkbuf_4.spice"
    assert netlist.is_file(), "build ux_clkbuf_4 and extract it first (make)"
    figures = run_bench(tmp_path, "ux_clkbuf_4", netlist)["figures"]
    delays = {}
    for sense, low, high in (("rise", 0, 1.8), ("fall", 1.8, 0)):
        delays[sense] = plain_deck(tmp_path / sense, [
            "* ux_clkbuf_4 delay at 20 fF",
            f".lib {MODELS} tt",
            f".include {netlist}",
            ".temp 25",
            OPTIONS,
            "vdd vdd 0 1.8",
            f"va a 0 pwl(0 {low} 0.5n {low} {0.5e-9 + FULL_RAMP!r} {high})",
            "x1 a 0 0 vdd vdd x ux_clkbuf_4",
            "cx x 0 20f",
            ".tran 1p 2.6n 0 5p",
            f".meas tran tpd trig v(a) val=0.9 {sense}=1 targ v(x) val=0.9 {sense}=1",
        ])
    assert figures["tpd_rise_ps"] * PS == pytest.approx(delays["rise"], abs=0.5 * PS)
    assert figures["tpd_fall_ps"] * PS == pytest.approx(delays["fall"], abs=0.5 * PS)
    excess = 200 * (delays["fall"] - delays["rise"]) / (delays["fall"] + delays["rise"])
    assert figures["tpd_fall_excess_pct"] == pytest.approx(excess, abs=0.1)


# what the bench prints with and without a fit

class Steps:
    """A flop bench whose runs are replaced by fixed results."""

    def __init__(self, fitted, slave_fitted=True):
        from uxsf.meta.bench import FlopBench, Record
        from uxsf.meta.fit import Fit
        from uxsf.meta.slave import Growth, bound

        self.bench = FlopBench.__new__(FlopBench)
        self.bench.record = Record("cell", "tt")
        self.bench.warning = ""
        self.bench.load = lambda: None
        self.bench.balance_run = lambda: (300 * PS, 310 * PS)
        self.bench.balance = lambda: (SEED - 1e-17, SEED + 1e-17)
        if slave_fitted:
            growth = Growth(28 * PS, True, 1e-4, grow_from=1 * NS, grow_to=1.1 * NS)
            self.bench.record.details["slave"] = {"falling": True}
        else:
            growth = Growth(bound(3 * NS), False, 0.55, "the runs are 550 mV apart")
            self.bench.record.details["slave"] = {}
        self.bench.slave = lambda low, high: growth
        if fitted:
            found = Fit(a=LEVEL, tau=TAU, dt0=SEED, rms=0.01 * TAU)
            self.bench.tau = lambda low, high: (found, 0.95 * TAU)
        else:
            def refuse(low, high):
                raise FitError("the fit's RMS residual is 8.7% of tau", 0.087)
            self.bench.tau = refuse


def test_bench_without_a_fit_keeps_the_balance_and_leaves_out_tau():
    bench = Steps(fitted=False).bench
    figures = bench.measure()
    assert figures["tcq_mismatch_pct"] == pytest.approx(200 * 10 / 610)
    assert figures["fit_rms_pct"] == pytest.approx(8.7)
    assert not {"tau_ps", "t0_s", "tau_check_ps", "tau_agree_pct", "dt0_ps"} & set(figures)
    assert "8.7%" in bench.warning


def test_bench_with_a_fit_prints_tau_and_its_agreement():
    bench = Steps(fitted=True).bench
    figures = bench.measure()
    assert figures["tau_ps"] == pytest.approx(70)
    assert figures["tau_agree_pct"] == pytest.approx(5)
    assert figures["t0_s"] == pytest.approx(math.exp(LEVEL / TAU), rel=1e-6, abs=0)
    assert figures["tau_slave_ps"] == pytest.approx(28)
    assert figures["tau_slave_fitted"] == 1 and figures["tau_slave_falling"] == 1
    assert bench.warning == ""


def test_bench_whose_slave_does_not_grow_prints_the_bound():
    bench = Steps(fitted=True, slave_fitted=False).bench
    figures = bench.measure()
    assert figures["tau_slave_ps"] == pytest.approx(3000 / math.log(20))
    assert figures["tau_slave_fitted"] == 0
    assert "tau_slave_falling" not in figures
    assert "550 mV" in bench.warning
    # tau and its agreement are still printed
    assert figures["tau_ps"] == pytest.approx(70)
