"""Build every cell: .mag text, full DRC in a tapped row, GDS and LEF, and the kit's
KLayout front-end rules on the GDS."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from uxsf import kitdrc, magic, template
from uxsf.cells import GENERATORS
from uxsf.mag import render

BUILD = Path("build")


def build_cell(name, build=BUILD):
    cell = GENERATORS[name]()
    mag_path = build / "mag" / f"{name}.mag"
    mag_path.parent.mkdir(parents=True, exist_ok=True)
    mag_path.write_text(render(cell))

    run_dir = build / "run" / name
    errors = magic.drc_in_row(mag_path, cell.width, run_dir / "drc")
    gds = build / "gds" / f"{name}.gds"
    magic.write_views(mag_path, gds, build / "lef" / f"{name}.lef", run_dir / "views")
    items = kitdrc.run(gds, run_dir / "kitdrc")
    return name, errors, items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxsf.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    names = args.cells or sorted(GENERATORS)
    unknown = [n for n in names if n not in GENERATORS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")

    failed = False
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name, errors, items in pool.map(build_cell, names):
            if errors:
                failed = True
                grouped = magic.group_errors(errors)
                print(f"{name}: {len(grouped)} DRC errors ({len(errors)} markers)")
                for error in grouped:
                    where = " ".join(f"{v * template.MAG_UNIT_UM:.3f}" for v in error.box)
                    print(f"  {error.why} at {where} um in the tapped row")
            if items:
                failed = True
                print(f"{name}: {len(items)} items in the kit's KLayout front-end rules")
                for line in kitdrc.summary(items):
                    print(f"  {line}")
            if not errors and not items:
                print(f"{name}: DRC clean in Magic and the kit's KLayout front-end rules, "
                      "GDS and LEF written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
