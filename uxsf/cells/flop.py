"""Master-slave flop pieces: the input and clock inverters, the latch core and the output stage.

A single flop starts with the CLK inverter and the D inverter on one rail column, the D
inverter's drain being the master's input column, and ends with the CKB inverter and the
output inverter on another. The clock tracks run on met1 with CKB at y = 0.93 (0.80 in
front of the latch, under the CLK and D pins) and CKP at y = 1.74, M and S share the track
at y = 1.36 in the latch, and the crossed clock gates
of each latch are joined in poly over the M and S contact columns. A tg core keeps its
slave loop in the latch diffusion. A hard core moves the loop into an island of two-finger
lvt nfets and svt pfets under a hole in hvtp, with SB on a li1 bus through the island's
channel and S, N2 and P2 on met1.
"""

import math

from uxsf import layout, template
from uxsf.layout import Row

R = template.RULES

N_LOW = 0.235
P_HIGH = 2.485
CKB_Y = 0.93
MID_Y = 1.36
CKP_Y = 1.74
JOG_Y = (0.73, 0.88)
CROSS_Y = 1.26
JOIN_Y = (1.46, 1.61)
INNER_Y = 1.30
LABEL_Y = 1.15
END = 0.125

# Contact and gate columns, left to right, as steps from the previous column
# front: CKB, CLK gate, rail, D gate, then the latch from b0
FRONT = [("a0", 0.0), ("a1", 0.34), ("a2", 0.23), ("d1", 0.28), ("b0", 0.34)]
LATCH = [("b0", 0.0), ("b1", 0.34), ("b2", 0.42), ("b3", 0.42), ("b4", 0.42), ("b5", 0.23),
         ("b6", 0.23), ("b7", 0.34), ("b8", 0.34), ("b9", 0.42), ("b10", 0.42)]
TG_LOOP = [("b11", 0.42), ("b12", 0.23), ("b13", 0.31), ("b14", 0.34)]
# hard loop: SB contact, S gate, rail, SB gate, N2/P2, SB gate, rail, S gate, SB contact
HARD_LOOP = [("n2", 0.23), ("p0", 0.52), ("p1", 0.23), ("p2", 0.23), ("p3", 0.42), ("p4", 0.23),
             ("p5", 0.23), ("p6", 0.42), ("p7", 0.23), ("p8", 0.23)]
# back: CKP, CKB gate, rail, output gate, Q
BACK = [("c0", 0.52), ("c1", 0.34), ("c2", 0.25), ("c3", 0.23), ("c4", 0.34)]

WIDTHS = {
    "clock": {"n": 0.42, "p": 0.64},
    "input": {"n": 0.42, "p": 0.42},
    "latch": {"n": 0.42, "p": 0.42},
    "inner": {"n": 0.42, "p": 0.42},
    "output": {"n": 0.65, "p": 1.00},
}

CLK_Y = 1.40
D_Y = 1.40
# Beside the output's wide diffusion a gate contact only fits at y = 1.165, so the rail
# column between two such gates keeps its cuts where both diffusions overlap.
OUT_GATE_Y = 1.165
SB_HIGH_Y = 2.20

CKB_LOW_Y = 0.84
# In front of the latch CKB runs low, so the CLK and D pins reach the met1 tracks at
# y = 1.19 and 1.53 as the kit's do.
CKB_FRONT_Y = 0.80
PIN_LI_Y = (1.105, 1.615)

# Widened devices that balance Q's rise and fall: the slave's pass pfet in both cores, the
# tg slave inverter, which drives the output gate from SB, and the hard master inverter's
# pfet, which pulls MB and then S up against the loop's gates
WIDE_P = {
    "tg": {"b8": 0.80, "b13": 0.80},
    "hard": {"b8": 0.80, "b6": 0.53},
}
WIDE_N = {"b13": 0.62}
# a widened diffusion reaches this far either side of its gate
WIDE_REACH = 0.325

# Hard loop island: lvt nfets in the lvt band, svt pfets low in the p region
LOOP_N = template.LVT_BAND_Y
LOOP_P = (1.56, 2.16)
# The gate contacts sit as high as the p diffusion allows and the SB bus runs under them,
# just above the n cuts, which keep to the bottom of the band. The p columns then carry
# both cuts that fit in 0.60 um.
LOOP_POLY_Y = 1.24
SB_BUS_Y = (0.80, 0.97)
LOOP_N_CUTS_TO = 0.62
S_LOW_Y = 1.24
N2_Y = 0.50
P2_Y = 2.20
INTERIOR = R["licon_diff_enclosure"]



def columns(steps, start):
    x, table = start, {}
    for name, step in steps:
        x = round(x + step, 3)
        table[name] = x
    return table


def span(steps):
    """Distance from the first column to the last, plus the diffusion ends."""
    return round(sum(step for _, step in steps[1:]) + 2 * END, 3)


def reach(steps):
    """Distance from the column before the first step to the last column."""
    return round(sum(step for _, step in steps), 3)


def core_steps(slave):
    """The core's steps, with MB's column b7 moved out past a master gate that moved right."""
    gap = R["poly_width"] / 2 + R["licon_gate_space"] + R["licon"] / 2
    b7 = on_grid(master_offset(slave) + gap)
    latch = [(key, max(step, b7) if key == "b7" else step) for key, step in LATCH]
    return latch + (HARD_LOOP if slave == "hard" else TG_LOOP)


def on_grid(value):
    """Round up to Magic's grid."""
    unit = template.MAG_UNIT_UM
    return round(math.ceil(value / unit - 1e-6) * unit, 3)


def master_offset(slave):
    """How far right of column b6 the master inverter's gate sits; its M contact stays there.

    Only a widened master pfet moves. Its diffusion steps down into the channel, and the
    step must lie the diffusion extension past the gate towards b5 (poly.7) and keep the
    polycont space from b4's MB contact (licon.9 with psdm.5a, corner to corner).
    """
    if "b6" not in WIDE_P[slave]:
        return 0.0
    half_cut = R["licon"] / 2
    rise = (P_HIGH - WIDE_P[slave]["b6"]) - (CKP_Y + half_cut)
    space = R["polycont_pdiff_space"]
    run = math.sqrt(space ** 2 - rise ** 2) if rise < space else 0.0
    # the gate's least distance from b4, against the columns' distance
    gate = on_grid(half_cut + run + R["diff_extension"] + R["poly_width"] / 2)
    columns_apart = dict(LATCH)["b5"] + dict(LATCH)["b6"]
    return round(max(0.0, gate - columns_apart), 3)


def core_span(slave):
    return span(core_steps(slave))


def hvtp_hole(gate_left, gate_right, gate_top):
    """x range of the hvtp hint hole around lvt gates, on the 5 nm grid."""
    # generated lvtn must keep its spacing from the hvtp hint, which starts just above it
    rise = template.HVTP_Y[0] - (gate_top + template.LVTN_GROW)
    space = template.LVTN_HVTP_SPACE
    reach = math.sqrt(space ** 2 - rise ** 2) if rise < space else 0.0
    unit = template.MAG_UNIT_UM
    margin = math.ceil((template.LVTN_GROW + reach) / unit - 1e-6) * unit
    return round(gate_left - margin, 3), round(gate_right + margin, 3)


def inverter(cell, col, rail, gate, out, widths, device="scpmoshvt", short=False):
    """One inverter's rows from its rail column to its drain column, either way round.

    A short inverter's diffusion stops just past the diffusion extension beyond its gate,
    short of the rail's cuts, to keep poly space from the next gate over the rail.
    """
    beyond = {col[rail]: END, col[out]: END}
    if short:
        extension = R["diff_extension"] + R["poly_width"] / 2
        beyond[col[rail]] = round(extension - abs(col[gate] - col[rail]), 3)
    left, right = sorted((col[rail], col[out]))
    nrow = Row(cell, "n", N_LOW, N_LOW + widths["n"])
    prow = Row(cell, "p", P_HIGH - widths["p"], P_HIGH)
    for row, kind in ((nrow, "scnmos"), (prow, device)):
        row.diffusion(left - beyond[left], right + beyond[right])
        row.device(col[gate], kind)
    layout.gate_poly(cell, col[gate], N_LOW - 0.13, P_HIGH + 0.13)
    return nrow, prow


def rail_column(cell, x, widths, over=max):
    """Both rails' contacts at x, over the widest (or with min, the common) diffusion."""
    nrow = Row(cell, "n", N_LOW, N_LOW + over(w["n"] for w in widths))
    prow = Row(cell, "p", P_HIGH - over(w["p"] for w in widths), P_HIGH)
    nrow.contacts(x, li_to=0.0)
    prow.contacts(x, li_to=2.72)


def front(cell, x0):
    """CLK inverter to CKB and D inverter into b0, sharing the rail column a2."""
    col = columns(FRONT, x0)
    clock = inverter(cell, col, "a2", "a1", "a0", WIDTHS["clock"])
    inverter(cell, col, "a2", "d1", "b0", WIDTHS["input"])
    rail_column(cell, col["a2"], [WIDTHS["clock"], WIDTHS["input"]])
    signal_column(cell, *clock, col["a0"])

    for key, name, y in (("a1", "CLK", CLK_Y), ("d1", "D", D_Y)):
        layout.poly_contact(cell, col[key], y)
        layout.li(cell, col[key] - 0.085, PIN_LI_Y[0], col[key] + 0.085, PIN_LI_Y[1])
        layout.pin(cell, name, col[key], y, "input")
    layout.mcon(cell, col["a0"], CKB_FRONT_Y)
    layout.node(cell, "CKB", col["a0"], LABEL_Y)
    return col


def back(cell, x0, sb_at):
    """CKB inverter to CKP and the output inverter on SB, sharing the rail column c2.

    x0 is the last column of the core and sb_at the (x, y) where SB leaves it on met1.
    """
    col = columns(BACK, x0)
    clock = inverter(cell, col, "c2", "c1", "c0", WIDTHS["clock"])
    output = inverter(cell, col, "c2", "c3", "c4", WIDTHS["output"], short=True)
    rail_column(cell, col["c2"], [WIDTHS["clock"], WIDTHS["output"]], over=min)
    signal_column(cell, *clock, col["c0"])
    signal_column(cell, *output, col["c4"])

    layout.poly_contact(cell, col["c1"], OUT_GATE_Y)
    layout.li(cell, col["c1"] - 0.085, CKB_Y - 0.085, col["c1"] + 0.085, OUT_GATE_Y)
    layout.mcon(cell, col["c1"], CKB_Y)
    layout.mcon(cell, col["c0"], CKP_Y)
    layout.node(cell, "CKP", col["c0"], LABEL_Y)

    # SB to the output gate
    pad = col["c3"]
    layout.poly_contact(cell, pad, OUT_GATE_Y)
    layout.mcon(cell, pad, OUT_GATE_Y, met1_along="y")
    x, y = sb_at
    layout.mcon(cell, x, y)
    layout.met1_path(cell, [(x, y), (pad, y), (pad, OUT_GATE_Y)])
    output_pin(cell, *output, col["c4"])
    return col


def output_pin(cell, nrow, prow, x):
    """Q's column li widened to the right through the channel, so that the tracks between
    the cuts keep their spacing from the output gate's pad on the left."""
    layout.li(cell, x - 0.085, (nrow.y0 + nrow.y1) / 2, x + 0.165, (prow.y0 + prow.y1) / 2)
    layout.pin(cell, "Q", x, MID_Y, "output")


def device_rows(cell, nrow, prow, left, right, gates, devices=("scnmos", "scpmoshvt")):
    """Diffusion from the left column to the right one in both rows, full gates at gates."""
    for row, device in zip((nrow, prow), devices):
        row.diffusion(left - END, right + END)
        for x in gates:
            row.device(x, device)
    for x in gates:
        layout.gate_poly(cell, x, nrow.y0 - 0.13, prow.y1 + 0.13)


def fill_to_pad(cell, gate_x, pad_x, y):
    """Poly from a gate to a contact pad beside it, so no notch is left between them."""
    layout.poly(cell, min(gate_x, pad_x), y - 0.165, max(gate_x, pad_x), y + 0.165)


def signal_column(cell, nrow, prow, x):
    """A signal column: n and p contacts joined by li1 through the channel."""
    nrow.contacts(x, wide=nrow.y1 - nrow.y0 > 0.5)
    prow.contacts(x, wide=prow.y1 - prow.y0 > 0.5)
    layout.li(cell, x - 0.085, (nrow.y0 + nrow.y1) / 2, x + 0.085, (prow.y0 + prow.y1) / 2)


def core(cell, x0, slave, names, neighbour):
    """Latch pair and slave loop with b0 at x0; returns the columns and any hvtp hole.

    names maps the nets M, MB, S and SB to the labels written into the cell, a missing
    name getting none. neighbour is the x of the first gate right of the core.
    """
    col = columns(core_steps(slave), x0)

    # latch rows
    nlatch = Row(cell, "n", N_LOW, N_LOW + WIDTHS["latch"]["n"])
    platch = Row(cell, "p", P_HIGH - WIDTHS["latch"]["p"], P_HIGH)
    latch_end = "n2" if slave == "hard" else "b14"
    for row, device in ((nlatch, "scnmos"), (platch, "scpmoshvt")):
        row.diffusion(col["b0"] - END, col[latch_end] + END)
        for gate in ("b1", "b3", "b4", "b6", "b8", "b10"):
            if row is platch and gate in WIDE_P[slave]:
                # b6 and b8 share the widened diffusion over b7, so no notch is left
                x = gate_x(col, slave, gate)
                right = col["b8"] - x if gate == "b6" else WIDE_REACH
                widen(row, x, WIDE_P[slave][gate], device, right)
            else:
                row.device(gate_x(col, slave, gate), device)

    # full gates, n to p
    master = gate_x(col, slave, "b6")
    for x in (col["b4"], master):
        layout.gate_poly(cell, x, nlatch.y0 - 0.13, platch.y1 + 0.13)

    # rail
    nlatch.contacts(col["b5"], li_to=0.0)
    platch.contacts(col["b5"], li_to=2.72)

    # signal columns joined n to p through the channel
    for nrow, prow, key in ((nlatch, platch, "b0"), (nlatch, platch, "b2"), (nlatch, platch, "b7"),
                            (nlatch, platch, "b9")):
        signal_column(cell, nrow, prow, col[key])

    # master and slave clock gates: one straight split gate and one crossed
    for straight, contact, crossed in (("b1", "b2", "b3"), ("b10", "b9", "b8")):
        clock_pair(cell, col[straight], col[contact], col[crossed], nlatch, platch)

    # M: contact column b2 to the master inverter gate, whose contact stays on column b6
    layout.poly_contact(cell, col["b6"], INNER_Y)
    if master != col["b6"]:
        fill_to_pad(cell, master, col["b6"], INNER_Y)
    layout.mcon(cell, col["b2"], MID_Y)
    layout.mcon(cell, col["b6"], MID_Y)
    layout.met1_path(cell, [(col["b2"], MID_Y), (col["b6"], MID_Y)])

    # MB: contact column b7 to the feedback gate b4, on li above M
    layout.poly_contact(cell, col["b4"], CKP_Y)
    layout.li(cell, col["b4"] - 0.085, CKP_Y - 0.085, col["b7"] + 0.085, CKP_Y + 0.085)

    # slave loop
    layout.mcon(cell, col["b9"], MID_Y)
    if slave == "hard":
        hole = _hard_loop(cell, col, nlatch, platch, neighbour)
        sb_key = "p0"
    else:
        _tg_loop(cell, col, nlatch, platch)
        hole, sb_key = None, "b14"

    # probe nodes
    for net, key in (("M", "b2"), ("MB", "b7"), ("S", "b9"), ("SB", sb_key)):
        if names.get(net):
            layout.node(cell, names[net], col[key], LABEL_Y)
    return col, hole


def clock_pair(cell, xs, xc, xx, nrow, prow, ckb_pad=(CKB_Y, "y"), ckp_pad=(CKP_Y, "y")):
    """A straight split clock gate at xs and a crossed one at xx around the contact column xc.

    The straight gate's n half is on CKB and its p half on CKP; the crossed gate's n half
    joins the straight gate's p half in poly over the contact column, and its p half
    drops to CKB. Each pad is given as its y and the axis its poly runs along.
    """
    n_top = nrow.y1 + 0.13

    # straight gate: n half on CKB, p half on CKP
    (ckb_y, ckb_along), (ckp_y, ckp_along) = ckb_pad, ckp_pad
    layout.gate_poly(cell, xs, nrow.y0 - 0.13, ckb_y)
    layout.poly_contact(cell, xs, ckb_y, li_along=ckb_along)
    layout.mcon(cell, xs, CKB_Y)
    layout.gate_poly(cell, xs, min(ckp_y, JOIN_Y[0]), prow.y1 + 0.13)
    layout.poly_contact(cell, xs, ckp_y, li_along=ckp_along)
    layout.mcon(cell, xs, ckp_y)

    # crossed gate: n half joins the straight gate's p half over the contact column
    layout.gate_poly(cell, xx, nrow.y0 - 0.13, n_top)
    layout.poly(cell, min(xx, xc) - 0.075, JOG_Y[0], max(xx, xc) + 0.075, JOG_Y[1])
    layout.gate_poly(cell, xc, JOG_Y[0], JOIN_Y[1])
    layout.poly(cell, min(xs, xc) - 0.075, JOIN_Y[0], max(xs, xc) + 0.075, JOIN_Y[1])

    # crossed gate: p half down to a contact at mid height, li down to CKB
    layout.gate_poly(cell, xx, CROSS_Y, prow.y1 + 0.13)
    layout.poly_contact(cell, xx, CROSS_Y)
    layout.li(cell, xx - 0.085, CKB_Y - 0.085, xx + 0.085, CROSS_Y + 0.085)
    layout.mcon(cell, xx, CKB_Y)


def gate_x(col, slave, gate):
    """x of a latch gate: its column's, but for the master inverter's master_offset right."""
    return round(col[gate] + (master_offset(slave) if gate == "b6" else 0.0), 3)


def widen(row, x, width, device, right=WIDE_REACH, left=WIDE_REACH):
    if row.kind == "p":
        y0, y1 = P_HIGH - width, row.y1
    else:
        y0, y1 = row.y0, N_LOW + width
    row.diffusion(x - left, x + right, y0=y0, y1=y1)
    row.device(x, device, y0=y0, y1=y1)


def _tg_loop(cell, col, nlatch, platch):
    """Slave loop in the latch diffusion, hvt like the rest."""
    for row, device in ((nlatch, "scnmos"), (platch, "scpmoshvt")):
        for gate in ("b11", "b13"):
            if row is platch and gate in WIDE_P["tg"]:
                widen(row, col[gate], WIDE_P["tg"][gate], device)
            elif row is nlatch and gate in WIDE_N:
                widen(row, col[gate], WIDE_N[gate], device)
            else:
                row.device(col[gate], device)
    for gate in ("b11", "b13"):
        layout.gate_poly(cell, col[gate], nlatch.y0 - 0.13, platch.y1 + 0.13)
    nlatch.contacts(col["b12"], li_to=0.0)
    platch.contacts(col["b12"], li_to=2.72)
    signal_column(cell, nlatch, platch, col["b14"])

    # S: b9 to the slave inverter b13 on met1
    layout.poly_contact(cell, col["b13"], INNER_Y)
    layout.mcon(cell, col["b13"], MID_Y)
    layout.met1_path(cell, [(col["b9"], MID_Y), (col["b13"], MID_Y)])

    # SB: contact column b14 to the feedback gate b11, pad moved off b10's pads
    layout.poly_contact(cell, col["b11"] + 0.06, MID_Y)
    layout.li(cell, col["b11"] + 0.06 - 0.085, MID_Y, col["b11"] + 0.06 + 0.085, CKP_Y + 0.085)
    layout.li(cell, col["b11"] - 0.025, CKP_Y - 0.085, col["b14"] + 0.085, CKP_Y + 0.085)


def _hard_loop(cell, col, nlatch, platch, neighbour):
    """Slave loop island of lvt nfets and svt pfets; returns its hvtp hole as a box."""
    s_gates, sb_gates = ("p1", "p7"), ("p3", "p5")
    nloop = Row(cell, "n", *LOOP_N)
    ploop = Row(cell, "p", *LOOP_P)
    device_rows(cell, nloop, ploop, col["p0"], col["p8"], [col[gate] for gate in s_gates + sb_gates],
                devices=("nmoslvt", "scpmos"))
    for gate in s_gates + sb_gates:
        template.check_lvt_gate(col[gate] - 0.075, nloop.y0, col[gate] + 0.075, nloop.y1, cell.width)

    # rails, N2 and P2, the n cuts at the bottom of the band under the SB bus
    for key in ("p2", "p6"):
        nloop.contacts(col[key], y1=LOOP_N_CUTS_TO, li_to=0.0, wide=True, enclosure=INTERIOR)
        ploop.contacts(col[key], li_to=2.72, wide=True, enclosure=INTERIOR)
    nloop.contacts(col["p4"], y1=LOOP_N_CUTS_TO, li_to=N2_Y - 0.085, wide=True, enclosure=INTERIOR)
    ploop.contacts(col["p4"], li_to=P2_Y + 0.085, wide=True, enclosure=INTERIOR)

    # SB: both end columns and the SB gates' contact over p4 on one li bus
    for key in ("p0", "p8"):
        nloop.contacts(col[key])
        ploop.contacts(col[key])
        layout.li(cell, col[key] - 0.085, LOOP_N[1] - 0.2, col[key] + 0.085, LOOP_P[0] + 0.2)
    layout.li(cell, col["p0"] - 0.085, SB_BUS_Y[0], col["p8"] + 0.085, SB_BUS_Y[1])
    fill_to_pad(cell, col["p3"], col["p5"], LOOP_POLY_Y)
    layout.poly_contact(cell, col["p4"], LOOP_POLY_Y, li_along="x", poly_along="y")
    layout.li(cell, col["p4"] - 0.085, SB_BUS_Y[0], col["p4"] + 0.085, LOOP_POLY_Y)

    # S: gate contacts over the rail columns, on met1 from b9 into the island
    for gate, pad in (("p1", "p2"), ("p7", "p6")):
        fill_to_pad(cell, col[gate], col[pad], LOOP_POLY_Y)
        layout.poly_contact(cell, col[pad], LOOP_POLY_Y, li_along="x", poly_along="y")
        layout.mcon(cell, col[pad], S_LOW_Y)
    # the drop to the island's track keeps met1 space from b10's CKB and CKP pads
    drop = round(col["b10"] + 0.36, 3)
    layout.met1_path(cell, [(col["b9"], MID_Y), (drop, MID_Y), (drop, S_LOW_Y), (col["p6"], S_LOW_Y)])

    # feedback stack to the island: N2 on met1 low, P2 on met1 high
    for own, y in ((nlatch, N2_Y), (platch, P2_Y)):
        cuts = own.contacts(col["n2"], wide=True)
        layout.li(cell, col["n2"] - 0.085, min(cuts[0] - 0.085, y - 0.085),
                  col["n2"] + 0.085, max(cuts[-1] + 0.085, y + 0.085))
        layout.mcon(cell, col["n2"], y)
        layout.mcon(cell, col["p4"], y)
        layout.met1_path(cell, [(col["n2"], y), (col["p4"], y)])

    # hvtp hole: around the lvt gates, closed an hvtp width below the top
    left, right = hvtp_hole(col["p1"] - 0.075, col["p7"] + 0.075, nloop.y1)
    top = round(ploop.y1 + template.HVTP_GATE_SPACE, 3)
    check_hole(col, (left, right), top, neighbour)
    return (left, template.HVTP_Y[0], right, top)


def check_hole(col, hole, top, neighbour):
    """Refuse a hole that hvt neighbours close or reach into, or that runs too near the top."""
    left, right = hole
    inner_left, inner_right = col["p1"] - 0.075, col["p7"] + 0.075
    neighbour_left, neighbour_right = col["b10"] + 0.075, neighbour - 0.075
    template.check_hvtp_hole(inner_left - neighbour_left, inner_right - inner_left,
                             neighbour_right - inner_right)
    grow = template.HVTP_GROW
    if neighbour_left + grow > left + 1e-9 or neighbour_right - grow < right - 1e-9:
        raise template.TemplateError(
            f"hvt gates at {neighbour_left:.3f} and {neighbour_right:.3f} reach into the hvtp hole "
            f"{left:.3f} to {right:.3f}")
    if top > template.HVTP_Y[1] - template.HVTP_STRIP + 1e-9:
        raise template.TemplateError(
            f"hvtp hole up to y = {top:.3f} leaves less than {template.HVTP_STRIP} um above it")


def clock_tracks(cell, ckb_points, ckp_points):
    layout.met1_path(cell, ckb_points)
    layout.met1_path(cell, ckp_points)


def single(name, sites, slave):
    """One flop: front inverters, core and back inverters, centred in the cell."""
    cell = layout.new_cell(name, sites)
    total = reach(FRONT) + core_span(slave) + reach(BACK)
    margin = (cell.width - total) / 2
    if margin < template.EDGE_DIFF_SPACE - 1e-9:
        raise template.TemplateError(
            f"{name}: {total:.3f} um of columns leaves {margin:.3f} um to each edge")
    start = layout.snap(margin + END)
    head = front(cell, start)
    core_end = "p8" if slave == "hard" else "b14"
    steps = core_steps(slave)
    col = columns(steps, head["b0"])
    tail_x = round(col[core_end] + BACK[0][1], 3)
    nets = {"M": "M", "MB": "MB", "S": "S", "SB": "SB"}
    col, hole = core(cell, head["b0"], slave, nets, neighbour=round(tail_x + BACK[1][1], 3))
    sb_at = (col["p8"], MID_Y) if slave == "hard" else (col["b14"], SB_HIGH_Y)
    tail = back(cell, col[core_end], sb_at)

    # CKB passes under the island's S track and rises again before the back inverters
    ckb = [(head["a0"], CKB_FRONT_Y), (col["b1"], CKB_FRONT_Y), (col["b1"], CKB_Y)]
    if slave == "hard":
        rise = round((col["p8"] + tail["c0"]) / 2, 3)
        ckb += [(col["b10"], CKB_Y), (col["b10"], CKB_LOW_Y), (rise, CKB_LOW_Y), (rise, CKB_Y),
                (tail["c1"], CKB_Y)]
    else:
        ckb += [(tail["c1"], CKB_Y)]
    clock_tracks(cell, ckb, [(col["b1"], CKP_Y), (tail["c0"], CKP_Y)])
    if hole:
        layout.cut_hvtp(cell, [hole])
    return cell


def generate_tg(name="ux_dff_tg_1"):
    return single(name, 18, "tg")


def generate_hard(name="ux_dff_hard_1"):
    return single(name, 22, "hard")
