"""Magic .mag writer for sky130A standard cells."""

from dataclasses import dataclass, field

import klayout.db as kdb

from uxsf import template

# Magic keeps contacts as their own tile types, so each plane is written
# with the contacts cut out of the layers around them.
PLANES = {
    "well": ["nwell", "pwell"],
    "active": ["ndiffc", "pdiffc", "polycont", "scnmos", "scpmos", "scpmoshvt", "nmoslvt",
               "ndiff", "pdiff", "poly"],
    "locali": ["viali", "locali"],
    "metal1": ["viali", "metal1"],
}
CONTACT_CUTS = {
    "locali": ["ndiffc", "pdiffc", "polycont", "viali"],
    "metal1": ["viali"],
}
WRITE_ORDER = ["nwell", "pwell", "scnmos", "scpmos", "scpmoshvt", "nmoslvt", "ndiff", "pdiff",
               "ndiffc", "pdiffc", "poly", "polycont", "locali", "viali", "metal1"]
LABEL_LAYERS = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}


class MagError(ValueError):
    pass


@dataclass
class Port:
    name: str
    layer: str
    box: tuple
    index: int
    direction: str
    use: str = "signal"
    shape: str = ""


@dataclass
class Cell:
    name: str
    width: float
    height: float = template.CELL_HEIGHT
    shapes: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in WRITE_ORDER:
            raise MagError(f"unknown Magic type {layer}")
        if x1 <= x0 or y1 <= y0:
            raise MagError(f"empty {layer} rectangle {x0} {y0} {x1} {y1}")
        box = tuple(template.to_units(v) for v in (x0, y0, x1, y1))
        self.shapes.setdefault(layer, kdb.Region()).insert(kdb.Box(*box))

    def port(self, name, layer, box, direction, use="signal", shape=""):
        self.ports.append(Port(name, layer, box, 0, direction, use, shape))

    def port_order(self):
        """Ports are numbered in name order, as the kit's cells and our CDL list them."""
        return sorted({p.name for p in self.ports})

    def label(self, name, layer, box):
        """A plain label, such as an inner node that a bench probes."""
        self.labels.append((name, layer, box))


def _planes(cell):
    claimed = {}
    for plane, order in PLANES.items():
        taken = kdb.Region()
        for layer in order:
            region = cell.shapes.get(layer, kdb.Region()).merged()
            if layer in ("locali", "metal1"):
                for cut in CONTACT_CUTS[plane]:
                    region -= cell.shapes.get(cut, kdb.Region())
            else:
                region -= taken
            taken += region
            if layer not in claimed:
                claimed[layer] = region
            else:
                claimed[layer] += region
    return claimed


def rectangles(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise MagError(f"non-rectangular piece {polygon}")
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes, key=lambda b: (b[1], b[0]))


def render(cell, timestamp=0):
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {timestamp}"]
    claimed = _planes(cell)
    for layer in WRITE_ORDER:
        region = claimed.get(layer)
        if region is None or region.is_empty():
            continue
        lines.append(f"<< {layer} >>")
        lines.extend("rect {} {} {} {}".format(*box) for box in rectangles(region))

    lines.append("<< labels >>")
    order = cell.port_order()
    for port in cell.ports:
        port.index = order.index(port.name) + 1
        magic_layer = LABEL_LAYERS[port.layer]
        box = " ".join(str(template.to_units(v)) for v in port.box)
        lines.append(f"flabel {magic_layer} s {box} 0 FreeSans 200 0 0 0 {port.name}")
        tail = " abutment" if port.shape == "abutment" else ""
        lines.append(f"port {port.index} nsew {port.use} {port.direction}{tail}")
    for name, layer, box in cell.labels:
        units = " ".join(str(template.to_units(v)) for v in box)
        lines.append(f"flabel {LABEL_LAYERS[layer]} s {units} 0 FreeSans 100 0 0 0 {name}")

    lines.append("<< properties >>")
    bbox = [0, 0, template.to_units(cell.width), template.to_units(cell.height)]
    props = {
        "FIXED_BBOX": " ".join(map(str, bbox)),
        "LEFclass": "CORE",
        "LEFsite": template.SITE,
        "LEFsymmetry": "X Y R90",
    }
    props.update(cell.properties)
    for key, value in props.items():
        lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def mask_hints(boxes):
    return " ".join(str(template.to_units(v)) for box in boxes for v in box)


def parse(text):
    """Read back the rectangles and ports of a .mag that render wrote."""
    lines = text.splitlines()
    if not lines or lines[0] != "magic":
        raise MagError("not a .mag file")
    layers, ports, properties = {}, [], {}
    section = None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("<< ") and line.endswith(" >>"):
            section = line[3:-3]
            if section == "end":
                return layers, ports, properties
            continue
        words = line.split()
        if section in (None,):
            continue
        if section == "labels":
            if words[0] == "flabel":
                ports.append({"layer": words[1], "name": words[-1],
                              "box": tuple(int(v) for v in words[3:7])})
            elif words[0] == "port":
                ports[-1]["port"] = int(words[1])
            continue
        if section == "properties":
            if words[0] != "string" or len(words) < 3:
                raise MagError(f"line {number}: bad property {line!r}")
            properties[words[1]] = " ".join(words[2:])
            continue
        if words[0] != "rect" or len(words) != 5:
            raise MagError(f"line {number}: expected a rect in {section}, got {line!r}")
        layers.setdefault(section, []).append(tuple(int(v) for v in words[1:]))
    raise MagError("no << end >> line")
