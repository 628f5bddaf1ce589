import re

import pytest

from uxsf.build import build_cell

CELLS = {
    "ux_clkbuf_4": ("3.220", {"A", "X", "VGND", "VNB", "VPB", "VPWR"}),
    "ux_dff_tg_1": ("8.280", {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}),
    "ux_dff_hard_1": ("10.120", {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}),
    "ux_sync2_1": ("19.320", {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}),
    "ux_dff_c2mos_1": ("8.280", {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}),
    "ux_inv_1": ("1.380", {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}),
    "ux_buf_2": ("1.840", {"A", "X", "VGND", "VNB", "VPB", "VPWR"}),
}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_builds_clean(tmp_path, name):
    width, pins = CELLS[name]
    built, errors, items = build_cell(name, build=tmp_path)
    assert built == name
    assert errors == [], [f"{e.why} at {e.box}" for e in errors]
    assert items == [], items

    gds = tmp_path / "gds" / f"{name}.gds"
    assert gds.stat().st_size > 0
    text = (tmp_path / "lef" / f"{name}.lef").read_text()

    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    assert size.groups() == (width, "2.720")
    assert re.search(r"^\s*SITE unithd ;", text, re.MULTILINE)
    assert set(re.findall(r"^\s*PIN (\S+)", text, re.MULTILINE)) == pins


@pytest.mark.parametrize("name", ["ux_dff_tg_1", "ux_dff_hard_1", "ux_dff_c2mos_1"])
def test_flop_labels_its_inner_nodes(name):
    from uxsf.cells import GENERATORS
    cell = GENERATORS[name]()
    assert {label for label, _, _ in cell.labels} == {"M", "MB", "S", "SB", "CKB", "CKP"}


def test_synchroniser_labels_both_stages():
    from uxsf.cells import GENERATORS
    cell = GENERATORS["ux_sync2_1"]()
    stages = {f"{net}{stage}" for net in ("M", "MB", "S", "SB") for stage in (1, 2)}
    assert {label for label, _, _ in cell.labels} == stages | {"Q1", "CKB", "CKP"}
