"""Check that a routed block holds every row cell of the library."""

import argparse
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

DONE = "UXSF-DONE"

# one line an instance, then the count, written by openroad to a file of its own
LIST_INSTANCES = """\
read_db {{{db}}}
set block [ord::get_db_block]
if {{$block == "NULL"}} {{
    error "the database holds no block"
}}
set out [open {{{out}}} w]
set count 0
foreach inst [$block getInsts] {{
    puts $out "[$inst getName]\\t[[$inst getMaster] getName]"
    incr count
}}
puts $out "{done}\\t$count"
close $out
"""


class BlockError(RuntimeError):
    pass


def row_cells(config_path):
    """Row cells of the sign-off configuration: [library] cells and [[cell]] entries, less row = false."""
    path = Path(config_path)
    if not path.is_file():
        raise BlockError(f"no configuration at {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path} is not valid TOML: {error}")
    cells = list(config.get("library", {}).get("cells", []))
    for entry in config.get("cell", []):
        if entry.get("name") and entry["name"] not in cells:
            cells.append(entry["name"])
    not_in_rows = {entry["name"] for entry in config.get("cell", []) if entry.get("row") is False}
    cells = [cell for cell in cells if cell not in not_in_rows]
    if not cells:
        raise BlockError(f"{path} lists no row cells under [library] cells")
    return cells


def def_instances(def_path):
    """Masters of a DEF's COMPONENTS, as {instance: master}."""
    try:
        text = Path(def_path).read_text()
    except UnicodeDecodeError:
        raise BlockError(f"{def_path} is not a text DEF")
    start = text.find("\nCOMPONENTS ")
    end = text.find("\nEND COMPONENTS")
    if start < 0 or end < start:
        raise BlockError(f"{def_path} has no COMPONENTS section")

    header, _, body = text[start + 1:end].partition(";")
    words = header.split()
    if len(words) != 2 or not words[1].isdigit():
        raise BlockError(f"{def_path}: unreadable COMPONENTS line '{header.strip()}'")
    expected = int(words[1])

    instances = {}
    for statement in body.split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise BlockError(f"{def_path}: unreadable component '{' '.join(words)[:80]}'")
        instances[words[1]] = words[2]
    if len(instances) != expected:
        raise BlockError(f"{def_path} declares {expected} components but lists {len(instances)}")
    return instances


def odb_instances(odb_path, run_dir, openroad="openroad"):
    """Masters of an OpenROAD database, as {instance: master}, read by openroad itself."""
    if shutil.which(openroad) is None:
        raise BlockError(f"{openroad} is not on PATH, so {odb_path} cannot be read")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = (run_dir / "instances.txt").resolve()
    out.unlink(missing_ok=True)
    script = run_dir / "instances.tcl"
    script.write_text(LIST_INSTANCES.format(db=Path(odb_path).resolve(), out=out, done=DONE))

    command = [openroad, "-no_init", "-no_splash", "-exit", str(script.resolve())]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BlockError(f"{openroad} could not run: {error}")
    log = result.stdout + result.stderr
    (run_dir / "openroad.log").write_text(log)
    if result.returncode != 0:
        last = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise BlockError(f"openroad exited with {result.returncode} on {odb_path}: {last}")
    if not out.is_file():
        raise BlockError(f"openroad wrote no instance list for {odb_path} (log in {run_dir})")

    instances = {}
    lines = out.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        if len(fields) != 2:
            raise BlockError(f"{out}:{number}: unreadable line '{line}'")
        if fields[0] == DONE:
            if number != len(lines) or fields[1] != str(len(instances)):
                raise BlockError(f"{out}: the instance list is cut or miscounted")
            return instances
        instances[fields[0]] = fields[1]
    raise BlockError(f"{out} ends before openroad's end marker")


def instances(db_path, run_dir, openroad="openroad"):
    path = Path(db_path)
    if not path.is_file():
        raise BlockError(f"no routed database at {path}")
    if path.suffix == ".def":
        return def_instances(path)
    if path.suffix == ".odb":
        return odb_instances(path, run_dir, openroad)
    raise BlockError(f"{path} is neither a .odb nor a .def")


def check(config_path, db_path, run_dir="build/block/check", openroad="openroad"):
    """Return the count of each row cell in the block, or raise naming the ones it lacks."""
    cells = row_cells(config_path)
    masters = Counter(instances(db_path, run_dir, openroad).values())
    missing = [cell for cell in cells if masters[cell] == 0]
    if missing:
        raise BlockError(f"{db_path} lacks the row cells {' '.join(missing)}")
    return {cell: masters[cell] for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.block")
    parser.add_argument("config", help="sign-off configuration, such as signoff/uxsyncflop.toml")
    parser.add_argument("db", help="routed block, .odb or .def")
    parser.add_argument("--run-dir", default="build/block/check")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    try:
        counts = check(args.config, args.db, args.run_dir, args.openroad)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    listed = ", ".join(f"{cell} x{count}" for cell, count in counts.items())
    print(f"{args.db}: every row cell is placed ({listed})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
