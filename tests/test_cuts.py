import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from uxsf import template
from uxsf.layout import cuts
from uxsf.layout.cuts import CutError, MissingMcon, audit, short_columns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cuts"
CELLS = ("ux_dff_tg_1", "ux_dff_hard_1", "ux_sync2_1", "ux_dff_c2mos_1", "ux_clkbuf_4", "ux_inv_1",
         "ux_buf_2")

GDS = {name: layer.gds for name, layer in template.LAYERS.items()}
GDS["boundary"] = cuts.BOUNDARY


def table(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            layer, *values = line.split()
            rows.append((layer, *map(float, values)))
    return rows


def write(path, rows, cell="case"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *box in rows:
        top.shapes(layout.layer(*GDS[layer])).insert(kdb.Box(*(round(v * 1000) for v in box)))
    layout.write(str(path))
    return path


def frame(sites):
    width = sites * template.SITE_WIDTH
    rows = [("boundary", 0, 0, width, 2.72)]
    for y in (0, 2.72):
        rows.append(("li1", 0, y - 0.085, width, y + 0.085))
        rows += [("mcon", 0.145 + 0.46 * n, y - 0.085, 0.315 + 0.46 * n, y + 0.085)
                 for n in range(sites)]
    return rows


def gate(x0, height):
    return ("poly", x0, 0.105, x0 + 0.15, 0.365 + height)


def one_column(tmp_path, rows):
    result = audit(write(tmp_path / "case.gds", frame(3) + rows))
    assert not result.missing
    assert len(result.columns) == 1
    return result.columns[0]


# fit of one column

@pytest.mark.parametrize("height, fit", [(0.585, 1), (0.59, 2)])
def test_interior_column(tmp_path, height, fit):
    column = one_column(tmp_path, [
        ("diff", 0.135, 0.235, 1.245, 0.235 + height),
        gate(0.40, height), gate(0.83, height),
        ("licon1", 0.605, 0.275, 0.775, 0.445)])
    assert (column.x, column.y0, column.y1) == (0.69, 0.235, round(0.235 + height, 3))
    assert (column.count, column.fit, column.short) == (1, fit, fit > 1)
    assert short_columns(tmp_path / "case.gds") == ([column] if fit > 1 else [])


@pytest.mark.parametrize("side, height, fit", [
    (0.04, 0.62, 1), (0.04, 0.625, 1), (0.04, 0.63, 2),
    (0.06, 0.585, 1), (0.06, 0.59, 2)])
def test_end_column(tmp_path, side, height, fit):
    column = one_column(tmp_path, [
        ("diff", 0.175 - side, 0.235, 0.75, 0.235 + height),
        gate(0.40, height),
        ("licon1", 0.175, 0.295, 0.345, 0.465)])
    assert (column.count, column.fit, column.short) == (1, fit, fit > 1)


def test_two_cuts_that_fit(tmp_path):
    column = one_column(tmp_path, [
        ("diff", 0.135, 0.235, 1.245, 0.825),
        gate(0.40, 0.59), gate(0.83, 0.59),
        ("licon1", 0.605, 0.275, 0.775, 0.445),
        ("licon1", 0.605, 0.615, 0.775, 0.785)])
    assert (column.count, column.fit, column.short) == (2, 2, False)
    assert column.cuts == (0.36, 0.7)


def test_side_enclosure_on_part_of_the_run(tmp_path):
    # the lower cut takes 0.06 um at its ends, the upper one at its sides
    column = one_column(tmp_path, [
        ("diff", 0.135, 0.235, 0.75, 0.535),
        ("diff", 0.115, 0.535, 0.75, 0.855),
        gate(0.40, 0.62),
        ("licon1", 0.175, 0.295, 0.345, 0.465)])
    assert (column.y0, column.y1, column.fit) == (0.235, 0.855, 2)


# grouping

def test_cell_from_table(tmp_path):
    result = audit(write(tmp_path / "two_gates.gds", table("two_gates.txt")))
    assert result.cell == "case"
    assert [(column.x, column.kind, column.count, column.fit) for column in result.columns] == [
        (0.26, "n", 2, 2), (0.26, "p", 3, 3), (0.69, "n", 2, 2), (0.69, "p", 3, 3),
        (1.12, "n", 2, 2), (1.12, "p", 3, 3)]
    assert result.short == [] and result.missing == ()


def test_shape_order(tmp_path):
    rows = table("two_gates.txt")
    forward = audit(write(tmp_path / "forward.gds", rows))
    backward = audit(write(tmp_path / "backward.gds", rows[::-1]))
    assert forward.columns == backward.columns
    assert [column.cuts for column in forward.columns][:2] == [(0.38, 0.72), (1.63, 1.97, 2.31)]


# rails

def test_missing_rail_mcon(tmp_path):
    rows = [row for row in table("two_gates.txt") if row != ("mcon", 0.605, 2.635, 0.775, 2.805)]
    result = audit(write(tmp_path / "gap.gds", rows))
    assert result.missing == (MissingMcon("VPWR", 1, 0.605, 0.775),)


# refused inputs

def test_missing_gds(tmp_path):
    with pytest.raises(CutError, match="no such GDS"):
        audit(tmp_path / "absent.gds")


def test_unreadable_gds(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_text("not a stream\n")
    with pytest.raises(CutError, match="cannot read"):
        audit(path)


def test_several_top_cells(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(CutError, match="2 top cells"):
        audit(path)
    with pytest.raises(CutError, match="no cell three"):
        audit(path, "three")


def test_licon_half_off_diffusion(tmp_path):
    rows = table("two_gates.txt") + [("licon1", 0.605, 2.40, 0.775, 2.57)]
    with pytest.raises(CutError, match="straddles the edge of diff"):
        audit(write(tmp_path / "half.gds", rows))


def test_no_cuts(tmp_path):
    rows = [row for row in table("two_gates.txt") if row[0] != "licon1"]
    with pytest.raises(CutError, match="no licon on diff"):
        audit(write(tmp_path / "bare.gds", rows))


def test_no_diff(tmp_path):
    rows = [row for row in table("two_gates.txt") if row[0] != "diff"]
    with pytest.raises(CutError, match="no diff"):
        audit(write(tmp_path / "bare.gds", rows))


# command

def test_command(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", table("two_gates.txt"))
    short = write(tmp_path / "short.gds", frame(3) + [
        ("diff", 0.135, 0.235, 1.245, 0.825),
        gate(0.40, 0.59), gate(0.83, 0.59),
        ("licon1", 0.605, 0.275, 0.775, 0.445)])

    assert cuts.main([str(clean)]) == 0
    assert cuts.main([str(clean), str(short)]) == 1
    out = capsys.readouterr().out
    assert "short column at x 0.690, diffusion y 0.235 to 0.825: 1 cut, 2 fit" in out
    assert out.splitlines()[-1] == "1 short column and 0 missing rail mcons in 2 cells"

    assert cuts.main([str(tmp_path / "absent.gds")]) == 2
    err = capsys.readouterr().err
    assert "no such GDS" in err and "Traceback" not in err


# our own cells

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell(cell):
    path = ROOT / "build/gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run make cells (or make build/gds/{cell}.gds)")
    result = audit(path)
    short = [f"x {column.x:.3f} ({column.kind}) y {column.y0:.3f} to {column.y1:.3f} "
             f"with {column.count} of {column.fit}" for column in result.short]
    assert not short, "short columns: " + "; ".join(short)
    assert not result.missing


# Two faults that keep connectivity, so drc and lvs pass them: they show only here
def damaged(tmp_path, cell, script):
    path = ROOT / "build/gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run make cells (or make build/gds/{cell}.gds)")
    copy = tmp_path / path.name
    copy.write_bytes(path.read_bytes())
    done = subprocess.run([sys.executable, str(ROOT / "tests/faults" / script), str(copy)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return audit(copy)


def test_removed_rail_mcon_of_clkbuf_is_found(tmp_path):
    result = damaged(tmp_path, "ux_clkbuf_4", "rail_mcon_removed.py")
    assert [(gap.rail, gap.site) for gap in result.missing] == [("VPWR", 3)]
    assert not result.short


def test_removed_vpwr_licon_of_hard_loop_is_found(tmp_path):
    result = damaged(tmp_path, "ux_dff_hard_1", "vpwr_licon_removed.py")
    assert [(column.kind, column.count, column.fit) for column in result.short] == [("p", 1, 2)]
    assert not result.missing
