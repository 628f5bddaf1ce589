from pathlib import Path

import pytest

from uxsf.views.access import AccessError, counters, measure
from uxsf.views.tracks import kit_lef

REPORT = """\
[INFO DRT-0165] Start pin access.
#scanned instances     = 1
#unique  instances     = 1
#stdCellGenAp          = 10
#stdCellValidPlanarAp  = 1
#stdCellValidViaAp     = 7
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 1
#instTermValidViaApCnt = 0
[INFO DRT-0166] Complete pin access.
"""


def test_counters_of_one_pin():
    found = counters(REPORT)
    assert (found["stdCellGenAp"], found["stdCellValidPlanarAp"], found["stdCellValidViaAp"]) == (10, 1, 7)
    assert found["stdCellPinNoAp"] == 0


@pytest.mark.parametrize("old, new, message", [
    ("#stdCellValidViaAp     = 7\n", "", "no #stdCellValidViaAp"),
    ("= 10\n", "= ten\n", "cannot read #stdCellGenAp"),
    ("#stdCellPinCnt         = 1", "#stdCellPinCnt         = 2", "2 pins, not one"),
    ("#stdCellPinNoAp        = 0\n", "#stdCellPinNoAp        = 0\n#stdCellPinNoAp = 0\n", "twice"),
])
def test_bad_report_fails(old, new, message):
    with pytest.raises(AccessError, match=message):
        counters(REPORT.replace(old, new))


def test_empty_log_fails():
    with pytest.raises(AccessError, match="no #stdCellGenAp"):
        counters("")


def test_kit_clk_is_reached(tmp_path):
    # the kit's own flop through the same run, as a check that the deck finds points at all
    result = measure("sky130_fd_sc_hd__dfxtp_1", "CLK", None, tmp_path)
    assert result.valid >= 2 and not result.missed


def test_missing_openroad_fails(tmp_path):
    with pytest.raises(AccessError, match="not on PATH"):
        measure("sky130_fd_sc_hd__dfxtp_1", "CLK", kit_lef(), tmp_path, openroad="openroad-missing")


def test_pin_under_met1_is_missed(tmp_path):
    # met1 of the cell's own covers the pin from rail to rail, so no via can land on it
    lef = Path(__file__).parent / "cases/access/blocked.lef"
    result = measure("blocked", "A", lef, tmp_path)
    assert result.missed and result.valid == 0
