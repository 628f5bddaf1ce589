"""ux_dff_c2mos_1: static C2MOS master-slave flop, with each latch's clock devices on shared rails.

The latch strip pairs the master's clocked inverter with the slave's keeper around one rail
column, and the master's keeper with the slave's clocked inverter around another, because
each pair is on in the same clock phase. The two split clock gates beside each of these
rails then carry the same nets, so their halves are joined by poly bars over the rail and
each rail has one low and one high clock pad. Every clocked stack has its clock device on
the rail side and its data device on the output side.
"""

from uxsf import layout, template
from uxsf.cells import flop
from uxsf.cells.flop import END, LABEL_Y, N_LOW, OUT_GATE_Y, P_HIGH
from uxsf.layout import Row

SITES = 18

# output, M and S inverters, latch, clock inverters
# The 0.25 steps beside S's inverter and the slave's pull-up let a widened diffusion run
# 0.25 past its gate and still keep 0.075 from the next gate's poly.
STEPS = [
    ("q", 0.0), ("g_out", 0.34), ("r_out", 0.23),
    ("sb", 0.52), ("g_s", 0.34), ("r_inv", 0.23), ("g_m", 0.25), ("mb", 0.34),
    ("m1", 0.52), ("g_d", 0.23), ("c_a1", 0.36), ("r_a", 0.23), ("c_a2", 0.23), ("g_sb", 0.36),
    ("s", 0.23), ("g_ms", 0.25), ("c_b1", 0.36), ("r_b", 0.23), ("c_b2", 0.25), ("g_mb", 0.36),
    ("m2", 0.23),
    ("ckp", 0.52), ("g_ckb", 0.34), ("r_clk", 0.23), ("g_clk", 0.23), ("ckb", 0.34),
]

WIDTHS = {
    "latch": {"n": 0.42, "p": 0.42},
    "clock": {"n": 0.42, "p": 0.64},
    "output": {"n": 0.65, "p": 1.00},
}
# S's inverter drives the output gate from SB, and the slave's clocked inverter pulls S up
SB_DRIVE = {"n": 0.62, "p": 0.64}
SLAVE_PULL_UP = 0.50

# Clock bars over the shared rails, clear of both diffusions by the poly-diffusion space
N_BAR = (0.73, 0.88)
P_BAR = (1.84, 1.99)
LOW_PAD_Y = 0.93
HIGH_PAD_Y = 1.74
# under the slave's widened pull-up the bar and the pad come down with the diffusion
P_BAR_WIDE = (1.76, 1.91)
HIGH_PAD_WIDE_Y = 1.665
# the S and M inverter pads sit between S's widened diffusions
S_PAD_Y = 1.25
M_PAD_Y = 1.30
# A data pad sits 0.34 from its output column and 0.21 (poly) from the rail's clock pads,
# so it moves 0.11 off its gate toward the rail, and keeps between the bars in y.
DATA_SHIFT = 0.11
OUT_PAD_SHIFT = 0.08
DATA_PAD_Y = 1.36
D_PAD_Y = 1.40

# met1 levels; the pins need met1 at or below 0.935 and at or above 1.785 over them
MB_Y = 0.50
S_Y = 0.825
M_Y = 1.90
M_HIGH_Y = 2.225
SB_Y = 2.225
# rail a (master clocked inverter, slave keeper): CKB below, CKP above
CKB_A_Y = 1.16
CKP_A_Y = 1.53
# rail b (master keeper, slave clocked inverter): CKP below, CKB above
CKP_B_Y = 0.83
CKB_B_Y = 1.90
CKP_COL_Y = 0.50
CKB_FRONT_Y = 0.80
CKB_PAD_Y = 0.95
CLK_PAD_Y = 1.47


def columns(margin):
    x, col = margin + END, {}
    for name, step in STEPS:
        x = round(x + step, 3)
        col[name] = x
    return col


def rows(cell, left, right, widths):
    nrow = Row(cell, "n", N_LOW, N_LOW + widths["n"])
    prow = Row(cell, "p", P_HIGH - widths["p"], P_HIGH)
    nrow.diffusion(left - END, right + END)
    prow.diffusion(left - END, right + END)
    return nrow, prow


def full_gate(cell, nrow, prow, x):
    nrow.device(x, "scnmos")
    prow.device(x, "scpmoshvt")
    layout.gate_poly(cell, x, N_LOW - 0.13, P_HIGH + 0.13)


def rail(nrow, prow, x, wide=False):
    nrow.contacts(x, li_to=0.0, wide=wide)
    prow.contacts(x, li_to=2.72, wide=wide)


def data_pad(cell, gate, toward, y=DATA_PAD_Y):
    pad = round(gate + (DATA_SHIFT if toward > gate else -DATA_SHIFT), 3)
    flop.fill_to_pad(cell, gate, pad, y)
    layout.poly_contact(cell, pad, y)
    return pad


def li_stub(cell, x, y0, y1):
    layout.li(cell, x - 0.085, min(y0, y1) - 0.085, x + 0.085, max(y0, y1) + 0.085)


def clock_rail(cell, nrow, prow, x, gates, low_tap, high_tap, wide=False, p_bar=P_BAR,
               high_pad=HIGH_PAD_Y, devices=True):
    """Split clock gates either side of the rail x, joined in poly, with a pad on each bar."""
    for gate in gates:
        if devices:
            nrow.device(gate, "scnmos")
            prow.device(gate, "scpmoshvt")
        layout.gate_poly(cell, gate, N_LOW - 0.13, N_BAR[1])
        layout.gate_poly(cell, gate, p_bar[0], P_HIGH + 0.13)
    left, right = min(gates) - 0.075, max(gates) + 0.075
    layout.poly(cell, left, N_BAR[0], right, N_BAR[1])
    layout.poly(cell, left, p_bar[0], right, p_bar[1])
    rail(nrow, prow, x, wide)

    # pads narrow in poly toward the data pads, li along x to stay off the rail's li
    layout.poly_contact(cell, x, LOW_PAD_Y, li_along="x", poly_along="y")
    layout.poly_contact(cell, x, high_pad, li_along="x", poly_along="y")
    li_stub(cell, x, LOW_PAD_Y, low_tap)
    li_stub(cell, x, high_pad, high_tap)
    layout.mcon(cell, x, low_tap)
    layout.mcon(cell, x, high_tap)


def output_strip(cell, col):
    nrow, prow = rows(cell, col["q"], col["r_out"], WIDTHS["output"])
    full_gate(cell, nrow, prow, col["g_out"])
    flop.rail_column(cell, col["r_out"], [WIDTHS["output"]])
    flop.signal_column(cell, nrow, prow, col["q"])
    # Q's li widened toward the edge, away from the gate's pad
    x = col["q"]
    layout.li(cell, x - 0.165, (nrow.y0 + nrow.y1) / 2, x + 0.085, (prow.y0 + prow.y1) / 2)
    layout.pin(cell, "Q", x, flop.MID_Y, "output")
    # The pad moves toward the rail column and its li runs along x into SB's li, so that
    # it keeps li space from Q's column and lets the rail column hold every cut.
    pad = round(col["g_out"] + OUT_PAD_SHIFT, 3)
    flop.fill_to_pad(cell, col["g_out"], pad, OUT_GATE_Y)
    layout.poly_contact(cell, pad, OUT_GATE_Y, li_along="x", poly_along="y")


def inverter_strip(cell, col):
    """SB [S] rail [M] MB, with SB on li to the output gate."""
    nrow, prow = rows(cell, col["sb"], col["mb"], WIDTHS["latch"])
    full_gate(cell, nrow, prow, col["g_m"])
    flop.widen(nrow, col["g_s"], SB_DRIVE["n"], "scnmos")
    flop.widen(prow, col["g_s"], SB_DRIVE["p"], "scpmoshvt")
    layout.gate_poly(cell, col["g_s"], N_LOW - 0.13, P_HIGH + 0.13)
    rail(nrow, prow, col["r_inv"], wide=True)
    for key in ("sb", "mb"):
        flop.signal_column(cell, nrow, prow, col[key])

    layout.li(cell, col["g_out"] - 0.085, OUT_GATE_Y - 0.085, col["sb"], OUT_GATE_Y + 0.085)

    layout.poly_contact(cell, col["g_s"], S_PAD_Y)
    li_stub(cell, col["g_s"], S_PAD_Y, S_Y)
    layout.mcon(cell, col["g_s"], S_Y)
    layout.poly_contact(cell, col["g_m"], M_PAD_Y)
    li_stub(cell, col["g_m"], M_PAD_Y, M_Y)
    layout.mcon(cell, col["g_m"], M_Y)
    layout.mcon(cell, col["sb"], SB_Y)
    layout.mcon(cell, col["mb"], MB_Y)


def latch_strip(cell, col):
    nrow, prow = rows(cell, col["m1"], col["m2"], WIDTHS["latch"])
    for key in ("g_d", "g_sb", "g_mb"):
        full_gate(cell, nrow, prow, col[key])
    for key in ("m1", "s", "m2"):
        flop.signal_column(cell, nrow, prow, col[key])
    clock_rail(cell, nrow, prow, col["r_a"], (col["c_a1"], col["c_a2"]), CKB_A_Y, CKP_A_Y)

    # slave clocked inverter: M and CKB pfets widened, both on one diffusion notch
    low = P_HIGH - SLAVE_PULL_UP
    prow.diffusion(col["g_ms"] - flop.WIDE_REACH, col["c_b1"] + flop.WIDE_REACH, y0=low)
    nrow.device(col["g_ms"], "scnmos")
    layout.gate_poly(cell, col["g_ms"], N_LOW - 0.13, P_HIGH + 0.13)
    for key in ("g_ms", "c_b1"):
        prow.device(col[key], "scpmoshvt", y0=low)
    nrow.device(col["c_b1"], "scnmos")
    nrow.device(col["c_b2"], "scnmos")
    prow.device(col["c_b2"], "scpmoshvt")
    clock_rail(cell, nrow, prow, col["r_b"], (col["c_b1"], col["c_b2"]), CKP_B_Y, CKB_B_Y,
               wide=True, p_bar=P_BAR_WIDE, high_pad=HIGH_PAD_WIDE_Y, devices=False)

    # D pin over the tracks at 1.19 and 1.53
    pad = data_pad(cell, col["g_d"], col["r_a"], D_PAD_Y)
    layout.li(cell, pad - 0.085, flop.PIN_LI_Y[0], pad + 0.085, flop.PIN_LI_Y[1])
    layout.pin(cell, "D", pad, D_PAD_Y, "input")

    pads = {key: data_pad(cell, col[key], col[rail_key])
            for key, rail_key in (("g_sb", "r_a"), ("g_ms", "r_b"), ("g_mb", "r_b"))}
    li_stub(cell, pads["g_sb"], DATA_PAD_Y, SB_Y)
    layout.mcon(cell, pads["g_sb"], SB_Y)
    li_stub(cell, pads["g_ms"], DATA_PAD_Y, M_Y)
    layout.mcon(cell, pads["g_ms"], M_Y)
    layout.met1_path(cell, [(pads["g_ms"], M_Y), (pads["g_ms"], M_HIGH_Y)])
    li_stub(cell, pads["g_mb"], DATA_PAD_Y, MB_Y)
    layout.mcon(cell, pads["g_mb"], MB_Y)

    layout.mcon(cell, col["m1"], M_Y)
    layout.mcon(cell, col["s"], S_Y)
    layout.mcon(cell, col["m2"], M_HIGH_Y)
    return pads


def clock_strip(cell, col):
    """CKP [CKB] rail [CLK] CKB."""
    nrow, prow = rows(cell, col["ckp"], col["ckb"], WIDTHS["clock"])
    for key in ("g_ckb", "g_clk"):
        full_gate(cell, nrow, prow, col[key])
    rail(nrow, prow, col["r_clk"])
    for key in ("ckp", "ckb"):
        flop.signal_column(cell, nrow, prow, col[key])

    x = col["g_clk"]
    layout.poly_contact(cell, x, CLK_PAD_Y)
    layout.li(cell, x - 0.085, flop.PIN_LI_Y[0], x + 0.085, CLK_PAD_Y + 0.165)
    layout.pin(cell, "CLK", x, flop.CLK_Y, "input")

    # CKB's pad stays low and short in y, clear of the raised CLK pad
    layout.poly_contact(cell, col["g_ckb"], CKB_PAD_Y, poly_along="x")
    li_stub(cell, col["g_ckb"], CKB_PAD_Y, CKB_A_Y)
    layout.mcon(cell, col["g_ckb"], CKB_A_Y)
    layout.mcon(cell, col["ckp"], CKP_COL_Y)
    layout.mcon(cell, col["ckp"], CKP_A_Y)
    layout.mcon(cell, col["ckb"], CKB_FRONT_Y)
    layout.mcon(cell, col["ckb"], CKB_B_Y)


def generate(name="ux_dff_c2mos_1"):
    cell = layout.new_cell(name, SITES)
    total = round(sum(step for _, step in STEPS) + 2 * END, 3)
    margin = (cell.width - total) / 2
    if margin < template.EDGE_DIFF_SPACE - 1e-9:
        raise template.TemplateError(
            f"{name}: {total:.3f} um of columns leaves {margin:.3f} um to each edge")
    col = columns(layout.snap(margin))

    output_strip(cell, col)
    inverter_strip(cell, col)
    pads = latch_strip(cell, col)
    clock_strip(cell, col)

    # signal tracks
    layout.met1_path(cell, [(col["mb"], MB_Y), (pads["g_mb"], MB_Y)])
    layout.met1_path(cell, [(col["g_s"], S_Y), (col["s"], S_Y)])
    layout.met1_path(cell, [(col["g_m"], M_Y), (pads["g_ms"], M_Y)])
    layout.met1_path(cell, [(pads["g_ms"], M_HIGH_Y), (col["m2"], M_HIGH_Y)])
    layout.met1_path(cell, [(col["sb"], SB_Y), (pads["g_sb"], SB_Y)])

    # clocks: two tracks for each net, joined through its own contact column
    drop_ckp = round(pads["g_mb"] + 0.415, 3)
    drop_ckb = round(col["g_ckb"] + 0.065, 3)
    layout.met1_path(cell, [(col["r_a"], CKB_A_Y), (drop_ckb, CKB_A_Y), (drop_ckb, CKB_FRONT_Y),
                            (col["ckb"], CKB_FRONT_Y)])
    layout.met1_path(cell, [(col["r_b"], CKB_B_Y), (col["ckb"], CKB_B_Y)])
    layout.met1_path(cell, [(col["r_a"], CKP_A_Y), (col["ckp"], CKP_A_Y)])
    layout.met1_path(cell, [(col["r_b"], CKP_B_Y), (drop_ckp, CKP_B_Y), (drop_ckp, CKP_COL_Y),
                            (col["ckp"], CKP_COL_Y)])

    for net, key in (("M", "m1"), ("MB", "mb"), ("S", "s"), ("SB", "sb"), ("CKB", "ckb"),
                     ("CKP", "ckp")):
        layout.node(cell, net, col[key], LABEL_Y)
    return cell
