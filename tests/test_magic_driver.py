import shutil
from pathlib import Path

import pytest

from shapes import layer_regions, region, same_area
from uxsf import layout, magic, template
from uxsf.cells import GENERATORS
from uxsf.mag import parse, render
from uxsf.magic import MagicError

CASES = Path(__file__).resolve().parent / "cases"
GARBLED = "magic\ntech sky130A\n<< ndiff >>\nrect 0 0 x y\n"


def write_cell(cell, folder):
    path = folder / f"{cell.name}.mag"
    path.write_text(render(cell))
    return path


def li_pair(name, gap):
    cell = layout.new_cell(name, 3)
    layout.li(cell, 0.30, 1.10, 0.55, 1.60)
    layout.li(cell, 0.55 + gap, 1.10, 0.80 + gap, 1.60)
    return cell


# round trip through Magic

def test_magic_save_keeps_clkbuf(tmp_path):
    original = render(GENERATORS["ux_clkbuf_4"]())
    (tmp_path / "ux_clkbuf_4.mag").write_text(original)
    work = tmp_path / "run"
    magic.run(f"addpath {tmp_path}\nload ux_clkbuf_4\nsave clkbuf_copy\n", work)

    saved = (work / "clkbuf_copy.mag").read_text()
    assert saved != original
    layers, ports, properties = parse(original)
    saved_layers, saved_ports, saved_properties = parse(saved)

    assert sorted(saved_layers) == sorted(layers)
    drawn, kept = layer_regions(layers), layer_regions(saved_layers)
    for name in layers:
        assert same_area(kept[name], drawn[name]), name
    assert sorted(saved_ports, key=lambda p: p["name"]) == sorted(ports, key=lambda p: p["name"])
    assert saved_properties == properties


# driver failures

def test_garbled_mag_fails_views(tmp_path):
    path = tmp_path / "garbled.mag"
    path.write_text(GARBLED)
    with pytest.raises(MagicError):
        magic.write_views(path, tmp_path / "garbled.gds", tmp_path / "garbled.lef", tmp_path / "views")


def test_garbled_mag_fails_drc(tmp_path):
    path = tmp_path / "garbled.mag"
    path.write_text(GARBLED)
    with pytest.raises(MagicError):
        magic.drc_in_row(path, 1.38, tmp_path / "drc")


def test_missing_mag_fails_drc(tmp_path):
    with pytest.raises(MagicError, match="no layout"):
        magic.drc_in_row(tmp_path / "absent.mag", 1.38, tmp_path / "drc")


def test_missing_mag_fails_views(tmp_path):
    with pytest.raises(MagicError, match="no layout"):
        magic.write_views(tmp_path / "absent.mag", tmp_path / "absent.gds", tmp_path / "absent.lef",
                          tmp_path / "views")


def test_nonzero_exit_fails(tmp_path, fake_magic):
    fake = fake_magic(f"echo {magic.DONE}\nexit 3\n")
    with pytest.raises(MagicError, match="exited with 3"):
        magic.run("puts hello", tmp_path / "run", magic=fake)


def test_tcl_error_fails(tmp_path):
    with pytest.raises(MagicError, match="nosuchcommand"):
        magic.run("nosuchcommand", tmp_path / "run")


def test_missing_end_marker_fails(tmp_path, fake_magic):
    fake = fake_magic("exit 0\n")
    with pytest.raises(MagicError, match="before the end"):
        magic.run("puts hello", tmp_path / "run", magic=fake)


def test_missing_outputs_fail(tmp_path, fake_magic):
    fake = fake_magic(f"echo {magic.DONE}\n")
    path = write_cell(li_pair("li_clean", 0.17), tmp_path)
    with pytest.raises(MagicError, match="wrote no"):
        magic.write_views(path, tmp_path / "out.gds", tmp_path / "out.lef", tmp_path / "views", magic=fake)
    with pytest.raises(MagicError, match="wrote no"):
        magic.drc_in_row(path, 1.38, tmp_path / "drc", magic=fake)


def test_drc_count_and_list_must_agree(tmp_path, fake_magic):
    fake = fake_magic(f"printf 'li.3\\t0 0 10 10\\n' > drc.txt\necho 'UXSF-COUNT 0'\necho {magic.DONE}\n")
    path = write_cell(li_pair("li_clean", 0.17), tmp_path)
    with pytest.raises(MagicError, match="counted 0"):
        magic.drc_in_row(path, 1.38, tmp_path / "drc", magic=fake)


# DRC report lines

def test_parse_drc_reads_a_line():
    errors = magic.parse_drc("Local interconnect spacing < 0.17um (li.3)\t192 220 202 320\n\n")
    assert len(errors) == 1
    assert errors[0].why == "Local interconnect spacing < 0.17um (li.3)"
    assert errors[0].box == (192.0, 220.0, 202.0, 320.0)


def test_parse_drc_refuses_unreadable_line():
    with pytest.raises(MagicError, match="line 1"):
        magic.parse_drc("garbage without tab")


# planted spacing error

def test_li_spacing_case_reports_li3_only(tmp_path):
    path = tmp_path / "li_spacing.mag"
    shutil.copy(CASES / "li_spacing.mag", path)
    errors = magic.drc_in_row(path, 1.38, tmp_path / "drc")

    assert errors
    assert all("(li.3)" in error.why for error in errors), [e.why for e in errors]
    assert len(magic.group_errors(errors)) == 1

    # every box sits on the pair, which the row moves right by one tap
    shift = template.to_units(magic.TAP_WIDTH)
    pair = region([(60 + shift, 220, 184 + shift, 320)])
    for error in errors:
        box = region([tuple(int(v) for v in error.box)])
        assert same_area(box & pair, box), error.box


def test_li_spacing_case_has_one_narrow_gap():
    layers = layer_regions(parse((CASES / "li_spacing.mag").read_text())[0])
    li_space = template.to_units(template.RULES["li_space"])
    li1 = layers["locali"] + layers["viali"]
    pairs = list(li1.space_check(li_space).each())
    assert len(pairs) == 1
    assert pairs[0].distance() == template.to_units(0.12)


def test_li_spacing_clean_twin(tmp_path):
    cell = li_pair("li_clean", 0.17)
    assert magic.drc_in_row(write_cell(cell, tmp_path), cell.width, tmp_path / "drc") == []


def test_kit_inverter_in_a_tapped_row_is_clean(tmp_path):
    inverter = magic.kit_mag_dir() / "sky130_fd_sc_hd__inv_1.mag"
    assert magic.drc_in_row(inverter, 1.38, tmp_path / "drc") == []


def test_two_planted_gaps_apart_are_two_errors(tmp_path):
    cell = layout.new_cell("li_twice", 6)
    for x in (0.30, 1.80):
        layout.li(cell, x, 1.10, x + 0.25, 1.60)
        layout.li(cell, x + 0.37, 1.10, x + 0.62, 1.60)
    errors = magic.drc_in_row(write_cell(cell, tmp_path), cell.width, tmp_path / "drc")
    grouped = magic.group_errors(errors)
    assert len(grouped) == 2
    assert all("(li.3)" in error.why for error in grouped)


def test_group_errors_keeps_rules_apart():
    markers = [magic.DrcError("rule a", (0, 0, 10, 10)), magic.DrcError("rule b", (0, 0, 10, 10)),
               magic.DrcError("rule a", (20, 0, 30, 10)), magic.DrcError("rule a", (500, 0, 510, 10))]
    grouped = magic.group_errors(markers)
    assert sorted((e.why, e.box) for e in grouped) == [
        ("rule a", (0, 0, 30, 10)), ("rule a", (500, 0, 510, 10)), ("rule b", (0, 0, 10, 10))]


def test_group_errors_joins_groups_that_a_later_box_bridges():
    markers = [magic.DrcError("rule a", (0, 0, 10, 10)), magic.DrcError("rule a", (200, 0, 210, 10)),
               magic.DrcError("rule a", (60, 0, 150, 10))]
    grouped = magic.group_errors(markers)
    assert [(e.why, e.box) for e in grouped] == [("rule a", (0, 0, 210, 10))]


def test_extract_writes_the_buffer_netlist(tmp_path):
    path = write_cell(GENERATORS["ux_clkbuf_4"](), tmp_path)
    netlist = magic.extract(path, tmp_path / "ux_clkbuf_4.spice", tmp_path / "extract")
    devices = [line for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 10
