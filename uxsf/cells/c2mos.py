"""ux_dff_c2mos_1: master and slave each driven through a clocked inverter.

D drives the master's clocked inverter directly, so the D pin sees one gate pair as in the
other flops, and no inverter is needed ahead of the master. Each clocked inverter and the
keeper across from it share their output column and its crossed clock gates, as the tg
core's pass gate and keeper do. The cell is three diffusion strips: CLK inverter and
master, slave, and the CKB and output inverters of the tg core's back end.
"""

from uxsf import layout, template
from uxsf.cells import flop
from uxsf.cells.flop import CKB_Y, CKP_Y, END, INNER_Y, LABEL_Y, MID_Y, N_LOW, P_HIGH, SB_HIGH_Y
from uxsf.layout import Row

SITES = 20

# CKB, CLK gate, rail, D gate, then the master from its clock gate b1
MASTER = [("a0", 0.0), ("a1", 0.34), ("a2", 0.23), ("d1", 0.31), ("b1", 0.42), ("b2", 0.42),
          ("b3", 0.42), ("b4", 0.42), ("b5", 0.23), ("b6", 0.23), ("b7", 0.34)]
# rail, M gate, then the slave from its clock gate b8
SLAVE = [("r1", 0.52), ("g1", 0.23), ("b8", 0.42), ("b9", 0.42), ("b10", 0.42), ("b11", 0.42),
         ("b12", 0.23), ("b13", 0.31), ("b14", 0.34)]

WIDTHS = {"clock": {"n": 0.42, "p": 0.64}, "latch": {"n": 0.42, "p": 0.42}}
SB_DRIVE = {"n": 0.62, "p": 0.80}
SLAVE_PULL_UP = 0.50

# D's pad moves toward the rail column, clear of the master clock gate's pads
D_PAD_SHIFT = 0.06
PIN_Y = 1.40
# the slave's M pad moves toward its rail column, clear of the crossed gate's pad
M_PAD_SHIFT = 0.06


def rows(cell, left, right, widths):
    nrow = Row(cell, "n", N_LOW, N_LOW + widths["n"])
    prow = Row(cell, "p", P_HIGH - widths["p"], P_HIGH)
    nrow.diffusion(left - END, right + END)
    prow.diffusion(left - END, right + END)
    return nrow, prow


def full_gates(cell, nrow, prow, xs):
    for x in xs:
        nrow.device(x, "scnmos")
        prow.device(x, "scpmoshvt")
        layout.gate_poly(cell, x, nrow.y0 - 0.13, prow.y1 + 0.13)


def rail(cell, nrow, prow, x):
    nrow.contacts(x, li_to=0.0)
    prow.contacts(x, li_to=2.72)


def master(cell, col):
    """CLK inverter into a0 beside the clocked inverter from D, its keeper and M's inverter."""
    clock = flop.inverter(cell, col, "a2", "a1", "a0", WIDTHS["clock"])
    flop.signal_column(cell, *clock, col["a0"])
    flop.rail_column(cell, col["a2"], [WIDTHS["clock"], WIDTHS["latch"]])

    nrow, prow = rows(cell, col["a2"], col["b7"], WIDTHS["latch"])
    full_gates(cell, nrow, prow, [col[key] for key in ("d1", "b4", "b6")])
    for key in ("b1", "b3"):
        nrow.device(col[key], "scnmos")
        prow.device(col[key], "scpmoshvt")
    flop.clock_pair(cell, col["b1"], col["b2"], col["b3"], nrow, prow)
    rail(cell, nrow, prow, col["b5"])
    for key in ("b2", "b7"):
        flop.signal_column(cell, nrow, prow, col[key])

    # CLK and D pins on li over the tracks at 1.19 and 1.53
    for name, x in (("CLK", col["a1"]), ("D", round(col["d1"] - D_PAD_SHIFT, 3))):
        if name == "D":
            flop.fill_to_pad(cell, col["d1"], x, PIN_Y)
        layout.poly_contact(cell, x, PIN_Y)
        layout.li(cell, x - 0.085, flop.PIN_LI_Y[0], x + 0.085, flop.PIN_LI_Y[1])
        layout.pin(cell, name, x, PIN_Y, "input")
    layout.mcon(cell, col["a0"], flop.CKB_FRONT_Y)

    # M on met1 to its inverter b6; MB on li to the keeper gate b4
    layout.poly_contact(cell, col["b6"], INNER_Y)
    layout.mcon(cell, col["b2"], MID_Y)
    layout.mcon(cell, col["b6"], MID_Y)
    layout.poly_contact(cell, col["b4"], CKP_Y)
    layout.li(cell, col["b4"] - 0.085, CKP_Y - 0.085, col["b7"] + 0.085, CKP_Y + 0.085)


def slave(cell, col):
    """Clocked inverter from M, its keeper from SB and S's inverter, from the rail r1."""
    nrow, prow = rows(cell, col["r1"], col["b14"], WIDTHS["latch"])
    full_gates(cell, nrow, prow, [col["b11"]])

    # S's inverter drives the output gate from SB, widened as in the tg core
    flop.widen(nrow, col["b13"], SB_DRIVE["n"], "scnmos")
    flop.widen(prow, col["b13"], SB_DRIVE["p"], "scpmoshvt")
    layout.gate_poly(cell, col["b13"], nrow.y0 - 0.13, prow.y1 + 0.13)
    for key in ("g1", "b8", "b10"):
        nrow.device(col[key], "scnmos")
    prow.device(col["b10"], "scpmoshvt")
    layout.gate_poly(cell, col["g1"], nrow.y0 - 0.13, prow.y1 + 0.13)

    # the clocked inverter's series pfets pull S up, widened for Q's rise
    low = P_HIGH - SLAVE_PULL_UP
    prow.diffusion(col["g1"] - flop.WIDE_REACH, col["b8"] + flop.WIDE_REACH, y0=low)
    for key in ("g1", "b8"):
        prow.device(col[key], "scpmoshvt", y0=low)
    flop.clock_pair(cell, col["b10"], col["b9"], col["b8"], nrow, prow)
    for key in ("r1", "b12"):
        rail(cell, nrow, prow, col[key])
    for key in ("b9", "b14"):
        flop.signal_column(cell, nrow, prow, col[key])

    # M arrives on met1 at the gate g1
    pad = round(col["g1"] - M_PAD_SHIFT, 3)
    layout.poly_contact(cell, pad, MID_Y)
    layout.mcon(cell, pad, MID_Y)

    # S on met1 to its inverter b13
    layout.poly_contact(cell, col["b13"], INNER_Y)
    layout.mcon(cell, col["b9"], MID_Y)
    layout.mcon(cell, col["b13"], MID_Y)
    layout.met1_path(cell, [(col["b9"], MID_Y), (col["b13"], MID_Y)])

    # SB on li to the keeper gate b11, its pad moved off b10's pads
    layout.poly_contact(cell, col["b11"] + 0.06, MID_Y)
    layout.li(cell, col["b11"] + 0.06 - 0.085, MID_Y, col["b11"] + 0.06 + 0.085, CKP_Y + 0.085)
    layout.li(cell, col["b11"] - 0.025, CKP_Y - 0.085, col["b14"] + 0.085, CKP_Y + 0.085)
    return pad


def generate(name="ux_dff_c2mos_1"):
    cell = layout.new_cell(name, SITES)
    steps = MASTER + SLAVE
    total = flop.reach(steps) + flop.reach(flop.BACK) + 2 * END
    margin = (cell.width - total) / 2
    if margin < template.EDGE_DIFF_SPACE - 1e-9:
        raise template.TemplateError(
            f"{name}: {total:.3f} um of columns leaves {margin:.3f} um to each edge")
    col = flop.columns(steps, layout.snap(margin + END))

    master(cell, col)
    m_pad = slave(cell, col)
    tail = flop.back(cell, col["b14"], (col["b14"], SB_HIGH_Y))
    layout.met1_path(cell, [(col["b2"], MID_Y), (m_pad, MID_Y)])

    # clock tracks: CKB low in front of the master, CKP high from the master's raised pad
    flop.clock_tracks(
        cell,
        [(col["a0"], flop.CKB_FRONT_Y), (col["b1"], flop.CKB_FRONT_Y), (col["b1"], CKB_Y),
         (tail["c1"], CKB_Y)],
        [(col["b1"], CKP_Y), (tail["c0"], CKP_Y)])

    layout.node(cell, "CKB", col["a0"], LABEL_Y)
    for net, key in (("M", "b2"), ("MB", "b7"), ("S", "b9"), ("SB", "b14")):
        layout.node(cell, net, col[key], LABEL_Y)
    return cell
