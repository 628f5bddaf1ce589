import json
import shutil
from pathlib import Path

import pytest

from uxsf.views import reference
from uxsf.views.reference import CELL, Entry, ComparisonError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/reference"
CORNER = "tt_025C_1v80"
SMALL = (CASES / "small.lib").read_text()


def kit_tree(tmp_path, text=SMALL, corner=CORNER):
    path = reference.kit_liberty(corner, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def charz_tree(tmp_path):
    shutil.copytree(CASES / "charz", tmp_path / "charz")
    return tmp_path / "charz"


def replaced(old, new):
    assert SMALL.count(old) == 1
    return SMALL.replace(old, new)


# the kit's own Liberty

def test_kit_entries_at_tt():
    tables = reference.read_kit(reference.kit_liberty(CORNER))
    cell_rise = tables["cell_rise"]
    assert (cell_rise.index_1[2], cell_rise.index_2[2]) == (0.0531329, 0.00343455)
    assert cell_rise.values[2][2] == 0.3070411
    # CLK 0.01 ns and D 1.5 ns: index_1 is CLK's slew, as in ours
    assert tables["hold_rise"].values[0][2] == -0.1857767


def test_missing_liberty(tmp_path):
    with pytest.raises(ComparisonError, match="no kit Liberty"):
        reference.read_kit(reference.kit_liberty(CORNER, tmp_path / "nokit"))


def test_liberty_without_the_cell(tmp_path):
    path = kit_tree(tmp_path, replaced('cell ("sky130_fd_sc_hd__dfxtp_1")',
                                       'cell ("sky130_fd_sc_hd__dfxtp_4")'))
    with pytest.raises(ComparisonError, match=f"has no cell {CELL}"):
        reference.read_kit(path)


def test_values_row_of_the_wrong_count(tmp_path):
    path = kit_tree(tmp_path, replaced('"0.3590000000, 0.3810000000"', '"0.3590000000"'))
    with pytest.raises(ComparisonError, match="cell_rise values row 1 has 1 numbers for 2"):
        reference.read_kit(path)


def test_template_with_swapped_variables_is_transposed(tmp_path):
    text = replaced('variable_1 : "related_pin_transition";\n'
                    '        variable_2 : "constrained_pin_transition";',
                    'variable_1 : "constrained_pin_transition";\n'
                    '        variable_2 : "related_pin_transition";')
    tables = reference.read_kit(kit_tree(tmp_path, text))
    assert tables["setup_rise"].values == [[0.05, -0.02], [0.16, 0.08]]


# our results

def test_missing_job_result(tmp_path):
    charz = charz_tree(tmp_path)
    (charz / CORNER / CELL / "hold_fall.json").unlink()
    with pytest.raises(ComparisonError, match="no characterisation result .*hold_fall.json"):
        reference.read_ours(CORNER, charz)


def test_garbled_job_result(tmp_path):
    charz = charz_tree(tmp_path)
    shutil.copy(CASES / "garbled.json", charz / CORNER / CELL / "setup_fall.json")
    with pytest.raises(ComparisonError, match="setup_fall.json is not JSON"):
        reference.read_ours(CORNER, charz)


def test_job_table_with_a_short_row(tmp_path):
    charz = charz_tree(tmp_path)
    path = charz / CORNER / CELL / "delay.json"
    data = json.loads(path.read_text())
    data["arc"]["cell_fall"][1].pop()
    path.write_text(json.dumps(data))
    with pytest.raises(ComparisonError, match="cell_fall is not 2 rows of 2"):
        reference.read_ours(CORNER, charz)


# differences and picks

@pytest.mark.parametrize("ours, kit, picoseconds, percent", [
    (0.31, 0.30, 10.0, 3.333), (0.30, 0.31, -10.0, -3.226),
    (-0.02, -0.03, 10.0, 33.33), (-0.03, -0.02, -10.0, -50.0)])
def test_difference_sign(ours, kit, picoseconds, percent):
    entry = Entry((0.5, 0.5), ours, kit)
    assert entry.difference_ps == pytest.approx(picoseconds)
    assert entry.difference_pct == pytest.approx(percent, rel=1e-3)


def entries(differences):
    return [Entry((index, 0), 0.3 + difference / 1000, 0.3)
            for index, difference in enumerate(differences)]


@pytest.mark.parametrize("differences, greatest, median", [
    ([3, -5, 1, -2, 4], -5, 3), ([-3, 5, -1, 2, -4], 5, -3),
    ([4, -2, 1, -5, 3], -5, 3), ([-4, 2, -1, 5, -3], 5, -3)])
def test_greatest_and_median(differences, greatest, median):
    assert reference.greatest(entries(differences)).difference_ps == pytest.approx(greatest)
    assert reference.median(entries(differences)).difference_ps == pytest.approx(median)


def test_no_entries_to_pick_from():
    with pytest.raises(ComparisonError):
        reference.median([])


# the document

def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_document_from_the_cases(tmp_path):
    kit_tree(tmp_path)
    text = reference.build((CORNER,), CASES / "charz", tmp_path)
    assert text.startswith(f".. Written by {reference.COMMAND}")
    rows = table_rows(text)
    assert ["clock-to-Q rise", "0.5 ns, 3.43 fF", "379.0", "381.0", "-2.0", "-0.5"] in rows
    assert ["hold, D rise", "CLK 0.5 ns, D 0.5 ns", "-63.0", "-60.0", "-3.0", "-5.0"] in rows
    assert ["setup, D fall", "CLK 0.01 ns, D 0.5 ns (greatest of 4)", "300.0", "320.0",
            "-20.0", "-6.3"] in rows
    assert sum(row[1].endswith("(median of 4)") for row in rows) == 8


def test_document_where_only_the_first_entry_is_shared(tmp_path):
    text = SMALL.replace("0.0100000000, 0.5000000000", "0.0100000000, 2.5000000000")
    kit_tree(tmp_path, text.replace("0.0005000000, 0.0034346000", "0.0005000000, 0.0044241800"))
    document = reference.build((CORNER,), CASES / "charz", tmp_path)
    assert "not compared because the index series differ" in " ".join(document.split())
    assert "greatest" not in document
    assert [row[1] for row in table_rows(document)[1:]] == ["0.01 ns, 0.5 fF"] * 4 + [
        "CLK 0.01 ns, D 0.01 ns"] * 4


def test_command_fails_without_writing(tmp_path, capsys):
    out = tmp_path / "reference.rst"
    assert reference.main(["--pdk-root", str(tmp_path / "nokit"), "--charz", str(CASES / "charz"),
                           "--out", str(out)]) == 1
    assert "no kit Liberty" in capsys.readouterr().err
    assert not out.exists()


# the kit's inverter, whose document adds energy and capacitance

INVERTER = "sky130_fd_sc_hd__inv_1"


def test_inverter_picks_in_both_orders(tmp_path):
    kit_tree(tmp_path)
    rows = table_rows(reference.build((CORNER,), CASES / "charz", tmp_path, INVERTER))
    # ours minus the kit's is +3, -8, +1, -2 ps in cell_rise and the opposite in cell_fall
    assert ["delay rise", "0.01 ns, 3.57 fF (greatest of 4)", "31.0", "39.0", "-8.0",
            "-20.5"] in rows
    assert ["delay rise", "0.5 ns, 3.57 fF (median of 4)", "98.0", "100.0", "-2.0",
            "-2.0"] in rows
    assert ["delay fall", "0.01 ns, 3.57 fF (greatest of 4)", "33.0", "25.0", "+8.0",
            "+32.0"] in rows
    assert ["delay fall", "0.5 ns, 3.57 fF (median of 4)", "62.0", "60.0", "+2.0",
            "+3.3"] in rows
    assert ["energy rise plus fall", "0.01 ns, 3.57 fF", "6.80", "6.30", "+0.50",
            "+7.9"] in rows
    assert ["A capacitance fall", "one value", "2.42", "2.21", "+0.21", "+9.3"] in rows
    assert not any(row[0].startswith("energy") and "greatest" in row[1] for row in rows)


def test_inverter_without_its_rise_power(tmp_path):
    text = SMALL.replace('rise_power ("power_outputs_1")', 'rise_energy ("power_outputs_1")')
    with pytest.raises(ComparisonError, match="Y internal_power rise_power: 0 tables"):
        reference.read_kit(kit_tree(tmp_path, text), INVERTER)


@pytest.mark.parametrize("old, new, match", [
    ("fall_capacitance : 0.0022140000", "fall_capacitance : 0.00221x", "is not a number"),
    ('"-0.0021000000, -0.0072000000"', '"-0.0021000000; -0.0072000000"',
     "not a list of numbers"),
])
def test_garbled_inverter_liberty(tmp_path, old, new, match):
    with pytest.raises(ComparisonError, match=match):
        reference.read_kit(kit_tree(tmp_path, replaced(old, new)), INVERTER)


def test_garbled_inverter_capacitance(tmp_path):
    charz = charz_tree(tmp_path)
    path = charz / CORNER / INVERTER / "static.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(ComparisonError, match="static.json is not JSON"):
        reference.read_ours(CORNER, charz, INVERTER)


def test_pairs_fail_on_a_cell_missing_from_our_liberty(tmp_path, capsys):
    kit_tree(tmp_path)
    assert reference.main(["--pairs", "--liberty", str(CASES / "small.lib"), "--pdk-root",
                           str(tmp_path), "--charz", str(CASES / "charz")]) == 1
    assert "has no cell ux_inv_1" in capsys.readouterr().err
