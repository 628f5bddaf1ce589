import json
import os
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from uxsf.charz import CELLS, CharzError, corners
from uxsf.charz.constraint import (COARSE, GRID_STEP, JOBS, NS, PS, PUSH_OUT, RESOLUTION,
                                   STEPS, ConstraintJob, Copy, Search, Trace, Wave,
                                   bisection_steps, judge, output_delay, published)
from uxsf.charz.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGE = 2 * NS
STOP = 4 * NS
REFERENCE = 300 * PS


def output(cross, rising=True, stop=STOP, ramp=60 * PS, step=5 * PS):
    """A straight output edge through 50% at the given time, sampled to the stop."""
    time = np.arange(0, stop + step / 2, step)
    share = np.clip((time - cross) / ramp + 0.5, 0, 1)
    wave = VDD * (share if rising else 1 - share)
    return time, wave


def verdict(cross, **options):
    time, wave = output(cross, **options)
    return judge(time, wave, VDD, options.get("rising", True), EDGE, EDGE - 50 * PS,
                 options.get("stop", STOP), REFERENCE)


# coarse walk and bisection

GRID = [(-500 + 250 * step) * PS for step in range(COARSE)]


def walk(threshold, grid=GRID):
    """Run one copy's search against a cell that passes at and above the threshold."""
    search = Search(grid, name="copy 3")
    offsets = []
    while not search.done():
        offset = search.offset()
        offsets.append(offset)
        search.record(offset, offset >= threshold)
    return search, offsets


@pytest.mark.parametrize("threshold", [-499.7 * PS, -260 * PS, -1 * PS, 0.0, 0.3 * PS,
                                       127.9 * PS, 250 * PS, 500 * PS])
def test_search_ends_on_a_picosecond_bracket_around_the_threshold(threshold):
    assert bisection_steps(GRID_STEP) <= STEPS
    search, offsets = walk(threshold)
    assert search.width() <= RESOLUTION
    assert search.low < threshold <= search.high
    assert len(offsets) <= COARSE // 2 + 1 + STEPS


def test_search_walks_down_from_a_pass_and_up_from_a_fail():
    _, down = walk(-300 * PS)
    assert down[:3] == [0.0, -250 * PS, -500 * PS]
    _, up = walk(300 * PS)
    assert up[:3] == [0.0, 250 * PS, 500 * PS]


def test_search_takes_two_probes_when_the_middle_is_near():
    search, offsets = walk(-100 * PS)
    assert search.probes == 2
    assert len(offsets) == 2 + STEPS


def test_finished_copy_rides_at_its_passing_end():
    search, _ = walk(40 * PS)
    high = search.high
    assert search.offset() == high
    search.record(high, False)
    assert search.high == high and search.done()


@pytest.mark.parametrize("threshold, message", [
    (-501 * PS, "every offset"),
    (500.5 * PS, "no offset"),
])
def test_threshold_just_off_the_grid_fails(threshold, message):
    with pytest.raises(CharzError, match=message):
        walk(threshold)


@pytest.mark.parametrize("high, value", [(330.31 * PS, 0.331), (330 * PS, 0.33),
                                         (-8.51 * PS, -0.008)])
def test_table_value_is_the_whole_picosecond_at_or_above_the_pass(high, value):
    assert published(high) == value


# pass and fail of one point

def test_push_out_just_inside_passes():
    result = verdict(EDGE + PUSH_OUT * REFERENCE - 0.5 * PS)
    assert result.passed
    assert result.delay == pytest.approx(PUSH_OUT * REFERENCE - 0.5 * PS, abs=0.01 * PS)


def test_push_out_just_past_fails():
    result = verdict(EDGE + PUSH_OUT * REFERENCE + 0.5 * PS)
    assert not result.passed
    assert "pushed out" in result.why


def test_falling_output_is_judged_the_same_way():
    assert verdict(EDGE + REFERENCE, rising=False).passed
    assert not verdict(EDGE + 1.2 * REFERENCE, rising=False).passed


def test_crossing_just_past_the_end_of_the_run_fails():
    result = verdict(STOP + 1 * PS, stop=STOP)
    assert not result.passed
    assert result.why == "never crosses"


def test_output_that_crosses_and_returns_fails():
    time, wave = output(EDGE + REFERENCE)
    wave = np.where(time > EDGE + 2 * REFERENCE, 0.2 * VDD, wave)
    result = judge(time, wave, VDD, True, EDGE, EDGE - 50 * PS, STOP, REFERENCE)
    assert not result.passed
    assert "returns" in result.why


def test_output_left_half_way_fails():
    time, wave = output(EDGE + REFERENCE)
    wave = np.minimum(wave, 0.6 * VDD)
    result = judge(time, wave, VDD, True, EDGE, EDGE - 50 * PS, STOP, REFERENCE)
    assert not result.passed
    assert "ends at" in result.why


def test_output_that_moves_before_the_clock_fails():
    time, wave = output(EDGE + REFERENCE)
    result = judge(time, wave, VDD, True, EDGE, EDGE - 50 * PS, STOP, REFERENCE,
                   opens=EDGE + 2 * REFERENCE)
    assert not result.passed


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "run ends early", "not cleared"])
def test_missing_or_garbled_waveform_is_an_error(garble):
    time, wave = output(EDGE + REFERENCE)
    if garble == "missing":
        wave = None
    elif garble == "nan":
        wave = wave.copy()
        wave[len(wave) // 2] = np.nan
    elif garble == "short":
        wave = wave[:-3]
    elif garble == "run ends early":
        time, wave = time[:-40], wave[:-40]
    else:
        wave = np.full_like(wave, VDD)
    with pytest.raises(MeasureError):
        output_delay(time, wave, VDD, True, EDGE, EDGE - 50 * PS, STOP)


# sources

def fifty(points, rising, start=0.0):
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    sample = np.linspace(0, times[-1], 2_000_001)
    wave = np.interp(sample, times, levels)
    if rising:
        hits = np.nonzero((wave[:-1] < 0.5) & (wave[1:] >= 0.5) & (sample[:-1] >= start))[0]
    else:
        hits = np.nonzero((wave[:-1] > 0.5) & (wave[1:] <= 0.5) & (sample[:-1] >= start))[0]
    return sample[hits[0]]


@pytest.mark.parametrize("ramp, width", [(2.5 * NS, 0.3 * NS), (2.5 * NS, 2.5 * NS),
                                         (0.1 * NS, 0.5 * NS)])
def test_pulse_width_holds_at_half_swing_also_when_clipped(ramp, width):
    trace = Trace(0)
    trace.pulse(1 * NS, ramp, width)
    rise = fifty(trace.points, True)
    fall = fifty(trace.points, False, rise)
    assert fall - rise == pytest.approx(width, abs=0.01 * PS)


@pytest.mark.parametrize("kind, offset", [("setup", 150 * PS), ("setup", -40 * PS),
                                          ("hold", -120 * PS), ("hold", 80 * PS)])
def test_offset_is_taken_between_the_half_swing_points(kind, offset):
    copy = Copy(0, kind, 1, 2, 0.5, 1.5)
    copy.at = copy.earliest([offset])
    plan = copy.plan(offset)
    clk = fifty(plan.clk, True, plan.start)
    assert clk == pytest.approx(plan.edge, abs=0.01 * PS)
    if kind == "setup":
        assert clk - fifty(plan.d, True) == pytest.approx(offset, abs=0.01 * PS)
    else:
        data = fifty(plan.d, False, fifty(plan.d, True))
        assert data - clk == pytest.approx(offset, abs=0.01 * PS)


@pytest.mark.parametrize("kind, placed, offset", [("setup", 400 * PS, 600 * PS),
                                                   ("hold", -400 * PS, -600 * PS)])
def test_offset_outside_the_timeline_is_refused(kind, placed, offset):
    copy = Copy(0, kind, 1, 1, 0.01, 1.5)
    copy.at = copy.earliest([placed])
    copy.plan(placed)
    with pytest.raises(CharzError, match="needs the edge"):
        copy.plan(offset)


def test_wave_refuses_points_out_of_order():
    wave = Wave("clk0", "clk0", 3)
    with pytest.raises(CharzError):
        wave.values([(0, 0), (2 * NS, 0), (2 * NS, 1)])


# decks and grids

NETLIST = """* stand-in with the ports of the extracted cells
.subckt {cell} CLK D Q VGND VNB VPB VPWR
.ends {cell}
"""


@pytest.mark.parametrize("cell", ["ux_dff_tg_1", "ux_sync2_1"])
@pytest.mark.parametrize("name", sorted(JOBS))
def test_every_job_builds_its_deck_and_grids(tmp_path, cell, name):
    (tmp_path / f"{cell}.spice").write_text(NETLIST.format(cell=cell))
    job = ConstraintJob(CELLS[cell], corners()["tt_025C_1v80"], tmp_path, name,
                        extracted=tmp_path)
    # a pulse copy for each captured value
    assert len(job.copies) == (12 if name == "pulse" else 9)
    deck = job.deck()
    assert deck.startswith(f"* {cell} {name}")
    probe = "v(x8.q1)" if cell == "ux_sync2_1" else "v(q8)"
    if name == "pulse":
        probe = probe.replace("8", "11")
    assert probe in deck
    grids = [job.grid(copy, 400 * PS) for copy in job.copies]
    assert all(len(grid) == COARSE for grid in grids)
    job.place(grids)
    for copy, grid in zip(job.copies, grids):
        assert grid == sorted(grid)
        for offset in grid:
            copy.plan(offset)


# one job on ngspice

JOB = """
import json, sys
from pathlib import Path
from uxsf.charz import CELLS, corners
from uxsf.charz.constraint import ConstraintJob
folder = Path(sys.argv[1])
job = ConstraintJob(CELLS["ux_sync2_1"], corners()["tt_025C_1v80"], folder, "setup_rise",
                    points=[("setup", 0.01, 0.01, 1)])
(folder / "result.json").write_text(json.dumps(job.run()))
"""


@pytest.mark.ngspice
def test_synchroniser_setup_is_taken_on_stage_one(tmp_path):
    folder = ROOT / "build/test_constraint" / f"{tmp_path.parent.name}_{tmp_path.name}"
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "-c", JOB, str(folder)], cwd=ROOT, check=True,
                   env=dict(os.environ, PYTHONPATH=str(ROOT)))
    result = json.loads((folder / "result.json").read_text())
    setup = result["table"]["values"][0][0]
    failing = result["last_failing"][0][0]
    assert result["probe"] == "q1"
    assert setup > failing
    assert setup - failing <= 2 * RESOLUTION / NS
    sweeps = (folder / "sweeps.txt").read_text()
    assert "pushed out" in sweeps
