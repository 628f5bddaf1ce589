"""Region helpers for comparing .mag geometry in Magic units."""

import klayout.db as kdb


def region(boxes):
    merged = kdb.Region()
    for box in boxes:
        merged.insert(kdb.Box(*box))
    return merged.merged()


def layer_regions(layers):
    return {name: region(boxes) for name, boxes in layers.items()}


def same_area(a, b):
    return (a ^ b).is_empty()
