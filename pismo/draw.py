import math

import klayout.db as db

from . import kit


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def label(self, metal, name, box):
        self.box(kit.pin_layer(metal), box.left, box.bottom, box.right, box.top)
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(*kit.pin_layer(metal))).insert(text)
        self.cell.shapes(self.layout.layer(*kit.text_layer(metal))).insert(text)

    def via(self, lower, x, y, columns=1, rows=1):
        size = kit.RULES["V1.a"]
        pitch = size + kit.RULES["V1.b"]
        enclosure = kit.RULES["V1.c1"]
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        left, bottom = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                cut_x = left + column * pitch
                cut_y = bottom + row * pitch
                self.box(kit.VIAS[lower], cut_x, cut_y, cut_x + size, cut_y + size)
        # Landing pads hold at least the minimum metal area for a single cut.
        half_x = max(width / 2 + enclosure, 0.2)
        half_y = max(height / 2 + enclosure, 0.2)
        self.box(kit.METALS[lower], x - half_x, y - half_y, x + half_x, y + half_y)
        self.box(kit.METALS[lower + 1], x - half_x, y - half_y, x + half_x, y + half_y)

    def via_stack(self, lower, upper, x, y, columns=1, rows=1):
        for index in range(lower, upper):
            self.via(index, x, y, columns, rows)

    def contacts(self, x1, y1, x2, y2):
        size = kit.RULES["Cnt.a"]
        pitch = size + kit.RULES["Cnt.b"] + 0.02
        margin = kit.RULES["Cnt.c"] + 0.1
        horizontal = (x2 - x1) >= (y2 - y1)
        start, stop = (x1, x2) if horizontal else (y1, y2)
        middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
        span = stop - start - 2 * margin - size
        if span < 0:
            return 0
        count = int(math.floor(span / pitch + 1e-9)) + 1
        first = start + (stop - start - (count - 1) * pitch) / 2
        for index in range(count):
            along = first + index * pitch
            if horizontal:
                self.box(kit.CONT, along - size / 2, middle - size / 2, along + size / 2, middle + size / 2)
            else:
                self.box(kit.CONT, middle - size / 2, along - size / 2, middle + size / 2, along + size / 2)
        return count


def snap(value, grid=0.005):
    return round(value / grid) * grid
