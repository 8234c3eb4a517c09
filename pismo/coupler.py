import math
import re
from dataclasses import dataclass

import klayout.db as db

from . import kit
from .array_cell import ring_pin
from .cell import Cell, Pin
from .draw import Drawing
from .errors import ParameterError, whole_number
from .pcell import kit_pcell, number_text
from .resistor import GRID, box_corners
from .ring import bounds, draw_ring, ring_box

LEAST_FARADS = 50e-15
MOST_FARADS = 4e-12
PLATE_GAP = 2.0
STRAP_WIDTH = 2.0
TAB_LENGTH = 2.0
SUBSTRATE = "SUB"
PORTS = ["PLUS", "MINUS", SUBSTRATE]

# KIT RULES
# Mim.a, the least MIM side, Mim.c, the Metal5 enclosure of MIM, and TM1.a, the least TopMetal1 width, in um.

LEAST_SIDE = 1.14
BOTTOM_ENCLOSURE = 0.6
TOP_METAL_WIDTH = 1.64


# CMIM MODEL

@dataclass
class CmimModel:
    area: float
    perimeter: float

    def farads(self, width, length):
        return self.area * width * length + self.perimeter * 2 * (width + length)

    def side(self, farads):
        # Square plate, so area s^2 and perimeter 4 s.
        return (-4 * self.perimeter + math.sqrt(16 * self.perimeter ** 2 + 4 * self.area * farads)) / (2 * self.area)


def cmim_model(name=kit.KIT):
    models = kit.model_folder(name)
    return read_cmim(kit.model_text(models / "cornerCAP.lib"), kit.model_text(models / "capacitors_mod.lib"))


def read_cmim(corners, capacitors):
    typical = re.search(r"(?ims)^\.lib\s+cap_typ\s*$(.*?)^\.endl", corners)
    if not typical:
        raise kit.KitError("kit: cornerCAP.lib has no cap_typ section")
    core = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)", capacitors)
    if not core:
        raise kit.KitError("kit: capacitors_mod.lib has no cmim_core model")
    # The model reads w and l in um (l/sf with scale=1), so CJ is per um2 and CJSW per um.
    return CmimModel(area=kit.model_parameter(typical[1], "cap_carea", "cap_typ"),
                     perimeter=kit.model_parameter(core[1].replace(" ", "\n"), "CJSW", "the cmim_core model"))


# PARAMETERS

def check_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError("value", f"must be a capacitance in F, got {value!r}")
    if not LEAST_FARADS <= value <= MOST_FARADS:
        raise ParameterError("value", f"must lie from {LEAST_FARADS * 1e15:g} fF to {MOST_FARADS * 1e12:g} pF, "
                                      f"got {value * 1e15:g} fF")
    return float(value)


def plate_side(model, value, plates):
    exact = model.side(value / plates)
    side = round(round(exact / GRID) * GRID, 3)
    if side < LEAST_SIDE:
        raise ParameterError("plates", f"{plates} plates for {value * 1e15:g} fF need sides of {exact:.3f} um, "
                                       f"under the kit's {LEAST_SIDE} um")
    return side


# GENERATOR

def coupler(value, bottom="MINUS", plates=1, name="coupler_cmim"):
    value = check_value(value)
    if bottom not in ("MINUS", "PLUS"):
        raise ParameterError("bottom", f"must be 'MINUS' or 'PLUS', got {bottom!r}")
    plates = whole_number("plates", plates)
    model = cmim_model()
    side = plate_side(model, value, plates)
    top_port = "PLUS" if bottom == "MINUS" else "MINUS"

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    plate = kit_pcell(layout, "cmim", {"w": f"{number_text(side)}u", "l": f"{number_text(side)}u"})
    plate_top = db.Region(plate.begin_shapes_rec(layout.layer(*kit.TOPMETAL1))).bbox().to_dtype(layout.dbu)

    # The kit's cmim draws a top plate 1.26 um wide on sides under 2.4 um, which TM1.a refuses.
    if plate_top.width() < TOP_METAL_WIDTH - 1e-6:
        raise ParameterError("plates", f"{plates} plates for {value * 1e15:g} fF are {side:g} um a side, where the kit's "
                                       f"top plate is {plate_top.width():.2f} um wide, under TM1.a {TOP_METAL_WIDTH} um")

    columns = math.ceil(math.sqrt(plates))
    pitch = side + 2 * BOTTOM_ENCLOSURE + PLATE_GAP
    places = [((index % columns) * pitch, -(index // columns) * pitch) for index in range(plates)]
    for x, y in places:
        top.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(x, y)))

    # PLATE STRAPS
    # Bottom plates join along their lower edge on Metal5, top plates across their middle on TopMetal1.
    # TopMetal1 keeps inside the kit's own top plate, since TopMetal1 beside a MIM edge must stay 0.6 um away.
    low = -BOTTOM_ENCLOSURE
    strap = min(STRAP_WIDTH, plate_top.height())
    across = round(plate_top.center().y / GRID) * GRID - strap / 2
    rows = {}
    for x, y in places:
        rows.setdefault(y, []).append(x)
    for y, xs in rows.items():
        if len(xs) > 1:
            drawing.box(kit.METAL5, xs[0], y + low, xs[-1] + side, y + low + STRAP_WIDTH)
            drawing.box(kit.TOPMETAL1, xs[0] + plate_top.left, y + across, xs[-1] + plate_top.right, y + across + strap)
    if len(rows) > 1:
        lowest = min(rows)
        drawing.box(kit.METAL5, low, lowest, low + STRAP_WIDTH, side)
        drawing.box(kit.TOPMETAL1, across, lowest + plate_top.bottom, across + strap, plate_top.top)

    # PLATE TABS
    # The bottom plate leaves on the left and the top plate on the right of the first row.
    bottom_tab = drawing.box(kit.METAL5, low - TAB_LENGTH, across, low, across + strap)
    right = max(rows[0]) + plate_top.right
    top_tab = drawing.box(kit.TOPMETAL1, right - strap, across, right + BOTTOM_ENCLOSURE + TAB_LENGTH, across + strap)

    around = ring_box(top.dbbox())
    ring = draw_ring(drawing, "p", around)

    # PINS
    pins = []
    for port, metal, tab in ((bottom, kit.METAL5, bottom_tab), (top_port, kit.TOPMETAL1, top_tab)):
        drawing.label(metal, port, tab)
        pins.append(Pin(port, metal, tab))
    pins.append(ring_pin(drawing, ring, SUBSTRATE))
    pins.sort(key=lambda pin: PORTS.index(pin.name))
    drawing.box(kit.BOUNDARY, *box_corners(bounds(ring)))

    properties = {
        "value": value,
        "bottom": bottom,
        "plates": plates,
        "side": side,
        "model_farads": plates * model.farads(side, side),
        "rings": ["p"],
        "guarded": [{"group": name, "box": [around.left, around.bottom, around.right, around.top], "kind": "p"}],
    }
    return Cell(name, layout, top, pins, subcircuit(name, side, plates, top_port, bottom), properties)


# SUBCIRCUIT

def subcircuit(name, side, plates, top_port, bottom):
    # The kit's cap_cmim takes its top plate first.
    lines = [f"* {name}, written by pismo from the generator's parameters, not from the layout",
             f".subckt {name} {' '.join(PORTS)}"]
    size = f"w={number_text(side)}u l={number_text(side)}u"
    for index in range(plates):
        lines.append(f"XC{index + 1} {top_port} {bottom} cap_cmim {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
