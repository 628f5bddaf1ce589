import subprocess
from pathlib import Path

import pytest

from uxsf.charz import CELLS
from uxsf.meta.probes import probes
from uxsf.meta.skew import clock_terminals
from uxsf.netlist import missing_nodes

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
STATEFUL = sorted(name for name, cell in CELLS.items() if cell.kind in ("flop", "sync"))


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if cell == KIT_FLOP and not path.is_file():
        done = subprocess.run(["signoff", "extract", "signoff/uxsyncflop.toml", cell], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    assert path.is_file(), f"no {path}: build and extract the cells first (make)"
    return path


@pytest.mark.parametrize("cell", STATEFUL + [KIT_FLOP])
def test_probe_nodes_keep_their_names_in_the_extraction(cell):
    probe = probes(cell)
    wanted = {probe.slave, probe.slave_inverse, *probe.clocks}
    if probe.output != "q":
        wanted.add(probe.output.removeprefix("x1."))
    assert missing_nodes(netlist(cell), cell, wanted) == []


def test_synchroniser_reads_stage_1():
    probe = probes("ux_sync2_1")
    assert probe.output == "x1.q1"
    # with D buffered, SB1 is the slave node that falls once a 1 is captured
    assert (probe.slave, probe.slave_inverse) == ("sb1", "s1")
    assert probe.stages == 2


def test_stages_of_ux_sync2_1_have_their_own_clock_pieces():
    terminals = clock_terminals(netlist("ux_sync2_1"), "ux_sync2_1", CELLS["ux_sync2_1"].latches)
    for clock in ("ckp", "ckb"):
        first, second = terminals[clock]
        assert first and second and not first & second
        # every clocked device of a stage has its gate on a piece of its own
        assert all(node.startswith(f"{clock}__") for node in first | second)
