"""Keys of characterisation results, and the committed results that stand in for a run."""

import argparse
import filecmp
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import (CONSTRAINT_SLEWS, EXTRACTED, OUT, ROOT, SLEWS, CharzError, netlist,
               result_path, write_result)

COMMITTED = ROOT / "charz"
SOURCES = ("uxsf/charz", "uxsf/spice")
REQUIREMENTS = ROOT / "requirements.txt"

# the order in which the inputs enter the key
INPUTS = ("netlist", "job", "corner", "grid", "sources", "models", "ngspice", "requirements")

HEX = re.compile(r"[0-9a-f]{64}")
COMMON = ("cell", "corner", "job", "transients", "simulated_ns", "devices")
SECTIONS = {"delay": ("arc", "pin_power"), "static": ("capacitance", "leakage")}
CONSTRAINT_SECTIONS = ("table",)


def sha(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


def canonical(value):
    return json.dumps(value, sort_keys=True, separators=(",", ":"))


@dataclass(frozen=True)
class Key:
    inputs: dict

    @property
    def digest(self):
        return digest(self.inputs)

    def changed(self, other):
        """Names of the inputs in which another key's differ from this one's."""
        return [name for name in INPUTS if self.inputs.get(name) != other.get(name)]


def digest(inputs):
    return sha("".join(f"{name} {inputs[name]}\n" for name in INPUTS))


# inputs

def netlist_digest(path):
    """The netlist without its comment lines, so that Magic's header and dates do not count."""
    path = Path(path)
    if not path.is_file():
        raise CharzError(f"no extracted netlist {path}: run signoff extract first")
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    return sha("\n".join(lines) + "\n")


def grid(cell):
    return {"slews": SLEWS, "loads": list(cell.loads), "constraint_slews": CONSTRAINT_SLEWS}


def corner_values(corner):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp}


def sources_digest(root, folders):
    lines = []
    for folder in folders:
        files = sorted(file for file in (Path(root) / folder).rglob("*.py")
                       if "__pycache__" not in file.parts)
        if not files:
            raise CharzError(f"no sources under {folder}")
        lines += [f"{file.relative_to(root).as_posix()} {sha(file.read_bytes())}"
                  for file in files]
    return sha("\n".join(lines) + "\n")


DIRECTIVE = re.compile(r"^[ \t]*\.(lib|endl|include|inc)\b[ \t]*([^\n]*)$",
                       re.IGNORECASE | re.MULTILINE)


def _words(text):
    return [word.strip("'\"") for word in text.split()]


def model_files(top, section):
    """Every file that `.lib top section` loads, following .include and .lib calls.

    Paths are taken relative to the file that names them, as ngspice does. A file pulled
    in whole skips the sections that it defines, which load only when called.
    """
    found = []
    seen = set()
    pending = [(Path(os.path.normpath(top)), section)]
    while pending:
        path, wanted = pending.pop(0)
        if (path, wanted) in seen:
            continue
        seen.add((path, wanted))
        if not path.is_file():
            raise CharzError(f"model file {path} is missing")
        if path not in found:
            found.append(path)
        text = path.read_text(errors="replace")

        # outside a section when the file is included whole, inside the called one otherwise
        active = wanted is None
        inside = None
        met = False
        for match in DIRECTIVE.finditer(text):
            directive = match.group(1).lower()
            words = _words(match.group(2))
            if directive == "lib" and len(words) == 1:
                inside = words[0].lower()
                if wanted is not None and inside == wanted.lower():
                    active = met = True
                else:
                    active = False
            elif directive == "endl":
                if wanted is not None and inside == wanted.lower():
                    active = False
                elif wanted is None:
                    active = True
                inside = None
            elif active and words:
                target = Path(os.path.normpath(path.parent / words[0]))
                pending.append((target, words[1] if directive == "lib" and len(words) > 1
                                else None))
        if wanted is not None and not met:
            raise CharzError(f"{path} has no section {wanted}")
    return found


def models_digest(top, section, root=None):
    """File names are taken from the kit's root, so that the key holds on any install."""
    root = Path(root) if root else Path(top).parent
    lines = sorted(f"{Path(os.path.relpath(file, root)).as_posix()} {sha(file.read_bytes())}"
                   for file in model_files(top, section))
    return sha("\n".join(lines) + "\n")


def version_line(lines):
    for line in lines:
        text = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        text = text.strip(" *\t\n")
        if re.match(r"ngspice-\S+", text):
            return text
    raise CharzError("ngspice printed no version line")


def library_version():
    """The version line of the libngspice that Session loads, read in this process."""
    from ..spice import _BG, _EXIT, _PRINT, _STATUS, _library
    printed = []
    callbacks = [_PRINT(lambda text, ident, user: printed.append(text.decode()) or 0),
                 _STATUS(lambda *args: 0), _EXIT(lambda *args: 0), _BG(lambda *args: 0)]
    library = _library()
    if library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None,
                            callbacks[3], None) != 0:
        raise CharzError("ngSpice_Init failed")
    start = len(printed)
    if library.ngSpice_Command(b"version -s") != 0:
        raise CharzError("ngspice refused version -s")
    return version_line(printed[start:])


_version = None


def ngspice_version():
    """Read in a child process, because a process holds only one ngspice session."""
    global _version
    if _version is None:
        done = subprocess.run([sys.executable, "-m", "uxsf.charz.key", "ngspice"], cwd=ROOT,
                              capture_output=True, text=True)
        if done.returncode != 0 or not done.stdout.strip():
            raise CharzError(f"cannot read ngspice's version line: "
                             f"{done.stderr.strip() or 'nothing printed'}")
        _version = done.stdout.strip()
    return _version


def job_key(netlist_path, job, corner, cell_grid, models, ngspice, requirements,
            root=ROOT, sources=SOURCES, models_root=None):
    if not ngspice or not ngspice.strip():
        raise CharzError("no ngspice version line")
    requirements = Path(requirements)
    if not requirements.is_file():
        raise CharzError(f"no {requirements}")
    return Key({
        "netlist": netlist_digest(netlist_path),
        "job": sha(job),
        "corner": sha(canonical(corner_values(corner))),
        "grid": sha(canonical(cell_grid)),
        "sources": sources_digest(root, sources),
        "models": models_digest(models, corner.process, models_root),
        "ngspice": sha(ngspice.strip()),
        "requirements": sha(requirements.read_bytes()),
    })


def present_key(cell, corner, job, extracted=EXTRACTED):
    from ..spice import MODELS, PDK_ROOT
    return job_key(netlist(cell.name, extracted), job, corner, grid(cell), MODELS,
                   ngspice_version(), REQUIREMENTS, models_root=PDK_ROOT)


# results

def read_keyed(path, cell, corner, job):
    """A result with its key, checked for every section; None where there is no file."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharzError(f"{path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise CharzError(f"{path} holds no JSON object")
    if "key" not in data:
        raise CharzError(f"{path} has no key")
    if not isinstance(data["key"], str) or not HEX.fullmatch(data["key"]):
        raise CharzError(f"{path}: key {data['key']!r} is not a SHA-256 in lower-case hex")
    inputs = data.get("inputs")
    if not isinstance(inputs, dict) or sorted(inputs) != sorted(INPUTS):
        raise CharzError(f"{path}: inputs must name exactly {', '.join(INPUTS)}")
    for name, value in inputs.items():
        if not isinstance(value, str) or not HEX.fullmatch(value):
            raise CharzError(f"{path}: input {name} is not a SHA-256 in lower-case hex")
    if digest(inputs) != data["key"]:
        raise CharzError(f"{path}: key does not follow from its inputs")
    for section in COMMON + SECTIONS.get(job, CONSTRAINT_SECTIONS):
        if section not in data:
            raise CharzError(f"{path} has no {section}")
    for name, value in (("cell", cell), ("corner", corner), ("job", job)):
        if data[name] != value:
            raise CharzError(f"{path} is for {name} {data[name]}, not {value}")
    return data


def keyed(result, key):
    """The job's result with its key placed after the job's name."""
    head = {name: result[name] for name in ("cell", "corner", "job")}
    rest = {name: value for name, value in result.items() if name not in head}
    return {**head, "key": key.digest, "inputs": dict(key.inputs), **rest}


def bring_up_to_date(committed, built, present, run, fresh=False, cell="", corner="", job=""):
    """Place the committed result where its key is the present one, else run the job.

    A garbled committed result stops the build even under FRESH, since a run would hide
    it until the next commit. A built result that already carries the present key is
    kept, so a second make does not repeat the jobs of a change not yet committed.
    """
    committed = Path(committed)
    built = Path(built)
    held = read_keyed(committed, cell, corner, job)
    if not fresh:
        if held is not None and held["key"] == present.digest:
            if not built.is_file() or not filecmp.cmp(committed, built, shallow=False):
                built.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(committed, built)
            return "committed", []
        try:
            current = read_keyed(built, cell, corner, job)
        except CharzError:
            current = None
        if current is not None and current["key"] == present.digest:
            return "built", []

    if fresh:
        reason = ["FRESH"]
    elif held is None:
        reason = ["no committed result"]
    else:
        reason = present.changed(held["inputs"])
    write_result(built, keyed(run(), present))
    return "ran", reason


def commit(paths, out=OUT, committed=COMMITTED):
    """Copy built results into charz/, each after a check that its key is the present one."""
    from . import CELLS, corners
    known = corners()
    copied = []
    for path in paths:
        path = Path(path).resolve()
        corner_name, cell_name, job = path.relative_to(Path(out).resolve()).with_suffix("").parts
        if cell_name not in CELLS or corner_name not in known:
            raise CharzError(f"{path} is not a result of the library")
        data = read_keyed(path, cell_name, corner_name, job)
        if data is None:
            raise CharzError(f"no built result {path}: run make charz first")
        present = present_key(CELLS[cell_name], known[corner_name], job)
        if data["key"] != present.digest:
            raise CharzError(f"{path} is out of date in {', '.join(present.changed(data['inputs']))}:"
                             f" run make charz first")
        target = result_path(corner_name, cell_name, job, committed)
        if not target.is_file() or not filecmp.cmp(path, target, shallow=False):
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            copied.append(target)
    return copied


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.charz.key")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ngspice", help="print the version line of libngspice")
    copy = commands.add_parser("commit", help="copy built results into charz/")
    copy.add_argument("results", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "ngspice":
            print(library_version())
            return 0
        copied = commit(args.results)
    except CharzError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in copied:
        print(f"{path.relative_to(ROOT)} updated")
    print(f"{len(copied)} of {len(args.results)} committed results changed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
