"""Shared by the deliberate test bug scripts here: opens one cell of a built GDS, flattened."""
import sys

import klayout.db as kdb


def open_cell(name):
    """(path, layout, cell) for the GDS named on the command line, or build/gds/NAME.gds."""
    path = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds"
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"{path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{path}: no cell {name}")
    cell.flatten(True)
    return path, layout, cell


def region(layout, cell, spec):
    return kdb.Region(cell.shapes(layout.layer(*spec)))
