import klayout.db as db

from . import kit
from .errors import ParameterError
from .pattern import DUMMY

PITCH = 6.7
GAP = 0.4
TRACK_SPACE = 0.3
COLLECTOR_WIDTH = 1.0
BASE_WIDTH = 0.5
ROW_GAP = 0.4
COLLECTOR_STUB = 0.9
BASE_STUB = 0.28
EMITTER_REACH = 3.0
EMITTER_SPLIT = 0.13
STRAP_WIDTH = 1.0
STRAP_SPACE = 0.5
SUBSTRATE = "SUB"

# CURRENT LIMITS
# Kit current densities at 105 C, in mA per um of width or per cut.

METAL1_MA_PER_UM = 1.0
METAL2_MA_PER_UM = 2.0
VIA_MA = 0.4


def unit(layout):
    existing = layout.cell(kit.NPN_CELL)
    if existing is not None:
        return existing
    source = db.Layout()
    source.read(str(kit.primitive_gds()))
    if source.cell(kit.NPN_CELL) is None:
        raise kit.KitError(f"kit: {kit.NPN_CELL} is missing from {kit.primitive_gds()}")
    target = layout.create_cell(kit.NPN_CELL)
    target.copy_tree(source.cell(kit.NPN_CELL))
    return target


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def unit_current_limit_ma():
    collector = min(COLLECTOR_STUB * METAL1_MA_PER_UM, 4 * VIA_MA)
    emitter = 3 * VIA_MA
    return min(collector, emitter)


class Array:
    def __init__(self, drawing, rows, devices, dummies=True):
        self.drawing = drawing
        self.rows = [DUMMY + row + DUMMY for row in rows] if dummies else list(rows)
        self.devices = devices
        self.columns = len(self.rows[0])
        self.tracks = {}
        self.units = []

    def terminals(self, letter):
        if letter == DUMMY:
            return (SUBSTRATE, SUBSTRATE, SUBSTRATE)
        return self.devices[letter]

    def plan(self):
        # Odd rows take the nets in reverse order, so that two-row patterns give each net an inner and an outer track.
        every = [self.terminals(letter) for text in self.rows for letter in text]
        canonical = [ordered(t[side] for t in every if t[side] != SUBSTRATE) for side in range(3)]
        top = 0.0
        self.row_y = []
        self.row_tracks = []
        for row, text in enumerate(self.rows):
            present = [self.terminals(letter) for letter in text]
            groups = []
            for side in range(3):
                nets = [net for net in canonical[side] if any(t[side] == net for t in present)]
                groups.append(nets[::-1] if row % 2 else nets)
            collectors, bases, emitters = groups
            # Substrate tracks on both sides of each group give every signal track the same neighbours.
            collectors = [SUBSTRATE] + collectors + [SUBSTRATE]
            bases = [SUBSTRATE] + bases + [SUBSTRATE]
            if len(emitters) > 2:
                raise ParameterError("pattern", f"a row may hold two emitter nets, row {row} holds {len(emitters)}")
            above = kit.NPN_EXTENT[3] + GAP + len(collectors) * (COLLECTOR_WIDTH + TRACK_SPACE) - TRACK_SPACE
            below = -kit.NPN_EXTENT[1] + GAP + len(bases) * (BASE_WIDTH + TRACK_SPACE) - TRACK_SPACE
            centre = top - above
            self.row_y.append(centre)
            self.row_tracks.append((collectors, bases, emitters))
            top = centre - below - ROW_GAP
        self.left = -PITCH / 2
        self.right = (self.columns - 1) * PITCH + PITCH / 2
        counts = {}
        for groups in self.row_tracks:
            for net in set(net for group in groups for net in group):
                counts[net] = counts.get(net, 0) + 1
        order = ordered(net for groups in self.row_tracks for group in groups for net in group)
        self.strapped = [net for net in order if net != SUBSTRATE and counts[net] > 1]
        first = self.right + 0.8 + STRAP_WIDTH / 2
        self.strap_x = {net: first + index * (STRAP_WIDTH + STRAP_SPACE) for index, net in enumerate(self.strapped)}

    def track_y(self, row, side, index):
        centre = self.row_y[row]
        if side == "collector":
            bottom = centre + kit.NPN_EXTENT[3] + GAP + index * (COLLECTOR_WIDTH + TRACK_SPACE)
            return bottom, bottom + COLLECTOR_WIDTH
        if side == "base":
            top = centre + kit.NPN_EXTENT[1] - GAP - index * (BASE_WIDTH + TRACK_SPACE)
            return top - BASE_WIDTH, top
        if len(self.row_tracks[row][2]) == 1:
            return centre - EMITTER_REACH, centre + EMITTER_REACH
        if index == 0:
            return centre - EMITTER_REACH, centre - EMITTER_SPLIT
        return centre + EMITTER_SPLIT, centre + EMITTER_REACH

    def draw(self):
        self.plan()
        npn = unit(self.drawing.layout)
        for row, text in enumerate(self.rows):
            collectors, bases, emitters = self.row_tracks[row]
            y0 = self.row_y[row]
            for column, letter in enumerate(text):
                x0 = column * PITCH
                self.drawing.cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x0, y0)))
                collector, base, emitter = self.terminals(letter)
                self.units.append((letter, collector, base, emitter))
                self.collector_stub(x0, y0, row, collectors.index(collector))
                if letter == DUMMY:
                    self.short_dummy(x0, y0)
                else:
                    self.base_stub(x0, y0, row, bases.index(base))
                    self.emitter_vias(x0, y0, row, emitters.index(emitter))
            self.draw_tracks(row)
        self.draw_straps()
        return self

    def short_dummy(self, x0, y0):
        half = BASE_STUB / 2
        self.drawing.box(kit.METAL1, x0 - half, y0 + kit.NPN_BASE_M1[1], x0 + half, y0 + kit.NPN_COLLECTOR_M1[3])

    def collector_stub(self, x0, y0, row, index):
        bottom, top = self.track_y(row, "collector", index)
        half = COLLECTOR_STUB / 2
        self.drawing.box(kit.METAL1, x0 - half, y0 + kit.NPN_COLLECTOR_M1[1], x0 + half, top)
        self.drawing.via(0, x0, (bottom + top) / 2, columns=2, rows=2)

    def base_stub(self, x0, y0, row, index):
        bottom, top = self.track_y(row, "base", index)
        half = BASE_STUB / 2
        self.drawing.box(kit.METAL1, x0 - half, bottom, x0 + half, y0 + kit.NPN_BASE_M1[3])
        self.drawing.via(0, x0, (bottom + top) / 2)

    def emitter_vias(self, x0, y0, row, index):
        single = len(self.row_tracks[row][2]) == 1
        # Cuts stay on the kit's emitter Metal2, which is far smaller than the Metal3 track above it.
        y = y0 if single else y0 + (-0.45 if index == 0 else 0.45)
        self.drawing.via(1, x0, y, columns=3)

    def draw_tracks(self, row):
        collectors, bases, emitters = self.row_tracks[row]
        groups = [("collector", collectors, kit.METAL2), ("base", bases, kit.METAL2), ("emitter", emitters, kit.METAL3)]
        for side, nets, metal in groups:
            for index, net in enumerate(nets):
                bottom, top = self.track_y(row, side, index)
                right = self.right
                if net in self.strap_x:
                    right = self.strap_x[net] + STRAP_WIDTH / 2
                self.drawing.box(metal, self.left, bottom, right, top)
                self.tracks.setdefault(net, []).append((metal, self.left, bottom, right, top))
                if net in self.strap_x:
                    lower = 1 if metal == kit.METAL2 else 2
                    middle = (bottom + top) / 2
                    rows = 2 if top - bottom >= 0.9 else 1
                    self.drawing.via_stack(lower, 3, self.strap_x[net], middle, columns=2, rows=rows)

    def draw_straps(self):
        for net, x in self.strap_x.items():
            bottom = min(track[2] for track in self.tracks[net])
            top = max(track[4] for track in self.tracks[net])
            self.drawing.box(kit.METAL4, x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)

    def pin_box(self, net):
        metal, left, bottom, right, top = self.tracks[net][0]
        size = min(top - bottom, 1.0)
        middle = (bottom + top) / 2
        return metal, db.DBox(left + 0.1, middle - size / 2, left + 0.1 + size, middle + size / 2)

    def substrate_tracks(self):
        return list(self.tracks.get(SUBSTRATE, []))

    def bbox(self):
        return self.drawing.cell.dbbox()
