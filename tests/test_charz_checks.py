import json
import os
import re
from itertools import product
from pathlib import Path

import numpy as np
import pytest
from plain import ngspice

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
PROCESS = "tt"
VDD = 1.8
TEMP = 25
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CHARZ = ROOT / "build/charz" / CORNER
EXTRACTED = ROOT / "build/extracted"

NS = 1e-9
PS = 1e-12
PICO = 1e-12
NANO = 1e-9

pytestmark = pytest.mark.ngspice


# built results

def result(cell, job):
    path = CHARZ / cell / f"{job}.json"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run make charz first")
    return json.loads(path.read_text())


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run make first")
    return path


# plain ngspice decks

def instance(name, cell, nodes, supply):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist(cell).read_text(), re.M | re.I)
    words = []
    for port in found.group(1).split():
        if port in ("VPWR", "VPB"):
            words.append(supply)
        elif port in ("VGND", "VNB"):
            words.append("0")
        else:
            words.append(nodes[port])
    return f"x{name} " + " ".join(words) + f" {cell}"


def pwl(name, node, initial, times, ramp):
    """A source that starts at a level and toggles at each time by a straight ramp."""
    level = initial
    points = [f"0 {level * VDD:g}"]
    for time in times:
        points.append(f"{time:.6g} {level * VDD:g}")
        level = 1 - level
        points.append(f"{time + ramp:.6g} {level * VDD:g}")
    return f"v{name} {node} 0 pwl(" + " ".join(points) + ")"


def header(title, *cells):
    lines = [f"* {title}", f".lib {MODELS} {PROCESS}"]
    lines += [f".include {netlist(cell)}" for cell in cells]
    return lines + [f".temp {TEMP}"]


def near(ours, theirs, share, floor=0.0):
    return abs(ours - theirs) <= max(share * abs(theirs), floor)


# delay and slew at one grid point

DELAY_POINTS = {"ux_clkbuf_4": (3, 3), "ux_dff_tg_1": (5, 4)}
QUANTITIES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def delay_measures(sense, trigger, trigger_edge, target, after=0.0):
    edge = "rise" if sense == "rise" else "fall"
    first, last = (0.2, 0.8) if sense == "rise" else (0.8, 0.2)
    return [
        f".meas tran cell_{sense} trig v({trigger}) val={VDD / 2:g} {trigger_edge}=1 td={after:g} "
        f"targ v({target}) val={VDD / 2:g} {edge}=1 td={after:g}",
        f".meas tran {sense}_transition trig v({target}) val={first * VDD:g} {edge}=1 "
        f"td={after:g} targ v({target}) val={last * VDD:g} {edge}=1 td={after:g}",
    ]


@pytest.fixture(scope="module")
def clkbuf_run(tmp_path_factory):
    """One ux_clkbuf_4 input at row 3's slew into three copies, at load columns 0, 3 and 6."""
    cell = "ux_clkbuf_4"
    delay = result(cell, "delay")["arc"]
    row, column = DELAY_POINTS[cell]
    slew = delay["index_1"][row] * NS
    loads = {index: delay["index_2"][index] for index in (0, column, 6)}
    # 20 ns a window settles even the largest load to well under a femtojoule
    rise, fall, stop = 1 * NS, 21 * NS, 41 * NS
    lines = header(f"{cell} delay, slew and supply energy at slew {slew / NS:g} ns", cell)
    lines.append(pwl("a", "a", 0, [rise, fall], slew / 0.6))
    for index, load in loads.items():
        lines += [f"vdd{index} vdd{index} 0 {VDD:g}",
                  instance(str(index), cell, {"A": "a", "X": f"x{index}"}, f"vdd{index}"),
                  f"cload{index} x{index} 0 {load:.7g}p"]
    lines.append(f".tran 1p {stop:g} 0 2p")
    lines += delay_measures("rise", "a", "rise", f"x{column}")
    lines += delay_measures("fall", "a", "fall", f"x{column}", fall - 0.1 * NS)
    for index in loads:
        for sense, start, end in (("rise", rise, fall), ("fall", fall, stop)):
            lines += [f".meas tran q{index}_{sense} integ i(vdd{index}) from={start:g} to={end:g}",
                      f".meas tran i{index}_{sense} avg i(vdd{index}) from={end - NS:g} to={end:g}"]
    values = ngspice(tmp_path_factory.mktemp("clkbuf"), lines)
    energies = {}
    for (index, load), (sense, start, end) in product(loads.items(), (("rise", rise, fall),
                                                                      ("fall", fall, stop))):
        # supply charge less the leakage, as drawn energy
        leak = values[f"i{index}_{sense}"][0] * (end - start)
        energies[index, sense] = -VDD * (values[f"q{index}_{sense}"][0] - leak) / PICO
    return {"values": values, "loads": loads, "row": row, "column": column,
            "energies": energies, "delay": delay}


@pytest.fixture(scope="module")
def flop_run(tmp_path_factory):
    """ux_dff_tg_1 cleared, then D rises and CLK loads it, then D falls and CLK loads that."""
    cell = "ux_dff_tg_1"
    delay = result(cell, "delay")["arc"]
    row, column = DELAY_POINTS[cell]
    slew = delay["index_1"][row] * NS
    load = delay["index_2"][column]
    clock = [1 * NS, 4 * NS, 9 * NS, 12 * NS, 17 * NS]
    data = [6 * NS, 14 * NS]
    lines = header(f"{cell} clock to Q at slew {slew / NS:g} ns and load {load:g} pF", cell)
    lines += [pwl("clk", "clk", 0, clock, slew / 0.6), pwl("d", "d", 0, data, slew / 0.6),
              f"vdd vdd 0 {VDD:g}",
              instance("1", cell, {"CLK": "clk", "D": "d", "Q": "q"}, "vdd"),
              f"cload q 0 {load:.7g}p",
              ".tran 1p 21n 0 1p"]
    lines += delay_measures("rise", "clk", "rise", "q", 8 * NS)
    lines += delay_measures("fall", "clk", "rise", "q", 16 * NS)
    values = ngspice(tmp_path_factory.mktemp("flop"), lines)
    return {"values": values, "row": row, "column": column, "delay": delay}


def compare_delay(run, quantity):
    ours = run["delay"][quantity][run["row"]][run["column"]] * NS
    theirs = run["values"][quantity][0]
    print(f"{quantity}: ours {ours / PS:.2f} ps, plain deck {theirs / PS:.2f} ps, "
          f"difference {(ours - theirs) / PS:+.2f} ps")
    assert near(ours, theirs, 0.02, 1 * PS)


@pytest.mark.parametrize("quantity", QUANTITIES)
def test_clkbuf_delay_matches_a_plain_deck(clkbuf_run, quantity):
    compare_delay(clkbuf_run, quantity)


@pytest.mark.parametrize("quantity", QUANTITIES)
def test_flop_delay_matches_a_plain_deck(flop_run, quantity):
    compare_delay(flop_run, quantity)


@pytest.mark.parametrize("run", ["clkbuf_run", "flop_run"])
def test_delay_point_tells_rise_from_fall(request, run):
    # a swapped edge must fall outside the tolerance, in the delay or in the slew
    values = request.getfixturevalue(run)["values"]
    apart = [abs(values["cell_rise"][0] - values["cell_fall"][0]) /
             max(values["cell_rise"][0], values["cell_fall"][0]),
             abs(values["rise_transition"][0] - values["fall_transition"][0]) /
             max(values["rise_transition"][0], values["fall_transition"][0])]
    assert max(apart) > 0.1


# switching energy

def test_supply_energy_between_two_loads_is_c_v_squared(clkbuf_run):
    energies = clkbuf_run["energies"]
    loads = clkbuf_run["loads"]
    expected = (loads[6] - loads[0]) * VDD**2
    rise = energies[6, "rise"] - energies[0, "rise"]
    fall = energies[6, "fall"] - energies[0, "fall"]
    print(f"(C6 - C0) V^2 {expected:.5f} pJ, supply energy difference rise {rise:.5f} pJ, "
          f"fall {fall:.5f} pJ")
    assert near(rise, expected, 0.03)
    assert abs(fall) < 0.03 * expected


def test_our_energy_between_two_loads_leaves_out_c_v_squared(clkbuf_run):
    delay = clkbuf_run["delay"]
    loads = clkbuf_run["loads"]
    row = clkbuf_run["row"]
    expected = (loads[6] - loads[0]) * VDD**2
    for table in ("rise_power", "fall_power"):
        change = delay[table][row][6] - delay[table][row][0]
        print(f"{table} column 6 less column 0: {change:.5f} pJ against {expected:.5f} pJ")
        assert abs(change) < 0.1 * expected


ENERGY_CASES = [(sense, column) for sense in ("rise", "fall") for column in (0, 3, 6)]


@pytest.mark.parametrize("sense, column", ENERGY_CASES,
                         ids=[f"{sense}-{column}" for sense, column in ENERGY_CASES])
def test_clkbuf_energy_matches_a_plain_deck(clkbuf_run, sense, column):
    load = clkbuf_run["loads"][column]
    drawn = clkbuf_run["energies"][column, sense]
    theirs = drawn - (load * VDD**2 if sense == "rise" else 0.0)
    ours = clkbuf_run["delay"][f"{sense}_power"][clkbuf_run["row"]][column]
    print(f"{sense}_power column {column}: ours {ours:.5f} pJ, plain deck {theirs:.5f} pJ "
          f"(drawn {drawn:.5f} pJ), difference {ours - theirs:+.5f} pJ")
    assert near(ours, theirs, 0.1)


# leakage

def flop_nodes(clock, data, out):
    """Every storage node of the flop in the given state, for .nodeset.

    D reaches the master through an inverter, so M holds the inverse of the master's
    value and S carries Q's level.
    """
    master = data if clock == 0 else out
    return {"db": 1 - data, "m": 1 - master, "mb": master, "s": out, "sb": 1 - out,
            "ckp": clock, "ckb": 1 - clock}


# the buffers' outputs, by cell
OUTPUTS = {"ux_clkbuf_4": "X", "ux_buf_2": "X", "ux_inv_1": "Y"}

LEAK_STATES = [(cell, when) for cell in OUTPUTS for when in ("!A", "A")] + [
    ("ux_dff_tg_1", "&".join(name if level else f"!{name}" for name, level in
                             zip(("CLK", "D", "Q"), levels)))
    for levels in product((0, 1), repeat=3)]


@pytest.fixture(scope="module")
def leakage_run(tmp_path_factory):
    """Every state as its own copy, solved by one operating point."""
    lines = header("leakage of every state by an operating point", *OUTPUTS, "ux_dff_tg_1")
    nodesets = []
    for index, (cell, when) in enumerate(LEAK_STATES):
        levels = {word.lstrip("!"): int(not word.startswith("!")) for word in when.split("&")}
        supply = f"vdd{index}"
        lines.append(f"{supply} {supply} 0 {VDD:g}")
        nodes = {}
        for pin, level in levels.items():
            if pin in ("A", "CLK", "D"):
                lines.append(f"v{pin.lower()}{index} {pin.lower()}{index} 0 {level * VDD:g}")
            nodes[pin] = f"{pin.lower()}{index}"
        if cell in OUTPUTS:
            nodes[OUTPUTS[cell]] = f"x{index}"
        else:
            held = flop_nodes(levels["CLK"], levels["D"], levels["Q"])
            nodesets += [f"v(x{index}.{node})={level * VDD:g}" for node, level in held.items()]
            nodesets.append(f"v(q{index})={levels['Q'] * VDD:g}")
        lines.append(instance(str(index), cell, nodes, supply))
    lines.append(".nodeset " + " ".join(nodesets))
    count = len(LEAK_STATES)
    lines += [".control", "op"]
    lines += [f"let leak{index} = -{VDD:g} * i(vdd{index}) / {NANO:g}" for index in range(count)]
    lines += ["print " + " ".join(f"leak{index}" for index in range(count))]
    flops = [index for index, (cell, _) in enumerate(LEAK_STATES) if cell == "ux_dff_tg_1"]
    lines += [f"let out{index} = v(q{index})" for index in flops]
    lines += ["print " + " ".join(f"out{index}" for index in flops), ".endc"]
    return ngspice(tmp_path_factory.mktemp("leakage"), lines)


@pytest.mark.parametrize("index, cell, when",
                         [(index, cell, when) for index, (cell, when) in enumerate(LEAK_STATES)],
                         ids=[f"{cell}-{when}" for cell, when in LEAK_STATES])
def test_leakage_matches_an_operating_point(leakage_run, index, cell, when):
    if cell == "ux_dff_tg_1":
        out = VDD if when.endswith("&Q") else 0.0
        assert leakage_run[f"out{index}"][0] == pytest.approx(out, abs=0.01)
    ours = {entry["when"]: entry["value"] for entry in result(cell, "static")["leakage"]}[when]
    theirs = leakage_run[f"leak{index}"][0]
    print(f"{cell} {when}: ours {ours:.5f} nW, operating point {theirs:.5f} nW, "
          f"difference {ours - theirs:+.5f} nW")
    assert near(ours, theirs, 0.1)


# pin capacitance

SWEEP = np.round(np.arange(0, VDD + 0.0125, 0.025), 4)


@pytest.fixture(scope="module")
def capacitance_run(tmp_path_factory):
    """Small-signal input capacitance at 1 MHz over the swing, one operating point a level.

    Integrated over the swing and divided by it, this gives the charge that a slow edge
    delivers, which is what the static job measures.
    """
    lines = header("input capacitance by ac sweeps over the swing", "ux_clkbuf_4",
                   "ux_inv_1", "ux_dff_tg_1")
    lines += [f"vdd vdd 0 {VDD:g}",
              "va a 0 dc 0 ac 1",
              instance("buf", "ux_clkbuf_4", {"A": "a", "X": "x"}, "vdd"),
              "vai ai 0 dc 0 ac 1",
              instance("inv", "ux_inv_1", {"A": "ai", "Y": "yi"}, "vdd")]
    for clock in (0, 1):
        lines += [f"vd{clock} d{clock} 0 dc 0 ac 1", f"vclk{clock} clk{clock} 0 {clock * VDD:g}",
                  instance(f"flop{clock}", "ux_dff_tg_1",
                           {"CLK": f"clk{clock}", "D": f"d{clock}", "Q": f"q{clock}"}, "vdd")]
    lines += [".control", "foreach level " + " ".join(f"{level:g}" for level in SWEEP)]
    for source in ("va", "vai", "vd0", "vd1"):
        lines.append(f"  alter {source} dc = $level")
    lines.append("  ac lin 1 1e6 1e6")
    for source in ("va", "vai", "vd0", "vd1"):
        lines.append(f"  let c{source} = -imag(i({source})) / (2 * pi * 1e6)")
    lines += ["  print cva cvai cvd0 cvd1", "end", ".endc"]
    values = ngspice(tmp_path_factory.mktemp("capacitance"), lines)
    found = {}
    for name in ("cva", "cvai", "cvd0", "cvd1"):
        series = np.array(values[name])
        assert len(series) == len(SWEEP)
        found[name] = np.trapezoid(series, SWEEP) / VDD / PICO
    return found


@pytest.mark.parametrize("cell, pin, sweep", [("ux_clkbuf_4", "A", "cva"),
                                               ("ux_inv_1", "A", "cvai"),
                                               ("ux_dff_tg_1", "D", "cvd0")])
def test_pin_capacitance_matches_an_ac_sweep(capacitance_run, cell, pin, sweep):
    ours = result(cell, "static")["capacitance"][pin]
    theirs = capacitance_run[sweep]
    for sense in ("rise", "fall"):
        print(f"{cell} {pin} {sense}: ours {ours[sense] * 1e3:.4f} fF, ac sweep "
              f"{theirs * 1e3:.4f} fF, difference {(ours[sense] - theirs) * 1e3:+.4f} fF")
        assert near(ours[sense], theirs, 0.15)


@pytest.mark.parametrize("clock, sweep", [(0, "cvd0"), (1, "cvd1")])
def test_flop_d_capacitance_in_each_clock_state_matches_an_ac_sweep(capacitance_run, clock,
                                                                    sweep):
    ours = result("ux_dff_tg_1", "static")["capacitance"]["D"]["states"][f"CLK={clock}"]
    theirs = capacitance_run[sweep]
    for sense in ("rise", "fall"):
        print(f"D {sense} with CLK={clock}: ours {ours[sense] * 1e3:.4f} fF, ac sweep "
              f"{theirs * 1e3:.4f} fF")
        assert near(ours[sense], theirs, 0.15)


def test_buffered_d_sees_the_same_load_in_both_clock_states(capacitance_run):
    # D drives only the input inverter, whatever the master's pass gate does
    low, high = capacitance_run["cvd0"], capacitance_run["cvd1"]
    print(f"D ac sweep: {low * 1e3:.4f} fF with CLK low, {high * 1e3:.4f} fF with CLK high")
    assert near(high, low, 0.15)