from pathlib import Path

import numpy as np
import pytest
from plain import MODELS, bench_steps, ngspice

from uxsf.charz import CELLS
from uxsf.meta import MetaError
from uxsf.meta.skew import base, clock_terminals, devices, greatest_skew

CASES = Path(__file__).parent / "cases" / "skew"
ROOT = Path(__file__).resolve().parents[1]
LATCHES = CELLS["ux_sync2_1"].latches
PS = 1e-12
NS = 1e-9
VDD = 1.8


def test_pieces_are_sorted_into_their_stages():
    terminals = clock_terminals(CASES / "two_stages.spice", "sync_pieces", LATCHES)
    assert terminals["ckp"] == [{"ckp__x3", "ckp__x4"}, {"ckp__x7", "ckp__x8"}]
    # the gate from stage 1's output into M2 belongs to stage 2; the clock pair to none
    assert terminals["ckb"] == [{"ckb__x2", "ckb__x5"}, {"ckb__x6", "ckb__x9"}]


def test_continuation_lines_are_read():
    assert ("mb2__x1", "ckp__x8", "s2") in devices(CASES / "two_stages.spice", "sync_pieces")


def test_stages_on_one_clock_node_fail():
    with pytest.raises(MetaError, match="resolve to one node"):
        clock_terminals(CASES / "one_node.spice", "sync_one_node", LATCHES)


def test_schematic_of_ux_sync2_1_resolves_to_one_node():
    with pytest.raises(MetaError, match="stages 1 and 2 .* one node of ckp"):
        clock_terminals(ROOT / "cells/ux_sync2_1.cdl", "ux_sync2_1", LATCHES)


def test_device_between_two_stages_fails():
    with pytest.raises(MetaError, match="stages \\[1, 2\\]"):
        clock_terminals(CASES / "crossed.spice", "sync_crossed", LATCHES)


def test_flop_has_no_skew():
    with pytest.raises(MetaError, match="one stage"):
        clock_terminals(CASES / "two_stages.spice", "sync_pieces", LATCHES[:1])


@pytest.mark.parametrize("problem", ["missing", "empty", "no_cell"])
def test_missing_or_garbled_netlist_fails(tmp_path, problem):
    path = tmp_path / "netlist.spice"
    if problem == "empty":
        path.write_text("* nothing\n")
    elif problem == "no_cell":
        path.write_text((CASES / "two_stages.spice").read_text())
    with pytest.raises(MetaError):
        clock_terminals(path, "ux_sync2_1" if problem == "no_cell" else "sync_pieces", LATCHES)


def test_piece_names_map_to_their_nets():
    assert base("ckp__label6xt10") == "ckp"
    assert base("S1") == "s1"
    assert base("ps1__a_833_413t0") == "ps1"


# greatest difference between stages

TERMINALS = {"ckp": [{"ckp__x3", "ckp__x4"}, {"ckp__x7", "ckp__x8"}],
             "ckb": [{"ckb__x2", "ckb__x5"}, {"ckb__x6", "ckb__x9"}]}
EDGES = {"rise": (0.5 * NS, 1.5 * NS), "fall": (1.5 * NS, 2.5 * NS)}


def clock_waves(delays):
    """ckp pieces rise at 1 ns and fall at 2 ns, ckb the other way, each late by its delay."""
    time = np.linspace(0, 3 * NS, 30001)
    waves = {"time": time}
    for node in [node for by_stage in TERMINALS.values() for nodes in by_stage
                 for node in nodes]:
        late = delays.get(node, 0.0)
        up = np.clip((time - 1 * NS - late) / (50 * PS) + 0.5, 0, 1)
        down = np.clip((time - 2 * NS - late) / (50 * PS) + 0.5, 0, 1)
        level = up - down
        waves[f"x1.{node}"] = VDD * (level if node.startswith("ckp") else 1 - level)
    return waves


@pytest.mark.parametrize("late", ["ckp__x4", "ckp__x8"])
def test_greatest_skew_in_either_stage(late):
    skew, each = greatest_skew(clock_waves({late: 4 * PS, "ckb__x5": 1 * PS}), TERMINALS, VDD,
                               EDGES)
    assert skew == pytest.approx(4 * PS, abs=0.05 * PS)
    assert each["ckp_rise"] == pytest.approx(4 * PS, abs=0.05 * PS)
    assert each["ckb_fall"] == pytest.approx(1 * PS, abs=0.05 * PS)


def test_skew_within_a_stage_alone_is_not_counted():
    skew, _ = greatest_skew(clock_waves({"ckp__x3": 2 * PS, "ckp__x4": 2 * PS,
                                         "ckp__x7": 2 * PS, "ckp__x8": 2 * PS}),
                            TERMINALS, VDD, EDGES)
    assert skew == pytest.approx(0, abs=0.05 * PS)


def test_skew_just_past_three_picoseconds_reads_past_it():
    skew, _ = greatest_skew(clock_waves({"ckb__x9": 3.05 * PS}), TERMINALS, VDD, EDGES)
    assert skew / PS > 3


def test_missing_clock_vector_fails():
    waves = clock_waves({})
    del waves["x1.ckb__x9"]
    with pytest.raises(MetaError, match="ckb__x9"):
        greatest_skew(waves, TERMINALS, VDD, EDGES)


def test_clock_that_never_switches_fails():
    waves = clock_waves({})
    waves["x1.ckp__x7"] = np.zeros_like(waves["time"])
    with pytest.raises(MetaError, match="ckp__x7 crosses vdd/2 never"):
        greatest_skew(waves, TERMINALS, VDD, EDGES)


# the bench's skew of ux_sync2_1 against a plain batch deck

BALANCE_RUN = """
bench.balance_run()
print(bench.record.figures["skew_ps"])
"""


@pytest.mark.ngspice
def test_skew_of_ux_sync2_1_against_a_plain_deck(tmp_path):
    netlist = ROOT / "build/extracted/ux_sync2_1.spice"
    assert netlist.is_file(), "build ux_sync2_1 and extract it first (make)"
    bench_skew = float(bench_steps(tmp_path, "ux_sync2_1", netlist, BALANCE_RUN).split()[-1])

    # every clocked gate of both stages timed by ngspice itself at a rising and a falling
    # edge of CLK, with D low
    terminals = clock_terminals(netlist, "ux_sync2_1", LATCHES)
    ramp = 50e-12 / 0.6
    lines = [
        "* ux_sync2_1 clock gates",
        f".lib {MODELS} tt",
        f".include {netlist}",
        ".temp 25",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 klu",
        "vdd vdd 0 1.8",
        f"vclk clk 0 pwl(0 0 1n 0 {1e-9 + ramp!r} 1.8 2n 1.8 {2e-9 + ramp!r} 0)",
        "x1 clk 0 q 0 0 vdd vdd ux_sync2_1",
        "cq q 0 5f",
        ".tran 1p 3n 0 5p",
    ]
    names = {}
    for clock, by_stage in terminals.items():
        for stage, nodes in enumerate(by_stage):
            for node in sorted(nodes):
                for edge, window in (("r", "td=0.9n"), ("f", "td=1.9n")):
                    name = f"t{len(names)}"
                    names[name] = (clock, edge, stage)
                    lines.append(f".meas tran {name} when v(x1.{node})=0.9 cross=1 {window}")
    values = ngspice(tmp_path / "plain", lines)
    arrivals = {}
    for name, (clock, edge, stage) in names.items():
        arrivals.setdefault((clock, edge), ([], []))[stage].append(values[name][0])
    by_hand = max(abs(a - b) for first, second in arrivals.values() for a in first
                  for b in second)
    assert 0.3e-12 < by_hand < 3e-12
    assert bench_skew * 1e-12 == pytest.approx(by_hand, abs=0.1e-12)


@pytest.mark.ngspice
def test_skew_of_ux_sync2_1_against_a_plain_deck_with_the_benchs_edges(tmp_path):
    netlist = ROOT / "build/extracted/ux_sync2_1.spice"
    assert netlist.is_file(), "build ux_sync2_1 and extract it first (make)"
    bench_skew = float(bench_steps(tmp_path, "ux_sync2_1", netlist, BALANCE_RUN).split()[-1])

    # the balance run's edges: a clearing pulse, D rising 0.5 ns before the tested edge,
    # CLK high for 1 ns, D falling 0.3 ns later and the next edge 0.5 ns after that
    ramp = 50e-12 / 0.6
    tested = 1.2e-9
    fall_start = tested + ramp + 1e-9
    fall_d = fall_start + ramp + 0.3e-9
    next_edge = fall_d + ramp + 0.5e-9
    d_rise = tested - 0.5e-9 - ramp
    clock = [0.1e-9, 0.6e-9, tested, fall_start, next_edge]
    clk_points = ["0 0"]
    for index, start in enumerate(clock):
        low, high = (0, 1.8) if index % 2 == 0 else (1.8, 0)
        clk_points += [f"{start!r} {low}", f"{start + ramp!r} {high}"]
    d_points = ["0 0", f"{d_rise!r} 0", f"{d_rise + ramp!r} 1.8", f"{fall_d!r} 1.8",
                f"{fall_d + ramp!r} 0"]
    terminals = clock_terminals(netlist, "ux_sync2_1", LATCHES)
    lines = [
        "* ux_sync2_1 clock gates with the bench's edges",
        f".lib {MODELS} tt",
        f".include {netlist}",
        ".temp 25",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 klu",
        "vdd vdd 0 1.8",
        f"vclk clk 0 pwl({' '.join(clk_points)})",
        f"vd d 0 pwl({' '.join(d_points)})",
        "x1 clk d q 0 0 vdd vdd ux_sync2_1",
        "cq q 0 5f",
        f".tran 1p {next_edge + 1.5e-9!r} 0 5p",
    ]
    names = {}
    for clock_net, by_stage in terminals.items():
        for stage, nodes in enumerate(by_stage):
            for node in sorted(nodes):
                for edge, start in (("r", tested), ("f", fall_start)):
                    name = f"t{len(names)}"
                    names[name] = (clock_net, edge, stage)
                    lines.append(f".meas tran {name} when v(x1.{node})=0.9 cross=1 td={start!r}")
    values = ngspice(tmp_path / "plain", lines)
    arrivals = {}
    for name, (clock_net, edge, stage) in names.items():
        arrivals.setdefault((clock_net, edge), ([], []))[stage].append(values[name][0])
    by_hand = max(abs(a - b) for first, second in arrivals.values() for a in first
                  for b in second)
    print(f"bench {bench_skew:.3f} ps, plain deck {by_hand / 1e-12:.3f} ps")
    assert 0.3e-12 < by_hand < 3e-12
    assert bench_skew * 1e-12 == pytest.approx(by_hand, abs=0.1e-12)
