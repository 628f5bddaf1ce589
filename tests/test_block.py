import os
import subprocess
from pathlib import Path

import pytest

from uxsf.block import BlockError, check, main, row_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
CELLS = CASES / "cells.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def write_odb(def_path, run_dir):
    """Read a case DEF into openroad with the kit's and our LEF, and write it as a database."""
    lefs = [KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef", KIT / "lef" / "sky130_fd_sc_hd.lef",
            *sorted((ROOT / "lef").glob("*.lef"))]
    odb = run_dir / (def_path.stem + ".odb")
    script = run_dir / "write.tcl"
    script.write_text("".join(f"read_lef {{{lef}}}\n" for lef in lefs)
                      + f"read_def {{{def_path}}}\nwrite_db {{{odb}}}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=run_dir,
                   check=True, capture_output=True, stdin=subprocess.DEVNULL)
    return odb


# DEF cases
def test_def_with_every_row_cell_passes(tmp_path):
    counts = check(CELLS, CASES / "complete.def", tmp_path)
    assert counts == {"ux_dff_tg_1": 1, "ux_clkbuf_4": 1, "ux_dff_hard_1": 1, "ux_sync2_1": 1}


def test_def_without_the_synchroniser_fails(tmp_path):
    with pytest.raises(BlockError, match="lacks the row cells ux_sync2_1$"):
        check(CELLS, CASES / "no_sync.def", tmp_path)


def test_truncated_def_fails(tmp_path):
    with pytest.raises(BlockError, match="no COMPONENTS section"):
        check(CELLS, CASES / "truncated.def", tmp_path)


def test_def_with_a_wrong_component_count_fails(tmp_path):
    miscounted = tmp_path / "miscounted.def"
    miscounted.write_text((CASES / "complete.def").read_text().replace("COMPONENTS 6 ;", "COMPONENTS 7 ;"))
    with pytest.raises(BlockError, match="declares 7 components but lists 6"):
        check(CELLS, miscounted, tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no routed database"):
        check(CELLS, tmp_path / "6_final.odb", tmp_path)


# databases read by openroad
def test_odb_with_every_row_cell_passes(tmp_path):
    odb = write_odb(CASES / "complete.def", tmp_path)
    assert set(check(CELLS, odb, tmp_path / "check")) == set(row_cells(CELLS))


def test_odb_without_the_synchroniser_fails(tmp_path):
    odb = write_odb(CASES / "no_sync.def", tmp_path)
    with pytest.raises(BlockError, match="lacks the row cells ux_sync2_1$"):
        check(CELLS, odb, tmp_path / "check")


def test_garbled_odb_fails(tmp_path):
    garbled = tmp_path / "6_final.odb"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(BlockError, match="openroad exited with 1.*not an OpenDB Database"):
        check(CELLS, garbled, tmp_path / "check")


def test_openroad_that_cannot_run_fails(tmp_path):
    odb = tmp_path / "6_final.odb"
    odb.write_bytes(b"")
    with pytest.raises(BlockError, match="is not on PATH"):
        check(CELLS, odb, tmp_path / "check", openroad=str(tmp_path / "openroad"))


# configuration and command line
def test_cell_out_of_rows_is_not_required(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text(CELLS.read_text() + '\n[[cell]]\nname = "ux_sync2_1"\nrow = false\n')
    assert check(config, CASES / "no_sync.def", tmp_path) == {
        "ux_dff_tg_1": 1, "ux_clkbuf_4": 1, "ux_dff_hard_1": 1}


def test_command_fails_with_the_missing_cell_named(tmp_path, capsys):
    assert main([str(CELLS), str(CASES / "no_sync.def"), "--run-dir", str(tmp_path)]) == 1
    assert "ux_sync2_1" in capsys.readouterr().err
