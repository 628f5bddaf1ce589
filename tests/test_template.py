import pytest

from uxsf import template
from uxsf.template import TemplateError, check_hvtp_hole, check_lvt_gate

WIDTH = 3.22


def test_lvt_gate_on_band_and_side_limits():
    check_lvt_gate(0.37, 0.37, 2.85, 0.89, WIDTH)


@pytest.mark.parametrize("gate", [
    pytest.param((0.37, 0.36, 2.85, 0.89), id="below-band"),
    pytest.param((0.37, 0.37, 2.85, 0.90), id="above-band"),
    pytest.param((0.36, 0.37, 2.85, 0.89), id="near-left-edge"),
    pytest.param((0.37, 0.37, 2.86, 0.89), id="near-right-edge"),
])
def test_lvt_gate_off_by_10nm_refused(gate):
    with pytest.raises(TemplateError):
        check_lvt_gate(*gate, WIDTH)


@pytest.mark.parametrize("spans", [
    (0.20, 0.34, 0.20),
    (0.18, 0.47, 0.09),
    (0.09, 0.47, 0.18),
])
def test_hvtp_hole_at_min_span_accepted(spans):
    # 0.18 + 0.47 + 0.09 adds up to 0.7399999999999999 in floating point
    assert check_hvtp_hole(*spans) == pytest.approx(template.HVTP_HOLE_MIN_SPAN)


@pytest.mark.parametrize("spans", [
    (0.20, 0.33, 0.20),
    (0.18, 0.46, 0.09),
    (0.09, 0.46, 0.18),
])
def test_hvtp_hole_10nm_short_refused(spans):
    with pytest.raises(TemplateError):
        check_hvtp_hole(*spans)


def test_to_units_on_grid():
    assert template.to_units(0.005) == 1
    assert template.to_units(3.22) == 644
    assert template.to_units(-0.19) == -38


def test_to_units_off_grid_refused():
    with pytest.raises(TemplateError):
        template.to_units(0.0025)


def test_sites():
    assert template.sites(3.22) == 7
    assert template.sites(0.46) == 1


def test_sites_partial_refused():
    with pytest.raises(TemplateError):
        template.sites(3.3)
