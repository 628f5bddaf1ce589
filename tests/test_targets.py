import itertools
import re
from pathlib import Path

import pytest

from uxsf.views import reference, targets
from uxsf.views.reference import ComparisonError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "lib/uxsyncflop__tt_025C_1v80.lib"
PENDING = ROOT / "signoff/pending"
CASES = ROOT / "tests/cases/targets"
INSIDE = (CASES / "inside.lib").read_text()
KIT = reference.kit_liberty("tt_025C_1v80")
CELL = "ux_dff_tg_1"
BUILT_CELLS = ("ux_dff_tg_1", "ux_dff_hard_1", "ux_dff_c2mos_1", "ux_sync2_1")


def pending_targets(path=PENDING):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("plan:target:"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


PENDING_TARGETS = pending_targets()


def built_cases(rows):
    cases = []
    for cell in BUILT_CELLS:
        for name in targets.applicable(cell):
            key = f"plan:target:{name}_{cell}"
            marks = [pytest.mark.xfail(strict=True, reason=rows[key])] if key in rows else []
            cases.append(pytest.param(cell, name, marks=marks, id=f"{name}_{cell}"))
    return cases


def written(tmp_path, text, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replaced(old, new, text=INSIDE):
    assert text.count(old) == 1
    return text.replace(old, new)


def by_name(found):
    return {target.name: target for target in found}


# the built Liberty

@pytest.mark.parametrize("cell, name", built_cases(PENDING_TARGETS))
def test_built_liberty(cell, name):
    [target] = targets.measure(BUILT, cell, KIT, names=(name,))
    assert target.met, (f"{target.label} of {cell} is {target.ours:.2f} {target.unit}, "
                        f"limit {target.limit:.2f} {target.unit}")


def test_pending_rows_name_cases():
    known = {f"plan:target:{name}_{cell}" for cell in BUILT_CELLS
             for name in targets.applicable(cell)}
    assert set(PENDING_TARGETS) <= known


def test_pending_row_marks_its_case(tmp_path):
    path = written(tmp_path, "# plan items\n"
                             "plan:target:hold_rise_ux_dff_tg_1   219 ps, the old core\n"
                             "plan:spec:tau_agree_ux_dff_tg_1     not a target\n")
    rows = pending_targets(path)
    assert rows == {"plan:target:hold_rise_ux_dff_tg_1": "219 ps, the old core"}
    marked = {case.id: case.marks for case in built_cases(rows) if case.marks}
    assert list(marked) == ["hold_rise_ux_dff_tg_1"]
    [mark] = marked["hold_rise_ux_dff_tg_1"]
    assert mark.kwargs == {"strict": True, "reason": "219 ps, the old core"}


def test_cells_get_their_targets():
    assert len(targets.applicable("ux_dff_tg_1")) == 7
    assert len(targets.applicable("ux_dff_hard_1")) == 7
    assert targets.applicable("ux_sync2_1") == ("d_cap", "q_slew_rise", "q_slew_fall")
    with pytest.raises(ComparisonError, match="neither a flop nor a synchroniser"):
        targets.applicable("ux_clkbuf_4")


# the kit's figures

def test_kit_figures_are_the_plans():
    found = by_name(targets.measure(CASES / "inside.lib", CELL, KIT))
    kit = {name: round(target.kit) for name, target in found.items() if name != "d_cap"}
    assert kit == {"hold_rise": -60, "hold_fall": -141, "q_slew_rise": 47, "q_slew_fall": 30,
                   "d_to_q_rise": 391, "d_to_q_fall": 497}
    assert round(found["d_cap"].kit, 2) == 1.68


# hand-written cases

INSIDE_FIGURES = {"hold_rise": 0, "hold_fall": 0, "d_cap": 2.0, "q_slew_rise": 56.97492,
                  "q_slew_fall": 36.53856, "d_to_q_rise": 390.8282, "d_to_q_fall": 496.9051}
PAST_FIGURES = {"hold_rise": 1, "hold_fall": 1, "d_cap": 2.01, "q_slew_rise": 57.44971,
                "q_slew_fall": 36.84305, "d_to_q_rise": 391.8282, "d_to_q_fall": 497.9051}


def test_inside_meets_every_target():
    found = targets.measure(CASES / "inside.lib", CELL, KIT)
    assert [target.name for target in found] == list(targets.NAMES)
    for target in found:
        assert target.ours == pytest.approx(INSIDE_FIGURES[target.name], abs=1e-6)
        assert target.met, target.name


def test_equal_sum_one_ulp_over_is_met():
    # the file's D fall sum is the kit's in decimal, and 5.6e-17 ns over it in floating point
    tables = targets.Library(CASES / "inside.lib", CELL, targets.CELLS[CELL].loads)
    kit = targets.kit_library(KIT.resolve())
    ours = (tables.constraint("setup_rising", "fall_constraint") + tables.delay("cell_fall"))
    theirs = kit.constraint("setup_rising", "fall_constraint") + kit.delay("cell_fall")
    assert ours > theirs
    [target] = targets.measure(CASES / "inside.lib", CELL, KIT, names=("d_to_q_fall",))
    assert target.met


@pytest.mark.parametrize("name", targets.NAMES)
def test_past_misses_its_target_alone(name):
    found = by_name(targets.measure(CASES / f"{name}_past.lib", CELL, KIT))
    assert {other for other, target in found.items() if not target.met} == {name}
    assert found[name].ours == pytest.approx(PAST_FIGURES[name], abs=1e-6)


def test_slew_limits_are_ratios_of_the_kit():
    found = by_name(targets.measure(CASES / "q_slew_rise_past.lib", CELL, KIT))
    for name in ("q_slew_rise", "q_slew_fall"):
        assert found[name].limit == pytest.approx(1.2 * found[name].kit)
    assert found["q_slew_rise"].ours / found["q_slew_rise"].kit == pytest.approx(1.21, abs=1e-6)


CAPACITANCES = ('capacitance : 0.002;\n            rise_capacitance : 0.0019;\n'
                '            fall_capacitance : 0.0015;')


@pytest.mark.parametrize("high, met", [(0.002, True), (0.00201, False)])
@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_capacitance_is_the_greatest_of_three(tmp_path, order, high, met):
    values = [(high, 0.0019, 0.0015)[place] for place in order]
    text = replaced(CAPACITANCES,
                    f'capacitance : {values[0]};\n            rise_capacitance : {values[1]};\n'
                    f'            fall_capacitance : {values[2]};')
    [target] = targets.measure(written(tmp_path, text), CELL, KIT, names=("d_cap",))
    assert target.ours == pytest.approx(high * 1000)
    assert target.met is met


def test_synchroniser_reads_its_three(tmp_path):
    text = replaced('cell ("ux_dff_tg_1")', 'cell ("ux_sync2_1")')
    path = written(tmp_path, text)
    found = targets.measure(path, "ux_sync2_1", KIT)
    assert [target.name for target in found] == ["d_cap", "q_slew_rise", "q_slew_fall"]
    assert all(target.met for target in found)
    with pytest.raises(ComparisonError, match="hold_rise does not apply to ux_sync2_1"):
        targets.measure(path, "ux_sync2_1", KIT, names=("hold_rise",))


def test_entry_found_by_index_value(tmp_path):
    # the fall slew table without its first slew, so the quoted entry moves to row 1
    old = ('fall_transition ("del_1_7_7") {\n'
           '                    index_1 ("0.01, 0.0230506, ')
    text = replaced(old, 'fall_transition ("del_1_7_7") {\n'
                         '                    index_1 ("0.0230506, ')
    text = re.sub(r'(index_1 \("0\.0230506, .*?values \()"9, 9, 9, 9, 9, 9, 9", \\\s*',
                  r"\1", text, count=1, flags=re.DOTALL)
    [target] = targets.measure(written(tmp_path, text), CELL, KIT, names=("q_slew_fall",))
    assert target.ours == pytest.approx(36.53856)


# inputs that must fail

def test_missing_liberty(tmp_path):
    with pytest.raises(ComparisonError, match="no Liberty"):
        targets.measure(tmp_path / "none.lib", CELL, KIT)


def test_missing_kit_liberty():
    with pytest.raises(ComparisonError, match="no Liberty .*nokit"):
        targets.measure(CASES / "inside.lib", CELL, reference.kit_liberty("nokit"))


def test_liberty_without_the_cell(tmp_path):
    path = written(tmp_path, replaced('cell ("ux_dff_tg_1")', 'cell ("ux_dff_tg_2")'))
    with pytest.raises(ComparisonError, match="has no cell ux_dff_tg_1"):
        targets.measure(path, CELL, KIT)


def test_missing_hold_group(tmp_path):
    text, count = re.subn(r'\n +timing \(\) \{\n +related_pin : "CLK";\n'
                          r' +timing_type : hold_rising;.*?\n            \}\n', "\n", INSIDE,
                          flags=re.DOTALL)
    assert count == 1 and "hold_rising" not in text
    with pytest.raises(ComparisonError, match="hold_rising rise_constraint: 0 timing groups"):
        targets.measure(written(tmp_path, text), CELL, KIT)


def test_missing_delay_table(tmp_path):
    text, count = re.subn(r'\n +cell_rise \(.*?\}', "", INSIDE, flags=re.DOTALL)
    assert count == 1
    with pytest.raises(ComparisonError, match="rising_edge cell_rise: 0 tables"):
        targets.measure(written(tmp_path, text), CELL, KIT)


def test_delay_index_without_the_entry(tmp_path):
    text = INSIDE.replace("0.0531329", "0.0531", 1)
    with pytest.raises(ComparisonError, match="cell_rise: no single entry"):
        targets.measure(written(tmp_path, text), CELL, KIT)


def test_constraint_index_without_the_entry(tmp_path):
    text = INSIDE.replace('index_2 ("0.01, 0.5, 1.5")', 'index_2 ("0.01, 0.6, 1.5")', 1)
    with pytest.raises(ComparisonError, match="setup_rising rise_constraint: no single entry"):
        targets.measure(written(tmp_path, text), CELL, KIT)


def test_garbled_table_number(tmp_path):
    path = written(tmp_path, replaced("0.05697492", "0.05697A92"))
    with pytest.raises(ComparisonError, match="rise_transition values row 2 is not a list"):
        targets.measure(path, CELL, KIT)


@pytest.mark.parametrize("old, new", [("rise_capacitance : 0.0019;", "rise_capacitance : 0.0O19;"),
                                      ("fall_capacitance : 0.0015;", 'fall_capacitance : "";')])
def test_garbled_capacitance(tmp_path, old, new):
    path = written(tmp_path, replaced(old, new))
    with pytest.raises(ComparisonError, match="capacitance is not a number"):
        targets.measure(path, CELL, KIT, names=("d_cap",))


def test_missing_capacitance(tmp_path):
    path = written(tmp_path, replaced("            fall_capacitance : 0.0015;\n", ""))
    with pytest.raises(ComparisonError, match="pin D has no fall_capacitance"):
        targets.measure(path, CELL, KIT, names=("d_cap",))


# the command

def test_command_prints_the_table(capsys):
    assert targets.main(["--liberty", str(CASES / "d_cap_past.lib")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"ux_dff_tg_1 +D capacitance +2\.01 fF +1\.68 fF +2\.00 fF +no", out)
    assert re.search(r"ux_dff_tg_1 +hold, D fall +0\.0 ps +-140\.8 ps +0\.0 ps +yes", out)
    assert "1 of 7 targets missed" in out


@pytest.mark.parametrize("case", ["missing", "garbled", "no cells"])
def test_command_fails_on_unreadable_input(tmp_path, capsys, case):
    path = tmp_path / "case.lib"
    if case == "garbled":
        path.write_text(replaced("0.05697492", "0.05697A92"))
    elif case == "no cells":
        path.write_text(replaced('cell ("ux_dff_tg_1")', 'cell ("ux_dff_tg_2")'))
    assert targets.main(["--liberty", str(path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
