import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from plain import bench_steps

from uxsf.build import build_cell

ROOT = Path(__file__).parents[1]
FAULTS = Path(__file__).parent / "faults"
SCRIPT = FAULTS / "hvtp_removed.py"
POLY, DIFF, NWELL, HVTP = (66, 20), (65, 20), (64, 20), (78, 44)
MARGIN_NM = 180

# the bench's deck on a cell, solved for its operating point alone
OPERATING_POINT = """
for name, value in sorted(bench.session.op().items()):
    print(name, float(value[0]))
"""


def read_layers(path):
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    top = layout.top_cell()
    return {(layout.get_info(index).layer, layout.get_info(index).datatype):
            kdb.Region(top.begin_shapes_rec(index)).merged() for index in layout.layer_indexes()}


def pfet_gates(layers, hvtp):
    return (layers[POLY] & layers[DIFF] & layers[NWELL] & hvtp).merged()


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    build_cell("ux_dff_tg_1", build=build)
    gds = build / "gds" / "ux_dff_tg_1.gds"
    before = read_layers(gds)
    done = run_script(gds)
    assert done.returncode == 0, done.stderr
    return before, read_layers(gds)


def test_hvtp_cut_over_output_pullup(damaged):
    before, after = damaged
    gates = pfet_gates(before, before[HVTP])
    gate = max(gates.each(), key=lambda polygon: polygon.bbox().right).bbox()
    height = before[HVTP].bbox()
    cut = kdb.Box(gate.left - MARGIN_NM, height.bottom, gate.right + MARGIN_NM, height.top)

    assert (after[HVTP] & kdb.Region(gate)).is_empty()
    assert (after[HVTP] ^ (before[HVTP] - kdb.Region(cut))).is_empty()
    assert pfet_gates(before, after[HVTP]).count() == gates.count() - 1


def test_other_layers_untouched(damaged):
    before, after = damaged
    assert before.keys() == after.keys()
    for key in before:
        if key != HVTP:
            assert (before[key] ^ after[key]).is_empty(), key


def test_missing_gds_fails(tmp_path):
    done = run_script(tmp_path / "gds" / "ux_dff_tg_1.gds")
    assert done.returncode != 0
    assert "ux_dff_tg_1.gds" in done.stderr


@pytest.mark.parametrize("path", sorted((Path(__file__).parent / "faults").iterdir()), ids=lambda p: p.name)
def test_fault_says_it_is_a_test_bug(path):
    assert "deliberate test bug" in path.read_text().splitlines()[0]


def apply_patch(name, root, *options):
    return subprocess.run(["patch", "-p1", "--silent", *options, "-i", str(FAULTS / name)],
                          cwd=root, capture_output=True, text=True)


def test_d_clk_patch_still_applies():
    done = apply_patch("d_clk_swapped.patch", ROOT, "--dry-run")
    assert done.returncode == 0, done.stdout + done.stderr


def test_slave_feedback_patch_still_applies():
    done = apply_patch("slave_feedback_cut.patch", ROOT, "--dry-run")
    assert done.returncode == 0, done.stdout + done.stderr


def cdl_devices(path):
    """Drain, gate, source and bulk of every device, by instance name."""
    return {words[0]: words[1:5] for words in map(str.split, path.read_text().splitlines())
            if words and words[0].startswith("X")}


@pytest.fixture(scope="module")
def slave_cut(tmp_path_factory):
    """A copy of the generator, CDL and sign-off set-up with the feedback cut, built."""
    copy = tmp_path_factory.mktemp("slave_cut")
    for folder in ("uxsf", "cells", "lef", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = apply_patch("slave_feedback_cut.patch", copy)
    assert done.returncode == 0, done.stdout + done.stderr

    # the build fails on any DRC error in the tapped row
    built = subprocess.run([sys.executable, "-m", "uxsf.build", "ux_dff_hard_1"], cwd=copy,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return copy


@pytest.mark.ngspice
def test_slave_feedback_cut_builds_against_its_cdl(slave_cut):
    tmp_path = slave_cut
    lef = "lef/ux_dff_hard_1.lef"
    assert (tmp_path / "build" / lef).read_text() == (tmp_path / lef).read_text()

    devices = cdl_devices(tmp_path / "cells" / "ux_dff_hard_1.cdl")
    for feedback, clock, stack, rail in (("XMN8", "CKB", "XMN9", "VGND"), ("XMP8", "CKP", "XMP9", "VPWR")):
        drain, gate, source, _ = devices[feedback]
        assert "S" not in (drain, source)
        assert gate == clock
        assert source in devices[stack][0::2] and rail in devices[stack][0::2]
        others = [name for name, nodes in devices.items() if name != feedback and drain in nodes]
        assert others == [], f"{feedback} drain {drain} also on {others}"
    for slave_pass in ("XMN7", "XMP7"):
        assert "S" in devices[slave_pass][0::2]

    # every net but the two inputs still reaches a drain or source
    channel = {node for nodes in devices.values() for node in nodes[0::2]}
    gates = {nodes[1] for nodes in devices.values()}
    assert gates - channel <= {"CLK", "D"}


@pytest.mark.ngspice
def test_slave_feedback_cut_reaches_the_benchs_operating_point(slave_cut):
    extract = subprocess.run(["signoff", "extract", "signoff/uxsyncflop.toml", "ux_dff_hard_1"],
                             cwd=slave_cut, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = slave_cut / "build/extracted/ux_dff_hard_1.spice"
    nodes = netlist.read_text().lower()
    assert " fbn " in nodes and " fbp " in nodes

    printed = bench_steps(slave_cut, "ux_dff_hard_1", netlist, OPERATING_POINT, timeout=300)
    levels = dict(line.split() for line in printed.splitlines())
    assert 0 <= float(levels["x1.s"]) <= 1.8
    assert 0 <= float(levels["x1.sb"]) <= 1.8
