"""Hold of ux_dff_tg_1 at tt from our Liberty, bracketed by a plain ngspice deck."""

import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
import plain
from plain import ngspice, tt_header, unquoted

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hold"
CELL = "ux_dff_tg_1"
LIBERTY = ROOT / "lib/uxsyncflop__tt_025C_1v80.lib"
NETLIST = ROOT / f"build/extracted/{CELL}.spice"

PS = 1e-12
NS = 1e-9
VDD = 1.8

# Liberty slews run from 20% to 80%, so a 0.5 ns slew is drawn as a straight ramp of
# 0.5 / 0.6 ns from rail to rail, as uxsf.charz draws it
SLEW = 0.5
RAMP = SLEW * NS / 0.6
# the Q load of the constraint jobs
LOAD = "3.4346f"
PUSH_OUT = 0.10
SETTLED = 0.1

# 15 ps is well clear of the 1 ps bisection step and the 4 ps that reltol moves a hold,
# and under half of either hold and under their gap (-62 and -121 ps on 654e0f7), so a
# factor of 2 or a swapped D edge would put the reported value outside the bracket.
MARGIN = 15 * PS

# captured value and Liberty table of each job
JOBS = {"hold_rise": (0, "rise_constraint"), "hold_fall": (1, "fall_constraint")}

# One fast CLK pulse loads the opposite value, and D turns to the captured value while
# the master is shut. We watch Q for WINDOW after the late D edge ends, longer than the
# characteriser does, so that a master that is disturbed and slowly flips also fails.
PULSE_RISE = 0.1 * NS
PULSE_FALL = 0.85 * NS
FAST = 0.05 * NS
D_TURN = 0.3 * NS
EDGE = 3 * NS
WINDOW = 2 * NS


class HoldError(ValueError):
    pass


# Liberty

def numbers(text, where):
    return plain.numbers(text, where, HoldError)


def reported_hold(path, cell, table):
    """Entry [1][1] of the D pin's hold_rising table against CLK, in s."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"no Liberty {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HoldError(f"{path} does not parse: {error}")
    where = f"{path}: {cell} D hold_rising {table}"
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise HoldError(f"{where}: {len(cells)} cell groups")
    pins = cells[0].get_groups("pin", "D")
    if len(pins) != 1:
        raise HoldError(f"{where}: {len(pins)} pin groups")
    timings = [timing for timing in pins[0].get_groups("timing")
               if unquoted(timing.get_attribute("timing_type", "")) == "hold_rising"
               and unquoted(timing.get_attribute("related_pin", "")) == "CLK"]
    if len(timings) != 1:
        raise HoldError(f"{where}: {len(timings)} timing groups")
    found = timings[0].get_groups(table)
    if len(found) != 1:
        raise HoldError(f"{where}: {len(found)} tables")

    indices = []
    for name in ("index_1", "index_2"):
        value = found[0].get_attribute(name)
        if value is None:
            raise HoldError(f"{where} has no {name}")
        indices.append(numbers(value[0] if isinstance(value, list) else value,
                               f"{where} {name}"))
        if len(indices[-1]) < 2 or indices[-1][1] != SLEW:
            raise HoldError(f"{where} {name} is {indices[-1]}, with no {SLEW} ns at [1]")
    rows = found[0].get_attribute("values")
    rows = rows if isinstance(rows, list) else [rows] if rows is not None else []
    if len(rows) != len(indices[0]):
        raise HoldError(f"{where} has {len(rows)} values rows for {len(indices[0])} slews")
    row = numbers(rows[1], f"{where} values row 1")
    if len(row) != len(indices[1]):
        raise HoldError(f"{where} values row 1 has {len(row)} numbers")
    return row[1] * NS


# deck

def subckt_ports(path, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text(), re.I | re.M)
    if not found:
        raise HoldError(f"{path} has no subcircuit {cell}")
    return found.group(1).split()


def pwl(name, node, level, edges):
    """A source from level (a share of vdd) through straight ramps that start at edges."""
    points = [f"0 {{{level}*vdd}}"]
    for start, ramp in edges:
        points.append(f"{start!r} {{{level}*vdd}}")
        level = 1 - level
        points.append(f"{start + ramp!r} {{{level}*vdd}}")
    return f"v{name} {node} 0 pwl(" + " ".join(points) + ")"


def deck(header, netlist, captured, offsets):
    """One copy a D offset on a shared CLK; an offset of None keeps D settled."""
    lines = [f"* {CELL} hold, D settled at {captured} with late edges",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             ".options reltol=1e-5 abstol=1e-14 vntol=1e-7 klu",
             "vdd vdd 0 {vdd}",
             pwl("clk", "clk", 0, [(PULSE_RISE, FAST), (PULSE_FALL, FAST),
                                   (EDGE - RAMP / 2, RAMP)])]
    nodes = {"CLK": "clk", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    ports = subckt_ports(netlist, CELL)
    last = EDGE
    for index, offset in enumerate(offsets):
        edges = [(D_TURN, RAMP)]
        if offset is not None:
            if EDGE + offset - RAMP / 2 <= D_TURN + RAMP:
                raise HoldError(f"a D edge at {offset / PS:.1f} ps starts inside the first")
            edges.append((EDGE + offset - RAMP / 2, RAMP))
            last = max(last, EDGE + offset + RAMP / 2)
        lines.append(pwl(f"d{index}", f"d{index}", 1 - captured, edges))
        nodes.update(D=f"d{index}", Q=f"q{index}")
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise HoldError(f"{netlist}: no node for ports {missing}")
        lines += [f"x{index} " + " ".join(nodes[port] for port in ports) + f" {CELL}",
                  f"cq{index} q{index} 0 {LOAD}"]
    vectors = " ".join(f"v(q{index})" for index in range(len(offsets)))
    lines += [f".save {vectors}",
              f".tran 1p {last + WINDOW!r} 0 1p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "run",
              f"wrdata waves.txt {vectors}",
              ".endc"]
    return lines


def read_waves(path, count):
    """time and v(q0) to v(qN-1) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    wanted = ["time"] + [f"v(q{index})" for index in range(count)]
    if not lines or lines[0].split() != wanted:
        raise HoldError(f"{path} has columns {lines[0].split() if lines else []}, "
                        f"not {wanted}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise HoldError(f"{path}: {error}")
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(wanted):
        raise HoldError(f"{path} has a table of shape {table.shape}")
    if not np.isfinite(table).all():
        raise HoldError(f"{path} holds values that are not finite")
    return table[:, 0], [table[:, 1 + index] for index in range(count)]


# judging one copy

def crossings(time, wave, level, rising):
    """Times at which the wave crosses level in the given direction, by linear steps."""
    above = wave > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for step in steps:
        if above[step + 1] != rising:
            continue
        share = (level - wave[step]) / (wave[step + 1] - wave[step])
        found.append(time[step] + share * (time[step + 1] - time[step]))
    return found


def clock_to_q(time, q, captured, edge, opens):
    """Q's first 50% crossing towards the captured value after opens, less the edge, and
    why that run fails, or an empty reason."""
    target = VDD * captured
    before = np.interp(opens, time, q)
    if abs(before - (VDD - target)) > SETTLED * VDD:
        raise HoldError(f"Q is at {before:.3g} V when the CLK ramp starts, not at the "
                        f"opposite rail")
    toward = [at for at in crossings(time, q, VDD / 2, captured == 1) if at > opens]
    if not toward:
        return None, "never crosses"
    back = [at for at in crossings(time, q, VDD / 2, captured != 1) if at > toward[0]]
    if back:
        return toward[0] - edge, f"returns at {back[0] / NS:.4g} ns"
    if abs(q[-1] - target) > SETTLED * VDD:
        return toward[0] - edge, f"ends at {q[-1]:.3g} V"
    return toward[0] - edge, ""


def verdict(delay, why, reference):
    """Whether a copy holds, and how: a settled capture with a push-out up to PUSH_OUT."""
    if why:
        return False, why
    push = delay / reference - 1
    return bool(push <= PUSH_OUT), f"pushed out {100 * push:.1f}%"


# short cases of the reader and the judge

def test_entry_is_row_one_column_one():
    path = CASES / "small.lib"
    assert reported_hold(path, "flop", "rise_constraint") == pytest.approx(0.121 * NS,
                                                                           rel=1e-9, abs=0)
    assert reported_hold(path, "flop", "fall_constraint") == pytest.approx(-0.212 * NS,
                                                                           rel=1e-9, abs=0)


@pytest.mark.parametrize("change, match", [
    (None, "no Liberty"),
    (("hold_rising", "setup_rising"), "0 timing groups"),
    (('cell ("flop")', 'cell ("other")'), "0 cell groups"),
    (('"0.011, 0.121, 0.131"', '"0.011, 0.121"'), "row 1 has 2 numbers"),
    (('"0.011, 0.121, 0.131"', '"0.011, x, 0.131"'), "not a list of numbers"),
    (('index_2 ("0.01, 0.5, 1.5")', 'index_2 ("0.01, 0.6, 1.5")'), "no 0.5 ns"),
    ("cut", "does not parse"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, change, match):
    path = tmp_path / "small.lib"
    text = (CASES / "small.lib").read_text()
    if change == "cut":
        path.write_text(text[:len(text) // 2])
    elif change:
        assert change[0] in text
        path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(HoldError, match=match):
        reported_hold(path, "flop", "rise_constraint")


def ramp_wave(captured, crosses, returns=None, end=None):
    """Q from the opposite rail to the captured one with a 50% point at crosses."""
    time = np.linspace(0, 10 * NS, 10001)
    share = np.clip((time - crosses) / (0.1 * NS) + 0.5, 0, 1)
    if returns is not None:
        share -= np.clip((time - returns) / (0.1 * NS) + 0.5, 0, 1)
    q = VDD * (share if captured else 1 - share)
    if end is not None:
        q[-1] = end
    return time, q


@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("push, passes", [(0.099, True), (0.101, False)])
def test_push_out_either_side_of_ten_percent(captured, push, passes):
    reference = 400 * PS
    time, q = ramp_wave(captured, 3 * NS + reference * (1 + push))
    delay, why = clock_to_q(time, q, captured, 3 * NS, 2.5 * NS)
    assert delay == pytest.approx(reference * (1 + push), abs=0.01 * PS)
    assert verdict(delay, why, reference)[0] == passes


@pytest.mark.parametrize("captured", [0, 1])
def test_corrupted_q_fails(captured):
    time, q = ramp_wave(captured, 3.4 * NS, returns=4 * NS)
    delay, why = clock_to_q(time, q, captured, 3 * NS, 2.5 * NS)
    assert why.startswith("returns") and not verdict(delay, why, 400 * PS)[0]
    time, q = ramp_wave(captured, 11 * NS)
    assert clock_to_q(time, q, captured, 3 * NS, 2.5 * NS) == (None, "never crosses")
    time, q = ramp_wave(captured, 3.4 * NS, end=VDD * (0.75 if captured else 0.25))
    assert clock_to_q(time, q, captured, 3 * NS, 2.5 * NS)[1].startswith("ends at")


def test_q_off_the_opposite_rail_before_the_edge_fails():
    time, q = ramp_wave(1, 2 * NS)
    with pytest.raises(HoldError, match="opposite rail"):
        clock_to_q(time, q, 1, 3 * NS, 2.5 * NS)


@pytest.mark.parametrize("text, match", [
    (None, "no waveform file"),
    ("", "columns"),
    (" time v(q0) v(q1)\n 0 0 0\n 1e-12 0\n", "shape"),
    (" time v(q0) v(q1)\n 0 0 0\n 1e-12 0 nan?\n", "could not convert"),
    (" time v(q0)\n 0 0\n 1e-12 0\n", "columns"),
    (" time v(q0) v(q1)\n 0 0 0\n 1e-12 0 nan\n", "not finite"),
])
def test_missing_or_garbled_waves_fail(tmp_path, text, match):
    if text is not None:
        (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(HoldError, match=re.escape(match)):
        read_waves(tmp_path / "waves.txt", 2)


def test_deck_follows_the_netlist_pin_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} VPWR Q D CLK VGND VNB VPB\n.ends\n")
    lines = deck(tmp_path / "header.spice", netlist, 0, [None, 10 * PS])
    assert f"x1 vdd q1 d1 clk 0 0 vdd {CELL}" in lines
    assert not any(line.startswith("x2") for line in lines)


@pytest.mark.parametrize("text, offset, match", [
    (".subckt other CLK D Q VGND VNB VPB VPWR\n", 0.0, "no subcircuit"),
    (f".subckt {CELL} CLK D RESET_B Q VGND VNB VPB VPWR\n", 0.0, "RESET_B"),
    (f".subckt {CELL} CLK D Q VGND VNB VPB VPWR\n", -1.5 * NS, "inside the first"),
])
def test_deck_that_cannot_be_drawn_fails(tmp_path, text, offset, match):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text + ".ends\n")
    with pytest.raises(HoldError, match=match):
        deck(tmp_path / "header.spice", netlist, 1, [offset])


# the deck against the reported holds

@pytest.mark.ngspice
@pytest.mark.parametrize("job", JOBS)
def test_reported_hold_is_bracketed_by_a_plain_deck(tmp_path, job):
    captured, table = JOBS[job]
    assert NETLIST.is_file(), "build ux_dff_tg_1 and extract it first (make)"
    hold = reported_hold(LIBERTY, CELL, table)
    offsets = {"settled": None, "late": hold + MARGIN, "early": hold - MARGIN}
    lines = deck(tt_header(tmp_path), NETLIST, captured, list(offsets.values()))
    ngspice(tmp_path, lines)
    time, waves = read_waves(tmp_path / "waves.txt", len(offsets))

    opens = EDGE - RAMP / 2
    results = {name: clock_to_q(time, wave, captured, EDGE, opens)
               for name, wave in zip(offsets, waves)}
    reference, why = results["settled"]
    assert not why and reference > 0, f"the settled run {why}"
    judged = {name: verdict(*results[name], reference) for name in ("late", "early")}
    shown = ", ".join(f"{name} {offset / PS:+.1f} ps: {judged[name][1]}"
                      for name, offset in offsets.items() if offset is not None)
    print(f"{job}: reported {hold / PS:.1f} ps, clock-to-Q {reference / PS:.1f} ps, {shown}")
    assert judged["late"][0], shown
    assert not judged["early"][0], shown
