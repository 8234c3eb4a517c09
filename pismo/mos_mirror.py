import math
import re
import string
from dataclasses import dataclass

import klayout.db as db

from . import kit
from .cell import Cell, Pin
from .draw import Drawing
from .errors import ParameterError, whole_number
from .pcell import kit_pcell, number_text
from .ring import bounds, draw_ring, ring_box

GATPOLY = (5, 0)
THICK_OXIDE = (44, 0)

GRID = 0.005
FINE_GRID = 0.01
MOST_WIDTH = 10.0
MOST_LENGTH = 10.0
MOST_FINGERS = 64
MOST_OUTPUTS = 8

# PLACEMENT
# Distances in um. A finger is the kit's PCell with ng = 1, its Activ from x = 0 to 2 * SIDE + length.

SIDE = 0.34
NARROW_SIDE = 0.37
CONTACT_ACTIV = 0.3
STRIP = 0.16
STRIP_CENTRE = 0.15
FINGER_GAP = 0.4
GATE_DROP = 0.6
POLY_PAD = 0.3
POLY_OVERLAP = 0.05
ENDCAP = 0.18
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.3
TRACK_CLEARANCE = 0.9
TRACK_OVERHANG = 0.3
STRAP_WIDTH = 0.5
STRAP_GAP = 0.8
PIN_SIZE = 0.5
M1_WIDE_SPACE = 0.22
CONTACT_MARGIN = 0.11

RAIL = "S"
DUMMY = "x"


@dataclass(frozen=True)
class Device:
    pcell: str
    kind: str
    least_width: float
    least_length: float
    thick: bool


DEVICES = {
    "sg13_lv_nmos": Device("nmos", "n", 0.15, 0.13, False),
    "sg13_lv_pmos": Device("pmos", "p", 0.15, 0.13, False),
    "sg13_hv_nmos": Device("nmosHV", "n", 0.30, 0.45, True),
    "sg13_hv_pmos": Device("pmosHV", "p", 0.30, 0.40, True),
}


# KIT PCELLS

def finger_cell(layout, device, width, length):
    parameters = {"w": f"{number_text(width)}u", "l": f"{number_text(length)}u", "ng": "1"}
    proxy = kit_pcell(layout, device.pcell, parameters)
    index = layout.convert_cell_to_static(proxy.cell_index())
    layout.delete_cell(proxy.cell_index())
    cell = layout.cell(index)
    cell.name = f"{device.pcell}_w{number_text(width)}_l{number_text(length)}".replace(".", "p")

    # The placement below assumes the PCell's Activ and strips, so a changed kit stops here.
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.ACTIV))).bbox().to_dtype(layout.dbu)
    expected = (2 * side(width) + length, max(width, CONTACT_ACTIV))
    if abs(activ.width() - expected[0]) > 0.002 or abs(activ.height() - expected[1]) > 0.002:
        raise kit.KitError(f"kit: {device.pcell} Activ is {activ.width():.3f} x {activ.height():.3f} um, "
                           f"expected {expected[0]:.3f} x {expected[1]:.3f} um")
    return cell, activ


def side(width):
    # The kit draws a finger narrower than its contacts as a dogbone, with the gate 30 nm further out.
    return NARROW_SIDE if width < CONTACT_ACTIV else SIDE


# PARAMETERS

def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def size(parameter, value, least, most):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(parameter, f"must be a length in um, got {value!r}")
    if round(value, 3) < round(least, 3) or round(value, 3) > most:
        raise ParameterError(parameter, f"must lie from {least:g} um to {most:g} um, got {value}")
    if not on_grid(value, GRID):
        raise ParameterError(parameter, f"must lie on the {GRID * 1000:g} nm grid, got {value}")
    return round(float(value), 3)


def check_device(device):
    if device not in DEVICES:
        raise ParameterError("device", f"must be one of {', '.join(DEVICES)}, got {device!r}")
    return DEVICES[device]


def check_width(width, device):
    width = size("width", width, device.least_width, MOST_WIDTH)
    # The kit's PCells leave out the contacts of a finger under 0.3 um that is off the 10 nm grid.
    if width < CONTACT_ACTIV and not on_grid(width, FINE_GRID):
        raise ParameterError("width", f"a finger under {CONTACT_ACTIV} um must be a multiple of 10 nm, got {width}")
    return width


def least_cascode_length():
    via_pad = 2 * 0.2
    return round(via_pad + 2 * (M1_WIDE_SPACE - CONTACT_MARGIN), 3)


def check_length(length, device, cascode):
    length = size("length", length, device.least_length, MOST_LENGTH)
    # Cascode sources pass beside the cascode gate contacts, which need a gate wide enough for a via pad.
    if cascode and length < least_cascode_length():
        raise ParameterError("length", f"a cascoded mirror needs at least {least_cascode_length():g} um, got {length}")
    return length


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ParameterError("name", f"must be a SPICE name of letters, digits and _, got {name!r}")
    return name


def check_outputs(output_fingers):
    if isinstance(output_fingers, (list, tuple)):
        if not output_fingers:
            raise ParameterError("output_fingers", "must hold at least one output, got an empty list")
        if len(output_fingers) > MOST_OUTPUTS:
            raise ParameterError("output_fingers", f"a mirror wires at most {MOST_OUTPUTS} outputs, "
                                                   f"got {len(output_fingers)}")
        counts = [whole_number("output_fingers", count) for count in output_fingers]
        return counts, [f"OUT{index}" for index in range(1, len(counts) + 1)]
    return [whole_number("output_fingers", output_fingers)], ["OUT"]


# PATTERN
# Letter A is the input and B, C and on are the outputs in order.

def letters(count):
    return string.ascii_uppercase[:count]


def spread(*counts):
    total = sum(counts)
    placed = [0] * len(counts)
    pattern = []
    for index in range(total):
        # Each place goes to the letter furthest behind its even share, the earlier letter on a tie.
        behind = [(index + 1) * count - placed[letter] * total for letter, count in enumerate(counts)]
        chosen = max(range(len(counts)), key=lambda letter: (behind[letter], -letter))
        placed[chosen] += 1
        pattern.append(letters(len(counts))[chosen])
    return "".join(pattern)


def middle(counts):
    # Odd counts leave one finger each in the middle, the smallest counts nearest the centre,
    # since a finger's offset moves its letter's centroid by the offset over the count.
    odd = [letter for letter, count in enumerate(counts) if count % 2]
    ranked = sorted(odd, key=lambda letter: (counts[letter], letter))
    inner = ranked[:len(ranked) % 2]
    for step in range(len(ranked) % 2, len(ranked), 2):
        left, right = sorted(ranked[step:step + 2])
        inner = [left] + inner + [right]
    return "".join(letters(len(counts))[letter] for letter in inner)


def interleave(*counts):
    half = spread(*[count // 2 for count in counts])
    return half + middle(counts) + half[::-1]


def centroid(pattern, letter):
    places = [index for index, found in enumerate(pattern) if found == letter]
    return sum(places) / len(places)


# LAYOUT

class Mirror:
    def __init__(self, drawing, device, width, length, pattern, cascode, outputs):
        self.drawing = drawing
        self.branches = ["IN"] + outputs
        self.nets = dict(zip(letters(len(self.branches)), self.branches))
        self.device = device
        self.width = width
        self.length = length
        self.row = DUMMY + pattern + DUMMY
        self.cascode = cascode
        self.side = side(width)
        self.pitch = 2 * self.side + length + FINGER_GAP
        self.height = max(width, CONTACT_ACTIV)
        self.offset = round((CONTACT_ACTIV - width) / 2 / GRID) * GRID if width < CONTACT_ACTIV else 0.0
        self.tracks = {}
        self.units = []

    def terminals(self, level, letter):
        if letter == DUMMY:
            return (RAIL, RAIL, RAIL)
        branch = self.nets[letter]
        if not self.cascode:
            return (branch, "IN", RAIL)
        if level == 0:
            return (f"DRAIN_{branch}", "IN", RAIL)
        return (branch, "CAS", f"DRAIN_{branch}")

    def plan(self):
        lower = [RAIL] + (self.branches if not self.cascode else [f"DRAIN_{branch}" for branch in self.branches])
        self.row_y = [0.0]
        self.gate_y = [-GATE_DROP]
        self.track_y = {"GATE": -GATE_DROP}
        y = self.height + TRACK_CLEARANCE + TRACK_WIDTH / 2
        for net in lower:
            self.track_y[net] = y
            y += TRACK_WIDTH + TRACK_SPACE
        if self.cascode:
            self.track_y["CAS"] = y
            self.gate_y.append(y)
            self.row_y.append(y + GATE_DROP)
            y = self.row_y[1] + self.height + TRACK_CLEARANCE + TRACK_WIDTH / 2
            for net in self.branches:
                self.track_y[net] = y
                y += TRACK_WIDTH + TRACK_SPACE
        self.right = (len(self.row) - 1) * self.pitch + 2 * self.side + self.length
        self.strap_x = -STRAP_GAP - STRAP_WIDTH / 2
        self.track_left = self.strap_x - STRAP_WIDTH / 2 - TRACK_OVERHANG
        self.track_right = self.right + TRACK_OVERHANG

    def draw(self):
        self.plan()
        finger, activ = finger_cell(self.drawing.layout, self.device, self.width, self.length)
        self.activ = activ
        levels = 2 if self.cascode else 1
        for level in range(levels):
            for column, letter in enumerate(self.row):
                x0 = column * self.pitch
                y0 = self.row_y[level] - activ.bottom
                self.drawing.cell.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(x0 - activ.left, y0)))
                drain, gate, source = self.terminals(level, letter)
                self.units.append((level, letter, drain, gate, source))
                if letter == DUMMY:
                    self.short_dummy(level, x0)
                else:
                    self.gate_contact(level, x0)
                    self.strip(level, x0 + STRIP_CENTRE, source)
                    self.strip(level, x0 + 2 * self.side + self.length - STRIP_CENTRE, drain)
        if self.device.kind == "p":
            self.join_select(finger)
        self.draw_tracks()
        self.draw_strap()
        return self

    def join_select(self, finger):
        # Each finger's pSD stops short of its neighbour's, so one box covers each row.
        layout = self.drawing.layout
        select = db.Region(finger.begin_shapes_rec(layout.layer(*kit.PSD))).bbox().to_dtype(layout.dbu)
        for y0 in self.row_y:
            low = y0 + select.bottom - self.activ.bottom
            high = y0 + select.top - self.activ.bottom
            self.drawing.box(kit.PSD, select.left - self.activ.left, low,
                             self.right + select.right - self.activ.right, high)

    def gate_x(self, x0):
        return x0 + self.side + self.length / 2

    def poly_pad(self, x, y, neck_from):
        # A gate an odd number of 5 nm steps long has its centre off the grid, so the pad, the contacts and
        # the via are centred on the grid point 2.5 nm to its left, and their reach is cut to the step that fits.
        centre = math.floor(x / GRID + 1e-6) * GRID
        left = min(x - self.length / 2, centre - POLY_PAD / 2)
        right = max(x + self.length / 2, centre + POLY_PAD / 2)
        self.drawing.box(GATPOLY, x - self.length / 2, neck_from, x + self.length / 2, y)
        self.drawing.box(GATPOLY, left, y - POLY_PAD / 2, right, y + POLY_PAD / 2)

        reach = math.floor(((self.length - 2 * CONTACT_MARGIN) / 2 - abs(x - centre)) / GRID + 1e-6) * GRID
        # A box of exactly one contact's reach can round to no contact at all, so the least box is 10 nm wider.
        least = 0.26
        self.drawing.contacts(centre - max(reach, least), y - POLY_PAD / 2, centre + max(reach, least), y + POLY_PAD / 2)
        return centre, max(reach, 0.2)

    def gate_contact(self, level, x0):
        y = self.gate_y[level]
        bottom = self.row_y[level] + self.offset - ENDCAP + POLY_OVERLAP
        x, reach = self.poly_pad(self.gate_x(x0), y, bottom)
        self.drawing.box(kit.METAL1, x - reach, y - POLY_PAD / 2, x + reach, y + POLY_PAD / 2)
        self.drawing.via(0, x, y)

    def short_dummy(self, level, x0):
        x = self.gate_x(x0)
        top = self.row_y[level] + self.offset + self.width + ENDCAP - POLY_OVERLAP
        y = self.row_y[level] + self.height + GATE_DROP
        self.poly_pad(x, y, top)
        left = x0 + STRIP_CENTRE - STRIP / 2
        right = x0 + 2 * self.side + self.length - STRIP_CENTRE + STRIP / 2
        # The plate reaches the rail's via pad when the rail runs above, which leaves no notch between them.
        rail = self.track_y[RAIL]
        self.drawing.box(kit.METAL1, left, y - 0.2, right, rail + 0.2 if rail > y else y + 0.2)
        self.drawing.box(kit.METAL1, right - STRIP, self.row_y[level], right, y)
        self.strip(level, x0 + STRIP_CENTRE, RAIL, reach=y)

    def strip(self, level, x, net, reach=None):
        bottom = self.row_y[level]
        top = bottom + self.height
        y = self.track_y[net]
        low, high = min(bottom, y), max(top, y)
        if reach is not None:
            high = max(high, reach)
        self.drawing.box(kit.METAL1, x - STRIP / 2, low, x + STRIP / 2, high)
        self.drawing.via(0, x, y)

    def draw_tracks(self):
        for net, y in self.track_y.items():
            self.tracks[net] = self.drawing.box(kit.METAL2, self.track_left, y - TRACK_WIDTH / 2,
                                                self.track_right, y + TRACK_WIDTH / 2)

    def draw_strap(self):
        low, high = self.track_y["GATE"], self.track_y["IN"]
        self.drawing.via(1, self.strap_x, low)
        self.drawing.via(1, self.strap_x, high)
        self.drawing.box(kit.METAL3, self.strap_x - STRAP_WIDTH / 2, low - 0.2, self.strap_x + STRAP_WIDTH / 2, high + 0.2)

    def pin_box(self, net):
        track = self.tracks[net]
        middle = (track.bottom + track.top) / 2
        left = self.strap_x + STRAP_WIDTH / 2 + 0.2
        return db.DBox(left, middle - PIN_SIZE / 2, left + PIN_SIZE, middle + PIN_SIZE / 2)


# CELL

def mos_mirror(device="sg13_lv_nmos", input_fingers=1, output_fingers=1, width=1.0, length=1.0,
               cascode=False, name="mirror_mos"):
    model = device
    device = check_device(device)
    input_fingers = whole_number("input_fingers", input_fingers)
    counts, outputs = check_outputs(output_fingers)
    if input_fingers + sum(counts) > MOST_FINGERS:
        larger = "input_fingers" if input_fingers > sum(counts) else "output_fingers"
        raise ParameterError(larger, f"a row holds at most {MOST_FINGERS} fingers besides its dummies, "
                                     f"got {input_fingers} + {' + '.join(map(str, counts))}")
    if not isinstance(cascode, bool):
        raise ParameterError("cascode", f"must be True or False, got {cascode!r}")
    if cascode and outputs != ["OUT"]:
        raise ParameterError("cascode", "a mirror with a list of outputs has no cascode, got True")
    width = check_width(width, device)
    length = check_length(length, device, cascode)
    name = check_name(name)
    pattern = interleave(input_fingers, *counts)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    mirror = Mirror(drawing, device, width, length, pattern, cascode, outputs).draw()

    # GUARD RING
    group = ring_box(top.dbbox())
    if device.thick:
        drawing.box(THICK_OXIDE, group.left, group.bottom, group.right, group.top)
    ring = draw_ring(drawing, "p" if device.kind == "n" else "n", group)
    if device.kind == "p":
        drawing.box(kit.NWELL, ring.inner.left, ring.inner.bottom, ring.inner.right, ring.inner.top)
    x_left = ring.centre_line.left
    x_right = ring.centre_line.right
    y_rail = mirror.track_y[RAIL]
    drawing.box(kit.METAL2, x_left - 0.25, y_rail - TRACK_WIDTH / 2, x_right + 0.25, y_rail + TRACK_WIDTH / 2)
    drawing.via(0, x_left, y_rail)
    drawing.via(0, x_right, y_rail)

    # PINS
    ports = ["IN"] + outputs + [RAIL] + (["CAS", "DRAIN_IN", "DRAIN_OUT"] if cascode else [])
    pins = []
    for port in ports:
        box = mirror.pin_box(port)
        drawing.label(kit.METAL2, port, box)
        pins.append(Pin(port, kit.METAL2, box))

    outline = bounds(ring)
    drawing.box(kit.BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)

    box = [round(value, 3) for value in (group.left, group.bottom, group.right, group.top)]
    middle_place = (len(pattern) - 1) / 2
    properties = {
        "device": model,
        "pattern": pattern,
        "fingers": {"input": input_fingers, "output": counts if outputs != ["OUT"] else counts[0]},
        "common_centroid": all(abs(centroid(pattern, letter) - middle_place) < 1e-9 for letter in set(pattern)),
        "dummies": 2 * (2 if cascode else 1),
        "cascode": cascode,
        "width": width,
        "length": length,
        "rings": [ring.kind],
        "guarded": [{"group": name, "box": box, "kind": ring.kind}],
    }
    text = subcircuit(name, ports, model, width, length, mirror.units, mirror.nets)
    return Cell(name, layout, top, pins, text, properties)


def subcircuit(name, ports, model, width, length, units, nets):
    lines = [f"* {name}, written by pismo from the generator's parameters, not from the layout",
             f".subckt {name} {' '.join(ports)}"]
    counters = {}
    size_text = f"w={number_text(width)}u l={number_text(length)}u ng=1"
    for level, letter, drain, gate, source in units:
        if letter == DUMMY:
            key = "DUMMY_"
        else:
            key = f"{nets[letter]}_" if level == 0 else f"CASCODE_{nets[letter]}_"
        counters[key] = counters.get(key, 0) + 1
        lines.append(f"X{key}{counters[key]} {drain} {gate} {source} {RAIL} {model} {size_text}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
