import pytest

from shapes import layer_regions, region, same_area
from uxsf.mag import Cell, MagError, parse, render

DRAWN = {
    "ndiff": (0.20, 0.30, 1.00, 0.80),
    "scnmos": (0.50, 0.30, 0.65, 0.80),
    "poly": (0.50, 0.17, 0.65, 1.20),
    "ndiffc": (0.25, 0.40, 0.42, 0.57),
    "locali": (0.25, 0.32, 0.42, 1.30),
    "viali": (0.25, 1.05, 0.42, 1.22),
    "metal1": (0.20, 1.00, 1.00, 1.30),
}


@pytest.fixture
def cell():
    cell = Cell("mag_probe", 1.38)
    for layer, box in DRAWN.items():
        cell.rect(layer, *box)
    cell.port("A", "li1", DRAWN["viali"], "input")
    return cell


@pytest.fixture
def parsed(cell):
    layers, ports, properties = parse(render(cell))
    return layer_regions(layers), ports, properties


def test_contacts_and_devices_come_back_whole(cell, parsed):
    layers = parsed[0]
    for layer in ("scnmos", "ndiffc", "viali"):
        assert same_area(layers[layer], cell.shapes[layer])


def test_plane_cuts(cell, parsed):
    layers = parsed[0]
    drawn = cell.shapes
    assert same_area(layers["ndiff"], drawn["ndiff"] - drawn["scnmos"] - drawn["ndiffc"])
    assert same_area(layers["poly"], drawn["poly"] - drawn["scnmos"])
    assert same_area(layers["locali"], drawn["locali"] - drawn["ndiffc"] - drawn["viali"])
    assert same_area(layers["metal1"], drawn["metal1"] - drawn["viali"])


def test_cut_layers_fill_back_to_drawn(cell, parsed):
    layers = parsed[0]
    drawn = cell.shapes
    assert same_area(layers["locali"] + layers["viali"] + layers["ndiffc"], drawn["locali"])
    assert same_area(layers["metal1"] + layers["viali"], drawn["metal1"])
    assert same_area(layers["ndiff"] + layers["scnmos"] + layers["ndiffc"], drawn["ndiff"])
    assert same_area(layers["poly"] + layers["scnmos"], drawn["poly"])


@pytest.mark.parametrize("plane", [
    ("scnmos", "ndiffc", "ndiff", "poly"),
    ("locali", "viali", "ndiffc"),
    ("metal1", "viali"),
])
def test_types_on_a_plane_do_not_overlap(parsed, plane):
    layers = parsed[0]
    for i, first in enumerate(plane):
        for second in plane[i + 1:]:
            assert (layers[first] & layers[second]).is_empty(), (first, second)


def test_port_and_bbox(parsed):
    _, ports, properties = parsed
    assert ports == [{"layer": "locali", "name": "A", "box": (50, 210, 84, 244), "port": 1}]
    assert properties["FIXED_BBOX"] == "0 0 276 544"
    assert properties["LEFsite"] == "unithd"


def test_parse_refuses_other_files(cell):
    text = render(cell)
    with pytest.raises(MagError):
        parse("tech sky130A\n" + text)


def test_parse_refuses_short_rect(cell):
    text = render(cell).replace("<< metal1 >>\n", "<< metal1 >>\nrect 0 0 10\n")
    with pytest.raises(MagError, match="rect"):
        parse(text)


def test_parse_refuses_missing_end(cell):
    text = render(cell).replace("<< end >>\n", "")
    with pytest.raises(MagError, match="end"):
        parse(text)


def test_rect_refuses_unknown_type(cell):
    with pytest.raises(MagError):
        cell.rect("nokit_layer", 0.0, 0.0, 0.17, 0.17)


@pytest.mark.parametrize("box", [
    (0.30, 0.30, 0.30, 0.50),
    (0.30, 0.30, 0.50, 0.30),
    (0.50, 0.30, 0.30, 0.50),
])
def test_rect_refuses_empty_box(cell, box):
    with pytest.raises(MagError):
        cell.rect("locali", *box)


def test_hvtp_hint_keeps_everything_but_the_hole():
    from uxsf import layout
    cell = layout.new_cell("hole_probe", 8)
    layout.cut_hvtp(cell, [(1.0, 1.25, 2.5, 2.34)])
    values = [int(v) for v in cell.properties["MASKHINTS_HVTP"].split()]
    hint = region([tuple(values[i:i + 4]) for i in range(0, len(values), 4)])
    full = region([(0, 250, 736, 544)])
    hole = region([(200, 250, 500, 468)])
    assert same_area(hint, full - hole)
