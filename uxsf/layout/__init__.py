"""Placement primitives: rails, devices, contacts and li1/met1 wires on the row template."""

import math

import klayout.db as kdb

from uxsf import template
from uxsf.mag import Cell, mask_hints, rectangles

R = template.RULES
CUT = R["licon"]
HALF_CUT = CUT / 2
GATE_HALF = R["poly_width"] / 2


def snap(value):
    """Round to Magic's 5 nm grid."""
    return round(value / template.MAG_UNIT_UM) * template.MAG_UNIT_UM


class LayoutError(ValueError):
    pass


def new_cell(name, sites):
    """A row cell with rails, wells, implant hints and the supply ports."""
    width = round(sites * template.SITE_WIDTH, 3)
    cell = Cell(name, width)
    height = template.CELL_HEIGHT

    # wells
    cell.rect("nwell", -template.NWELL_X_OVERHANG, template.NWELL_Y[0],
              width + template.NWELL_X_OVERHANG, template.NWELL_Y[1])
    cell.rect("pwell", 0.0, template.PWELL_Y[0], width, template.PWELL_Y[1])

    # rails on li1 and met1, with a via in every site
    half_li = template.LI_RAIL_WIDTH / 2
    half_m1 = template.RAIL_WIDTH / 2
    for y in (0.0, height):
        cell.rect("locali", 0.0, y - half_li, width, y + half_li)
        cell.rect("metal1", 0.0, y - half_m1, width, y + half_m1)
        for site in range(sites):
            x = site * template.SITE_WIDTH + template.RAIL_VIA_OFFSET
            cell.rect("viali", x, y - half_li, x + CUT, y + half_li)

    x = template.RAIL_VIA_OFFSET
    pwell_tag = (x, template.PWELL_Y[0], x + CUT, template.PWELL_Y[0] + CUT)
    nwell_tag = (x, height - half_li, x + CUT, height + half_li)
    cell.port("VGND", "met1", (0.0, -half_m1, width, half_m1), "bidirectional", "ground", "abutment")
    cell.port("VNB", "pwell", pwell_tag, "bidirectional", "ground")
    cell.port("VPB", "nwell", nwell_tag, "bidirectional", "power")
    cell.port("VPWR", "met1", (0.0, height - half_m1, width, height + half_m1), "bidirectional",
              "power", "abutment")

    # implants edge to edge, hvtp holes come later from cut_hvtp
    cell.properties["MASKHINTS_NSDM"] = mask_hints([(0.0, template.NSDM_Y[0], width, template.NSDM_Y[1])])
    cell.properties["MASKHINTS_PSDM"] = mask_hints([(0.0, template.PSDM_Y[0], width, template.PSDM_Y[1])])
    cell.properties["MASKHINTS_HVTP"] = mask_hints([(0.0, template.HVTP_Y[0], width, template.HVTP_Y[1])])
    return cell


def cut_hvtp(cell, holes):
    """Redraw the hvtp hint edge to edge with holes (boxes) over svt loop devices."""
    to = template.to_units
    low, high = template.HVTP_Y
    region = kdb.Region(kdb.Box(0, to(low), to(cell.width), to(high)))
    for box in holes:
        region -= kdb.Region(kdb.Box(*(to(v) for v in box)))
    pieces = [tuple(v * template.MAG_UNIT_UM for v in box) for box in rectangles(region)]
    cell.properties["MASKHINTS_HVTP"] = mask_hints(pieces)


def contacts_along(y0, y1, enclosure=R["licon_diff_enclosure_end"]):
    """Centres of licon cuts that fit in a diffusion span at the usual pitch."""
    room = (y1 - y0) - 2 * enclosure
    if room < CUT - 1e-9:
        raise LayoutError(f"no contact fits in {y1 - y0:.3f} um of diffusion")
    count = 1 + int(math.floor((room - CUT) / (2 * CUT) + 1e-9))
    span = count * CUT + (count - 1) * CUT
    first = (y0 + y1) / 2 - span / 2 + HALF_CUT
    return [snap(first + i * 2 * CUT) for i in range(count)]


class Row:
    """One diffusion row (n or p) with gates and contact columns at given x."""

    def __init__(self, cell, kind, y0, y1):
        if kind not in ("n", "p"):
            raise LayoutError(f"row kind {kind}")
        self.cell, self.kind, self.y0, self.y1 = cell, kind, y0, y1
        self.diff = "ndiff" if kind == "n" else "pdiff"
        self.contact = "ndiffc" if kind == "n" else "pdiffc"

    def diffusion(self, x0, x1, y0=None, y1=None):
        self.cell.rect(self.diff, snap(x0), snap(self.y0 if y0 is None else y0),
                       snap(x1), snap(self.y1 if y1 is None else y1))

    def device(self, x, device_type, y0=None, y1=None, length=0.15):
        y0 = self.y0 if y0 is None else y0
        y1 = self.y1 if y1 is None else y1
        self.cell.rect(device_type, snap(x - length / 2), snap(y0), snap(x + length / 2), snap(y1))

    def contacts(self, x, y0=None, y1=None, li_to=None, wide=False,
                 enclosure=R["licon_diff_enclosure_end"]):
        """A contact column at x; li covers the cuts and runs on to li_to if given.

        A wide column takes its li enclosure at the sides, so the li ends flush with
        the end cuts and keeps clear of the rail. A column with diffusion 0.06 um past its
        cuts on both sides may take the 0.04 um enclosure above and below (licon.5c).
        """
        y0 = self.y0 if y0 is None else y0
        y1 = self.y1 if y1 is None else y1
        centres = contacts_along(y0, y1, enclosure)
        for yc in centres:
            self.cell.rect(self.contact, snap(x - HALF_CUT), snap(yc - HALF_CUT),
                           snap(x + HALF_CUT), snap(yc + HALF_CUT))
        end = 0.0 if wide else R["li_licon_enclosure_end"]
        side = R["li_licon_enclosure_end"] if wide else 0.0
        low = centres[0] - HALF_CUT - end
        high = centres[-1] + HALF_CUT + end
        if li_to is not None:
            low, high = min(low, li_to), max(high, li_to)
        li(self.cell, x - HALF_CUT - side, low, x + HALF_CUT + side, high)
        return centres


def poly(cell, x0, y0, x1, y1):
    cell.rect("poly", snap(x0), snap(y0), snap(x1), snap(y1))


def gate_poly(cell, x, y0, y1, length=0.15):
    poly(cell, x - length / 2, y0, x + length / 2, y1)


def poly_contact(cell, x, y, li_along="y", poly_along=None):
    """A polycont at (x, y) with a poly pad and a li1 pad, each longer along its own axis."""
    poly_along = poly_along or li_along
    cell.rect("polycont", snap(x - HALF_CUT), snap(y - HALF_CUT), snap(x + HALF_CUT), snap(y + HALF_CUT))
    side, end = R["polycont_poly_enclosure"], R["polycont_poly_enclosure_end"]
    if poly_along == "y":
        poly(cell, x - HALF_CUT - side, y - HALF_CUT - end, x + HALF_CUT + side, y + HALF_CUT + end)
    else:
        poly(cell, x - HALF_CUT - end, y - HALF_CUT - side, x + HALF_CUT + end, y + HALF_CUT + side)
    reach = R["li_licon_enclosure_end"]
    if li_along == "y":
        li(cell, x - HALF_CUT, y - HALF_CUT - reach, x + HALF_CUT, y + HALF_CUT + reach)
    else:
        li(cell, x - HALF_CUT - reach, y - HALF_CUT, x + HALF_CUT + reach, y + HALF_CUT)


def li(cell, x0, y0, x1, y1):
    cell.rect("locali", snap(x0), snap(y0), snap(x1), snap(y1))


def met1(cell, x0, y0, x1, y1):
    cell.rect("metal1", snap(x0), snap(y0), snap(x1), snap(y1))


def mcon(cell, x, y, met1_along="x"):
    """An mcon with li1 under it and a met1 pad, the wider enclosure along met1_along."""
    cell.rect("viali", snap(x - HALF_CUT), snap(y - HALF_CUT), snap(x + HALF_CUT), snap(y + HALF_CUT))
    li(cell, x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
    side, end = R["met1_mcon_enclosure"], R["met1_mcon_enclosure_end"]
    if met1_along == "x":
        met1(cell, x - HALF_CUT - end, y - HALF_CUT - side, x + HALF_CUT + end, y + HALF_CUT + side)
    else:
        met1(cell, x - HALF_CUT - side, y - HALF_CUT - end, x + HALF_CUT + side, y + HALF_CUT + end)


def met1_path(cell, points, width=R["met1_width"]):
    _path(met1, cell, points, width)


def _path(draw, cell, points, width):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise LayoutError(f"path step {xa},{ya} to {xb},{yb} is not straight")
        draw(cell, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pin(cell, name, x, y, direction, layer="li1"):
    """Label an input or output on the li1 under (x, y)."""
    cell.port(name, layer, (snap(x - HALF_CUT), snap(y - HALF_CUT), snap(x + HALF_CUT), snap(y + HALF_CUT)),
              direction)


def node(cell, name, x, y, layer="li1"):
    cell.label(name, layer, (snap(x - HALF_CUT), snap(y - HALF_CUT), snap(x + HALF_CUT), snap(y + HALF_CUT)))
