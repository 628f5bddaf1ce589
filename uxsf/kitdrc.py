"""The front-end rules of the kit's KLayout deck sky130A.lydrc, run on a GDS.

signoff's drc runs the kit's sky130A_mr.drc, which has no source/drain length rule
(poly.7: diffusion 0.25 um past a gate). The kit's sky130A.lydrc has it among its
front-end rules, which that deck ships switched off. A copy of the deck is written into
the run folder with the front-end group switched on and the back-end and grid groups off,
and KLayout runs it in batch.

Any item in the report fails. So do a missing tool, deck or GDS, a deck whose switches are
not the ones expected, a non-zero exit, a run that did not write its report, and a report
that cannot be read or lacks a category of REQUIRED.
"""

import argparse
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from uxsf import magic

DECK = Path("sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
SWITCHES = {"FEOL": "true", "BEOL": "false", "OFFGRID": "false"}
SWITCH_LINE = re.compile(r"^(?P<name>FEOL|BEOL|OFFGRID)(?P<gap>\s*=\s*)(?:true|false)\b", re.MULTILINE)
# a report without these categories did not run the front-end group
REQUIRED = ("poly.7", "poly.4", "licon.14")
WRITTEN = "Writing report database"


class KitDrcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    rule: str
    description: str
    cell: str
    where: str


def deck_path():
    try:
        root = magic.pdk_root()
    except magic.MagicError as error:
        raise KitDrcError(str(error)) from None
    path = root / DECK
    if not path.is_file():
        raise KitDrcError(f"no KLayout deck at {path}")
    return path


def switched(text):
    """The deck's text with each group switch set as SWITCHES says."""
    found = [match.group("name") for match in SWITCH_LINE.finditer(text)]
    if sorted(found) != sorted(SWITCHES):
        raise KitDrcError(f"the deck's group switches are {found}, expected one each of "
                          f"{sorted(SWITCHES)}")
    return SWITCH_LINE.sub(lambda m: m.group("name") + m.group("gap") + SWITCHES[m.group("name")],
                           text)


def read_report(path):
    """Items of a KLayout report database; fails on a file that is missing or not one."""
    path = Path(path)
    if not path.is_file():
        raise KitDrcError(f"no report at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise KitDrcError(f"{path} is not XML: {error}") from None
    if root.tag != "report-database":
        raise KitDrcError(f"{path} is not a KLayout report database")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise KitDrcError(f"{path} has no categories or no items section")
    described = {}
    for category in categories.iter("category"):
        name = _text(category, "name", path)
        described[name.strip("'")] = (category.findtext("description") or "").strip()
    missing = [rule for rule in REQUIRED if rule not in described]
    if missing:
        raise KitDrcError(f"{path} has no category {', '.join(missing)}: the front-end rules did not run")
    found = []
    for item in items.iter("item"):
        rule = _text(item, "category", path).strip("'")
        if rule not in described:
            raise KitDrcError(f"{path}: an item of the unknown category {rule}")
        values = item.find("values")
        where = values.findtext("value", "").strip() if values is not None else ""
        found.append(Item(rule, described[rule], (item.findtext("cell") or "").strip(), where))
    return found


def _text(element, tag, path):
    text = element.findtext(tag)
    if text is None or not text.strip():
        raise KitDrcError(f"{path}: a {element.tag} without {tag}")
    return text.strip()


def run(gds, run_dir, klayout="klayout"):
    """Run the deck's front-end rules on gds in run_dir and return the report's items."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir)
    if not gds.is_file():
        raise KitDrcError(f"no GDS at {gds}")
    if shutil.which(klayout) is None:
        raise KitDrcError(f"{klayout} is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "front_end.lydrc"
    deck.write_text(switched(deck_path().read_text()))
    report = run_dir / "report.lyrdb"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-rd", f"input={gds}", "-rd", f"report={report.resolve()}",
               "-r", deck.name]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (run_dir / "klayout.log").write_text(log)
    if result.returncode != 0:
        raise KitDrcError(f"klayout exited with {result.returncode} in {run_dir}")
    if WRITTEN not in log:
        raise KitDrcError(f"klayout did not write its report in {run_dir}")
    return read_report(report)


def summary(items, limit=3):
    """One line a rule: its count and its first places."""
    rules = {}
    for item in items:
        rules.setdefault(item.rule, []).append(item)
    lines = []
    for rule, found in sorted(rules.items()):
        places = "; ".join(f"{i.cell} {i.where}" for i in found[:limit])
        more = f" and {len(found) - limit} more" if len(found) > limit else ""
        lines.append(f"{rule}: {len(found)} of '{found[0].description}', at {places}{more}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.kitdrc",
                                     description="the kit's sky130A.lydrc front-end rules on GDS files")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--run", default="build/run/kitdrc", help="run folder, one a GDS below it")
    args = parser.parse_args(argv)
    failed = False
    for gds in args.gds:
        name = Path(gds).stem
        try:
            items = run(gds, Path(args.run) / name)
        except KitDrcError as error:
            print(f"{name}: kit front-end rules not run: {error}")
            failed = True
            continue
        if items:
            failed = True
            print(f"{name}: {len(items)} items in the kit's front-end rules")
            for line in summary(items):
                print(f"  {line}")
        else:
            print(f"{name}: clean in the kit's front-end rules")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
