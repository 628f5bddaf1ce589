"""Row template, layer table and device rules shared by every cell generator."""

from dataclasses import dataclass

# Magic internal unit with "magscale 1 2" on sky130A
MAG_UNIT_UM = 0.005

SITE = "unithd"
SITE_WIDTH = 0.46
CELL_HEIGHT = 2.72

# Supply rails
RAIL_WIDTH = 0.48
LI_RAIL_WIDTH = 0.17
RAIL_VIA_PITCH = 0.46
RAIL_VIA_OFFSET = 0.145

# Wells and implants, x given relative to the cell edges (0 and W)
NWELL_X_OVERHANG = 0.19
NWELL_Y = (1.305, 2.91)
PWELL_Y = (0.105, 1.015)
NSDM_Y = (-0.19, 1.015)
PSDM_Y = (1.355, 2.91)
HVTP_Y = (1.25, 2.72)

# Band that an lvt nfet gate must lie in, and its least distance to a side edge
LVT_BAND_Y = (0.37, 0.89)
LVT_SIDE_CLEARANCE = 0.37

# Magic regrows hvtp across gaps below this, so a hole for svt pfets needs
# neighbour spacing, island span and the far spacing adding up to at least this.
HVTP_HOLE_MIN_SPAN = 0.74

# Magic grows lvtn and hvtp 0.18 um around their gates. lvtn keeps 0.38 um from hvtp
# (lvtn.9), and an svt pfet gate 0.18 um from hvtp (hvtp.4).
LVTN_GROW = 0.18
HVTP_GROW = 0.18
LVTN_HVTP_SPACE = 0.38
HVTP_GATE_SPACE = 0.18
# An hvtp hole stops this far below the cell top, so it never meets the hole of a cell
# mirrored above it at an offset (hvtp.1 and hvtp.2 across the shared rail).
HVTP_STRIP = 0.38

# Diffusion keeps half the diffusion spacing from a side edge, so abutted cells keep all of it
EDGE_DIFF_SPACE = 0.135

PIN_LAYER = "li1"


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    magic: str


LAYERS = {
    layer.name: layer
    for layer in (
        Layer("nwell", (64, 20), "nwell"),
        Layer("diff", (65, 20), "ndiff, pdiff, ndiffc, pdiffc and the device types"),
        Layer("tap", (65, 44), "not drawn"),
        Layer("poly", (66, 20), "poly, polycont"),
        Layer("licon1", (66, 44), "ndiffc, pdiffc, polycont"),
        Layer("li1", (67, 20), "locali"),
        Layer("mcon", (67, 44), "viali"),
        Layer("met1", (68, 20), "metal1"),
        Layer("hvtp", (78, 44), "from scpmoshvt devices, plus MASKHINTS_HVTP"),
        Layer("lvtn", (125, 44), "from nmoslvt devices"),
        Layer("nsdm", (93, 44), "generated, plus MASKHINTS_NSDM"),
        Layer("psdm", (94, 20), "generated, plus MASKHINTS_PSDM"),
        Layer("npc", (95, 20), "generated around polycont"),
        Layer("areaid.sc", (81, 4), "from standard-cell device types"),
    )
}


@dataclass(frozen=True)
class Device:
    model: str
    magic: str
    min_l: float
    min_w: float
    role: str


DEVICES = {
    device.model: device
    for device in (
        Device("sky130_fd_pr__pfet_01v8_hvt", "scpmoshvt", 0.15, 0.42, "pull-up, default"),
        Device("sky130_fd_pr__nfet_01v8", "scnmos", 0.15, 0.42, "pull-down"),
        Device("sky130_fd_pr__special_nfet_01v8", "scnmos", 0.15, 0.36, "pull-down, narrow"),
        Device("sky130_fd_pr__pfet_01v8", "scpmos", 0.15, 0.42, "regenerative loop only"),
        Device("sky130_fd_pr__nfet_01v8_lvt", "nmoslvt", 0.15, 0.42, "regenerative loop only"),
        Device("sky130_fd_pr__pfet_01v8_lvt", "pmoslvt", 0.35, 0.42, "not used yet"),
    )
}

# Magic extracts a standard-cell nfet narrower than this as special_nfet_01v8
SPECIAL_NFET_BELOW = 0.42

# Drawing rules that the generators place by (sky130 front-end and li1/met1 rules)
RULES = {
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "diff_extension": 0.25,
    "diff_space": 0.27,
    "licon": 0.17,
    "licon_gate_space": 0.055,
    "licon_diff_enclosure": 0.04,
    "licon_diff_enclosure_end": 0.06,
    "polycont_poly_enclosure": 0.05,
    "polycont_poly_enclosure_end": 0.08,
    "polycont_diff_space": 0.19,
    # licon.9 with psdm.5a, as Magic checks a polycont against p diffusion
    "polycont_pdiff_space": 0.235,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_licon_enclosure_end": 0.08,
    "mcon": 0.17,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_mcon_enclosure": 0.03,
    "met1_mcon_enclosure_end": 0.06,
    "ndiff_nwell_space": 0.34,
    "pdiff_nwell_enclosure": 0.18,
}


class TemplateError(ValueError):
    pass


def sites(width_um):
    count = round(width_um / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width_um) > 1e-6:
        raise TemplateError(f"width {width_um} um is not a whole number of sites")
    return count


def to_units(value_um):
    units = value_um / MAG_UNIT_UM
    rounded = round(units)
    if abs(units - rounded) > 1e-6:
        raise TemplateError(f"{value_um} um is off the {MAG_UNIT_UM} um grid")
    return rounded


def check_lvt_gate(x0, y0, x1, y1, cell_width):
    """Refuse an lvt nfet gate outside the lvt band or too near a side edge."""
    eps = 1e-9
    if y0 < LVT_BAND_Y[0] - eps or y1 > LVT_BAND_Y[1] + eps:
        raise TemplateError(
            f"lvt nfet at y {y0:.3f} to {y1:.3f} leaves the band {LVT_BAND_Y[0]} to {LVT_BAND_Y[1]}")
    if x0 < LVT_SIDE_CLEARANCE - eps or x1 > cell_width - LVT_SIDE_CLEARANCE + eps:
        raise TemplateError(
            f"lvt nfet at x {x0:.3f} to {x1:.3f} is nearer than {LVT_SIDE_CLEARANCE} um to a side edge")


def check_hvtp_hole(space_left, island_span, space_right):
    """Refuse an svt pfet island whose hvtp hole Magic would close again."""
    total = space_left + island_span + space_right
    if total < HVTP_HOLE_MIN_SPAN - 1e-9:
        raise TemplateError(
            f"svt island spans {total:.3f} um with its spacings, under {HVTP_HOLE_MIN_SPAN} um")
    return total
