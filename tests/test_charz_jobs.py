import pytest

from uxsf.charz import CELLS, CharzError, corners, geometric, latch_levels
from uxsf.charz.deck import Ramp, full_ramp
from uxsf.charz.delay import FIRST_WINDOW, NS, QUIET, buffer_plan, flop_plan, output_window
from uxsf.charz.static import capacitance_copies, leakage_cases


def test_corners_come_from_the_limits_file(tmp_path):
    found = corners()
    assert found["ss_100C_1v60"].vdd == 1.6 and found["ss_100C_1v60"].process == "ss"
    assert found["tt_025C_1v80"].temp == 25

    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "nokit_corner"\nvdd = 1.8\n')
    with pytest.raises(CharzError, match="process"):
        corners(broken)
    broken.write_text('kind = "cells"\n')
    with pytest.raises(CharzError, match="no corner"):
        corners(broken)


def test_index_series_ends_on_its_bounds():
    series = geometric(0.01, 1.5, 7)
    assert series[0] == 0.01 and series[-1] == 1.5
    assert all(later > earlier for earlier, later in zip(series, series[1:]))


# ramps

def test_ramp_toggles_at_each_edge():
    ramp = Ramp("clk", "clk", 0, 3)
    line = ramp.line()
    assert line.startswith("vclk clk 0 pwl(0 {0*vdd}")
    assert "{clk_t2+clk_r} {1*vdd})" in line
    assert ramp.level_after(2) == 0 and ramp.level_after(3) == 1


def test_ramp_refuses_overlapping_or_missing_edges():
    ramp = Ramp("d", "d", 1, 2)
    assert ramp.values(0.1e-9, [1e-9, 2e-9])["d_t1"] == 2e-9
    with pytest.raises(CharzError, match="inside the ramp"):
        ramp.values(0.5e-9, [1e-9, 1.4e-9])
    with pytest.raises(CharzError, match="2 edges"):
        ramp.values(0.1e-9, [1e-9])
    with pytest.raises(CharzError, match="after time zero"):
        ramp.values(0.1e-9, [0.0, 2e-9])


# run length

def test_window_follows_the_previous_row():
    ramp = full_ramp(0.5 * NS)
    assert output_window(0.5, (0.4 * NS, 0.2 * NS)) == pytest.approx(ramp + 1.4 * NS, rel=1e-6, abs=0)
    assert output_window(0.5, None) == pytest.approx(ramp + FIRST_WINDOW, rel=1e-6, abs=0)


@pytest.mark.parametrize("stages", [1, 2])
def test_flop_plan_moves_the_output_at_the_last_stage(stages):
    window = 5 * NS
    plan = flop_plan(stages, 0.1 * NS, window)
    assert len(plan.edges["clk"]) == 4 * stages + 2
    assert len(plan.edges["d"]) == 2
    windows = {event: (start, stop) for event, start, stop in plan.windows}
    assert set(windows) == {"d_rise", "d_fall", "q_rise", "q_fall", "clk_rise", "clk_fall"}

    # the output window starts at the clock edge after stages - 1 quiet cycles
    d_rise = windows["d_rise"][0]
    quiet = 0.1 * NS + QUIET
    assert windows["q_rise"][0] == pytest.approx(d_rise + quiet * (1 + 2 * (stages - 1)), rel=1e-6, abs=0)
    assert windows["q_rise"][1] - windows["q_rise"][0] == pytest.approx(window, rel=1e-6, abs=0)
    assert windows["q_fall"][0] > windows["q_rise"][1]
    assert plan.now == pytest.approx(windows["clk_fall"][1], rel=1e-6, abs=0)


@pytest.mark.parametrize("inverting, first", [(False, "q_rise"), (True, "q_fall")])
def test_buffer_plan_names_windows_by_the_output_edge(inverting, first):
    # A rises first in either case, so an inverter's first window is Y's fall
    plan = buffer_plan(0.1 * NS, 2 * NS, inverting)
    assert len(plan.edges["a"]) == 2
    assert [event for event, _, _ in plan.windows][0] == first
    assert {event for event, _, _ in plan.windows} == {"q_rise", "q_fall"}


# static cases

def test_leakage_states_of_a_flop():
    cell = CELLS["ux_dff_tg_1"]
    cases = leakage_cases(cell)
    assert sorted(case.when for case in cases) == sorted(
        f"{c}CLK&{d}D&{q}Q" for c in ("", "!") for d in ("", "!") for q in ("", "!"))
    for case in cases:
        assert case.when == "&".join(pin if level else f"!{pin}" for pin, level in
                                     (("CLK", case.inputs["CLK"]), ("D", case.inputs["D"]),
                                      ("Q", case.out)))
        # D reaches the master through an inverter, so MB follows an open master's D and
        # S carries Q's level
        assert case.nodes["sb"] == 1 - case.out and case.nodes["s"] == case.out
        held = case.out if case.inputs["CLK"] else case.inputs["D"]
        assert case.nodes["mb"] == held and case.nodes["m"] == 1 - held


def test_latch_levels_of_a_synchroniser():
    cell = CELLS["ux_sync2_1"]
    # CLK low: stage 1's master follows D through the D inverter, stage 2's follows Q1,
    # which has D's level
    levels = latch_levels(cell, 0, 1, [0, 1])
    assert levels["mb1"] == 1 and levels["m1"] == 0
    assert levels["sb1"] == 1 and levels["s1"] == 0
    assert levels["m2"] == 0 and levels["s2"] == 0 and levels["sb2"] == 1
    # CLK high: each master holds its own stage's output
    levels = latch_levels(cell, 1, 1, [0, 1])
    assert levels["mb1"] == 0 and levels["m1"] == 1 and levels["m2"] == 1
    with pytest.raises(CharzError, match="2 stages"):
        latch_levels(cell, 0, 0, [0])


def test_capacitance_cases_cover_each_side_state():
    cases = [(pin, side) for pin, side, _ in capacitance_copies(CELLS["ux_dff_hard_1"])]
    assert cases == [("CLK", "D=0"), ("CLK", "D=1"), ("D", "CLK=0"), ("D", "CLK=1")]
    for name in ("ux_clkbuf_4", "ux_buf_2", "ux_inv_1"):
        assert [pin for pin, _, _ in capacitance_copies(CELLS[name])] == ["A"]


@pytest.mark.parametrize("name, output", [("ux_clkbuf_4", "X"), ("ux_buf_2", "X"),
                                          ("ux_inv_1", "Y")])
def test_leakage_states_of_a_buffer(name, output):
    cell = CELLS[name]
    assert cell.kind == "buffer" and cell.output == output
    cases = leakage_cases(cell)
    assert [case.when for case in cases] == ["!A", "A"]
    for case in cases:
        level = case.inputs["A"]
        assert case.out == (1 - level if cell.inverting else level)
