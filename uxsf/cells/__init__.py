"""Cell generators, by cell name."""

from uxsf.cells import clkbuf

GENERATORS = {
    "ux_clkbuf_4": clkbuf.generate,
}
