"""The kit's sky130_fd_sc_hd__dfxtp_1 by our characterisation, against the kit's Liberty."""

import argparse
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..charz import OUT, CharzError, read_result, result_path

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
DOC = ROOT / "doc/reference_dfxtp_1.rst"
COMMAND = "python -m uxsf.views.reference"

# index values that agree to this share are the same entry, because the two libraries
# print their series to different digits (0.0034346 against 0.0034345500 pF)
SAME_INDEX = 1e-4

# the entries we quote for our own cells, where both libraries have them
DELAY_ENTRY = (2, 2)
CONSTRAINT_ENTRY = (1, 1)

# figure, our job, our table, and where the kit keeps it
FIGURES = (
    ("clock-to-Q rise", "delay", "cell_rise", ("Q", "rising_edge", "cell_rise")),
    ("clock-to-Q fall", "delay", "cell_fall", ("Q", "rising_edge", "cell_fall")),
    ("Q slew rise", "delay", "rise_transition", ("Q", "rising_edge", "rise_transition")),
    ("Q slew fall", "delay", "fall_transition", ("Q", "rising_edge", "fall_transition")),
    ("setup, D rise", "setup_rise", "values", ("D", "setup_rising", "rise_constraint")),
    ("setup, D fall", "setup_fall", "values", ("D", "setup_rising", "fall_constraint")),
    ("hold, D rise", "hold_rise", "values", ("D", "hold_rising", "rise_constraint")),
    ("hold, D fall", "hold_fall", "values", ("D", "hold_rising", "fall_constraint")),
)

# template variables in the order of our own tables: index_1 is CLK's slew in both
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")

CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
TEMPLATE = re.compile(r'lu_table_template\s*\(\s*"?(\w+)"?\s*\)\s*\{([^}]*)\}')
VARIABLE = re.compile(r'variable_([12])\s*:\s*"?(\w+)"?\s*;')
TIME_UNIT = re.compile(r'time_unit\s*:\s*"?1ns"?\s*;')
LOAD_UNIT = re.compile(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', re.IGNORECASE)


class ComparisonError(ValueError):
    pass


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def transposed(self):
        return Table(self.index_2, self.index_1,
                     [list(column) for column in zip(*self.values)])


@dataclass
class Entry:
    """One table entry in ns, ours and the kit's, at the same index values."""
    where: tuple
    ours: float
    kit: float

    @property
    def difference_ps(self):
        return (self.ours - self.kit) * 1000

    @property
    def difference_pct(self):
        if self.kit == 0:
            return None
        return 100 * (self.ours - self.kit) / abs(self.kit)


def kit_liberty(corner, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


# kit's Liberty

def cell_text(path, cell=CELL):
    """The library header and the cell's group as text, read line by line.

    The kit's files are 13 MB, so we read only up to the end of the cell's group.
    """
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no kit Liberty {path}")
    header = []
    group = []
    depth = None
    in_header = True
    with path.open() as lines:
        for line in lines:
            if depth is None:
                match = CELL_LINE.match(line)
                if match:
                    in_header = False
                    if match.group(1) == cell:
                        depth = 0
                if in_header:
                    header.append(line)
                if depth is None:
                    continue
            group.append(line)
            depth += line.count("{") - line.count("}")
            if depth <= 0:
                return "".join(header), "".join(group)
    if depth is None:
        raise ComparisonError(f"{path} has no cell {cell}")
    raise ComparisonError(f"{path} ends inside the group of cell {cell}")


def templates(header, path):
    if not TIME_UNIT.search(header):
        raise ComparisonError(f"{path} does not give time_unit 1ns")
    if not LOAD_UNIT.search(header):
        raise ComparisonError(f"{path} does not give capacitive_load_unit (1, pf)")
    found = {}
    for name, body in TEMPLATE.findall(header):
        variables = dict(VARIABLE.findall(body))
        found[name] = tuple(variables.get(key, "") for key in ("1", "2"))
    return found


def unquoted(value):
    return str(value).strip().strip('"')


def numbers(text, where):
    try:
        return [float(item) for item in unquoted(text).split(",")]
    except ValueError:
        raise ComparisonError(f"{where} is not a list of numbers: {unquoted(text)!r}")


def attribute(group, name, where):
    value = group.get_attribute(name)
    if value is None:
        raise ComparisonError(f"{where} has no {name}")
    return value if isinstance(value, list) else [value]


def kit_table(group, variables, wanted, where):
    index_1 = numbers(attribute(group, "index_1", where)[0], f"{where} index_1")
    index_2 = numbers(attribute(group, "index_2", where)[0], f"{where} index_2")
    rows = attribute(group, "values", where)
    if len(rows) != len(index_1):
        raise ComparisonError(f"{where} has {len(rows)} values rows for {len(index_1)} "
                              f"index_1 values")
    values = []
    for number, row in enumerate(rows):
        values.append(numbers(row, f"{where} values row {number}"))
        if len(values[-1]) != len(index_2):
            raise ComparisonError(f"{where} values row {number} has {len(values[-1])} "
                                  f"numbers for {len(index_2)} index_2 values")
    table = Table(index_1, index_2, values)
    if variables == wanted:
        return table
    if variables == wanted[::-1]:
        return table.transposed()
    raise ComparisonError(f"{where} has template variables {variables}, expected {wanted}")


def read_kit(path, cell=CELL):
    """The kit's tables of the cell, keyed as in FIGURES, in the orientation of ours."""
    header, text = cell_text(path, cell)
    known = templates(header, path)
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise ComparisonError(f"{path}: the group of cell {cell} does not parse: {error}")
    tables = {}
    for _, job, _, (pin, timing_type, name) in FIGURES:
        where = f"{path}: {cell} pin {pin} {timing_type} {name}"
        pins = group.get_groups("pin", pin)
        if len(pins) != 1:
            raise ComparisonError(f"{where}: {len(pins)} pin groups")
        timings = [timing for timing in pins[0].get_groups("timing")
                   if unquoted(timing.get_attribute("timing_type", "")) == timing_type
                   and unquoted(timing.get_attribute("related_pin", "")) == "CLK"]
        if len(timings) != 1:
            raise ComparisonError(f"{where}: {len(timings)} timing groups related to CLK")
        found = timings[0].get_groups(name)
        if len(found) != 1:
            raise ComparisonError(f"{where}: {len(found)} tables")
        template = unquoted(found[0].args[0]) if found[0].args else ""
        if template not in known:
            raise ComparisonError(f"{where}: no lu_table_template {template!r} in the header")
        wanted = DELAY_VARIABLES if job == "delay" else CONSTRAINT_VARIABLES
        tables[name if job == "delay" else job] = kit_table(found[0], known[template], wanted,
                                                            where)
    return tables


# our results

def our_table(data, where):
    try:
        index_1 = [float(value) for value in data["index_1"]]
        index_2 = [float(value) for value in data["index_2"]]
        values = [[float(value) for value in row] for row in data["values"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ComparisonError(f"{where} is not a table: {error!r}")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ComparisonError(f"{where} is not {len(index_1)} rows of {len(index_2)}")
    return Table(index_1, index_2, values)


def read_ours(corner, charz=OUT, cell=CELL):
    """Our tables of the cell, keyed as read_kit keys the kit's."""
    tables = {}
    for job in ("delay", "setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        path = result_path(corner, cell, job, charz)
        try:
            data = read_result(path)
        except CharzError as error:
            raise ComparisonError(str(error))
        if not isinstance(data, dict):
            raise ComparisonError(f"{path} holds no result")
        if data.get("cell") != cell or data.get("corner") != corner or data.get("job") != job:
            raise ComparisonError(f"{path} is not the {job} result of {cell} at {corner}")
        if job == "delay":
            arc = data.get("arc")
            if not isinstance(arc, dict) or arc.get("related_pin") != "CLK":
                raise ComparisonError(f"{path} has no arc from CLK")
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tables[name] = our_table({**arc, "values": arc.get(name)}, f"{path} {name}")
        else:
            table = data.get("table")
            kind, sense = job.split("_")
            if (not isinstance(table, dict) or table.get("pin") != "D"
                    or table.get("related_pin") != "CLK"
                    or table.get("timing_type") != f"{kind}_rising"
                    or table.get("sense") != sense):
                raise ComparisonError(f"{path} has no {job} table of D against CLK")
            tables[job] = our_table(table, f"{path} table")
    return tables


# comparison

def matches(ours, kits):
    return [(mine, theirs) for mine, value in enumerate(ours)
            for theirs, other in enumerate(kits)
            if math.isclose(value, other, rel_tol=SAME_INDEX)]


def shared(ours, kit):
    """Entries at the same index values in both tables."""
    return [Entry((ours.index_1[row], ours.index_2[column]), ours.values[row][column],
                  kit.values[kit_row][kit_column])
            for row, kit_row in matches(ours.index_1, kit.index_1)
            for column, kit_column in matches(ours.index_2, kit.index_2)]


def greatest(entries):
    if not entries:
        raise ComparisonError("no entries to pick the greatest difference from")
    return max(entries, key=lambda entry: abs(entry.difference_ps))


def median(entries):
    """The entry of median absolute difference, the lower middle one for an even count."""
    if not entries:
        raise ComparisonError("no entries to pick the median difference from")
    ordered = sorted(entries, key=lambda entry: abs(entry.difference_ps))
    return ordered[(len(ordered) - 1) // 2]


@dataclass
class Row:
    figure: str
    pick: str
    entry: Entry
    delay: bool


def compare(ours, kit):
    """Rows of one corner, and whether every entry of every table was shared."""
    rows = []
    whole = True
    for figure, job, name, _ in FIGURES:
        key = name if job == "delay" else job
        mine, theirs = ours[key], kit[key]
        entries = shared(mine, theirs)
        if not entries:
            raise ComparisonError(f"{figure}: no entry has the same index values in both")
        size = len(mine.index_1) * len(mine.index_2)
        full = len(entries) == size == len(theirs.index_1) * len(theirs.index_2)
        whole = whole and full
        row, column = DELAY_ENTRY if job == "delay" else CONSTRAINT_ENTRY
        usual = [entry for entry in entries
                 if row < len(mine.index_1) and column < len(mine.index_2)
                 and entry.where == (mine.index_1[row], mine.index_2[column])]
        for entry in usual or entries:
            rows.append(Row(figure, "", entry, job == "delay"))
        if full:
            rows.append(Row(figure, f"greatest of {size}", greatest(entries), job == "delay"))
            rows.append(Row(figure, f"median of {size}", median(entries), job == "delay"))
    return rows, whole


# reStructuredText

def shown_entry(row):
    first, second = row.entry.where
    if row.delay:
        text = f"{first:.3g} ns, {second * 1000:.3g} fF"
    else:
        text = f"CLK {first:.3g} ns, D {second:.3g} ns"
    return f"{text} ({row.pick})" if row.pick else text


def cells(row):
    entry = row.entry
    percent = entry.difference_pct
    return [row.figure, shown_entry(row), f"{entry.ours * 1000:.1f}", f"{entry.kit * 1000:.1f}",
            f"{entry.difference_ps:+.1f}", "n/a" if percent is None else f"{percent:+.1f}"]


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Figure", "Entry", "Ours (ps)", "Kit (ps)", "Difference (ps)", "Difference (%)"]
    for row in [header] + [cells(row) for row in rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def series(values, unit, scale=1):
    return ", ".join(f"{value * scale:.3g}" for value in values) + f" {unit}"


def paragraph(text):
    return textwrap.fill(text, width=88, break_on_hyphens=False)


def corner_note(corner, whole, kit):
    if whole:
        return paragraph(
            f"At {corner} the kit's index series are ours, so every entry is compared. The "
            "first row of each figure is the entry that we quote for our own cells. The "
            "greatest and median rows are taken over the absolute differences of every entry "
            "of the table.")
    delay = kit["cell_rise"]
    constraint = kit["setup_rise"]
    return paragraph(
        f"At {corner} the kit uses other index series (CLK slews "
        f"{series(delay.index_1, 'ns')}, loads {series(delay.index_2, 'fF', 1000)} and "
        f"constraint slews {series(constraint.index_1, 'ns')}). Only the entries below have "
        "the same index values in both libraries. The other entries at this corner are not "
        "compared because the index series differ.")


def document(results):
    lines = [
        f".. Written by {COMMAND} (make reference)",
        "   from build/charz and the kit's Liberty.",
        "",
        "Reference: sky130_fd_sc_hd__dfxtp_1",
        "===================================",
        "",
        paragraph(
            "We run the kit's sky130_fd_sc_hd__dfxtp_1 through our own characterisation, on "
            "signoff's extraction of the kit's layout, and set the results against the kit's "
            "own Liberty (sky130_fd_sc_hd__CORNER.lib). Entries are compared only where both "
            "libraries have the same index values, so no interpolation is involved. A "
            "difference is ours minus the kit's, and the percentage is taken of the kit's "
            "value."),
        "",
        paragraph(
            "Setup and hold are the D rise and D fall tables of setup_rising and hold_rising "
            "against CLK. In both libraries index_1 is the CLK slew and index_2 the D slew."),
    ]
    for corner, rows, whole, kit in results:
        lines += ["", corner, "-" * len(corner), "", corner_note(corner, whole, kit), ""]
        lines += list_table(rows)
    return "\n".join(lines) + "\n"


def build(corners=CORNERS, charz=OUT, pdk_root=None, cell=CELL):
    results = []
    for corner in corners:
        kit = read_kit(kit_liberty(corner, pdk_root), cell)
        rows, whole = compare(read_ours(corner, charz, cell), kit)
        results.append((corner, rows, whole, kit))
    return document(results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--charz", type=Path, default=OUT)
    parser.add_argument("--pdk-root", type=Path, default=None)
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        text = build(charz=args.charz, pdk_root=args.pdk_root)
    except ComparisonError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
