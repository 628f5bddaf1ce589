import subprocess

import pytest

from uxsf.cells import GENERATORS
from uxsf.netlist import NetlistError, missing_nodes, subckt_nodes

NETLIST = """* two cells
.subckt other A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends other
.subckt probe CLK D Q
X0 Q s1__a VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=0.84
+ l=0.15
Rw0 s1 s1__a 12.5
Cw1 ckb S1 1e-16
.ends probe
"""

# probe nodes of the synchroniser that the metastability bench reads
SYNC_PROBES = {"Q1", "S1", "SB1", "CKB", "CKP"}


def test_nodes_of_the_named_subcircuit_only():
    nodes = subckt_nodes(NETLIST, "probe")
    assert {"clk", "d", "q", "s1__a", "vpwr", "vpb", "s1", "ckb"} == nodes
    assert "a" not in nodes


def test_missing_names_keep_their_spelling(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text(NETLIST)
    assert missing_nodes(path, "probe", ["S1", "CKB", "SB1"]) == ["SB1"]


@pytest.mark.parametrize("text, message", [
    ("X0 A B nfet w=1\n", "no subcircuit"),
    (".subckt probe A\nX0 A B nfet w=1\n", "no .ends"),
    (".subckt probe A\nM0 A B C D nfet\n.ends\n", "cannot read"),
    (".subckt probe A\nCw0 A\n.ends\n", "short"),
    ("+ A B\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        subckt_nodes(text, "probe")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        missing_nodes(tmp_path / "absent.spice", "probe", ["S1"])


def test_sync2_probe_names_survive_extraction():
    done = subprocess.run(["signoff", "extract", "signoff/uxsyncflop.toml", "ux_sync2_1"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    labels = {name for name, _, _ in GENERATORS["ux_sync2_1"]().labels}
    assert SYNC_PROBES <= labels
    assert missing_nodes("build/extracted/ux_sync2_1.spice", "ux_sync2_1", labels) == []
