"""ux_inv_1 and ux_buf_2: an inverter and a drive-2 buffer with balanced rise and fall."""

from uxsf import layout
from uxsf.layout import Row
from uxsf.mag import mask_hints

# An hvt pfet carries about a third of an nfet's current per um, so the pull-ups are
# about three times the pull-downs. That ratio leaves the inverter's rise slightly late
# at tt and slightly early at ss, where the hvt pfet gains on the nfet.
INV_SITES = 3
INV_N = (0.235, 0.655)
# low enough that the plain li1 over the Y columns' top cuts keeps 0.17 um from the rail
INV_P_TOP = 2.445
INV_P_WIDTH = 0.68

# Both stages of the buffer have 1.0 um hvt pfets on 0.42 um nfets. X rises through the
# first stage's fast fall and falls through its slow rise, so the two stages' late edges
# cancel where their delays are equal, near 20 fF at tt. Below that X falls late and above
# it X rises late, and a finger taller than 1.0 um does not fit the p row.
BUF_SITES = 4
BUF_N = (0.235, 0.655)
BUF_P = (1.485, 2.485)

CONTACT_Y = 1.16
AB_Y = 1.87


def generate_inv(name="ux_inv_1"):
    cell = layout.new_cell(name, INV_SITES)
    p_row = (INV_P_TOP - INV_P_WIDTH, INV_P_TOP)

    # columns: Y, gate, rails, gate (pfet only), Y
    contact_x = [0.26, 0.69, 1.12]
    gate_x = [0.475, 0.905]
    nrow = Row(cell, "n", *INV_N)
    prow = Row(cell, "p", *p_row)
    prow.diffusion(contact_x[0] - 0.125, contact_x[2] + 0.125)
    for gx in gate_x:
        prow.device(gx, "scpmoshvt")
    nrow.diffusion(contact_x[0] - 0.125, contact_x[1] + 0.145)
    nrow.device(gate_x[0], "scnmos")
    layout.gate_poly(cell, gate_x[0], INV_N[0] - 0.13, p_row[1] + 0.13)

    # A joins both gates above the Y bar, and its li1 reaches the tracks at 1.19 and 1.53
    a_y = 1.27
    a_top = 1.615
    layout.gate_poly(cell, gate_x[1], a_y - 0.165, p_row[1] + 0.13)
    layout.poly(cell, gate_x[0] - 0.075, a_y - 0.165, gate_x[1] + 0.075, a_y + 0.165)
    layout.poly_contact(cell, contact_x[1], a_y, li_along="y")
    layout.li(cell, contact_x[1] - 0.085, a_y, contact_x[1] + 0.085, a_top)
    layout.pin(cell, "A", contact_x[1], a_y, "input")

    # Rails. The VGND cut sits low and the VPWR cuts high, so the Y bar and A pass between.
    inner = 0.04
    nrow.contacts(contact_x[1], y1=INV_N[0] + 0.25, li_to=0.0, enclosure=inner)
    prow.contacts(contact_x[1], y0=a_top + 0.21, li_to=2.72, enclosure=inner)

    # Y: both p drains and the n drain, joined by a li1 bar across the channel at 0.85
    bar = (0.765, 0.935)
    nrow.contacts(contact_x[0])
    for cx in (contact_x[0], contact_x[2]):
        centres = prow.contacts(cx)
        layout.li(cell, cx - 0.085, bar[0], cx + 0.085, centres[0])
    layout.li(cell, contact_x[0] - 0.085, 0.5, contact_x[0] + 0.085, bar[0])
    layout.li(cell, contact_x[0] - 0.085, bar[0], contact_x[2] + 0.085, bar[1])
    layout.pin(cell, "Y", contact_x[0], 1.19, "output")
    return cell


def generate_buf(name="ux_buf_2"):
    cell = layout.new_cell(name, BUF_SITES)

    # columns: AB, gate A, rails, gate, X, gate, rails
    contact_x = [0.26, 0.715, 1.145, 1.575]
    gate_x = [0.475, 0.93, 1.36]
    nrow = Row(cell, "n", *BUF_N)
    prow = Row(cell, "p", *BUF_P)
    for row, device in ((nrow, "scnmos"), (prow, "scpmoshvt")):
        row.diffusion(contact_x[0] - 0.125, contact_x[3] + 0.125)
        for gx in gate_x:
            row.device(gx, device)
    for gx in gate_x:
        layout.gate_poly(cell, gx, BUF_N[0] - 0.13, BUF_P[1] + 0.13)

    # A right of its gate, clear of AB's li1, which steps out to the cell edge past it
    a_x = 0.51
    layout.poly_contact(cell, a_x, CONTACT_Y, li_along="y")
    layout.pin(cell, "A", a_x, CONTACT_Y, "input")

    # Output gates tied by a poly bar as tall as the contact's pad, so no notch is left
    # between the pad and the last gate. The kit's cells draw npc to their side edges,
    # and this contact's npc would come 0.08 um short of the edge, so we draw it out to
    # the edge along the kit's band (npc.2 across the abutment).
    bar_x = contact_x[3]
    pad = 0.165
    layout.poly(cell, gate_x[1] - 0.075, CONTACT_Y - pad, bar_x + 0.135, CONTACT_Y + pad)
    layout.poly_contact(cell, bar_x, CONTACT_Y, li_along="y")
    npc = (bar_x - 0.185, CONTACT_Y - 0.185, cell.width, CONTACT_Y + 0.185)
    cell.properties["MASKHINTS_NPC"] = mask_hints([npc])

    # Rails. The p cuts start high enough that their li1 keeps 0.17 um above the gate
    # contacts' pads.
    inner = 0.04
    p_cuts_from = CONTACT_Y + pad + 0.17 + 0.08
    nrow.contacts(contact_x[1], li_to=0.0, enclosure=inner)
    nrow.contacts(contact_x[3], li_to=0.0)
    prow.contacts(contact_x[1], y0=p_cuts_from - inner, li_to=2.72, enclosure=inner)
    prow.contacts(contact_x[3], y0=p_cuts_from - 0.06, li_to=2.72)

    # AB, up the cell edge and over to the bar's contact on met1
    nrow.contacts(contact_x[0])
    prow.contacts(contact_x[0], y0=p_cuts_from - 0.06, wide=True)
    layout.li(cell, 0.085, 0.28, 0.345, 0.61)
    layout.li(cell, 0.085, 0.28, 0.255, 1.8)
    layout.mcon(cell, contact_x[0], AB_Y)
    layout.mcon(cell, bar_x, CONTACT_Y, met1_along="y")
    layout.met1_path(cell, [(contact_x[0], AB_Y), (bar_x, AB_Y), (bar_x, CONTACT_Y)])

    # X straight through the middle, its top cut kept 0.17 um of li1 clear of the rail
    nrow.contacts(contact_x[2], enclosure=inner)
    prow.contacts(contact_x[2], y1=2.435, enclosure=inner)
    layout.li(cell, contact_x[2] - 0.085, 0.5, contact_x[2] + 0.085, 1.6)
    layout.pin(cell, "X", contact_x[2], 1.19, "output")
    return cell
