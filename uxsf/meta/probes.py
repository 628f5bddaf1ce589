"""The nodes that the bench reads inside each flop and synchroniser."""

from dataclasses import dataclass

from ..charz import CELLS, REFERENCE
from . import MetaError

# the clocks of the slave's transmission gate, the phase that is high with CLK first
OWN_CLOCKS = ("ckp", "ckb")
KIT_CLOCKS = {"sky130_fd_sc_hd__dfxtp_1": ("a_193_47", "a_27_47")}


@dataclass(frozen=True)
class Probes:
    output: str         # the vector whose last crossing gives clock-to-Q
    slave: str          # stage 1's slave node, low once a rising D is captured
    slave_inverse: str
    clocks: tuple
    latches: tuple      # master, its inverse, slave, its inverse; a stage each

    @property
    def stages(self):
        return len(self.latches)


def probes(cell):
    entry = CELLS.get(cell) or REFERENCE.get(cell)
    if entry is None or entry.kind not in ("flop", "sync"):
        raise MetaError(f"{cell} is not a flop or synchroniser of the library or the kit's "
                        f"reference")
    if not entry.latches:
        raise MetaError(f"{cell} names no latch nodes")
    output = f"x1.{entry.probe}" if entry.probe else "q"
    _, _, slave, slave_inverse = entry.latches[0]
    return Probes(output, slave, slave_inverse, KIT_CLOCKS.get(cell, OWN_CLOCKS),
                  tuple(entry.latches))
