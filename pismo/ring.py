import math

import klayout.db as db

from . import kit
from .errors import ParameterError, length

ACTIV_WIDTH = 0.6
IMPLANT_OVERLAP = 0.1
WELL_ENCLOSURE = 0.5
RING_GRID = 0.01


class Ring:
    def __init__(self, kind, inner, width):
        self.kind = kind
        self.inner = inner
        self.width = width

    @property
    def outer(self):
        return self.inner.enlarged(self.width, self.width)

    @property
    def centre_line(self):
        half = self.width / 2
        return self.inner.enlarged(half, half)

    def sides(self):
        return frame_boxes(self.inner, self.outer)


def ring_box(box):
    # The ring's contacts are centred on its sides, so its sides must be whole multiples of 10 nm to keep them on the 5 nm grid.
    def down(value):
        return math.floor(value / RING_GRID + 1e-6) * RING_GRID

    def up(value):
        return math.ceil(value / RING_GRID - 1e-6) * RING_GRID

    return db.DBox(round(down(box.left), 3), round(down(box.bottom), 3), round(up(box.right), 3), round(up(box.top), 3))


def frame_boxes(inside, outside):
    return [
        db.DBox(outside.left, inside.top, outside.right, outside.top),
        db.DBox(outside.left, outside.bottom, outside.right, inside.bottom),
        db.DBox(outside.left, inside.bottom, inside.left, inside.top),
        db.DBox(inside.right, inside.bottom, outside.right, inside.top),
    ]


def draw_ring(drawing, kind, around, spacing=0.5, width=ACTIV_WIDTH):
    if kind not in ("p", "n"):
        raise ParameterError("kind", f"a guard ring is 'p' (substrate) or 'n' (n-well), not {kind!r}")
    # The ring's pSD reaches inside its Activ, and the group may end in pSD of its own.
    spacing = length("spacing", spacing, kit.RULES["pSD.b"] + IMPLANT_OVERLAP)
    width = length("width", width, kit.RULES["Cnt.a"] + 2 * kit.RULES["Cnt.c"])
    if kind == "n":
        spacing = max(spacing, WELL_ENCLOSURE + kit.RULES["NW.f"])
    inner = around.enlarged(spacing, spacing)
    ring = Ring(kind, inner, width)
    for side in ring.sides():
        drawing.box(kit.ACTIV, side.left, side.bottom, side.right, side.top)
        drawing.box(kit.METAL1, side.left, side.bottom, side.right, side.top)
    inner_line, outer_line = ring.inner, ring.outer
    margin = width + kit.RULES["Cnt.b"]
    drawing.contacts(outer_line.left, inner_line.top, outer_line.right, outer_line.top)
    drawing.contacts(outer_line.left, outer_line.bottom, outer_line.right, inner_line.bottom)
    drawing.contacts(outer_line.left, outer_line.bottom + margin, inner_line.left, outer_line.top - margin)
    drawing.contacts(inner_line.right, outer_line.bottom + margin, outer_line.right, outer_line.top - margin)
    if kind == "p":
        implant = inner.enlarged(-IMPLANT_OVERLAP, -IMPLANT_OVERLAP)
        outside = ring.outer.enlarged(IMPLANT_OVERLAP, IMPLANT_OVERLAP)
        frame(drawing, kit.PSD, implant, outside)
    else:
        well_inside = inner.enlarged(-WELL_ENCLOSURE, -WELL_ENCLOSURE)
        well_outside = ring.outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
        frame(drawing, kit.NWELL, well_inside, well_outside)
    return ring


def frame(drawing, layer, inside, outside):
    for side in frame_boxes(inside, outside):
        drawing.box(layer, side.left, side.bottom, side.right, side.top)


def bounds(ring):
    if ring.kind == "p":
        return ring.outer.enlarged(IMPLANT_OVERLAP, IMPLANT_OVERLAP)
    return ring.outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
