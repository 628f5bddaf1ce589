import re
from pathlib import Path

import pytest

from uxsf import template
from uxsf.cells import GENERATORS

DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s+(.*)$")


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            if not match:
                raise ValueError(f"unreadable device line {line!r}")
            params = dict(item.split("=") for item in match[2].split())
            found.append((match[1], float(params["w"]), float(params["l"])))
    return found


def rule_breaks(found):
    breaks = []
    for model, width, length in found:
        device = template.DEVICES.get(model)
        if device is None:
            breaks.append(f"{model} is not in the device rules")
            continue
        if width < device.min_w - 1e-9 or length < device.min_l - 1e-9:
            breaks.append(f"{model} w={width} l={length} is under its minimum")
        if model == "sky130_fd_pr__nfet_01v8" and width < template.SPECIAL_NFET_BELOW - 1e-9:
            breaks.append(f"nfet of w={width} extracts as special_nfet_01v8")
    return breaks


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_schematic_keeps_the_device_rules(cell):
    found = devices(Path(f"cells/{cell}.cdl").read_text())
    assert found
    assert rule_breaks(found) == []


def test_narrow_plain_nfet_is_refused():
    assert rule_breaks([("sky130_fd_pr__nfet_01v8", 0.41, 0.15)])
    assert rule_breaks([("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)]) == []
    assert rule_breaks([("sky130_fd_pr__special_nfet_01v8", 0.35, 0.15)])


def test_short_lvt_pfet_and_unknown_model_are_refused():
    assert rule_breaks([("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.34)])
    assert rule_breaks([("sky130_fd_pr__nokit_fet", 0.42, 0.15)])


def test_unreadable_device_line_fails():
    with pytest.raises(ValueError):
        devices("XM1 A B sky130_fd_pr__nfet_01v8 w=0.42\n")
