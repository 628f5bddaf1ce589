"""Cell generators, by cell name."""

from uxsf.cells import clkbuf, dff_tg

GENERATORS = {
    "ux_clkbuf_4": clkbuf.generate,
    "ux_dff_tg_1": dff_tg.generate,
}
