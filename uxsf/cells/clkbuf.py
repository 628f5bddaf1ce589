"""ux_clkbuf_4: two inverters, drive 4 on the output, sized for equal rise and fall."""

from uxsf import layout, template
from uxsf.layout import Row

SITES = 7
N_ROW = (0.235, 0.655)
N_OUT_TOP = 0.835
P_ROW = (1.485, 2.485)
OFFSET = 0.15
A_N_CUTS_TO = 0.485
A_P_CUTS_FROM = 1.535
A_LI_FROM = 0.765
AB_Y = 1.87
X_Y = 2.21


def generate(name="ux_clkbuf_4"):
    cell = layout.new_cell(name, SITES)
    x = lambda value: round(value + OFFSET, 3)

    # columns: contacts c0..c5, gates g0 (A) and g1..g4 (output stage)
    contact_x = [x(v) for v in (0.28, 0.80, 1.27, 1.73, 2.19, 2.65)]
    gate_x = [x(v) for v in (0.51, 1.04, 1.50, 1.96, 2.42)]
    nrow = Row(cell, "n", *N_ROW)
    prow = Row(cell, "p", *P_ROW)
    prow.diffusion(contact_x[0] - 0.145, contact_x[-1] + 0.145)
    for gx in gate_x:
        prow.device(gx, "scpmoshvt")

    # the output nfets are wider than the first stage's, to match the hvt pull-ups
    nrow.diffusion(contact_x[0] - 0.145, contact_x[-1] + 0.145)
    nrow.diffusion(gate_x[1] - 0.325, contact_x[-1] + 0.145, y1=N_OUT_TOP)
    nrow.device(gate_x[0], "scnmos")
    for gx in gate_x[1:]:
        nrow.device(gx, "scnmos", y1=N_OUT_TOP)
    for gx in gate_x:
        layout.gate_poly(cell, gx, N_ROW[0] - 0.13, P_ROW[1] + 0.13)

    # Rails with every cut that fits. The first stage's rail column keeps its n cut at the
    # bottom and its p cuts high, to leave room for A between them.
    inner = template.RULES["licon_diff_enclosure"]
    nrow.contacts(contact_x[1], y1=A_N_CUTS_TO, li_to=0.0, enclosure=inner)
    for cx in (contact_x[3], contact_x[5]):
        nrow.contacts(cx, y1=N_OUT_TOP, li_to=0.0, enclosure=inner)
    prow.contacts(contact_x[1], y0=A_P_CUTS_FROM, li_to=2.72, enclosure=inner)
    prow.contacts(contact_x[3], li_to=2.72, enclosure=inner)
    prow.contacts(contact_x[5], li_to=2.72)

    # stage one output and the outputs, straight through the middle
    nrow.contacts(contact_x[0])
    for cx in (contact_x[2], contact_x[4]):
        nrow.contacts(cx, y1=N_OUT_TOP, wide=True, enclosure=inner)
    for cx in (contact_x[0], contact_x[2], contact_x[4]):
        prow.contacts(cx, wide=True)
        layout.li(cell, cx - 0.085, 0.5, cx + 0.085, 1.6)

    # A on the first gate, offset towards the rail column, and run down to the track at 0.85
    a_x = gate_x[0] + 0.11
    layout.poly_contact(cell, a_x, 1.16, li_along="y")
    layout.li(cell, a_x - 0.085, A_LI_FROM, a_x + 0.085, 1.16)
    layout.pin(cell, "A", a_x, 1.16, "input")

    # output gates tied by a poly bar, reached from stage one on met1 over the p columns
    bar_y = 1.16
    layout.poly(cell, gate_x[1] - 0.075, bar_y - 0.075, gate_x[4] + 0.075, bar_y + 0.075)
    layout.poly_contact(cell, contact_x[3], bar_y, li_along="x")
    layout.mcon(cell, contact_x[0], AB_Y)
    layout.mcon(cell, contact_x[3], bar_y, met1_along="y")
    layout.met1_path(cell, [(contact_x[0], AB_Y), (contact_x[3], AB_Y), (contact_x[3], bar_y)])

    # X joins both output columns on met1 above AB
    for cx in (contact_x[2], contact_x[4]):
        layout.mcon(cell, cx, X_Y)
    layout.met1_path(cell, [(contact_x[2], X_Y), (contact_x[4], X_Y)])
    layout.pin(cell, "X", contact_x[2], X_Y, "output")
    return cell
