import re
from dataclasses import dataclass

import klayout.db as db

from . import kit
from .array_cell import ring_pin
from .cell import Cell, Pin
from .draw import Drawing
from .errors import ParameterError, whole_number
from .pcell import kit_pcell, number_text
from .ring import bounds, draw_ring, ring_box

GRID = 0.005
LEAST_OHMS = 20.0
MOST_OHMS = 20e3
SEGMENT_GAP = 1.0
TERMINAL_REACH = 1.0
SUBSTRATE = "SUB"
PORTS = ["PLUS", "MINUS", SUBSTRATE]

# KIT LIMITS
# rppd_minW, rppd_minL and rppd_maxL of the PCell in um, and the poly current limit rppdG2_ipspec in mA per um of width.

LEAST_WIDTH = 0.5
LEAST_LENGTH = 0.5
MOST_LENGTH = 1000.0
RPPD_MA_PER_UM = 1.2


# RPPD MODEL

@dataclass
class RppdModel:
    sheet: float
    end: float
    widening: float

    def ohms(self, width, length):
        return self.sheet * length / (width + self.widening) + 2 * self.end / width

    def length(self, ohms, width):
        return (ohms - 2 * self.end / width) * (width + self.widening) / self.sheet


def rppd_model(name=kit.KIT):
    models = kit.model_folder(name)
    return read_rppd(kit.model_text(models / "cornerRES.lib"), kit.model_text(models / "resistors_mod.lib"))


def read_rppd(corners, resistors):
    typical = re.search(r"(?ims)^\.lib\s+res_typ\s*$(.*?)^\.endl", corners)
    if not typical:
        raise kit.KitError("kit: cornerRES.lib has no res_typ section")
    body = re.search(r"(?ims)^\.subckt\s+rppd\b(.*?)^\.ends", resistors)
    if not body:
        raise kit.KitError("kit: resistors_mod.lib has no rppd subcircuit")
    widening = re.search(r"(?im)\bweff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body[1])
    if not widening:
        raise kit.KitError("kit: the rppd subcircuit gives no weff")
    # The subcircuit widens w by weff, and r3_cmc widens it again by xw, which it reads in um.
    return RppdModel(sheet=kit.model_parameter(typical[1], "rsh_rppd", "res_typ"),
                     end=kit.model_parameter(body[1], "rzspec", "the rppd subcircuit") * 1e6,
                     widening=float(widening[1]) * 1e6 + kit.model_parameter(body[1], "xw", "the rppd model"))


# PARAMETERS

def check_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError("value", f"must be a resistance in ohm, got {value!r}")
    if not LEAST_OHMS <= value <= MOST_OHMS:
        raise ParameterError("value", f"must lie from {LEAST_OHMS:g} to {MOST_OHMS:g} ohm, got {value:g}")
    return float(value)


def check_width(width):
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise ParameterError("width", f"must be a width in um, got {width!r}")
    if width < LEAST_WIDTH:
        raise ParameterError("width", f"must be at least {LEAST_WIDTH} um, got {width}")
    if abs(width / GRID - round(width / GRID)) > 1e-6:
        raise ParameterError("width", f"must lie on the {GRID} um grid, got {width}")
    return round(round(width / GRID) * GRID, 3)


def segment_length(model, value, width, segments, connection):
    ohms = value / segments if connection == "series" else value * segments
    length = round(round(model.length(ohms, width) / GRID) * GRID, 3)
    if LEAST_LENGTH <= length <= MOST_LENGTH:
        return length
    blame = "segments" if segments > 1 else "width"
    least = model_ohms(model, width, LEAST_LENGTH, segments, connection)
    most = model_ohms(model, width, MOST_LENGTH, segments, connection)
    raise ParameterError(blame, f"{segments} {connection} segment(s) of {width:g} um draw {least:.1f} ohm to "
                                f"{most:.0f} ohm, got {value:g} ohm")


def parallel_fit(model, value, width):
    # A value too low for one body of the least length takes the fewest parallel segments that are long enough.
    segments = 1
    while model.length(value * segments, width) < LEAST_LENGTH:
        segments += 1
    connection = "parallel" if segments > 1 else "series"
    return segments, connection, segment_length(model, value, width, segments, connection)


# GENERATOR

def resistor(value, width=2.0, segments=1, connection="series", name="resistor_rppd"):
    value = check_value(value)
    width = check_width(width)
    segments = whole_number("segments", segments)
    if connection not in ("series", "parallel"):
        raise ParameterError("connection", f"must be 'series' or 'parallel', got {connection!r}")
    model = rppd_model()
    length = segment_length(model, value, width, segments, connection)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    bodies = draw_bodies(drawing, width, length, segments, connection)

    around = ring_box(top.dbbox())
    ring = draw_ring(drawing, "p", around)

    # PINS
    pins = [terminal_pin(drawing, "PLUS", bodies.plus), terminal_pin(drawing, "MINUS", bodies.minus)]
    pins.append(ring_pin(drawing, ring, SUBSTRATE))
    drawing.box(kit.BOUNDARY, *box_corners(bounds(ring)))

    properties = {
        "value": value,
        "width": width,
        "length": length,
        "segments": segments,
        "connection": connection,
        "model_ohms": model_ohms(model, width, length, segments, connection),
        "current_limit_ma": RPPD_MA_PER_UM * width * (segments if connection == "parallel" else 1),
        "rings": ["p"],
        "guarded": [{"group": name, "box": [around.left, around.bottom, around.right, around.top], "kind": "p"}],
    }
    text = subcircuit(name, width, length, segments, connection)
    return Cell(name, layout, top, pins, text, properties)


# BODIES

@dataclass
class Bodies:
    ends: dict
    plus: db.DBox
    minus: db.DBox


def draw_bodies(drawing, width, length, segments, connection):
    layout = drawing.layout
    body = kit_pcell(layout, "rppd", {"w": f"{number_text(width)}u", "l": f"{number_text(length)}u", "b": 0})
    heads = head_boxes(layout, body, length)

    pitch = width + SEGMENT_GAP
    for index in range(segments):
        drawing.cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans(index * pitch, 0)))

    # TERMINALS
    # Each end gets a Metal1 terminal reaching out from the kit's contact head.
    ends = {}
    for index in range(segments):
        for side, head in heads.items():
            shifted = head.moved(index * pitch, 0)
            if side == "bottom":
                ends[index, side] = db.DBox(shifted.left, shifted.bottom - TERMINAL_REACH, shifted.right, shifted.top)
            else:
                ends[index, side] = db.DBox(shifted.left, shifted.bottom, shifted.right, shifted.top + TERMINAL_REACH)
            drawing.box(kit.METAL1, *box_corners(ends[index, side]))

    # SEGMENT WIRING
    if connection == "parallel":
        plus_box = join(drawing, [ends[index, "bottom"] for index in range(segments)])
        minus_box = join(drawing, [ends[index, "top"] for index in range(segments)])
    else:
        for index in range(segments - 1):
            side = "top" if index % 2 == 0 else "bottom"
            join(drawing, [ends[index, side], ends[index + 1, side]])
        plus_box = ends[0, "bottom"]
        minus_box = ends[segments - 1, "top" if segments % 2 else "bottom"]
    return Bodies(ends, plus_box, minus_box)


def model_ohms(model, width, length, segments, connection):
    one = model.ohms(width, length)
    return one * segments if connection == "series" else one / segments


def head_boxes(layout, body, length):
    metal = db.Region(body.begin_shapes_rec(layout.layer(*kit.METAL1))).merged()
    heads = {}
    for polygon in metal.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.top <= 0:
            heads["bottom"] = box
        elif box.bottom >= length:
            heads["top"] = box
    if len(heads) != 2 or metal.count() != 2:
        raise kit.KitError("kit: the rppd PCell did not draw one Metal1 contact head at each end")
    return heads


def box_corners(box):
    return box.left, box.bottom, box.right, box.top


def join(drawing, boxes):
    span = db.DBox()
    for box in boxes:
        span += box
    drawing.box(kit.METAL1, *box_corners(span))
    return span


def terminal_pin(drawing, name, box):
    drawing.label(kit.METAL1, name, box)
    return Pin(name, kit.METAL1, box)


# SUBCIRCUIT

def subcircuit(name, width, length, segments, connection):
    lines = [f"* {name}, written by pismo from the generator's parameters, not from the layout",
             f".subckt {name} {' '.join(PORTS)}"]
    lines += body_lines("R", "PLUS", "MINUS", width, length, segments, connection)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def body_lines(prefix, plus, minus, width, length, segments, connection, joint="JOINT"):
    size = f"w={number_text(width)}u l={number_text(length)}u"
    lines = []
    for index in range(segments):
        if connection == "parallel":
            first, second = plus, minus
        else:
            first = plus if index == 0 else f"{joint}{index}"
            second = minus if index == segments - 1 else f"{joint}{index + 1}"
        lines.append(f"X{prefix}{index + 1} {first} {second} {SUBSTRATE} rppd {size}")
    return lines
