"""Library targets at tt, our flops and synchronisers against the kit's dfxtp_1."""

import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..charz import CELLS, CONSTRAINT_SLEWS, REFERENCE, SLEWS
from .reference import (CELL as KIT_CELL, CELL_LINE, CONSTRAINT_ENTRY, CONSTRAINT_VARIABLES,
                        DELAY_ENTRY, DELAY_VARIABLES, ComparisonError, attribute, cell_text,
                        kit_liberty, kit_table, matches, templates, unquoted)

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
LIBERTY = ROOT / f"lib/uxsyncflop__{CORNER}.lib"
COMMAND = "python -m uxsf.views.targets"

HOLD_LIMIT = 0.0
CAPACITANCE_LIMIT = 0.002
SLEW_RATIO = 1.2

# Two decimals summed in floating point can come out an ulp over the same total split
# another way, so a figure meets its limit within 1e-9 ns (or pF), a millionth of a ps.
SLACK = 1e-9

NAMES = ("hold_rise", "hold_fall", "d_cap", "q_slew_rise", "q_slew_fall", "d_to_q_rise",
         "d_to_q_fall")
SYNCHRONISER_NAMES = ("d_cap", "q_slew_rise", "q_slew_fall")

LABELS = {
    "hold_rise": "hold, D rise",
    "hold_fall": "hold, D fall",
    "d_cap": "D capacitance",
    "q_slew_rise": "Q slew rise",
    "q_slew_fall": "Q slew fall",
    "d_to_q_rise": "setup + clock-to-Q, D rise",
    "d_to_q_fall": "setup + clock-to-Q, D fall",
}


class TargetError(ComparisonError):
    pass


@dataclass
class Target:
    """One figure of a cell in ps or fF, with the kit's and the limit."""
    name: str
    cell: str
    unit: str
    ours: float
    kit: float
    limit: float
    met: bool

    @property
    def label(self):
        return LABELS[self.name]


def applicable(cell):
    if cell not in CELLS or CELLS[cell].kind not in ("flop", "sync"):
        raise TargetError(f"{cell} is neither a flop nor a synchroniser")
    return NAMES if CELLS[cell].kind == "flop" else SYNCHRONISER_NAMES


# reading one cell

class Library:
    def __init__(self, path, cell, loads):
        self.path = Path(path)
        self.cell = cell
        if not self.path.is_file():
            raise TargetError(f"no Liberty {self.path}")
        header, text = cell_text(self.path, cell)
        self.templates = templates(header, self.path)
        try:
            self.group = parse_liberty(text)
        except Exception as error:
            raise TargetError(f"{self.path}: the group of cell {cell} does not parse: {error}")
        self.delay_entry = (SLEWS[DELAY_ENTRY[0]], loads[DELAY_ENTRY[1]])
        self.constraint_entry = (CONSTRAINT_SLEWS[CONSTRAINT_ENTRY[0]],
                                 CONSTRAINT_SLEWS[CONSTRAINT_ENTRY[1]])

    def pin(self, pin):
        pins = self.group.get_groups("pin", pin)
        if len(pins) != 1:
            raise TargetError(f"{self.path}: {self.cell} has {len(pins)} groups of pin {pin}")
        return pins[0]

    def table(self, pin, timing_type, name, variables):
        where = f"{self.path}: {self.cell} pin {pin} {timing_type} {name}"
        timings = [timing for timing in self.pin(pin).get_groups("timing")
                   if unquoted(timing.get_attribute("timing_type", "")) == timing_type
                   and unquoted(timing.get_attribute("related_pin", "")) == "CLK"]
        if len(timings) != 1:
            raise TargetError(f"{where}: {len(timings)} timing groups related to CLK")
        found = timings[0].get_groups(name)
        if len(found) != 1:
            raise TargetError(f"{where}: {len(found)} tables")
        template = unquoted(found[0].args[0]) if found[0].args else ""
        if template not in self.templates:
            raise TargetError(f"{where}: no lu_table_template {template!r} in the header")
        return kit_table(found[0], self.templates[template], variables, where), where

    def entry(self, pin, timing_type, name, variables, wanted):
        table, where = self.table(pin, timing_type, name, variables)
        rows = [row for _, row in matches([wanted[0]], table.index_1)]
        columns = [column for _, column in matches([wanted[1]], table.index_2)]
        if len(rows) != 1 or len(columns) != 1:
            raise TargetError(f"{where}: no single entry at index values {wanted[0]:g}, "
                              f"{wanted[1]:g}")
        return table.values[rows[0]][columns[0]]

    def delay(self, name):
        return self.entry("Q", "rising_edge", name, DELAY_VARIABLES, self.delay_entry)

    def constraint(self, timing_type, name):
        return self.entry("D", timing_type, name, CONSTRAINT_VARIABLES, self.constraint_entry)

    def capacitance(self, pin):
        """The greatest of the pin's capacitance, rise_capacitance and fall_capacitance."""
        group = self.pin(pin)
        where = f"{self.path}: {self.cell} pin {pin}"
        values = []
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text = unquoted(attribute(group, name, where)[0])
            try:
                values.append(float(text))
            except ValueError:
                raise TargetError(f"{where} {name} is not a number: {text!r}")
        return max(values)


@functools.lru_cache(maxsize=4)
def kit_library(path):
    return Library(path, KIT_CELL, REFERENCE[KIT_CELL].loads)


# figures in library units: ours, the kit's, and the limit

def hold(side):
    def figures(ours, kit):
        name = f"{side}_constraint"
        return (ours.constraint("hold_rising", name), kit.constraint("hold_rising", name),
                HOLD_LIMIT)
    return figures


def d_capacitance(ours, kit):
    return ours.capacitance("D"), kit.capacitance("D"), CAPACITANCE_LIMIT


def q_slew(side):
    def figures(ours, kit):
        name = f"{side}_transition"
        theirs = kit.delay(name)
        return ours.delay(name), theirs, SLEW_RATIO * theirs
    return figures


def d_to_q(side):
    def figures(ours, kit):
        def total(library):
            return (library.constraint("setup_rising", f"{side}_constraint")
                    + library.delay(f"cell_{side}"))
        theirs = total(kit)
        return total(ours), theirs, theirs
    return figures


FIGURES = {
    "hold_rise": (hold("rise"), "ps"),
    "hold_fall": (hold("fall"), "ps"),
    "d_cap": (d_capacitance, "fF"),
    "q_slew_rise": (q_slew("rise"), "ps"),
    "q_slew_fall": (q_slew("fall"), "ps"),
    "d_to_q_rise": (d_to_q("rise"), "ps"),
    "d_to_q_fall": (d_to_q("fall"), "ps"),
}


def measure(our_lib, cell, kit_lib=None, names=None):
    """The cell's targets, by default every one that applies to it."""
    allowed = applicable(cell)
    names = allowed if names is None else tuple(names)
    for name in names:
        if name not in allowed:
            raise TargetError(f"target {name} does not apply to {cell}")
    kit = kit_library(Path(kit_lib or kit_liberty(CORNER)).resolve())
    ours = Library(our_lib, cell, CELLS[cell].loads)
    found = []
    for name in names:
        figures, unit = FIGURES[name]
        mine, theirs, limit = figures(ours, kit)
        # both units are a thousandth of the library's (ns, pF)
        found.append(Target(name, cell, unit, mine * 1000, theirs * 1000, limit * 1000,
                            mine <= limit + SLACK))
    return found


# the table

def liberty_cells(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TargetError(f"cannot read {path}: {error}")
    found = [match.group(1) for match in map(CELL_LINE.match, text.splitlines()) if match]
    return [cell for cell in found if cell in CELLS and CELLS[cell].kind in ("flop", "sync")]


def shown(value, unit):
    return f"{value:.2f} {unit}" if unit == "fF" else f"{value:.1f} {unit}"


def limit_text(target):
    if target.name.startswith("q_slew"):
        return f"{SLEW_RATIO:g} x kit, {shown(target.limit, target.unit)}"
    return shown(target.limit, target.unit)


def table(found):
    header = ("Cell", "Figure", "Ours", "Kit", "At most", "Met")
    rows = [(target.cell, target.label, shown(target.ours, target.unit),
             shown(target.kit, target.unit), limit_text(target), "yes" if target.met else "no")
            for target in found]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--pdk-root", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        cells = liberty_cells(args.liberty)
        if not cells:
            raise TargetError(f"{args.liberty} holds no flop or synchroniser")
        found = []
        for cell in cells:
            found += measure(args.liberty, cell, kit_liberty(CORNER, args.pdk_root))
    except ComparisonError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(found))
    missed = sum(not target.met for target in found)
    print(f"{missed} of {len(found)} targets missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
