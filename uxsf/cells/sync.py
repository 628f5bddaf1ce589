"""ux_sync2_1: two hard flop cores right of one shared clock pair.

The D inverter shares the clock pair's right rail and drains into stage 1's input column,
and stage 1's minimum inverter on SB1 drains into stage 2's input column. Stage 2 ends with
a minimum inverter on SB2 and the output inverter. CKB and CKP run on met1 from the clock
pair to stage 2's b10, with CKB dropped to y = 0.84 under stage 1's S wire.
"""

from uxsf import layout, template
from uxsf.cells import flop
from uxsf.cells.flop import CKB_LOW_Y, CKB_Y, CKP_Y, END, LABEL_Y, MID_Y, N_LOW, P_HIGH, WIDTHS
from uxsf.layout import Row

# Shared clock pair, two fingers a stage: rails r, CLK gates g1 g2, CKB gates g3 g4, then
# the D gate; the D gate keeps a poly space from the CKB pad over r2
CLOCK = [("r0", 0.0), ("g1", 0.23), ("k0", 0.23), ("g2", 0.23), ("r1", 0.23), ("g3", 0.23),
         ("k1", 0.23), ("g4", 0.23), ("r2", 0.23), ("d1", 0.42), ("b0", 0.34)]
# stage 1 to stage 2: rail, SB1 gate, stage 2's b0
HANDOFF = [("h0", 0.52), ("h1", 0.30), ("b0", 0.34)]
# output: X, SB2 gate, rail, X gate, Q
BUFFER = [("e0", 0.52), ("e1", 0.34), ("e2", 0.25), ("e3", 0.23), ("e4", 0.34)]
CLOCK_N = 0.42
CLOCK_P = 0.64
CLK_Y = 1.40
CKB_GATE_Y = 0.95
D_Y = 1.50
X_Y = 2.20
# CKB and CKP cross the D gate on met1, so the D pin runs the cell's height on li1 to reach
# the tracks at y = 0.51 and 2.21 instead.
D_LI_Y = (0.425, 2.295)
# The CLK contact sits over the left rail column, and the kit's cells draw npc to their
# side edges, so the diffusion starts this far in to keep the contact's npc 0.27 um from
# the edge (npc.2 across the abutment).
CLK_EDGE_CLEAR = 0.33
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
    layout.li(cell, col["r0"] - 0.085, flop.PIN_LI_Y[0], col["r0"] + 0.085, flop.PIN_LI_Y[1])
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

    # D inverter into stage 1's input column
    flop.inverter(cell, col, "r2", "d1", "b0", WIDTHS["input"])
    layout.poly_contact(cell, col["d1"], D_Y)
    layout.li(cell, col["d1"] - 0.085, D_LI_Y[0], col["d1"] + 0.085, D_LI_Y[1])
    layout.pin(cell, "D", col["d1"], D_Y, "input")
    return col


def handoff(cell, x0):
    """Stage 1's minimum inverter on SB1, drained into stage 2's input column.

    SB1 comes on li from the island's last column over the rail column's gap.
    """
    col = flop.columns(HANDOFF, x0)
    flop.inverter(cell, col, "h0", "h1", "b0", WIDTHS["inner"])
    flop.rail_column(cell, col["h0"], [WIDTHS["inner"]])
    layout.poly_contact(cell, col["h1"], flop.OUT_GATE_Y)
    layout.li(cell, x0 - 0.085, flop.OUT_GATE_Y - 0.085, col["h1"], flop.OUT_GATE_Y + 0.085)
    return col


def buffer(cell, x0):
    """Minimum inverter on SB2 into X, and the output inverter from X to Q."""
    col = flop.columns(BUFFER, x0)
    inner = flop.inverter(cell, col, "e2", "e1", "e0", WIDTHS["inner"])
    output = flop.inverter(cell, col, "e2", "e3", "e4", WIDTHS["output"], short=True)
    flop.rail_column(cell, col["e2"], [WIDTHS["inner"], WIDTHS["output"]], over=min)
    flop.signal_column(cell, *inner, col["e0"])
    flop.signal_column(cell, *output, col["e4"])
    # SB2 from the island's last column on met1
    layout.poly_contact(cell, col["e1"], flop.OUT_GATE_Y)
    layout.mcon(cell, col["e1"], flop.OUT_GATE_Y, met1_along="y")
    layout.mcon(cell, x0, MID_Y)
    layout.met1_path(cell, [(x0, MID_Y), (col["e1"], MID_Y), (col["e1"], flop.OUT_GATE_Y)])

    # X over the SB2 gate on met1 to the output gate
    pad = col["e3"]
    layout.poly_contact(cell, pad, flop.OUT_GATE_Y)
    layout.mcon(cell, pad, flop.OUT_GATE_Y, met1_along="y")
    layout.mcon(cell, col["e0"], X_Y)
    layout.met1_path(cell, [(col["e0"], X_Y), (pad, X_Y), (pad, flop.OUT_GATE_Y)])
    flop.output_pin(cell, *output, col["e4"])
    return col


def generate(name="ux_sync2_1"):
    cell = layout.new_cell(name, SITES)
    core = flop.core_span("hard") - 2 * END
    total = (flop.reach(CLOCK) + core + flop.reach(HANDOFF) + core + flop.reach(BUFFER)
             + 2 * END)
    left = max((cell.width - total) / 2, CLK_EDGE_CLEAR)
    right = cell.width - total - left
    if right < template.EDGE_DIFF_SPACE - 1e-9:
        raise template.TemplateError(
            f"{name}: {total:.3f} um of columns leaves {right:.3f} um to the right edge")
    tree = clock_pair(cell, layout.snap(left + END))

    # stage 1, handing SB1 to stage 2 through the minimum inverter
    steps = flop.core_steps("hard")
    end1 = flop.columns(steps, tree["b0"])["p8"]
    link = flop.columns(HANDOFF, end1)
    stage1 = {"M": "M1", "MB": "MB1", "S": "S1", "SB": "SB1"}
    col1, hole1 = flop.core(cell, tree["b0"], "hard", stage1, neighbour=link["h1"])
    handoff(cell, end1)
    layout.node(cell, "Q1", link["b0"], MID_Y)

    # stage 2 and the output stage
    end2 = flop.columns(steps, link["b0"])["p8"]
    tail = flop.columns(BUFFER, end2)
    stage2 = {"M": "M2", "MB": "MB2", "S": "S2", "SB": "SB2"}
    col2, hole2 = flop.core(cell, link["b0"], "hard", stage2, neighbour=tail["e1"])
    buffer(cell, end2)
    layout.cut_hvtp(cell, [hole1, hole2])

    # clock tracks from the pair, CKB under stage 1's S wire up to stage 2's b1
    rise = col2["b1"]
    flop.clock_tracks(cell,
                      [(tree["k0"], CKB_Y), (col1["b10"], CKB_Y), (col1["b10"], CKB_LOW_Y),
                       (rise, CKB_LOW_Y), (rise, CKB_Y), (col2["b10"], CKB_Y)],
                      [(tree["k1"], CKP_Y), (col2["b10"], CKP_Y)])
    return cell
