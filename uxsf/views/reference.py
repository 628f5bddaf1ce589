"""The kit's reference cells by our characterisation, against the kit's own Liberty."""

import argparse
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..area import SIZE, AreaError, outline_area
from ..charz import OUT, REFERENCE, CharzError, corners, read_result, result_path

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
DOCS = ROOT / "doc"
LEF = ROOT / "lef"
COMMAND = "python -m uxsf.views.reference"
KIT_PREFIX = "sky130_fd_sc_hd__"

# ours beside the kit's, at the typical corner only
PAIRS = (("ux_inv_1", "sky130_fd_sc_hd__inv_1"), ("ux_buf_2", "sky130_fd_sc_hd__buf_2"),
         ("ux_dff_c2mos_1", "sky130_fd_sc_hd__dfxtp_1"))
PAIR_CORNER = "tt_025C_1v80"

# index values that agree to this share are the same entry, because the two libraries
# print their series to different digits (0.0034346 against 0.0034345500 pF)
SAME_INDEX = 1e-4

# the entries we quote for our own cells, where both libraries have them
DELAY_ENTRY = (2, 2)
CONSTRAINT_ENTRY = (1, 1)

# ns, pJ and pF of both libraries are shown in thousandths, and area in um2 as it stands
SCALES = {"ps": 1000, "fJ": 1000, "fF": 1000, "um2": 1}
DIGITS = {"ps": 1, "fJ": 2, "fF": 2, "um2": 2}

# template variables in the order of our own tables: index_1 is the related pin's slew
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")

CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
TEMPLATE = re.compile(r'(?:lu_table|power_lut)_template\s*\(\s*"?(\w+)"?\s*\)\s*\{([^}]*)\}')
VARIABLE = re.compile(r'variable_([12])\s*:\s*"?(\w+)"?\s*;')
TIME_UNIT = re.compile(r'time_unit\s*:\s*"?1ns"?\s*;')
LOAD_UNIT = re.compile(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', re.IGNORECASE)


class ComparisonError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    """One quantity, where our job writes it and where a Liberty keeps it.

    The group is timing or internal_power for a table under the pin, pin for an attribute
    of the pin, cell for one of the cell, and sum for the rise plus fall energy.
    """
    label: str
    key: str
    job: str
    unit: str
    pin: str
    related: str
    group: str
    name: str
    timing_type: str = ""
    spread: bool = True


def all_figures(cell):
    if cell.kind == "buffer":
        related = cell.inputs[0]
        timing_type = "combinational"
        delay_labels = ("delay rise", "delay fall")
        pin = related
    else:
        related = cell.clock
        timing_type = "rising_edge"
        delay_labels = ("clock-to-Q rise", "clock-to-Q fall")
        pin = cell.data
    out = cell.output
    found = [
        Figure(delay_labels[0], "cell_rise", "delay", "ps", out, related, "timing", "cell_rise",
               timing_type),
        Figure(delay_labels[1], "cell_fall", "delay", "ps", out, related, "timing", "cell_fall",
               timing_type),
        Figure(f"{out} slew rise", "rise_transition", "delay", "ps", out, related, "timing",
               "rise_transition", timing_type),
        Figure(f"{out} slew fall", "fall_transition", "delay", "ps", out, related, "timing",
               "fall_transition", timing_type),
    ]
    if cell.kind != "buffer":
        for kind in ("setup", "hold"):
            for sense in ("rise", "fall"):
                found.append(Figure(f"{kind}, {pin} {sense}", f"{kind}_{sense}", f"{kind}_{sense}",
                                    "ps", pin, related, "timing", f"{sense}_constraint",
                                    f"{kind}_rising"))
    for sense in ("rise", "fall"):
        found.append(Figure(f"energy {sense}", f"{sense}_power", "delay", "fJ", out, related,
                            "internal_power", f"{sense}_power", spread=False))
    found.append(Figure("energy rise plus fall", "energy_sum", "delay", "fJ", out, related, "sum",
                        "", spread=False))
    for sense in ("rise", "fall"):
        found.append(Figure(f"{pin} capacitance {sense}", f"{sense}_capacitance", "static", "fF",
                            pin, related, "pin", f"{sense}_capacitance", spread=False))
    found.append(Figure(f"{pin} capacitance", "capacitance", "static", "fF", pin, related, "pin",
                        "capacitance", spread=False))
    found.append(Figure("area", "area", "", "um2", "", related, "cell", "area", spread=False))
    return found


# figures of the documents and of the pairs, by cell kind
DOC_KEYS = {
    "flop": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup_rise",
             "setup_fall", "hold_rise", "hold_fall"),
    "buffer": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
               "fall_power", "energy_sum", "rise_capacitance", "fall_capacitance"),
}
PAIR_KEYS = {
    "flop": ("cell_rise", "cell_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall",
             "rise_power", "fall_power", "energy_sum", "capacitance"),
    "buffer": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
               "fall_power", "energy_sum", "capacitance"),
}


def figures(cell, keys):
    known = {figure.key: figure for figure in all_figures(cell)}
    return [known[key] for key in keys]


def reference_cell(name):
    try:
        return REFERENCE[name]
    except KeyError:
        raise ComparisonError(f"{name} is not in the REFERENCE table of uxsf.charz")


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
    """One table entry in Liberty units, ours and the kit's, at the same index values."""
    where: tuple
    ours: float
    kit: float

    @property
    def difference(self):
        return self.ours - self.kit

    @property
    def difference_ps(self):
        return self.difference * 1000

    @property
    def difference_pct(self):
        if self.kit == 0:
            return None
        return 100 * (self.ours - self.kit) / abs(self.kit)


def kit_liberty(corner, pdk_root=None):
    return kit_root(pdk_root) / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def kit_lef(pdk_root=None):
    return kit_root(pdk_root) / "lef/sky130_fd_sc_hd.lef"


def kit_root(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A/libs.ref/sky130_fd_sc_hd"


def short_name(cell):
    return cell.removeprefix(KIT_PREFIX)


# Liberty, the kit's or ours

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


def scalar(value, where):
    if value is None:
        raise ComparisonError(f"{where} is missing")
    try:
        return float(unquoted(value))
    except ValueError:
        raise ComparisonError(f"{where} is not a number: {unquoted(value)!r}")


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


def wanted_variables(figure):
    if figure.group == "internal_power":
        return POWER_VARIABLES
    return DELAY_VARIABLES if figure.job == "delay" else CONSTRAINT_VARIABLES


def liberty_table(group, figure, known, path, cell):
    kind = figure.timing_type or figure.group
    where = f"{path}: {cell} pin {figure.pin} {kind} {figure.name}"
    pins = group.get_groups("pin", figure.pin)
    if len(pins) != 1:
        raise ComparisonError(f"{where}: {len(pins)} pin groups")
    if figure.group == "pin":
        return scalar(pins[0].get_attribute(figure.name), where)
    parents = [parent for parent in pins[0].get_groups(figure.group)
               if unquoted(parent.get_attribute("related_pin", "")) == figure.related
               and (not figure.timing_type
                    or unquoted(parent.get_attribute("timing_type", "")) == figure.timing_type)]
    if len(parents) != 1:
        raise ComparisonError(f"{where}: {len(parents)} {figure.group} groups related to "
                              f"{figure.related}")
    found = parents[0].get_groups(figure.name)
    if len(found) != 1:
        raise ComparisonError(f"{where}: {len(found)} tables")
    template = unquoted(found[0].args[0]) if found[0].args else ""
    if template not in known:
        raise ComparisonError(f"{where}: no lu_table_template {template!r} in the header")
    return kit_table(found[0], known[template], wanted_variables(figure), where)


def read_liberty(path, cell, chosen):
    """The cell's tables and values in a Liberty, keyed by figure, in the orientation of ours."""
    header, text = cell_text(path, cell)
    known = templates(header, path)
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise ComparisonError(f"{path}: the group of cell {cell} does not parse: {error}")
    tables = {}
    for figure in chosen:
        if figure.group == "cell":
            tables[figure.key] = scalar(group.get_attribute(figure.name),
                                        f"{path}: {cell} {figure.name}")
        elif figure.group != "sum":
            tables[figure.key] = liberty_table(group, figure, known, path, cell)
    return with_sums(tables, chosen, f"{path}: {cell}")


def read_kit(path, cell=CELL):
    """The kit's tables of the cell, keyed as the figures of its document."""
    entry = reference_cell(cell)
    return read_liberty(path, cell, figures(entry, DOC_KEYS[entry.kind]))


def with_sums(tables, chosen, where):
    """Rise plus fall energy, the one figure that the two libraries book alike."""
    if not any(figure.group == "sum" for figure in chosen):
        return tables
    rise, fall = tables.get("rise_power"), tables.get("fall_power")
    if rise is None or fall is None:
        raise ComparisonError(f"{where}: the energy sum needs both rise_power and fall_power")
    same = (len(rise.index_1) == len(fall.index_1) and len(rise.index_2) == len(fall.index_2)
            and all(math.isclose(first, second, rel_tol=SAME_INDEX)
                    for first, second in zip(rise.index_1 + rise.index_2,
                                             fall.index_1 + fall.index_2)))
    if not same:
        raise ComparisonError(f"{where}: rise_power and fall_power have other index values")
    values = [[first + second for first, second in zip(up, down)]
              for up, down in zip(rise.values, fall.values)]
    return {**tables, "energy_sum": Table(rise.index_1, rise.index_2, values)}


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


def our_result(corner, charz, cell, job):
    path = result_path(corner, cell, job, charz)
    try:
        data = read_result(path)
    except CharzError as error:
        raise ComparisonError(str(error))
    if not isinstance(data, dict):
        raise ComparisonError(f"{path} holds no result")
    if data.get("cell") != cell or data.get("corner") != corner or data.get("job") != job:
        raise ComparisonError(f"{path} is not the {job} result of {cell} at {corner}")
    return path, data


def our_capacitance(data, figure, path):
    where = f"{path} capacitance of {figure.pin}"
    found = data.get("capacitance")
    entry = found.get(figure.pin) if isinstance(found, dict) else None
    if not isinstance(entry, dict):
        raise ComparisonError(f"{where} is missing")
    rise = scalar(entry.get("rise"), f"{where} rise")
    fall = scalar(entry.get("fall"), f"{where} fall")
    # as our Liberty writes it: the pin's capacitance is the mean of rise and fall
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": (rise + fall) / 2}[figure.key]


def read_ours(corner, charz=OUT, cell=CELL, chosen=None):
    """Our tables of a kit cell, keyed as read_liberty keys the kit's."""
    entry = reference_cell(cell)
    if chosen is None:
        chosen = figures(entry, DOC_KEYS[entry.kind])
    results = {}
    for figure in chosen:
        if figure.job and figure.job not in results:
            results[figure.job] = our_result(corner, charz, cell, figure.job)

    tables = {}
    for figure in chosen:
        if figure.group in ("sum", "cell"):
            continue
        path, data = results[figure.job]
        if figure.job == "delay":
            arc = data.get("arc")
            if not isinstance(arc, dict) or arc.get("related_pin") != figure.related:
                raise ComparisonError(f"{path} has no arc from {figure.related}")
            tables[figure.key] = our_table({**arc, "values": arc.get(figure.name)},
                                           f"{path} {figure.name}")
        elif figure.job == "static":
            tables[figure.key] = our_capacitance(data, figure, path)
        else:
            table = data.get("table")
            kind, sense = figure.job.split("_")
            if (not isinstance(table, dict) or table.get("pin") != figure.pin
                    or table.get("related_pin") != figure.related
                    or table.get("timing_type") != f"{kind}_rising"
                    or table.get("sense") != sense):
                raise ComparisonError(f"{path} has no {figure.job} table of {figure.pin} "
                                      f"against {figure.related}")
            tables[figure.key] = our_table(table, f"{path} table")
    return with_sums(tables, chosen, f"{charz}/{corner}/{cell}")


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
    return max(entries, key=lambda entry: abs(entry.difference))


def median(entries):
    """The entry of median absolute difference, the lower middle one for an even count."""
    if not entries:
        raise ComparisonError("no entries to pick the median difference from")
    ordered = sorted(entries, key=lambda entry: abs(entry.difference))
    return ordered[(len(ordered) - 1) // 2]


def quoted_entry(figure):
    return DELAY_ENTRY if figure.job == "delay" else CONSTRAINT_ENTRY


@dataclass
class Row:
    figure: Figure
    pick: str
    entry: Entry


def compare(ours, kit, chosen):
    """Rows of one corner, and whether every entry of every table was shared."""
    rows = []
    whole = True
    for figure in chosen:
        mine, theirs = ours[figure.key], kit[figure.key]
        if not isinstance(mine, Table):
            rows.append(Row(figure, "", Entry(None, mine, theirs)))
            continue
        entries = shared(mine, theirs)
        if not entries:
            raise ComparisonError(f"{figure.label}: no entry has the same index values in both")
        size = len(mine.index_1) * len(mine.index_2)
        full = len(entries) == size == len(theirs.index_1) * len(theirs.index_2)
        whole = whole and full
        row, column = quoted_entry(figure)
        usual = [entry for entry in entries
                 if row < len(mine.index_1) and column < len(mine.index_2)
                 and entry.where == (mine.index_1[row], mine.index_2[column])]
        for entry in usual or entries:
            rows.append(Row(figure, "", entry))
        if full and figure.spread:
            rows.append(Row(figure, f"greatest of {size}", greatest(entries)))
            rows.append(Row(figure, f"median of {size}", median(entries)))
    return rows, whole


# reStructuredText

def shown_entry(row):
    if row.entry.where is None:
        return "one value"
    first, second = row.entry.where
    if row.figure.job == "delay":
        text = f"{first:.3g} ns, {second * 1000:.3g} fF"
    else:
        text = f"{row.figure.related} {first:.3g} ns, {row.figure.pin} {second:.3g} ns"
    return f"{text} ({row.pick})" if row.pick else text


def shown(value, unit, sign=""):
    return f"{value * SCALES[unit]:{sign}.{DIGITS[unit]}f}"


def cells(row):
    entry = row.entry
    unit = row.figure.unit
    percent = entry.difference_pct
    return [row.figure.label, shown_entry(row), shown(entry.ours, unit), shown(entry.kit, unit),
            shown(entry.difference, unit, "+"), "n/a" if percent is None else f"{percent:+.1f}"]


def list_table(rows, unit):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Figure", "Entry", f"Ours ({unit})", f"Kit ({unit})", f"Difference ({unit})",
              "Difference (%)"]
    for row in [header] + [cells(row) for row in rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def series(values, unit, scale=1):
    return ", ".join(f"{value * scale:.3g}" for value in values) + f" {unit}"


def paragraph(text):
    return textwrap.fill(text, width=88, break_on_hyphens=False)


def corner_note(corner, whole, kit, cell):
    if whole:
        return paragraph(
            f"At {corner} the kit's index series are ours, so every entry is compared. The "
            "first row of each figure is the entry that we quote for our own cells. The "
            "greatest and median rows are taken over the absolute differences of every entry "
            "of the table.")
    delay = kit["cell_rise"]
    if cell.kind == "buffer":
        other = (f"{cell.inputs[0]} slews {series(delay.index_1, 'ns')} and loads "
                 f"{series(delay.index_2, 'fF', 1000)}")
    else:
        constraint = kit["setup_rise"]
        other = (f"{cell.clock} slews {series(delay.index_1, 'ns')}, loads "
                 f"{series(delay.index_2, 'fF', 1000)} and constraint slews "
                 f"{series(constraint.index_1, 'ns')}")
    return paragraph(
        f"At {corner} the kit uses other index series ({other}). Only the entries below have "
        "the same index values in both libraries. The other entries at this corner are not "
        "compared because the index series differ.")


def flop_notes(cell):
    return [paragraph(
        f"Setup and hold are the {cell.data} rise and {cell.data} fall tables of setup_rising "
        f"and hold_rising against {cell.clock}. In both libraries index_1 is the "
        f"{cell.clock} slew and index_2 the {cell.data} slew.")]


def buffer_notes(cell, first_corner, rows):
    (pin,) = cell.inputs
    out = cell.output
    edge = (f"Rise and fall name the edge of {out}, as in Liberty, so the delay rise is "
            f"taken on {pin} falling. " if cell.inverting else
            f"Rise and fall name the edge of {out}, as in Liberty. ")
    load = next(row.entry.where[1] for row in rows if row.figure.key == "rise_power")
    vdd = corners()[first_corner].vdd
    half = load * vdd**2 / 2
    return [
        paragraph(
            edge + f"In both libraries index_1 is the slew of {pin} and index_2 the load on "
            f"{out}. We run the kit's cell on the load series of its own Liberty."),
        "",
        paragraph(
            f"Energy is the rise_power and fall_power of {out}'s internal power, and the "
            f"capacitance is the rise_capacitance and fall_capacitance of {pin}. They are quoted "
            "at one entry only, with no greatest or median rows. The two libraries book the "
            "load's charge differently. We take the energy that charges the load (C·V²) off "
            "the rise and leave the fall as drawn from VPWR, while the kit's rise holds about "
            "C·V²/2 more than ours and its fall as much less "
            f"({half * 1000:.1f} fJ at {load * 1000:.3g} fF and {vdd:g} V). The sum of rise and "
            "fall is the same in both bookings, so the row of the sum is the one to compare."),
    ]


def document(name, results):
    cell = reference_cell(name)
    title = f"Reference: {name}"
    lines = [
        f".. Written by {COMMAND} (make reference)",
        "   from build/charz and the kit's Liberty.",
        "",
        title,
        "=" * len(title),
        "",
        paragraph(
            f"We run the kit's {name} through our own characterisation, on "
            "signoff's extraction of the kit's layout, and set the results against the kit's "
            "own Liberty (sky130_fd_sc_hd__CORNER.lib). Entries are compared only where both "
            "libraries have the same index values, so no interpolation is involved. A "
            "difference is ours minus the kit's, and the percentage is taken of the kit's "
            "value."),
        "",
    ]
    if cell.kind == "buffer":
        lines += buffer_notes(cell, results[0][0], results[0][1])
    else:
        lines += flop_notes(cell)
    for corner, rows, whole, kit in results:
        lines += ["", corner, "-" * len(corner), "", corner_note(corner, whole, kit, cell)]
        units = list(dict.fromkeys(row.figure.unit for row in rows))
        for unit in units:
            lines += [""] + list_table([row for row in rows if row.figure.unit == unit], unit)
    return "\n".join(lines) + "\n"


def build(corners=CORNERS, charz=OUT, pdk_root=None, cell=CELL):
    entry = reference_cell(cell)
    chosen = figures(entry, DOC_KEYS[entry.kind])
    results = []
    for corner in corners:
        kit = read_liberty(kit_liberty(corner, pdk_root), cell, chosen)
        rows, whole = compare(read_ours(corner, charz, cell, chosen), kit, chosen)
        results.append((corner, rows, whole, kit))
    return document(cell, results)


# ours beside the kit's

def our_liberty(corner=PAIR_CORNER, root=ROOT):
    for folder in ("build/lib", "lib"):
        path = Path(root) / folder / f"uxsyncflop__{corner}.lib"
        if path.is_file():
            return path
    raise ComparisonError(f"no uxsyncflop__{corner}.lib in build/lib or lib")


def macro_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no kit LEF {path}")
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ComparisonError(f"{path} has no MACRO {cell}")
    sizes = SIZE.findall(match.group(1))
    if len(sizes) != 1:
        raise ComparisonError(f"MACRO {cell} in {path} has {len(sizes)} SIZE lines")
    width, height = (float(value) for value in sizes[0])
    return width * height


def entry_of(value, figure):
    """The value at the quoted entry, with its index values, or a scalar as it stands."""
    if not isinstance(value, Table):
        return value, None
    row, column = quoted_entry(figure)
    if row >= len(value.index_1) or column >= len(value.index_2):
        raise ComparisonError(f"{figure.label}: the table has no entry [{row}][{column}]")
    return value.values[row][column], (value.index_1[row], value.index_2[column])


def pair(ours_name, kit_name, corner, liberty, charz, pdk_root, lef):
    """Rows of (figure, entry, ours, kit's Liberty, kit on our deck) and index notes."""
    cell = reference_cell(kit_name)
    chosen = figures(cell, PAIR_KEYS[cell.kind])
    area = figures(cell, ("area",))
    sources = {"ours": read_liberty(liberty, ours_name, chosen),
               "kit": read_liberty(kit_liberty(corner, pdk_root), kit_name, chosen + area),
               "deck": read_ours(corner, charz, kit_name, chosen)}
    rows = []
    notes = {}
    for figure in chosen:
        values = {}
        where = {}
        for source, tables in sources.items():
            values[source], where[source] = entry_of(tables[figure.key], figure)
        row, column = quoted_entry(figure)
        entry = f"[{row}][{column}]" if where["kit"] else ""
        for source, label in (("ours", ours_name), ("deck", "the kit on our deck")):
            if where["kit"] and not all(math.isclose(first, second, rel_tol=SAME_INDEX)
                                        for first, second in zip(where[source], where["kit"])):
                notes[f"{label} has {entry} at {index_text(figure, where[source])}, the kit's "
                      f"Liberty at {index_text(figure, where['kit'])}"] = None
        rows.append((figure, entry, values["ours"], values["kit"], values["deck"]))
    try:
        our_area = outline_area(Path(lef) / f"{ours_name}.lef")
    except AreaError as error:
        raise ComparisonError(str(error))
    rows.append((area[0], "", our_area, sources["kit"]["area"],
                 macro_area(kit_lef(pdk_root), kit_name)))
    return rows, list(notes)


def index_text(figure, where):
    first, second = where
    if figure.job == "delay":
        return f"{first:.3g} ns, {second * 1000:.3g} fF"
    return f"{figure.related} {first:.3g} ns, {figure.pin} {second:.3g} ns"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def pairs(corner=PAIR_CORNER, liberty=None, charz=OUT, pdk_root=None, lef=LEF):
    liberty = Path(liberty) if liberty else our_liberty(corner)
    if not liberty.is_file():
        raise ComparisonError(f"no Liberty of ours {liberty}")
    lines = [f"{corner}: ours from {relative(liberty)} and {relative(lef)}/, the kit on our deck "
             f"from {relative(charz)}/.",
             "Area is the LEF SIZE, except in the kit's Liberty column, which gives its area "
             "attribute."]
    for ours_name, kit_name in PAIRS:
        rows, notes = pair(ours_name, kit_name, corner, liberty, charz, pdk_root, lef)
        header = ("Figure", "Entry", "Unit", ours_name, "kit Liberty", "kit, our deck")
        body = [(figure.label, entry, figure.unit) + tuple(shown(value, figure.unit)
                                                          for value in values)
                for figure, entry, *values in rows]
        widths = [max(len(line[index]) for line in [header] + body) for index in range(6)]
        lines += ["", f"{ours_name} beside {kit_name}"]
        for line in [header] + body:
            lines.append("  ".join(line[index].ljust(widths[index]) if index < 3
                                   else line[index].rjust(widths[index])
                                   for index in range(6)))
        lines += [f"note: {note}" for note in notes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--charz", type=Path, default=OUT)
    parser.add_argument("--pdk-root", type=Path, default=None)
    parser.add_argument("--out", type=Path, default=DOCS, help="folder for the documents")
    parser.add_argument("--pairs", action="store_true",
                        help="print ours beside the kit's cells at tt and write nothing")
    parser.add_argument("--liberty", type=Path, default=None,
                        help="our Liberty for --pairs (default build/lib, else lib)")
    parser.add_argument("--lef", type=Path, default=LEF, help="our LEF folder for --pairs")
    args = parser.parse_args(argv)
    try:
        if args.pairs:
            print(pairs(PAIR_CORNER, args.liberty, args.charz, args.pdk_root, args.lef), end="")
            return 0
        texts = {args.out / f"reference_{short_name(cell)}.rst":
                 build(charz=args.charz, pdk_root=args.pdk_root, cell=cell)
                 for cell in REFERENCE}
    except ComparisonError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
        print(f"{path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
