"""ux_inv_1's delays at one entry of our Liberty against a plain ngspice deck."""

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
import plain
from plain import ngspice, tt_header, unquoted

ROOT = Path(__file__).resolve().parents[1]
CELL = "ux_inv_1"
LIBERTY = ROOT / "lib/uxsyncflop__tt_025C_1v80.lib"
NETLIST = ROOT / f"build/extracted/{CELL}.spice"

NS = 1e-9
PS = 1e-12
VDD = 1.8

# A slew of 0.28 ns into 3.4 fF, where Y rises 25% later than it falls (138 and 104 ps
# on the first run), so a swapped pair of tables misses by far more than the tolerance.
ENTRY = (4, 2)
TOLERANCE = 0.03

# A rises at RISE and falls at FALL, each by a straight ramp of slew / 0.6 from rail to
# rail, as the characteriser draws a 20% to 80% slew
RISE = 1 * NS
FALL = 6 * NS
STOP = 11 * NS


class DeckError(ValueError):
    pass


# Liberty

def numbers(value, where):
    return plain.numbers(value, where, DeckError)


def reported(path, table, entry=ENTRY):
    """The table's value at entry, with its input slew and load, in s, s and F."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no Liberty {path}")
    library = parse_liberty(path.read_text())
    cells = library.get_groups("cell", CELL)
    if len(cells) != 1:
        raise DeckError(f"{path} has {len(cells)} cell groups {CELL}")
    pins = cells[0].get_groups("pin", "Y")
    timings = [timing for pin in pins for timing in pin.get_groups("timing")
               if unquoted(timing.get_attribute("related_pin", "")) == "A"]
    if len(timings) != 1:
        raise DeckError(f"{path}: {CELL} has {len(timings)} arcs from A to Y")
    found = timings[0].get_groups(table)
    if len(found) != 1:
        raise DeckError(f"{path}: {CELL} has {len(found)} {table} tables")
    where = f"{path}: {CELL} {table}"
    slews = numbers(found[0].get_attribute("index_1"), f"{where} index_1")
    loads = numbers(found[0].get_attribute("index_2"), f"{where} index_2")
    rows = found[0].get_attribute("values")
    rows = rows if isinstance(rows, list) else [rows]
    row, column = entry
    if len(rows) != len(slews) or row >= len(slews) or column >= len(loads):
        raise DeckError(f"{where} has no entry [{row}][{column}]")
    values = numbers(rows[row], f"{where} values row {row}")
    if len(values) != len(loads):
        raise DeckError(f"{where} values row {row} has {len(values)} numbers")
    return values[column] * NS, slews[row] * NS, loads[column] * 1e-12


# deck

def ports(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no extracted netlist {path}")
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", path.read_text(), re.I | re.M)
    if not found:
        raise DeckError(f"{path} has no subcircuit {CELL}")
    return found.group(1).split()


def deck(header, netlist, slew, load):
    ramp = slew / 0.6
    nodes = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    words = ports(netlist)
    missing = [port for port in words if port not in nodes]
    if missing:
        raise DeckError(f"{netlist}: no node for ports {missing}")
    half = VDD / 2
    return [
        f"* {CELL} at slew {slew / NS:g} ns and load {load / 1e-15:g} fF",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {VDD:g}",
        f"va a 0 pwl(0 0 {RISE:g} 0 {RISE + ramp:.6g} {VDD:g} {FALL:g} {VDD:g} "
        f"{FALL + ramp:.6g} 0)",
        f"x1 {' '.join(nodes[port] for port in words)} {CELL}",
        f"cload y 0 {load:.7g}",
        f".tran 1p {STOP:g} 0 1p",
        f".meas tran cell_fall trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        f".meas tran cell_rise trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
    ]


# reader and deck on their own

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DeckError, match="no Liberty"):
        reported(tmp_path / "absent.lib", "cell_fall")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="no extracted netlist"):
        deck(tmp_path / "header.spice", tmp_path / "absent.spice", 0.1 * NS, 1e-15)


def test_deck_follows_the_netlist_pin_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} Y VPWR A VGND VNB VPB\n.ends\n")
    lines = deck(tmp_path / "header.spice", netlist, 0.1 * NS, 1e-15)
    assert f"x1 y vdd a 0 0 vdd {CELL}" in lines


# the deck against the Liberty

@pytest.mark.ngspice
def test_liberty_delays_match_a_plain_deck(tmp_path):
    fall, slew, load = reported(LIBERTY, "cell_fall")
    rise, _, _ = reported(LIBERTY, "cell_rise")
    values = ngspice(tmp_path, deck(tt_header(tmp_path), NETLIST, slew, load))
    theirs = {"cell_fall": values["cell_fall"][0], "cell_rise": values["cell_rise"][0]}
    ours = {"cell_fall": fall, "cell_rise": rise}
    for name in ours:
        print(f"{name} at [{ENTRY[0]}][{ENTRY[1]}]: Liberty {ours[name] / PS:.2f} ps, "
              f"plain deck {theirs[name] / PS:.2f} ps")

    # the entry only tells the edges apart if they differ by more than both tolerances
    assert abs(theirs["cell_rise"] - theirs["cell_fall"]) > 2 * TOLERANCE * max(theirs.values())
    for name in ours:
        assert ours[name] == pytest.approx(theirs[name], rel=TOLERANCE), name
