import re
import shutil
from pathlib import Path

import pytest

from plain import ROOT, ngspice
from uxsf.rails import RailError, main, measure, network, read

CASES = Path(__file__).resolve().parent / "cases/rails"
SYNC2 = ROOT / "build/extracted/ux_sync2_1.spice"


def case(name):
    return CASES / name


def worst(result):
    return result.worst.device, result.worst.role, result.worst.node


# solved values

def test_series_and_parallel():
    vpwr = measure(case("series_parallel.spice"), "VPWR")
    assert len(vpwr.terminals) == 2
    assert vpwr.worst.ohms == pytest.approx(300, rel=1e-12)
    assert worst(vpwr) == ("x0", "source", "vpwr__t0")
    assert vpwr.median == pytest.approx(210, rel=1e-12)

    vgnd = measure(case("series_parallel.spice"), "VGND")
    assert vgnd.worst.ohms == pytest.approx(200, rel=1e-12)
    assert worst(vgnd) == ("x2", "source", "vgnd__t0")
    assert vgnd.median == pytest.approx(100, rel=1e-12)


def test_bridge_is_solved_not_summed():
    result = measure(case("bridge.spice"), "VPWR")
    assert [terminal.ohms for terminal in result.terminals] == [pytest.approx(140, rel=1e-12)]


def test_worst_source_in_either_order(tmp_path):
    lines = case("two_sources.spice").read_text().splitlines()
    devices = [number for number, line in enumerate(lines) if line.startswith("X")]
    swapped = list(lines)
    swapped[devices[0]], swapped[devices[1]] = lines[devices[1]], lines[devices[0]]
    (tmp_path / "swapped.spice").write_text("\n".join(swapped) + "\n")

    for path in (case("two_sources.spice"), tmp_path / "swapped.spice"):
        result = measure(path, "VGND")
        assert worst(result) == ("x0", "source", "vgnd__t1")
        assert result.worst.ohms == pytest.approx(250, rel=1e-12)


# refused netlists

@pytest.mark.parametrize("name, message", [
    ("no_port.spice", "no_port has no port VPWR"),
    ("short_resistor.spice", "line 5: Rw1 needs two nodes and a value"),
    ("garbled_resistor.spice", "line 5: cannot read the value '1.8e2x'"),
    ("zero_resistor.spice", "Rw1 has 0 ohm, which is not positive"),
    ("loose_piece.spice", "the source of x1 is on vpwr__t1, a piece of VPWR that no resistor"),
    ("c_only.spice", "c_only is not an rc netlist for VPWR"),
    ("no_terminals.spice", "no_terminals has no drain or source on VPWR"),
    ("absent.spice", "no netlist at"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(RailError, match=re.escape(message)):
        measure(case(name), "VPWR")


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("* no subcircuit\nRw0 VPWR VPWR__t0 100\n")
    with pytest.raises(RailError, match=r"no \.subckt"):
        measure(path, "VPWR")


# command

def test_command_prints_both_rails(capsys):
    assert main([str(case("series_parallel.spice"))]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert rows == [
        ["series_parallel", "VPWR", "2", "300.0", "x0", "source", "vpwr__t0", "210.0"],
        ["series_parallel", "VGND", "2", "200.0", "x2", "source", "vgnd__t0", "100.0"]]


def test_command_error_exits_2_without_traceback(capsys):
    assert main([str(case("c_only.spice"))]) == 2
    error = capsys.readouterr().err
    assert "not an rc netlist for VPWR" in error
    assert "Traceback" not in error


# second simulation

@pytest.mark.ngspice
def test_worst_vpwr_terminal_of_sync2_matches_ngspice(tmp_path):
    assert SYNC2.is_file(), f"{SYNC2} is missing; make builds it"
    # make may rewrite build/extracted while we run
    netlist = tmp_path / "ux_sync2_1.spice"
    shutil.copy(SYNC2, netlist)
    result = measure(netlist, "VPWR")
    far = result.worst
    assert far.ohms > 1

    # ngspice folds case, so every node gets a plain name of its own
    rail = network(read(netlist), "VPWR")
    names = {rail.port: "n0"}
    for number, node in enumerate(sorted(rail.nodes - {rail.port}), 1):
        names[node] = f"n{number}"
    lines = [f"* VPWR resistors of ux_sync2_1, 1 mA into {far.node}", "vport n0 0 0"]
    for number, (first, second, ohms) in enumerate(rail.resistors):
        lines.append(f"r{number} {names[first]} {names[second]} {ohms!r}")
    lines += [f"iworst 0 {names[far.node]} 1m",
              ".control", "op", f"let rail = v({names[far.node]}) / 1m", "print rail",
              ".endc"]
    values = ngspice(tmp_path / "deck", lines)
    assert values["rail"] == [pytest.approx(far.ohms, rel=1e-3)]
