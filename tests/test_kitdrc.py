"""uxsf.kitdrc: the kit's KLayout front-end rules on small nfets drawn here, and its failures."""

import klayout.db as kdb
import pytest

from uxsf import kitdrc

GATE = 0.15


def nfet(path, left, right):
    """An nfet of 0.42 um with its diffusion left and right um past the gate, in nsdm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nfet_case")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    box((65, 20), 0.0, 0.0, left + GATE + right, 0.42)
    box((66, 20), left, -0.13, left + GATE, 0.55)
    box((93, 44), -0.125, -0.125, left + GATE + right + 0.125, 0.545)
    layout.write(str(path))
    return path


def strips(items):
    return sorted(item.where for item in items if item.rule == "poly.7")


def test_diffusion_at_the_rule_is_clean(tmp_path):
    gds = nfet(tmp_path / "at.gds", 0.25, 0.25)
    assert kitdrc.run(gds, tmp_path / "run") == []


def test_diffusion_just_short_on_both_sides_gives_the_two_strips(tmp_path):
    # by hand: the gate spans x = 0.245 to 0.395, so the short strips are 0 to 0.245 and
    # 0.395 to 0.640, each the device's 0.42 um high
    gds = nfet(tmp_path / "short.gds", 0.245, 0.245)
    items = kitdrc.run(gds, tmp_path / "run")
    assert [item.rule for item in items] == ["poly.7", "poly.7"]
    assert strips(items) == ["polygon: (0,0;0,0.42;0.245,0.42;0.245,0)",
                             "polygon: (0.395,0;0.395,0.42;0.64,0.42;0.64,0)"]
    assert items[0].description == "poly.7 : min. source/drain length : 0.25um"
    assert items[0].cell == "nfet_case"


@pytest.mark.parametrize("left, right, strip", [
    (0.245, 0.25, "polygon: (0,0;0,0.42;0.245,0.42;0.245,0)"),
    (0.25, 0.245, "polygon: (0.4,0;0.4,0.42;0.645,0.42;0.645,0)"),
])
def test_one_short_side_is_found_on_either_side(tmp_path, left, right, strip):
    gds = nfet(tmp_path / "one.gds", left, right)
    assert strips(kitdrc.run(gds, tmp_path / "run")) == [strip]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(kitdrc.KitDrcError, match="no GDS"):
        kitdrc.run(tmp_path / "absent.gds", tmp_path / "run")


def test_missing_klayout_fails(tmp_path):
    gds = nfet(tmp_path / "at.gds", 0.25, 0.25)
    with pytest.raises(kitdrc.KitDrcError, match="not on PATH"):
        kitdrc.run(gds, tmp_path / "run", klayout="klayout-not-installed")


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitdrc.KitDrcError, match="no KLayout deck"):
        kitdrc.deck_path()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitdrc.KitDrcError, match="PDK_ROOT is not set"):
        kitdrc.deck_path()


def test_klayout_that_fails_or_writes_no_report_fails(tmp_path, fake_magic):
    gds = nfet(tmp_path / "at.gds", 0.25, 0.25)
    failing = fake_magic("echo broken; exit 1\n", name="klayout_fails")
    with pytest.raises(kitdrc.KitDrcError, match="exited with 1"):
        kitdrc.run(gds, tmp_path / "run", klayout=failing)
    silent = fake_magic("exit 0\n", name="klayout_silent")
    with pytest.raises(kitdrc.KitDrcError, match="did not write its report"):
        kitdrc.run(gds, tmp_path / "run", klayout=silent)


def test_switches_set_the_front_end_group_alone():
    text = "AL = true\nFEOL    = false # front\nBEOL    = true # back\nOFFGRID = true # grid\n"
    assert kitdrc.switched(text) == ("AL = true\nFEOL    = true # front\nBEOL    = false # back\n"
                                     "OFFGRID = false # grid\n")


@pytest.mark.parametrize("text", [
    "FEOL = false\nBEOL = true\n",
    "FEOL = false\nFEOL = false\nBEOL = true\nOFFGRID = true\n",
    "",
])
def test_deck_with_other_switches_fails(text):
    with pytest.raises(kitdrc.KitDrcError, match="group switches"):
        kitdrc.switched(text)


def report(categories, items):
    names = "".join(f"<category><name>'{name}'</name><description>{name} : text</description>"
                    "</category>" for name in categories)
    return (f"<?xml version='1.0'?><report-database><categories>{names}</categories>"
            f"<items>{items}</items></report-database>")


ALL = kitdrc.REQUIRED


def test_report_item_is_read(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text(report(ALL, "<item><category>'poly.7'</category><cell>c</cell>"
                                "<values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"))
    assert kitdrc.read_report(path) == [
        kitdrc.Item("poly.7", "poly.7 : text", "c", "polygon: (0,0;0,1;1,1;1,0)")]


@pytest.mark.parametrize("text, message", [
    ("not xml <", "not XML"),
    ("<?xml version='1.0'?><other/>", "not a KLayout report database"),
    ("<?xml version='1.0'?><report-database><categories/></report-database>", "no categories or no items"),
    (report(("poly.4", "licon.14"), ""), "no category poly.7"),
    (report(ALL, "<item><category>'nwell.1'</category><cell>c</cell></item>"), "unknown category nwell.1"),
    (report(ALL, "<item><cell>c</cell></item>"), "without category"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "r.lyrdb"
    path.write_text(text)
    with pytest.raises(kitdrc.KitDrcError, match=message):
        kitdrc.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(kitdrc.KitDrcError, match="no report"):
        kitdrc.read_report(tmp_path / "absent.lyrdb")


def test_summary_counts_each_rule_and_names_its_first_places():
    items = [kitdrc.Item("poly.7", "poly.7 : d", "c", f"p{i}") for i in range(5)]
    items.append(kitdrc.Item("licon.14", "licon.14 : d", "c", "q"))
    assert kitdrc.summary(items) == [
        "licon.14: 1 of 'licon.14 : d', at c q",
        "poly.7: 5 of 'poly.7 : d', at c p0; c p1; c p2 and 2 more",
    ]


def test_short_diffusion_inside_placed_instances_is_found(tmp_path):
    """A block-level run reports the rule inside a cell placed twice, as in a routed GDS."""
    cell = nfet(tmp_path / "cell.gds", 0.245, 0.25)
    layout = kdb.Layout()
    layout.read(str(cell))
    child = layout.cell("nfet_case")
    top = layout.create_cell("block_case")
    for x in (0.0, 2.0):
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(x, 0.0)))
    layout.write(str(tmp_path / "block.gds"))
    items = kitdrc.run(tmp_path / "block.gds", tmp_path / "run")
    assert items and {item.rule for item in items} == {"poly.7"}
