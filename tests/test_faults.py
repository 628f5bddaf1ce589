import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from uxsf.build import build_cell

SCRIPT = Path(__file__).parent / "faults" / "hvtp_removed.py"
POLY, DIFF, NWELL, HVTP = (66, 20), (65, 20), (64, 20), (78, 44)
MARGIN_NM = 180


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


def test_d_clk_patch_still_applies():
    patch = Path(__file__).parent / "faults" / "d_clk_swapped.patch"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                          cwd=Path(__file__).parents[1], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
