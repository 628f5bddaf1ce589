"""Horizontal met1 tracks that reach each li1 pin of a cell, ours against the kit's."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEF_DIR = ROOT / "lef"
COMMAND = "python -m uxsf.views.tracks"

KIT = {
    "ux_dff_tg_1": "sky130_fd_sc_hd__dfxtp_1",
    "ux_dff_hard_1": "sky130_fd_sc_hd__dfxtp_1",
    "ux_dff_c2mos_1": "sky130_fd_sc_hd__dfxtp_1",
    "ux_sync2_1": "sky130_fd_sc_hd__dfxtp_1",
    "ux_clkbuf_4": "sky130_fd_sc_hd__clkbuf_4",
    "ux_inv_1": "sky130_fd_sc_hd__inv_1",
    "ux_buf_2": "sky130_fd_sc_hd__buf_2",
}

# sky130hd met1 tracks, um
TRACK_OFFSET = 0.17
TRACK_PITCH = 0.34

# L1M1_PR, um
MCON = 0.17
PAD = (0.29, 0.23)
PADS = (PAD, PAD[::-1])
MET1_SPACING = 0.14
GRID = 0.005

# LEF numbers sit on the 5 nm grid, so this only absorbs the float error of sums
EPS = 1e-6

SUPPLY_USES = ("POWER", "GROUND")


class TrackError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def distance(self, other):
        dx = max(0.0, other.x1 - self.x2, self.x1 - other.x2)
        dy = max(0.0, other.y1 - self.y2, self.y1 - other.y2)
        return math.hypot(dx, dy)


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)

    @property
    def signal(self):
        return self.use not in SUPPLY_USES

    def rects(self, layer):
        return [rect for shape_layer, rect in self.shapes if shape_layer == layer]


@dataclass
class Macro:
    name: str
    height: float
    pins: dict
    obstructions: dict

    def pin(self, name):
        if name not in self.pins:
            raise TrackError(f"{self.name} has no PIN {name}")
        return self.pins[name]


def kit_lef(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


# LEF reader

def statements(lines, start):
    """(line number, tokens) from start on, comments and blank lines dropped."""
    for number in range(start, len(lines)):
        tokens = lines[number].split("#", 1)[0].split()
        if tokens:
            yield number + 1, tokens


def rect(tokens, where):
    values = tokens[1:]
    if values[:1] == ["MASK"]:
        values = values[2:]
    if len(values) != 5 or values[4] != ";":
        raise TrackError(f"{where}: RECT does not parse: {' '.join(tokens)}")
    try:
        x1, y1, x2, y2 = (float(value) for value in values[:4])
    except ValueError:
        raise TrackError(f"{where}: RECT does not parse: {' '.join(tokens)}")
    return Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def read_macro(lef_path, name):
    path = Path(lef_path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrackError(f"cannot read LEF {path}: {error.strerror or error}")
    starts = [number for number, tokens in statements(lines, 0) if tokens == ["MACRO", name]]
    if not starts:
        raise TrackError(f"{path} has no MACRO {name}")

    height = None
    pins = {}
    obstructions = {}
    pin = None
    layer = None
    block = "MACRO"
    for number, tokens in statements(lines, starts[0]):
        where = f"{path}:{number}"
        keyword = tokens[0]

        # a block left open runs into the next one's keyword or END
        if block == "MACRO":
            if keyword == "PIN" and len(tokens) == 2:
                pin = Pin(tokens[1])
                pins[pin.name] = pin
                block = "PIN"
            elif tokens == ["OBS"]:
                block, layer = "OBS", None
            elif tokens == ["END", name]:
                break
            elif keyword in ("MACRO", "END"):
                raise TrackError(f"{where}: MACRO {name} is not terminated")
            elif keyword == "SIZE":
                try:
                    height = float(tokens[3])
                except (IndexError, ValueError):
                    raise TrackError(f"{where}: SIZE does not parse: {' '.join(tokens)}")
        elif block == "PIN":
            if tokens == ["PORT"]:
                block, layer = "PORT", None
            elif tokens == ["END", pin.name]:
                block = "MACRO"
            elif keyword in ("PIN", "OBS", "MACRO", "END"):
                raise TrackError(f"{where}: PIN {pin.name} is not terminated")
            elif keyword in ("DIRECTION", "USE") and len(tokens) > 1:
                setattr(pin, keyword.lower(), tokens[1])
        else:
            if tokens == ["END"]:
                block = "PIN" if block == "PORT" else "MACRO"
            elif keyword in ("PIN", "OBS", "MACRO", "END", "PORT"):
                owner = f"PIN {pin.name}" if block == "PORT" else f"OBS of {name}"
                raise TrackError(f"{where}: {owner} is not terminated")
            elif keyword == "LAYER" and len(tokens) > 1:
                layer = tokens[1]
            elif keyword == "RECT":
                if layer is None:
                    raise TrackError(f"{where}: RECT before any LAYER")
                shape = rect(tokens, where)
                if block == "PORT":
                    pin.shapes.append((layer, shape))
                else:
                    obstructions.setdefault(layer, []).append(shape)
            elif keyword in ("POLYGON", "VIA"):
                # skipping it would hide a blockage and overcount tracks
                raise TrackError(f"{where}: {keyword} shapes are not read")
    else:
        owner = {"MACRO": f"MACRO {name}", "OBS": f"OBS of {name}"}.get(block, f"PIN {pin.name}")
        raise TrackError(f"{path}: {owner} is not terminated")

    if height is None:
        raise TrackError(f"{path}: MACRO {name} has no SIZE")
    return Macro(name, height, pins, obstructions)


# tracks

def track_values(height):
    values = []
    m = 0
    while TRACK_OFFSET + TRACK_PITCH * m <= height + EPS:
        values.append(round(TRACK_OFFSET + TRACK_PITCH * m, 3))
        m += 1
    return values


def centres(shape):
    """mcon centres on the grid that keep the mcon inside the rectangle in x."""
    first = math.ceil((shape.x1 + MCON / 2 - EPS) / GRID)
    last = math.floor((shape.x2 - MCON / 2 + EPS) / GRID)
    return [k * GRID for k in range(first, last + 1)]


def clear(x, y, blockers):
    for width, height in PADS:
        pad = Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if all(pad.distance(blocker) >= MET1_SPACING - EPS for blocker in blockers):
            return True
    return False


def reached(macro, name):
    pin = macro.pin(name)
    blockers = list(macro.obstructions.get("met1", []))
    for other in macro.pins.values():
        if other is not pin:
            blockers += other.rects("met1")

    found = []
    for y in track_values(macro.height):
        for shape in pin.rects("li1"):
            inside = (shape.y1 <= y - MCON / 2 + EPS and y + MCON / 2 <= shape.y2 + EPS)
            if inside and any(clear(x, y, blockers) for x in centres(shape)):
                found.append(y)
                break
    return found


def tracks(lef_path, macro, pin):
    return reached(read_macro(lef_path, macro), pin)


def count(lef_path, macro, pin):
    return len(tracks(lef_path, macro, pin))


# the table

@dataclass
class Row:
    cell: str
    pin: str
    ours: list
    kit_cell: str
    kit: int

    @property
    def short(self):
        return len(self.ours) < self.kit


def compare(lef_dir=LEF_DIR, pdk_root=None):
    kit_path = kit_lef(pdk_root)
    kit_cells = {}
    rows = []
    for cell, kit_cell in KIT.items():
        ours = read_macro(Path(lef_dir) / f"{cell}.lef", cell)
        if kit_cell not in kit_cells:
            kit_cells[kit_cell] = read_macro(kit_path, kit_cell)
        kit = kit_cells[kit_cell]
        missing = [pin.name for pin in kit.pins.values()
                   if pin.signal and pin.name not in ours.pins]
        if missing:
            raise TrackError(f"{cell} has no PIN {' '.join(missing)} of {kit_cell}")
        for pin in ours.pins.values():
            if pin.signal:
                rows.append(Row(cell, pin.name, reached(ours, pin.name), kit_cell,
                                len(reached(kit, pin.name))))
    return rows


def table(rows):
    header = ("Cell", "Pin", "Ours", "Track y (um)", "Kit cell", "Kit", "Met")
    lines = [(row.cell, row.pin, str(len(row.ours)),
              " ".join(f"{y:.2f}" for y in row.ours) or "-", row.kit_cell, str(row.kit),
              "no" if row.short else "yes")
             for row in rows]
    widths = [max(len(line[column]) for line in [header] + lines)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(texts) for texts in lines] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--lef-dir", type=Path, default=LEF_DIR)
    parser.add_argument("--pdk-root", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        rows = compare(args.lef_dir, args.pdk_root)
    except TrackError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    short = sum(row.short for row in rows)
    print(f"{short} of {len(rows)} signal pins short of the kit's count")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
