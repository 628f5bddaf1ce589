from pathlib import Path

import pytest

from uxsf.views.tracks import KIT, TrackError, count, kit_lef, main, read_macro, tracks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tracks"
EDGE = CASES / "edge.lef"
KIT_LEF = kit_lef()
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
CLKBUF = "sky130_fd_sc_hd__clkbuf_4"
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_2"

OUR_PINS = [(cell, pin) for cell in ("ux_dff_tg_1", "ux_dff_hard_1", "ux_sync2_1")
            for pin in ("CLK", "D", "Q")] + [("ux_clkbuf_4", "A"), ("ux_clkbuf_4", "X"),
                                             ("ux_inv_1", "A"), ("ux_inv_1", "Y"),
                                             ("ux_buf_2", "A"), ("ux_buf_2", "X")]


# the kit's cells

@pytest.mark.parametrize("pin, expected", [
    ("CLK", [1.19, 1.53]),
    ("D", [0.85, 1.19]),
    # 0.85 would land in the union of the bottom three rects but in none of them alone
    ("Q", [0.51, 1.19, 1.87, 2.21]),
])
def test_kit_dfxtp_1(pin, expected):
    assert tracks(KIT_LEF, DFXTP, pin) == expected


@pytest.mark.parametrize("pin, expected", [
    ("A", [0.85, 1.19]),
    # X's three 0.17 tall bars (y 0.735, 1.415 and 1.835 up) hold no mcon on a track,
    # so 0.85, 1.53 and 1.87 are lost where the union of the rects would reach them
    ("X", [0.51, 1.19, 2.21]),
])
def test_kit_clkbuf_4(pin, expected):
    assert tracks(KIT_LEF, CLKBUF, pin) == expected


@pytest.mark.parametrize("macro, pin, expected", [
    # both A pads lie between y = 0.985 and 1.355, which holds an mcon on 1.19 only
    (INV, "A", [1.19]),
    (INV, "Y", [0.51, 1.19, 1.87, 2.21]),
    (BUF, "A", [1.19]),
    (BUF, "X", [0.51, 1.19, 1.87, 2.21]),
])
def test_kit_inv_1_and_buf_2(macro, pin, expected):
    assert tracks(KIT_LEF, macro, pin) == expected


@pytest.mark.parametrize("cell, pin", OUR_PINS)
def test_our_pins_reach_the_kits_count(cell, pin):
    ours = tracks(ROOT / f"lef/{cell}.lef", cell, pin)
    assert len(ours) >= count(KIT_LEF, KIT[cell], pin), f"{cell} {pin} reached on {ours}"


# hand-written cases

def test_reader_keeps_pins_and_obstructions():
    macro = read_macro(EDGE, "edge")
    assert (macro.pin("A").direction, macro.pin("A").use) == ("INPUT", "SIGNAL")
    assert not macro.pin("VGND").signal
    assert [layer for layer, _ in macro.pin("VGND").shapes] == ["met1"]
    assert len(macro.obstructions["met1"]) == 1


def test_pin_10_nm_too_narrow_loses_its_track():
    assert tracks(CASES / "width.lef", "narrow", "A") == []
    assert tracks(CASES / "width.lef", "exact", "A") == [1.19]


def test_mcon_edge_on_the_rect_edge_counts():
    assert tracks(EDGE, "edge", "A") == [0.85, 1.19]


@pytest.mark.parametrize("macro, expected", [
    # bar across every x the pad can take, the rotated pad 0.03 nearer still
    ("above_near", []),
    ("above_clear", [1.19]),
    # x is fixed, the 0.13 is from the rotated pad and the plain one is nearer
    ("beside_near", []),
    ("beside_clear", [1.19]),
    # 0.1345 from the plain pad's corner and 0.1389 from the rotated one's
    ("corner_near", []),
    ("corner_clear", [1.19]),
    ("own", [1.19]),
    ("other_pin", []),
])
def test_other_nets_met1_within_spacing_blocks(macro, expected):
    assert tracks(CASES / "spacing.lef", macro, "A") == expected


# failures

def test_missing_pin_fails():
    with pytest.raises(TrackError, match="no PIN B"):
        tracks(EDGE, "edge", "B")


def test_missing_macro_fails():
    with pytest.raises(TrackError, match="no MACRO absent"):
        tracks(EDGE, "absent", "A")


def test_garbled_rect_fails():
    with pytest.raises(TrackError, match="garbled.lef:10: RECT does not parse"):
        tracks(CASES / "garbled.lef", "edge", "A")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrackError, match="cannot read LEF"):
        tracks(tmp_path / "absent.lef", "edge", "A")


@pytest.mark.parametrize("dropped, block", [
    ("\n  END A\n", "PIN A"),
    ("\n  END\n", "OBS of edge"),
    ("\nEND edge\n", "MACRO edge"),
])
def test_unterminated_block_fails(tmp_path, dropped, block):
    path = tmp_path / "cut.lef"
    path.write_text(EDGE.read_text().replace(dropped, "\n", 1))
    with pytest.raises(TrackError, match=f"{block} is not terminated"):
        read_macro(path, "edge")


def test_command_without_the_kit_exits_2(tmp_path, capsys):
    assert main(["--pdk-root", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("error: cannot read LEF")
    assert "Traceback" not in captured.err
