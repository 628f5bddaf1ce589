import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from uxsf.charz.measure import MeasureError, charge, crossing, transition, worst

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PS = 1e-12
VDD = 1.8


def ramp(start, length, rising=True, stop=10 * NS, step=5 * PS):
    """A straight edge from start over length, sampled to the stop."""
    time = np.arange(0, stop + step / 2, step)
    share = np.clip((time - start) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


# crossings

def test_crossing_just_inside_the_window_is_found():
    time, wave = ramp(4 * NS, 1 * NS)
    found = crossing(time, wave, VDD / 2, True, 0, 4.5 * NS + 1 * PS)
    assert found == pytest.approx(4.5 * NS, abs=0.01 * PS)


def test_crossing_just_past_the_window_end_fails():
    time, wave = ramp(4 * NS, 1 * NS)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, wave, VDD / 2, True, 0, 4.5 * NS - 1 * PS)


def test_crossing_before_the_window_start_is_skipped():
    time, wave = ramp(4 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        crossing(time, wave, VDD / 2, True, 4.5 * NS + 1 * PS, 10 * NS)


def test_rising_and_falling_sense_pick_their_own_edge():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    wave = np.array([0, 0, VDD, VDD, 0, 0])
    assert crossing(time, wave, VDD / 2, True, 0, 5 * NS) == pytest.approx(1.5 * NS, rel=1e-6, abs=0)
    assert crossing(time, wave, VDD / 2, False, 0, 5 * NS) == pytest.approx(3.5 * NS, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(time, wave, VDD / 2, False, 0, 3 * NS)


# slews

@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_transition_of_a_straight_ramp_is_0p6_of_it(rising):
    length = 250 * PS
    time, wave = ramp(2 * NS, length, rising)
    slew, last = transition(time, wave, VDD, rising, 0, 10 * NS)
    assert slew == pytest.approx(0.6 * length, abs=0.01 * PS)
    assert last == pytest.approx(2 * NS + 0.8 * length, abs=0.01 * PS)


# charge

def test_charge_of_a_constant_current():
    time = np.sort(np.concatenate(([0, 5 * NS], np.random.default_rng(7).uniform(0, 5 * NS, 40))))
    current = np.full_like(time, 2e-3)
    assert charge(time, current, 1.03 * NS, 3.53 * NS) == pytest.approx(2e-3 * 2.5 * NS,
                                                                         rel=1e-9, abs=0)


def test_charge_window_outside_the_run_fails():
    time = np.linspace(0, 5 * NS, 11)
    with pytest.raises(MeasureError, match="outside"):
        charge(time, np.ones_like(time), 1 * NS, 6 * NS)


# worst side state

@pytest.mark.parametrize("values", [{"D=0": 1.2e-3, "D=1": 1.5e-3},
                                    {"D=1": 1.5e-3, "D=0": 1.2e-3}],
                         ids=["ascending", "descending"])
def test_worst_is_the_greater_side_in_either_order(values):
    assert worst(values) == ("D=1", 1.5e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({})


# bad waveforms

@pytest.mark.parametrize("time, wave", [
    (np.linspace(0, 1 * NS, 5), np.array([0, 0.5, np.nan, 1.5, 1.8])),
    (np.linspace(0, 1 * NS, 5), np.linspace(0, VDD, 4)),
    (np.array([0, 2, 1, 3]) * NS, np.linspace(0, VDD, 4)),
    (np.array([0.0]), np.array([0.0])),
], ids=["nan", "mismatched", "backwards", "one sample"])
def test_bad_waveform_fails(time, wave):
    with pytest.raises(MeasureError):
        crossing(time, wave, VDD / 2, True, 0, 1 * NS)
    with pytest.raises(MeasureError):
        charge(time, wave, 0, 0.5 * NS)


# libngspice session, each case in its own process as libngspice keeps one circuit a process

SESSION = """
import sys
from uxsf.spice import Session, SimulationError
folder, extra, vector = sys.argv[1:]
deck = "* rc\\nv1 a 0 pwl(0 0 1n 1)\\nr1 a b 1k\\nc1 b 0 1p\\n" + extra + "\\n.end\\n"
session = Session(folder)
try:
    session.load(deck)
    waves = session.tran(10e-12, 2e-9)
    waves[vector]
except SimulationError as error:
    print("SimulationError", error)
except KeyError as error:
    print("KeyError", error)
else:
    print("ran")
"""


def session_outcome(folder, extra="", vector="b"):
    done = subprocess.run([sys.executable, "-c", SESSION, str(folder), extra, vector],
                          cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    return done.stdout.split(" ", 1)[0].strip()


@pytest.mark.ngspice
def test_session_runs_a_plain_deck(tmp_path):
    assert session_outcome(tmp_path) == "ran"


@pytest.mark.ngspice
@pytest.mark.parametrize("extra", ["m1 b a 0 0 nosuchmodel w=1u l=1u", "x1 a b nosuchcell"],
                         ids=["model", "subckt"])
def test_session_unknown_model_raises(tmp_path, extra):
    assert session_outcome(tmp_path, extra) == "SimulationError"


@pytest.mark.ngspice
@pytest.mark.parametrize("extra", [
    "r2 b 0 1k 2k 3k",
    "c2 b 0 {1p",
    ".tran",
    "c2 b 0",
], ids=["extra words", "open brace", "bare tran", "no value"])
def test_session_syntax_error_raises(tmp_path, extra):
    assert session_outcome(tmp_path, extra) == "SimulationError"


@pytest.mark.ngspice
def test_session_missing_vector_raises(tmp_path):
    assert session_outcome(tmp_path, vector="v(nope)") == "KeyError"
