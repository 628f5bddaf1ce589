import pytest

from uxsf import layout
from uxsf.cells import flop
from uxsf.template import TemplateError

# columns of a hard core around its loop island, and the first gate past it, in um
COLUMNS = {"b10": 0.0, "p1": 0.98, "p7": 2.42}
NEIGHBOUR = 3.47
HOLE = flop.hvtp_hole(0.905, 2.495, 0.89)


def test_hard_flop_builds_with_its_own_band():
    cell = flop.generate_hard()
    assert "MASKHINTS_HVTP" in cell.properties


@pytest.mark.parametrize("band", [(0.36, 0.88), (0.38, 0.90)], ids=["below", "above"])
def test_lvt_gate_10nm_out_of_band_refused(monkeypatch, band):
    monkeypatch.setattr(flop, "LOOP_N", band)
    with pytest.raises(TemplateError, match="band"):
        flop.generate_hard()


def test_hole_reaches_the_lvt_spacing():
    # lvtn ends 0.18 below the hvtp hint, so the hint stays 0.335 away sideways, 0.515 from the gate
    assert HOLE == pytest.approx((0.905 - 0.515, 2.495 + 0.515))


def test_hvt_neighbours_at_their_limit_accepted():
    columns = dict(COLUMNS, b10=HOLE[0] - 0.255)
    flop.check_hole(columns, HOLE, 2.34, HOLE[1] + 0.255)


@pytest.mark.parametrize("side", ["b10", "neighbour"])
def test_hvt_neighbour_5nm_into_hole_refused(side):
    columns = dict(COLUMNS, b10=HOLE[0] - 0.255)
    neighbour = HOLE[1] + 0.255
    if side == "b10":
        columns["b10"] += 0.005
    else:
        neighbour -= 0.005
    with pytest.raises(TemplateError, match="reach into"):
        flop.check_hole(columns, HOLE, 2.34, neighbour)


def test_hole_top_5nm_past_the_strip_refused():
    with pytest.raises(TemplateError, match="above it"):
        flop.check_hole(COLUMNS, HOLE, 2.345, NEIGHBOUR)


@pytest.mark.parametrize("step, refused", [(0.385, False), (0.38, True)])
def test_island_5nm_nearer_its_neighbour_refused(monkeypatch, step, refused):
    # at 0.385 the hvt gate at b10, grown by 0.18, just meets the hole
    steps = [(name, step if name == "p0" else value) for name, value in flop.HARD_LOOP]
    monkeypatch.setattr(flop, "HARD_LOOP", steps)
    if refused:
        with pytest.raises(TemplateError, match="reach into"):
            flop.generate_hard()
    else:
        flop.generate_hard()


@pytest.mark.parametrize("height, enclosure, count", [
    (0.59, 0.04, 2), (0.585, 0.04, 1), (0.63, 0.06, 2), (0.625, 0.06, 1)])
def test_cuts_along_a_column_at_their_limits(height, enclosure, count):
    # two cuts need 0.51 um and the enclosure at both ends
    centres = layout.contacts_along(1.0, 1.0 + height, enclosure)
    assert len(centres) == count
    assert centres[0] - 0.085 >= 1.0 + enclosure - 1e-9
    assert centres[-1] + 0.085 <= 1.0 + height - enclosure + 1e-9


def _master_step_clearance(offset):
    """Distance from b4's MB polycont to the corner of the widened master diffusion."""
    b4_to_gate = dict(flop.LATCH)["b5"] + dict(flop.LATCH)["b6"] + offset
    step_x = b4_to_gate - 0.075 - 0.25
    dx = step_x - 0.085
    dy = (flop.P_HIGH - flop.WIDE_P["hard"]["b6"]) - (flop.CKP_Y + 0.085)
    return (max(dx, 0.0) ** 2 + dy ** 2) ** 0.5


def test_master_gate_moves_only_in_the_hard_core():
    # by hand: the step lies 0.325 um left of the gate and must clear the MB cut's corner
    # (0.13 um below it) by 0.235 um, so 0.085 + 0.196 + 0.325 = 0.606 um from b4, on the
    # grid 0.61 um, against the columns' 0.46 um
    assert flop.master_offset("hard") == 0.15
    assert flop.master_offset("tg") == 0.0
    assert _master_step_clearance(0.15) >= 0.235
    assert _master_step_clearance(0.145) < 0.235


def test_mb_column_keeps_its_contact_space_from_a_moved_master_gate():
    steps = {"tg": dict(flop.core_steps("tg")), "hard": dict(flop.core_steps("hard"))}
    assert steps["tg"]["b7"] == 0.34
    # gate edge 0.075, licon space 0.055 and half a cut 0.085 past the moved gate
    assert steps["hard"]["b7"] == 0.365
    assert round(steps["hard"]["b7"] - flop.master_offset("hard") - 0.075 - 0.085, 3) == 0.055
