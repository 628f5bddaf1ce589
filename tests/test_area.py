import pytest

from uxsf.area import AreaError, area_limits, check, outline_area
from uxsf.cells import GENERATORS

LIMITS = "signoff/uxsyncflop.limits.toml"

LEF = """MACRO {name}
  CLASS CORE ;
  SIZE {width} BY 2.720 ;
  SITE unithd ;
END {name}
"""


def write_lef(tmp_path, width, name="cell"):
    path = tmp_path / f"{name}.lef"
    path.write_text(LEF.format(name=name, width=width))
    return path


# the stand-in for spec's area rows on the committed LEF of every built cell
@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_committed_lef_within_area_row(cell):
    limits = area_limits(LIMITS)
    assert check(f"lef/{cell}.lef", limits[cell]) > 0


def test_outline_at_the_cap_passes(tmp_path):
    # 18 sites of 0.46 x 2.72 um is 22.5216 um2 against a row of 22.522
    assert check(write_lef(tmp_path, "8.280"), 22.522) == pytest.approx(22.5216)


def test_one_site_over_the_cap_fails(tmp_path):
    with pytest.raises(AreaError, match="over the limit"):
        check(write_lef(tmp_path, "8.740"), 22.522)


def test_limit_just_under_the_outline_fails(tmp_path):
    with pytest.raises(AreaError):
        check(write_lef(tmp_path, "8.280"), 22.521)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AreaError, match="no LEF"):
        outline_area(tmp_path / "absent.lef")


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text("MACRO garbled\n  CLASS CORE ;\nEND garbled\n")
    with pytest.raises(AreaError, match="0 SIZE"):
        outline_area(path)


def test_lef_with_unreadable_size_fails(tmp_path):
    with pytest.raises(AreaError, match="unreadable"):
        outline_area(write_lef(tmp_path, "8.2x0"))


def test_area_rows_are_read_for_the_built_cells():
    limits = area_limits(LIMITS)
    assert limits["ux_dff_tg_1"] == 22.522
    assert limits["ux_clkbuf_4"] == 8.759
