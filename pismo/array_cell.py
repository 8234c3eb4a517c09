import klayout.db as db

from . import kit
from .cell import Cell, Pin
from .draw import Drawing
from .npn import SUBSTRATE, Array
from .ring import bounds, draw_ring
from .errors import ParameterError

WELL = "WELL"


def check_rings(rings):
    if rings in (("p",), ["p"], ("p", "n"), ["p", "n"]):
        return tuple(rings)
    raise ParameterError("rings", f"must be ('p',) or ('p', 'n'), got {rings!r}")


def build(name, rows, devices, ports, rings, names=None, dummies=True):
    rings = check_rings(rings)
    ports = list(ports) + ([WELL] if "n" in rings else [])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    array = Array(drawing, rows, devices, dummies).draw()

    around = array.bbox()
    group = [round(value, 3) for value in (around.left, around.bottom, around.right, around.top)]
    pins = []
    drawn = []
    guarded = []
    for kind in rings:
        ring = draw_ring(drawing, kind, around)
        drawn.append(ring)
        guarded.append({"group": name, "box": group, "kind": kind})
        around = bounds(ring)
    substrate_ring = drawn[0]

    # SUBSTRATE TRACKS TO RING
    x_ring = substrate_ring.centre_line.left
    for metal, left, bottom, right, top_y in array.substrate_tracks():
        drawing.box(metal, x_ring - 0.25, bottom, left, top_y)
        drawing.via(0, x_ring, (bottom + top_y) / 2)

    # PINS
    for port in ports:
        if port == SUBSTRATE:
            pins.append(ring_pin(drawing, substrate_ring, SUBSTRATE))
        elif port == WELL:
            pins.append(ring_pin(drawing, drawn[1], WELL))
        else:
            metal, box = array.pin_box(port)
            drawing.label(metal, port, box)
            pins.append(Pin(port, metal, box))

    outline = around
    drawing.box(kit.BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)

    text = subcircuit(name, ports, array.units, names or {})
    return Cell(name, layout, top, pins, text, {"rows": array.rows, "rings": list(rings), "guarded": guarded})


def subcircuit(name, ports, units, names):
    lines = [f"* {name}, written by pismo from the generator's parameters, not from the layout",
             f".subckt {name} {' '.join(ports)}"]
    counters = {}
    for letter, collector, base, emitter in units:
        key = "DUMMY" if collector == SUBSTRATE else names.get(letter, letter) + "_"
        counters[key] = counters.get(key, 0) + 1
        lines.append(f"X{key}{counters[key]} {collector} {base} {emitter} {SUBSTRATE} npn13G2 Nx=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ring_pin(drawing, ring, name):
    line = ring.centre_line
    half = ring.width / 2
    x = (line.left + line.right) / 2
    box = db.DBox(x - half, line.bottom - half, x + half, line.bottom + half)
    drawing.label(kit.METAL1, name, box)
    return Pin(name, kit.METAL1, box)
