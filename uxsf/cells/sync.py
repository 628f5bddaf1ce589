"""ux_sync2_1: two hard flop cores on one shared clock pair placed between them.

CKB and CKP run on met1 from stage 1's b1 to stage 2's b10. Over stage 1's loop island
and output, CKB drops to y = 0.84 to pass under the S wire. Q1 reaches stage 2's D over
the clock pair on met1 at y = 2.2.
"""

from uxsf import layout
from uxsf.cells import flop
from uxsf.cells.flop import CKB_Y, CKP_Y, END, LABEL_Y, MID_Y, N_LOW, P_HIGH
from uxsf.layout import Row

# Shared clock pair, two fingers a stage: rails r, CLK gates g1 g2, CKB gates g3 g4
CLOCK = [("r0", 0.0), ("g1", 0.23), ("k0", 0.23), ("g2", 0.23), ("r1", 0.23), ("g3", 0.23),
         ("k1", 0.23), ("g4", 0.23), ("r2", 0.23)]
CLOCK_N = 0.42
CLOCK_P = 0.64
CLK_Y = 1.40
CKB_GATE_Y = 0.95
CKB_LOW_Y = 0.84
Q1_Y = 2.20
SITES = 42


def clock_pair(cell, x0):
    col = flop.columns(CLOCK, x0)
    nrow = Row(cell, "n", N_LOW, N_LOW + CLOCK_N)
    prow = Row(cell, "p", P_HIGH - CLOCK_P, P_HIGH)
    gates = [col[gate] for gate in ("g1", "g2", "g3", "g4")]
    flop.device_rows(cell, nrow, prow, col["r0"], col["r2"], gates)

    # rails and the two outputs
    for key in ("r0", "r1", "r2"):
        nrow.contacts(col[key], li_to=0.0)
        prow.contacts(col[key], li_to=2.72)
    for key in ("k0", "k1"):
        flop.signal_column(cell, nrow, prow, col[key])

    # CLK: both first-stage fingers on a poly bar, contact over the left rail column
    layout.poly(cell, col["r0"] - 0.075, CLK_Y - 0.075, col["g2"] + 0.075, CLK_Y + 0.075)
    layout.poly_contact(cell, col["r0"], CLK_Y)
    flop.fill_to_pad(cell, col["g1"], col["r0"], CLK_Y)
    layout.pin(cell, "CLK", col["r0"], CLK_Y, "input")

    # CKB to the second-stage fingers through met1, contact over the right rail column
    layout.poly(cell, col["g3"] - 0.075, CKB_GATE_Y - 0.075, col["r2"] + 0.075, CKB_GATE_Y + 0.075)
    layout.poly_contact(cell, col["r2"], CKB_GATE_Y)
    flop.fill_to_pad(cell, col["g4"], col["r2"], CKB_GATE_Y)
    layout.mcon(cell, col["r2"], CKB_Y)
    layout.mcon(cell, col["k0"], CKB_Y)
    layout.mcon(cell, col["k1"], CKP_Y)
    layout.node(cell, "CKB", col["k0"], LABEL_Y)
    layout.node(cell, "CKP", col["k1"], LABEL_Y)
    return col


def generate(name="ux_sync2_1"):
    cell = layout.new_cell(name, SITES)
    core = flop.core_span("hard") - 2 * END
    clock = flop.span(CLOCK) - 2 * END
    total = 2 * core + 2 * flop.CLOCK_TO_CORE + clock + 2 * END
    start = round((cell.width - total) / 2 + END, 2)

    stage1 = {"pins": False, "Q": "Q1", "M": "M1", "MB": "MB1", "S": "S1", "SB": "SB1"}
    col1, hole1 = flop.core(cell, start, "hard", stage1)
    layout.pin(cell, "D", col1["b0"], MID_Y, "input")
    tree = clock_pair(cell, round(col1["c2"] + flop.CLOCK_TO_CORE, 3))
    stage2 = {"pins": False, "M": "M2", "MB": "MB2", "S": "S2", "SB": "SB2"}
    col2, hole2 = flop.core(cell, round(tree["r2"] + flop.CLOCK_TO_CORE, 3), "hard", stage2)
    layout.pin(cell, "Q", col2["c2"], MID_Y, "output")
    layout.cut_hvtp(cell, [hole1, hole2])

    # clock tracks, CKB under stage 1's S wire between its b10 and the clock pair
    rise = round((col1["c2"] + tree["r0"]) / 2, 3)
    flop.clock_tracks(cell,
                      [(col1["b1"], CKB_Y), (col1["b10"], CKB_Y), (col1["b10"], CKB_LOW_Y),
                       (rise, CKB_LOW_Y), (rise, CKB_Y), (col2["b10"], CKB_Y)],
                      [(col1["b1"], CKP_Y), (col2["b10"], CKP_Y)])

    # Q1 over the clock pair to stage 2's D
    layout.mcon(cell, col1["c2"], Q1_Y)
    layout.mcon(cell, col2["b0"], Q1_Y)
    layout.met1_path(cell, [(col1["c2"], Q1_Y), (col2["b0"], Q1_Y)])
    return cell
