"""Cell generators, by cell name."""

from uxsf.cells import c2mos, clkbuf, flop, gates, sync

GENERATORS = {
    "ux_clkbuf_4": clkbuf.generate,
    "ux_dff_tg_1": flop.generate_tg,
    "ux_dff_hard_1": flop.generate_hard,
    "ux_sync2_1": sync.generate,
    "ux_dff_c2mos_1": c2mos.generate,
    "ux_inv_1": gates.generate_inv,
    "ux_buf_2": gates.generate_buf,
}
