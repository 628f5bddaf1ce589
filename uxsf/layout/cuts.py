"""Licon columns in diffusion and the rail mcons, audited from a cell's GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from uxsf import template

R = template.RULES
COMMAND = "python -m uxsf.layout.cuts"

BOUNDARY = (235, 4)
AREAID = template.LAYERS["areaid.sc"].gds

# licon.2
LICON_SPACE = 0.17
PITCH = R["licon"] + LICON_SPACE

RAILS = (("VGND", 0), ("VPWR", 1))


class CutError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    x: float
    y0: float
    y1: float
    kind: str
    cuts: tuple
    fit: int

    @property
    def count(self):
        return len(self.cuts)

    @property
    def short(self):
        return self.count < self.fit


@dataclass(frozen=True)
class MissingMcon:
    rail: str
    site: int
    x0: float
    x1: float


@dataclass(frozen=True)
class Audit:
    cell: str
    columns: tuple
    missing: tuple

    @property
    def short(self):
        return [column for column in self.columns if column.short]


# interval sets, closed intervals of integer dbu

def merged_spans(spans):
    result = []
    for low, high in sorted(spans):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def y_spans(region):
    return merged_spans((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())


def complement(spans, low, high):
    free, at = [], low
    for start, end in spans:
        if start > at:
            free.append((at, start))
        at = max(at, end)
    if at < high:
        free.append((at, high))
    return free


def intersect(first, second):
    result = []
    for a0, a1 in first:
        for b0, b1 in second:
            low, high = max(a0, b0), min(a1, b1)
            if low <= high:
                result.append((low, high))
    return merged_spans(result)


def without_open(spans, holes):
    """Remove open intervals from closed ones, so a touching end is kept."""
    for hole_low, hole_high in holes:
        kept = []
        for low, high in spans:
            if hole_high <= low or hole_low >= high:
                kept.append((low, high))
                continue
            if low <= hole_low:
                kept.append((low, hole_low))
            if hole_high <= high:
                kept.append((hole_high, high))
        spans = kept
    return spans


def shrunk(spans, below, above):
    """Positions of a cut's lower edge with room below and above it inside a span."""
    return [(low + below, high - above) for low, high in spans if low + below <= high - above]


def greedy_count(spans, pitch):
    """Most cuts at least one pitch apart, placing each as low as it will go."""
    count, last = 0, None
    for low, high in spans:
        at = low if last is None else max(low, last + pitch)
        while at <= high:
            count += 1
            last = at
            at += pitch
    return count


# reading the cell

def load(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise CutError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CutError(f"{path}: cannot read it as GDS ({error})") from None

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)[:5]) or "none"
            raise CutError(f"{path} has {len(tops)} top cells ({names}), so a cell must be named")
        return layout, tops[0]
    found = layout.cell(cell)
    if found is None:
        raise CutError(f"{path} has no cell {cell}")
    return layout, found


class Grid:
    def __init__(self, dbu):
        self.dbu = dbu

    def units(self, value):
        count = value / self.dbu
        if abs(count - round(count)) > 1e-6:
            raise CutError(f"{value} um is not a whole number of {self.dbu} um database units")
        return round(count)

    def um(self, value):
        return round(value * self.dbu, 6)


def layer_region(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


class Geometry:
    """Diffusion and gates of one cell, asked about one column's x at a time."""

    def __init__(self, layout, cell, grid):
        self.grid = grid
        self.regions = {name: layer_region(layout, cell, layer.gds)
                        for name, layer in template.LAYERS.items()}
        self.diff = self.regions["diff"]
        self.gate = self.diff & self.regions["poly"]
        box = self.diff.bbox()
        margin = grid.units(1.0)
        self.low, self.high = box.bottom - margin, box.top + margin

    def strip(self, x0, x1, margin):
        return kdb.Region(kdb.Box(x0 - margin, self.low, x1 + margin, self.high))

    def in_diff(self, x0, x1, margin):
        """Spans of y where the strip across [x0 - margin, x1 + margin] is all diffusion."""
        outside = self.strip(x0, x1, margin) - self.diff
        return complement(y_spans(outside), self.low, self.high)

    def gates(self, x0, x1, margin):
        return y_spans(self.strip(x0, x1, margin) & self.gate)

    def check_grid(self):
        step = self.grid.units(template.MAG_UNIT_UM)
        for name in ("diff", "poly", "licon1"):
            off = self.regions[name].grid_check(step, step)
            if not off.is_empty():
                point = off.bbox().center()
                raise CutError(f"{name} is off the {template.MAG_UNIT_UM} um grid near "
                               f"x {self.grid.um(point.x):.3f}, y {self.grid.um(point.y):.3f}")

    def kind(self, box):
        cut = kdb.Region(box)
        for name, kind in (("psdm", "p"), ("nsdm", "n")):
            if not (cut & self.regions[name]).is_empty():
                return kind
        if self.regions["nwell"].is_empty():
            return ""
        return "p" if (cut - self.regions["nwell"]).is_empty() else "n"


class Place:
    """Where cuts of one column x can go, by the enclosure and gate spacing rules."""

    def __init__(self, geometry, x0, x1, gate_space):
        grid = geometry.grid
        self.height = grid.units(R["licon"])
        self.enclosure = grid.units(R["licon_diff_enclosure"])
        self.enclosure_end = grid.units(R["licon_diff_enclosure_end"])
        self.gate_space = grid.units(gate_space)
        self.pitch = grid.units(PITCH)

        # The run takes 0.04 um of diff at the sides and the gate spacing only against
        # gates. A 0.055 um strip of diff would rule out every end column.
        self.diff = geometry.in_diff(x0, x1, self.enclosure)
        self.gates = geometry.gates(x0, x1, self.gate_space)
        self.runs = without_open(self.diff, self.gates)

        # licon.5c, 0.06 on both sides or on both ends
        sides = shrunk(geometry.in_diff(x0, x1, self.enclosure_end), 0, self.height)
        ends = shrunk(geometry.in_diff(x0, x1, 0), self.enclosure_end,
                      self.enclosure_end + self.height)
        self.enclosed = merged_spans(sides + ends)

    def run(self, y0, y1):
        for low, high in self.runs:
            if low <= y0 and y1 <= high:
                return low, high
        return None

    def fit(self, run):
        spans = shrunk(self.diff, self.enclosure, self.enclosure + self.height)
        spans = intersect(spans, shrunk([run], 0, self.height))
        spans = without_open(spans, [(low - self.gate_space - self.height, high + self.gate_space)
                                     for low, high in self.gates])
        return greedy_count(intersect(spans, self.enclosed), self.pitch)


def diffusion_cuts(geometry, grid):
    cuts = []
    size = grid.units(R["licon"])
    for polygon in geometry.regions["licon1"].each():
        box = polygon.bbox()
        cut = kdb.Region(polygon)
        if (cut & geometry.diff).is_empty():
            continue
        where = f"licon at x {grid.um(box.center().x):.3f}, y {grid.um(box.center().y):.3f}"
        if not (cut - geometry.diff).is_empty():
            raise CutError(f"{where} straddles the edge of diff")
        if not polygon.is_box() or box.width() != size or box.height() != size:
            raise CutError(f"{where} on diff is not a {R['licon']} um square")
        cuts.append(box)
    return sorted(cuts, key=lambda box: (box.left, box.bottom))


def columns(geometry, grid, cuts, gate_space):
    places, groups = {}, {}
    for box in cuts:
        key = (box.left, box.right)
        if key not in places:
            places[key] = Place(geometry, *key, gate_space)
        run = places[key].run(box.bottom, box.top)
        if run is None:
            raise CutError(
                f"licon at x {grid.um(box.center().x):.3f}, y {grid.um(box.center().y):.3f} has "
                f"less than {R['licon_diff_enclosure']} um of diff at a side or is within "
                f"{gate_space} um of a gate")
        groups.setdefault(key + run, []).append(box)

    found = []
    for (x0, x1, low, high), boxes in sorted(groups.items()):
        found.append(Column(
            x=grid.um((x0 + x1) / 2), y0=grid.um(low), y1=grid.um(high),
            kind=geometry.kind(boxes[0]),
            cuts=tuple(grid.um(box.center().y) for box in boxes),
            fit=places[(x0, x1)].fit((low, high))))
    return found


def boundary(layout, cell):
    for gds in (BOUNDARY, AREAID):
        region = layer_region(layout, cell, gds)
        if not region.is_empty():
            return region.bbox()
    raise CutError(f"no boundary on {BOUNDARY[0]}/{BOUNDARY[1]} or {AREAID[0]}/{AREAID[1]}")


def missing_rail_mcons(geometry, grid, frame):
    site = grid.units(template.SITE_WIDTH)
    if frame.width() % site:
        raise CutError(f"the boundary is {grid.um(frame.width())} um wide, "
                       f"not a whole number of {template.SITE_WIDTH} um sites")
    offset = grid.units(template.RAIL_VIA_OFFSET)
    size = grid.units(R["mcon"])
    half = size // 2
    landed = geometry.regions["mcon"] & geometry.regions["li1"]

    missing = []
    for rail, top in RAILS:
        y = frame.top if top else frame.bottom
        for index in range(frame.width() // site):
            x = frame.left + index * site + offset
            box = kdb.Box(x, y - half, x + size, y - half + size)
            if not (kdb.Region(box) - landed).is_empty():
                missing.append(MissingMcon(rail, index, grid.um(x - frame.left),
                                           grid.um(x + size - frame.left)))
    return missing


def audit(gds_path, cell=None, gate_space=R["licon_gate_space"]):
    layout, found = load(gds_path, cell)
    try:
        grid = Grid(layout.dbu)
        geometry = Geometry(layout, found, grid)
        if geometry.diff.is_empty():
            raise CutError("no diff")
        geometry.check_grid()
        cuts = diffusion_cuts(geometry, grid)
        if not cuts:
            raise CutError("no licon on diff")
        found_columns = columns(geometry, grid, cuts, gate_space)
        missing = missing_rail_mcons(geometry, grid, boundary(layout, found))
    except CutError as error:
        raise CutError(f"{gds_path}: {found.name}: {error}") from None
    return Audit(found.name, tuple(found_columns), tuple(missing))


def short_columns(gds_path, cell=None, gate_space=R["licon_gate_space"]):
    return audit(gds_path, cell, gate_space).short


# command line

def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def report(audits, out):
    short = missing = 0
    for result in audits:
        print(f"{result.cell}: {plural(len(result.columns), 'column')}, {len(result.short)} short, "
              f"{plural(len(result.missing), 'rail mcon')} missing", file=out)
        for column in result.short:
            kind = f" ({column.kind})" if column.kind else ""
            print(f"  short column at x {column.x:.3f}{kind}, diffusion y {column.y0:.3f} to "
                  f"{column.y1:.3f}: {plural(column.count, 'cut')}, {column.fit} fit", file=out)
        for gap in result.missing:
            print(f"  {gap.rail} rail: no mcon in site {gap.site} (x {gap.x0:.3f} to {gap.x1:.3f})",
                  file=out)
        short += len(result.short)
        missing += len(result.missing)
    print(f"{plural(short, 'short column')} and {plural(missing, 'missing rail mcon')} "
          f"in {plural(len(audits), 'cell')}", file=out)
    return short + missing


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Report short licon columns and missing rail mcons.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", action="append",
                        help="cell to audit, for a GDS with several top cells; may be repeated")
    parser.add_argument("--gate-space", type=float, default=R["licon_gate_space"],
                        help="licon to gate spacing in um (default %(default)s, the kit's "
                             "standard-cell gates take 0.05)")
    args = parser.parse_args(argv)
    try:
        audits = [audit(path, cell, args.gate_space)
                  for path in args.gds for cell in (args.cell or [None])]
    except CutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if report(audits, sys.stdout) else 0


if __name__ == "__main__":
    sys.exit(main())
