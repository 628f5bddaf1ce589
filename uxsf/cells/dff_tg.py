"""ux_dff_tg_1: static transmission-gate master-slave flop with a local clock inverter pair.

Three diffusion chains sit side by side: the clock inverters (CLK to CKB to CKP), the
master and slave latches, and the output inverter. CKB runs on met1 at y = 0.93 and CKP
at y = 1.79, M and S share the track at y = 1.36, and the crossed clock gates of each
latch are joined in poly over the M and S contact columns.
"""

from uxsf import layout
from uxsf.layout import Row

SITES = 18
N_LOW = 0.235
P_HIGH = 2.485
CKB_Y = 0.93
MID_Y = 1.36
CKP_Y = 1.74
JOG_Y = (0.73, 0.88)
CROSS_Y = 1.26
JOIN_Y = (1.46, 1.61)
INNER_Y = 1.30

# Contact and gate columns, left to right, as offsets from the previous column
CLOCK = [("a0", 0.0), ("a1", 0.34), ("a2", 0.23), ("a3", 0.23), ("a4", 0.34)]
LATCH = [("b0", 0.52), ("b1", 0.34), ("b2", 0.42), ("b3", 0.42), ("b4", 0.42), ("b5", 0.23),
         ("b6", 0.23), ("b7", 0.34), ("b8", 0.34), ("b9", 0.42), ("b10", 0.42), ("b11", 0.42),
         ("b12", 0.23), ("b13", 0.31), ("b14", 0.34)]
OUTPUT = [("c0", 0.52), ("c1", 0.30), ("c2", 0.34)]

WIDTHS = {
    "clock": {"n": 0.42, "p": 0.64},
    "latch": {"n": 0.42, "p": 0.42},
    "output": {"n": 0.65, "p": 0.84},
}

# The slave's input pfet (b8) is widened so that Q falls as fast as it rises.
SLAVE_PASS_P = 0.80


def columns():
    x, table = 0.0, {}
    for name, step in CLOCK + LATCH + OUTPUT:
        x = round(x + step, 3)
        table[name] = x
    return table


def generate(name="ux_dff_tg_1"):
    cell = layout.new_cell(name, SITES)
    raw = columns()
    span = raw["c2"] - raw["a0"] + 2 * 0.125
    offset = round((cell.width - span) / 2 + 0.125, 2)
    col = {key: round(value + offset, 3) for key, value in raw.items()}

    chains = {"clock": ("a0", "a4", ["a1", "a3"]),
              "latch": ("b0", "b14", ["b1", "b3", "b4", "b6", "b8", "b10", "b11", "b13"]),
              "output": ("c0", "c2", ["c1"])}
    rows = {}
    for chain, (first, last, gates) in chains.items():
        n_top = N_LOW + WIDTHS[chain]["n"]
        p_low = P_HIGH - WIDTHS[chain]["p"]
        nrow = Row(cell, "n", N_LOW, n_top)
        prow = Row(cell, "p", p_low, P_HIGH)
        rows[chain] = (nrow, prow)
        for row, device in ((nrow, "scnmos"), (prow, "scpmoshvt")):
            row.diffusion(col[first] - 0.125, col[last] + 0.125)
            for gate in gates:
                if row is prow and gate == "b8":
                    wide_low = P_HIGH - SLAVE_PASS_P
                    row.diffusion(col[gate] - 0.325, col[gate] + 0.325, y0=wide_low)
                    row.device(col[gate], device, y0=wide_low)
                else:
                    row.device(col[gate], device)

    nclock, pclock = rows["clock"]
    nlatch, platch = rows["latch"]
    nout, pout = rows["output"]

    # full gates, n to p
    for gate, chain in (("a1", "clock"), ("a3", "clock"), ("b4", "latch"), ("b6", "latch"),
                        ("b11", "latch"), ("b13", "latch"), ("c1", "output")):
        nrow, prow = rows[chain]
        layout.gate_poly(cell, col[gate], nrow.y0 - 0.13, prow.y1 + 0.13)

    # rails
    for nrow, prow, x in ((nclock, pclock, col["a2"]), (nlatch, platch, col["b5"]),
                          (nlatch, platch, col["b12"])):
        nrow.contacts(x, li_to=0.0)
        prow.contacts(x, li_to=2.72)

    # the output rail column keeps one n cut, clear of the S contact at c1
    nout.contacts(col["c0"], y1=0.6, li_to=0.0)
    pout.contacts(col["c0"], li_to=2.72)

    # signal columns joined n to p through the channel
    for nrow, prow, key in ((nclock, pclock, "a0"), (nclock, pclock, "a4"), (nlatch, platch, "b0"),
                            (nlatch, platch, "b2"), (nlatch, platch, "b7"), (nlatch, platch, "b9"),
                            (nlatch, platch, "b14"), (nout, pout, "c2")):
        x = col[key]
        nrow.contacts(x, wide=nrow.y1 - nrow.y0 > 0.5)
        prow.contacts(x, wide=prow.y1 - prow.y0 > 0.5)
        layout.li(cell, x - 0.085, (nrow.y0 + nrow.y1) / 2, x + 0.085, (prow.y0 + prow.y1) / 2)

    # clock inverters
    layout.poly_contact(cell, col["a1"], 1.40)
    layout.pin(cell, "CLK", col["a1"], 1.40, "input")
    layout.poly_contact(cell, col["a3"], 0.95)
    layout.mcon(cell, col["a0"], CKB_Y)
    layout.mcon(cell, col["a3"], CKB_Y)
    layout.mcon(cell, col["a4"], CKP_Y)

    # master and slave clock gates: one straight split gate and one crossed
    for straight, contact, crossed in (("b1", "b2", "b3"), ("b10", "b9", "b8")):
        xs, xc, xx = col[straight], col[contact], col[crossed]
        n_top = nlatch.y1 + 0.13

        # straight gate: n half on CKB, p half on CKP
        layout.gate_poly(cell, xs, nlatch.y0 - 0.13, CKB_Y)
        layout.poly_contact(cell, xs, CKB_Y)
        layout.mcon(cell, xs, CKB_Y)
        layout.gate_poly(cell, xs, CKP_Y, platch.y1 + 0.13)
        layout.poly_contact(cell, xs, CKP_Y)
        layout.mcon(cell, xs, CKP_Y)

        # crossed gate: n half joins the straight gate's p half over the contact column
        layout.gate_poly(cell, xx, nlatch.y0 - 0.13, n_top)
        layout.poly(cell, min(xx, xc) - 0.075, JOG_Y[0], max(xx, xc) + 0.075, JOG_Y[1])
        layout.gate_poly(cell, xc, JOG_Y[0], JOIN_Y[1])
        layout.poly(cell, min(xs, xc) - 0.075, JOIN_Y[0], max(xs, xc) + 0.075, JOIN_Y[1])

        # crossed gate: p half down to a contact at mid height, li down to CKB
        layout.gate_poly(cell, xx, CROSS_Y, platch.y1 + 0.13)
        layout.poly_contact(cell, xx, CROSS_Y)
        layout.li(cell, xx - 0.085, CKB_Y - 0.085, xx + 0.085, CROSS_Y + 0.085)
        layout.mcon(cell, xx, CKB_Y)

    layout.met1_path(cell, [(col["a0"], CKB_Y), (col["b10"], CKB_Y)])
    layout.met1_path(cell, [(col["a4"], CKP_Y), (col["b10"], CKP_Y)])

    # M: contact column b2 to the master inverter gate b6
    layout.poly_contact(cell, col["b6"], INNER_Y)
    layout.mcon(cell, col["b2"], MID_Y)
    layout.mcon(cell, col["b6"], MID_Y)
    layout.met1_path(cell, [(col["b2"], MID_Y), (col["b6"], MID_Y)])

    # MB: contact column b7 to the feedback gate b4, on li above M
    layout.poly_contact(cell, col["b4"], CKP_Y)
    layout.li(cell, col["b4"] - 0.085, CKP_Y - 0.085, col["b7"] + 0.085, CKP_Y + 0.085)

    # S: contact column b9 to the slave inverter b13 and the output inverter c1
    layout.poly_contact(cell, col["b13"], INNER_Y)
    layout.poly_contact(cell, col["c1"], 1.165)
    layout.mcon(cell, col["b9"], MID_Y)
    layout.mcon(cell, col["b13"], MID_Y)
    layout.mcon(cell, col["c1"], 1.165, met1_along="y")
    layout.met1_path(cell, [(col["b9"], MID_Y), (col["c1"], MID_Y)])
    layout.met1_path(cell, [(col["c1"], MID_Y), (col["c1"], 1.165)], width=0.23)

    # SB: contact column b14 to the slave feedback gate b11, pad moved off b10's pads
    layout.poly_contact(cell, col["b11"] + 0.06, MID_Y)
    layout.li(cell, col["b11"] + 0.06 - 0.085, MID_Y, col["b11"] + 0.06 + 0.085, CKP_Y + 0.085)
    layout.li(cell, col["b11"] - 0.025, CKP_Y - 0.085, col["b14"] + 0.085, CKP_Y + 0.085)

    # pins and probe nodes
    layout.pin(cell, "D", col["b0"], MID_Y, "input")
    layout.pin(cell, "Q", col["c2"], MID_Y, "output")
    for label, key in (("M", "b2"), ("MB", "b7"), ("S", "b9"), ("SB", "b14"), ("CKB", "a0"), ("CKP", "a4")):
        layout.node(cell, label, col[key], 1.15)
    return cell
