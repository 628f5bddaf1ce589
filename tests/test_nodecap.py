import io
import math
import re
from pathlib import Path

import pytest

from uxsf.meta import nodecap
from uxsf.meta.nodecap import (FF, NodecapError, Transistor, coupling, device_parts,
                               held_level, measure, parse, pieces, queries, read, report,
                               run, touching, wiring)
from uxsf.spice import MODELS

CASES = Path(__file__).resolve().parent / "cases/nodecap"
KIT = MODELS.parent
EPS0 = 8.854e-12
NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"


def case(name):
    return CASES / name


def close(expected, rel=1e-9):
    # approx's default absolute tolerance of 1e-12 would pass any two capacitances in farads
    return pytest.approx(expected, rel=rel, abs=0)


def total(circuit, node):
    return sum(wiring(circuit, pieces(circuit, node)).values())


# wiring

def test_c_only_node_sums_its_capacitors():
    circuit = read(case("wiring_c.spice"), "wiring_c")
    group = pieces(circuit, "s")
    assert group == {"s"}
    by_net = wiring(circuit, group)
    assert by_net == close({"vgnd": 0.125 * FF, "vnb": 0.25 * FF, "sb": 0.35 * FF,
                           "ckb": 0.04 * FF, "mb": 0.5 * FF})
    assert sum(by_net.values()) == close(1.265 * FF)


def test_rc_node_sums_its_pieces_and_leaves_out_near_names():
    circuit = read(case("wiring_rc.spice"), "wiring_rc")
    group = pieces(circuit, "S1")
    assert group == {"s1", "s1__t0", "s1__t1"}
    assert total(circuit, "s1") == close(1.15 * FF)
    assert total(circuit, "sb1") == close(1.5 * FF)
    assert coupling(circuit, group, pieces(circuit, "sb1")) == close(0.7 * FF)
    assert [(device.name, role) for device, role in touching(circuit, group)] == [
        ("x0", "gate"), ("x1", "drain")]


def test_missing_node_fails():
    circuit = read(case("wiring_rc.spice"), "wiring_rc")
    with pytest.raises(NodecapError, match="no node s2"):
        pieces(circuit, "s2")


@pytest.mark.parametrize("name, cell, message", [
    ("garbled_capacitor.spice", "garbled", "line 4: cannot read the value '1.2e-16x'"),
    ("short_capacitor.spice", "garbled", "line 4: Cw1 needs two nodes and a value"),
    ("fingers.spice", "fingers", "m=2"),
    ("mosfet_card.spice", "mosfet", "cannot read element M0"),
])
def test_unreadable_line_fails(name, cell, message):
    with pytest.raises(NodecapError, match=re.escape(message)):
        read(case(name), cell)


def test_piece_without_resistor_fails():
    circuit = read(case("loose_piece.spice"), "loose")
    with pytest.raises(NodecapError, match=r"leave out \['s__t1'\]"):
        pieces(circuit, "s")


@pytest.mark.parametrize("text, message", [
    ("Cw0 s VGND 1e-16\n", "no subcircuit cell"),
    (".subckt cell A\nCw0 s VGND 1e-16\n", "no .ends"),
    ("+ 1e-16\n.subckt cell A\n.ends\n", "continuation before any element"),
    (".subckt cell A\nCw0 s VGND -1e-16\n.ends\n", "negative"),
    (".subckt cell A\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n", "cannot read X0"),
    (".subckt cell A\nX0 a b c d inv_1\n.ends\n", "not a sky130 transistor"),
])
def test_garbled_subcircuit_fails(text, message):
    with pytest.raises(NodecapError, match=re.escape(message)):
        parse(text, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NodecapError, match="no netlist"):
        read(tmp_path / "none.spice", "cell")


def test_command_fails_on_missing_node(capsys):
    assert nodecap.main(["wiring_c", str(case("wiring_c.spice")), "s", "q1"]) == 1
    assert "has no node q1" in capsys.readouterr().err


# held states and the device split, without ngspice

@pytest.mark.parametrize("share, level", [(0.049, 0), (0.951, 1)])
def test_node_inside_band_is_held(share, level):
    assert held_level(share * 1.8, 1.8) == level


@pytest.mark.parametrize("share", [0.051, 0.5, 0.949])
def test_node_outside_band_fails(share):
    with pytest.raises(NodecapError, match="not held"):
        held_level(share * 1.8, 1.8)


def fake_values(vds):
    path = "@m.xa.x0.msky130_fd_pr__nfet_01v8"
    numbers = {"vds": vds, "cdd": 1e-16, "css": 2e-16, "capbd": 3e-16, "capbs": 4e-16,
               "cgdo": 5e-17, "cgso": 6e-17}
    return {f"{path}[{name}]": number for name, number in numbers.items()}


@pytest.mark.parametrize("role, vds, channel, junction, overlap", [
    ("drain", 0.5, 1e-16, 3e-16, 5e-17),
    ("drain", -0.5, 2e-16, 3e-16, 5e-17),
    ("source", 0.5, 2e-16, 4e-16, 6e-17),
    ("source", -0.5, 1e-16, 4e-16, 6e-17),
    ("drain", 1.1e-3, 1e-16, 3e-16, 5e-17),
    ("source", -1.1e-3, 1e-16, 4e-16, 6e-17),
    ("drain", 0.9e-3, 1.5e-16, 3e-16, 5e-17),
    ("drain", -0.9e-3, 1.5e-16, 3e-16, 5e-17),
    ("source", 0.9e-3, 1.5e-16, 4e-16, 6e-17),
])
def test_channel_follows_the_device_orientation(role, vds, channel, junction, overlap):
    device = Transistor("x0", "a", "b", "c", "d", "sky130_fd_pr__nfet_01v8")
    parts = device_parts([(device, role)], "xa", fake_values(vds))
    assert (parts.channel, parts.junction, parts.overlap, parts.gate) == close(
        (channel, junction, overlap, 0))


def gate_values(prefix, cgg):
    path = f"@m.{prefix}.x0.msky130_fd_pr__nfet_01v8"
    return {f"{path}[cgg]": cgg, f"{path}[cgdo]": 0.0, f"{path}[cgso]": 0.0,
            f"{path}[cgbo]": 0.0}


@pytest.mark.parametrize("low_copy, high_copy", [("dlow", "dhigh"), ("dhigh", "dlow")])
def test_states_are_filed_by_the_held_value(low_copy, high_copy):
    device = Transistor("x0", "a", "s", "c", "d", "sky130_fd_pr__nfet_01v8")
    values = {f"v_{low_copy}_s": 0.01, f"v_{high_copy}_s": 1.79,
              **gate_values(f"x{low_copy}", 1e-16), **gate_values(f"x{high_copy}", 3e-16)}
    result = nodecap.node_result("s", [(device, "gate")], {"vgnd": 2e-16}, values)
    assert (result.low.gate, result.high.gate) == close((1e-16, 3e-16))
    assert (result.low.total, result.high.total, result.mean.total) == close(
        (3e-16, 5e-16, 4e-16))


def test_node_held_alike_in_both_copies_fails():
    device = Transistor("x0", "a", "s", "c", "d", "sky130_fd_pr__nfet_01v8")
    values = {"v_dlow_s": 0.01, "v_dhigh_s": 0.02, **gate_values("xdlow", 1e-16),
              **gate_values("xdhigh", 3e-16)}
    with pytest.raises(NodecapError, match="held the same value"):
        nodecap.node_result("s", [(device, "gate")], {}, values)


def test_missing_instance_value_fails():
    device = Transistor("x0", "a", "b", "c", "d", "sky130_fd_pr__nfet_01v8")
    values = fake_values(0.5)
    del values["@m.xa.x0.msky130_fd_pr__nfet_01v8[capbd]"]
    with pytest.raises(NodecapError, match=re.escape("no value for @m.xa.x0")):
        device_parts([(device, "drain")], "xa", values)


@pytest.mark.ngspice
def test_ngspice_error_fails(tmp_path):
    deck = "* no such device\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n" \
           "print @m.x9.msky130_fd_pr__nfet_01v8[cgg]\n.endc\n.end\n"
    with pytest.raises(NodecapError, match="no such device"):
        run(tmp_path / "run", deck)


# device capacitance against a hand calculation and an ac run

def model_bin(prefix, length, width):
    """The parameters of the kit's bin that holds a device of this length and width."""
    text = (KIT / "continuous/models_fet.spice").read_text()
    for block in re.split(r"\n(?=\.model |\.subckt |\.ends)", text):
        if not block.startswith(f".model {prefix}."):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", block))
        if (float(params["lmin"]) <= length < float(params["lmax"])
                and float(params["wmin"]) <= width < float(params["wmax"])):
            return params
    raise AssertionError(f"no bin of {prefix} for L = {length}, W = {width}")


def leading(text):
    """The number of a model value written as N, {N} or {N*sw_func_x} or {N/sw_func_x}."""
    match = re.fullmatch(rf"\{{?{NUMBER}(?:[*/]sw_func_\w+)?\}}?", text)
    assert match, f"cannot read {text}"
    return float(match.group(1))


def kit_parameter(path, name):
    match = re.search(rf"\b{name}\s*=\s*\{{?{NUMBER}", (KIT / path).read_text())
    assert match, f"{name} not in {path}"
    return float(match.group(1))


def test_kit_ratios_are_one_at_tt():
    # the overlaps and junctions below are read without their sw_func_ scale factors
    assert kit_parameter("continuous/parameters_fet_tt.spice", "sw_tox_lv_corner") == \
        kit_parameter("continuous/models_global.spice", "sw_tox_lv_nom")
    assert kit_parameter("continuous/parameters_fet_tt.spice", "sw_nsd_pw_cj") == 1.35e-3


@pytest.fixture(scope="module")
def devices_run(tmp_path_factory):
    circuit = read(case("devices.spice"), "devices")
    groups = {node: pieces(circuit, node) for node in ("n", "g", "z")}
    touched = {node: touching(circuit, group) for node, group in groups.items()}
    lines = ["* devices on their own nodes: instance values at the operating point, then ac",
             f".lib {MODELS} tt", ".temp 25", f".include {case('devices.spice')}",
             "xt n g z vpwr 0 vbias devices",
             "vn n 0 dc 0.9 ac 1", "vg g 0 dc 1.8 ac 1", "vz z 0 dc 0 ac 1",
             "vpwr vpwr 0 1.8", "vbias vbias 0 0.85", ".control", "op"]
    for node in groups:
        lines += [f"print {query}" for query in queries(touched[node], "xt")]
    lines.append("ac lin 1 1meg 1meg")
    for node in groups:
        lines += [f"let ac_{node} = -imag(i(v{node})) / (2 * pi * 1e6)", f"print ac_{node}"]
    lines += [".endc", ".end"]
    values = run(tmp_path_factory.mktemp("devices"), "\n".join(lines) + "\n")
    parts = {node: device_parts(touched[node], "xt", values) for node in groups}
    return parts, values


@pytest.mark.ngspice
def test_gate_capacitance_against_hand_calculation(devices_run):
    parts, _ = devices_run
    width, length = 1e-6, 0.15e-6
    model = model_bin("nshort_model", length, width)
    oxide = float(model["epsrox"]) * EPS0 / float(model["toxe"])
    intrinsic = oxide * width * (length - 2 * float(model["dlc"]))
    overlap = (leading(model["cgso"]) + leading(model["cgdo"]) + 2 * float(model["cf"])) * width
    hand = intrinsic + overlap + leading(model["cgbo"]) * length
    # Hand: 1.084 fF under the oxide and 0.493 fF of overlap, 1.577 fF. BSIM4's inversion
    # charge sits below the oxide, so the model gave 1.515 fF (3.9% under) when written.
    assert parts["g"].gate == close(hand, rel=0.10)
    assert parts["g"].junction == parts["g"].channel == parts["g"].overlap == 0


@pytest.mark.ngspice
def test_junction_capacitance_against_hand_calculation(devices_run):
    parts, _ = devices_run
    width, area, perimeter = 0.42e-6, 1e-12, 4.42e-6
    model = model_bin("nshort_model", 0.15e-6, width)
    assert model["cjs"] == "{sw_nsd_pw_cj}"
    bottom = kit_parameter("continuous/parameters_fet_tt.spice", "sw_nsd_pw_cj")
    # zero bias, and the kit's perimeter includes the gate edge (permod = 1)
    hand = (bottom * area + leading(model["cjsws"]) * (perimeter - width)
            + leading(model["cjswgs"]) * width)
    assert hand == close(1.597 * FF, rel=1e-3)
    assert parts["z"].junction == close(hand, rel=0.05)


@pytest.mark.ngspice
@pytest.mark.parametrize("node", ["n", "g", "z"])
def test_device_split_adds_up_to_the_ac_capacitance(devices_run, node):
    parts, values = devices_run
    assert values[f"ac_{node}"] > 0.1 * FF
    assert parts[node].devices == close(values[f"ac_{node}"], rel=0.005)


@pytest.mark.ngspice
def test_every_kind_is_present_on_the_mixed_node(devices_run):
    parts, _ = devices_run
    mixed = parts["n"]
    # The linear lvt nfet brings some 0.2 fF of channel. A channel taken from the wrong end
    # of the reversed nfet would add 0.21 fF, some 9% of the total.
    assert min(mixed.gate, mixed.junction, mixed.overlap, mixed.channel) > 0.05 * FF


# the whole command on a small cell

@pytest.fixture(scope="module")
def hold_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    return measure(case("hold_cell.spice"), "hold_1", ["n", "nb"], folder), folder


@pytest.mark.ngspice
def test_hold_cell_holds_both_values(hold_run):
    (circuit, groups, results), folder = hold_run
    n, nb = results
    assert (n.low.wiring, nb.low.wiring) == close((0.26 * FF, 0.35 * FF))
    assert n.high.wiring == n.low.wiring
    # the 1 um nfet on n is in inversion only while n is high
    assert n.high.gate > n.low.gate + 0.4 * FF
    for result in results:
        for parts in (result.low, result.high):
            assert parts.total == close(sum(getattr(parts, kind) for kind in parts.KINDS))
            assert min(parts.gate, parts.junction, parts.overlap) > 0
    deck = (folder / "deck.sp").read_text()
    assert "xdlow clk dlow qdlow 0 0 vpwr vpwr hold_1" in deck


@pytest.mark.ngspice
def test_hold_cell_report(hold_run):
    (circuit, groups, results), _ = hold_run
    out = io.StringIO()
    report("hold_1", circuit, groups, results, out)
    lines = out.getvalue().splitlines()
    assert lines[1].split() == ["node", "wiring", "gate", "junction", "overlap", "channel",
                                "total", "at_0", "at_vdd"]
    assert lines[2].split()[:2] == ["n", "0.260"]
    assert lines[4].startswith("n-nb: wiring between them 0.050 fF, sqrt(C_n C_nb) = ")
    product = math.sqrt(results[0].mean.total * results[1].mean.total) / FF
    assert lines[4].endswith(f"{product:.3f} fF")
