"""Cell area from the LEF outline, held to the specification's area rows."""

import re
import tomllib
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class AreaError(ValueError):
    pass


def outline_area(lef_path):
    path = Path(lef_path)
    if not path.is_file():
        raise AreaError(f"no LEF at {path}")
    sizes = SIZE.findall(path.read_text())
    if len(sizes) != 1:
        raise AreaError(f"{path} has {len(sizes)} SIZE lines, expected one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise AreaError(f"{path} has an unreadable SIZE {sizes[0]}")
    return width * height


def area_limits(limits_path):
    """Area rows of the limits file, as {cell: max um2}."""
    rows = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    limits = {}
    for row in rows:
        cell, _, quantity = row.get("figure", "").partition(".")
        if quantity == "area_um2":
            if "max" not in row:
                raise AreaError(f"area row {row.get('name')} has no max")
            limits[cell] = float(row["max"])
    return limits


def check(lef_path, max_um2):
    """Return the outline area, or raise if it is over the limit."""
    area = outline_area(lef_path)
    if area > max_um2 + 1e-9:
        raise AreaError(f"{lef_path}: {area:.4f} um2 is over the limit of {max_um2} um2")
    return area
