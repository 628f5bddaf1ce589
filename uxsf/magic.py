"""Batch driver for Magic: full DRC in a tapped row, GDS, LEF and extraction."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from uxsf import template

TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_WIDTH = 0.46
DONE = "UXSF-DONE"
FAILED = "UXSF-FAILED"
# Magic reads a broken .mag as an empty new cell and goes on, so its load messages fail the run
LOAD_ERRORS = ("format error", "First line in file must be", "Unrecognized layer",
               "Error in loading technology", "Creating new cell")
DRC_LINE = re.compile(r"^(?P<why>[^\t]+)\t(?P<box>-?\d+(?:\.\d+)? -?\d+(?:\.\d+)? -?\d+(?:\.\d+)? -?\d+(?:\.\d+)?)$")


class MagicError(RuntimeError):
    pass


@dataclass
class DrcError:
    why: str
    box: tuple


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    return Path(root)


def rcfile():
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic startup file at {path}")
    return path


def kit_mag_dir():
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"


def run(body, workdir, magic="magic"):
    """Run a Tcl body in Magic and fail on a Tcl error, a bad exit or a missing end marker."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if shutil.which(magic) is None:
        raise MagicError(f"{magic} is not on PATH")
    script = workdir / "run.tcl"
    script.write_text(
        "if {[catch {\n" + body + "\n} message]} {\n"
        f"    puts \"{FAILED}: $message\"\n"
        "    quit -noprompt\n"
        "}\n"
        f"puts \"{DONE}\"\n"
        "quit -noprompt\n")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script.name)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (workdir / "magic.log").write_text(log)
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode} in {workdir}")
    failed = [line for line in log.splitlines() if line.startswith(FAILED)]
    if failed:
        raise MagicError(f"{failed[0]} (in {workdir})")
    broken = [line for line in log.splitlines() if any(error in line for error in LOAD_ERRORS)]
    if broken:
        raise MagicError(f"magic could not read a layout: {broken[0].strip()} (in {workdir})")
    if DONE not in log.splitlines():
        raise MagicError(f"magic stopped before the end of its script in {workdir}")
    return log


def parse_drc(text):
    errors = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = DRC_LINE.match(line)
        if not match:
            raise MagicError(f"DRC report line {number} cannot be read: {line!r}")
        errors.append(DrcError(match["why"], tuple(float(v) for v in match["box"].split())))
    return errors


def group_errors(errors, reach_um=0.4):
    """Join the markers of one rule that lie closer than reach_um into one error.

    Magic marks a spacing error on both sides of the gap, so one planted error comes
    back as two or more boxes.
    """
    reach = reach_um / template.MAG_UNIT_UM
    groups = [(error.why, list(error.box)) for error in errors]
    merged = True
    while merged:
        merged = False
        for i, (why, box) in enumerate(groups):
            for j in range(i + 1, len(groups)):
                other_why, other = groups[j]
                if other_why == why and _near(box, other, reach):
                    groups[i] = (why, [min(box[0], other[0]), min(box[1], other[1]),
                                       max(box[2], other[2]), max(box[3], other[3])])
                    del groups[j]
                    merged = True
                    break
            if merged:
                break
    return [DrcError(why, tuple(box)) for why, box in groups]


def _near(a, b, reach):
    return (a[0] - reach <= b[2] and b[0] <= a[2] + reach and
            a[1] - reach <= b[3] and b[1] <= a[3] + reach)


def _require(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MagicError(f"Magic wrote no {path}")
    return path


def _load(mag_path):
    mag_path = Path(mag_path).resolve()
    if not mag_path.is_file():
        raise MagicError(f"no layout at {mag_path}")
    return (f"addpath {mag_path.parent}\n"
            f"addpath {kit_mag_dir()}\n"
            f"load {mag_path.stem} -dereference\n"
            "if {[catch {property FIXED_BBOX} outline] || $outline eq \"\"} {\n"
            f"    error \"{mag_path.stem} has no FIXED_BBOX outline\"\n"
            "}\n")


def drc_in_row(mag_path, width, workdir, magic="magic"):
    """Full DRC of the cell placed between two of the kit's tap cells, flattened."""
    workdir = Path(workdir)
    name = Path(mag_path).stem
    cell_x = template.to_units(TAP_WIDTH)
    right_x = template.to_units(TAP_WIDTH + width)
    report = workdir / "drc.txt"
    body = _load(mag_path) + f"""
drc off
drc style drc(full)
load drc_row -silent
box 0 0 0 0
getcell {TAP_CELL} child 0 0 parent 0 0
box {cell_x}i 0 {cell_x}i 0
getcell {name} child 0 0 parent {cell_x}i 0
box {right_x}i 0 {right_x}i 0
getcell {TAP_CELL} child 0 0 parent {right_x}i 0
flatten drc_flat
load drc_flat
select top cell
drc check
drc catchup
set out [open {report.name} w]
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{ puts $out "$why\\t$b" }}
}}
close $out
puts "UXSF-COUNT [drc list count total]"
"""
    if report.exists():
        report.unlink()
    log = run(body, workdir, magic)
    errors = parse_drc(_require_text(report))
    count = _count(log)
    if (count == 0) != (not errors):
        raise MagicError(f"Magic counted {count} DRC errors but listed {len(errors)}")
    return errors


def _require_text(path):
    if not Path(path).is_file():
        raise MagicError(f"Magic wrote no {path}")
    return Path(path).read_text()


def _count(log):
    for line in log.splitlines():
        if line.startswith("UXSF-COUNT"):
            words = line.split()
            try:
                return sum(int(w) for w in words[1:]) if len(words) > 1 else 0
            except ValueError:
                raise MagicError(f"cannot read the DRC count in {line!r}")
    raise MagicError("Magic printed no DRC count")


def write_views(mag_path, gds_path, lef_path, workdir, magic="magic"):
    """Stream GDS and write the LEF abstract of one cell."""
    gds_path, lef_path = Path(gds_path).resolve(), Path(lef_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    for path in (gds_path, lef_path):
        if path.exists():
            path.unlink()
    body = _load(mag_path) + f"""
gds write {gds_path}
lef write {lef_path}
"""
    run(body, workdir, magic)
    return _require(gds_path), _require(lef_path)


def extract(mag_path, spice_path, workdir, magic="magic"):
    """Our own C-only extraction, for quick checks while drawing."""
    spice_path = Path(spice_path).resolve()
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    if spice_path.exists():
        spice_path.unlink()
    body = _load(mag_path) + f"""
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {spice_path}
"""
    run(body, workdir, magic)
    return _require(spice_path)
