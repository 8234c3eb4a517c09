from dataclasses import dataclass

import klayout.db as db

from . import kit
from .array_cell import build, ring_pin, subcircuit
from .cell import Cell, Pin
from .draw import Drawing
from .errors import ParameterError, whole_number
from .npn import PITCH, SUBSTRATE, Array
from .pattern import DUMMY, common_centroid
from .resistor import (LEAST_OHMS, MOST_OHMS, RPPD_MA_PER_UM, body_lines, box_corners, draw_bodies, model_ohms,
                       parallel_fit, rppd_model)
from .ring import bounds, draw_ring, ring_box

INPUT = "I"
OUTPUT = "O"
HELPER = "H"

MAX_INPUT_UNITS = 8
MAX_RATIO = 8
ROW_UNITS = 12

BASE_NET = "BASE"
NAMES = {INPUT: "IN", OUTPUT: "OUT", HELPER: "HELPER"}
EMITTER_NETS = {INPUT: "E_IN", OUTPUT: "E_OUT"}
RESISTOR_NAMES = {INPUT: "RIN", OUTPUT: "ROUT"}
EMITTER_PIN = "E"

CONNECTOR_WIDTH = 0.3
CONNECTOR_START = 0.8
CONNECTOR_STEP = 1.2

RESISTOR_WIDTH = 2.0
RESISTOR_GAP = 2.0
LINE_WIDTH = 1.2


# CHECKS

def check_counts(input_units, output_units):
    input_units = whole_number("input_units", input_units)
    if input_units > MAX_INPUT_UNITS:
        raise ParameterError("input_units", f"at most {MAX_INPUT_UNITS} units, got {input_units}")
    output_units = whole_number("output_units", output_units)
    if output_units < input_units:
        raise ParameterError("output_units", f"the ratio runs from 1:1 to 1:{MAX_RATIO}, so at least {input_units} units, got {output_units}")
    if output_units > MAX_RATIO * input_units:
        raise ParameterError("output_units", f"the ratio runs from 1:1 to 1:{MAX_RATIO}, so at most {MAX_RATIO * input_units} units, got {output_units}")
    return input_units, output_units


def check_degeneration(degeneration, input_units, output_units):
    if degeneration is None:
        return None
    if isinstance(degeneration, bool) or not isinstance(degeneration, (int, float)):
        raise ParameterError("degeneration", f"must be a resistance in ohms or None, got {degeneration!r}")
    if not degeneration > 0:
        raise ParameterError("degeneration", f"must be above 0 ohms, got {degeneration}")
    values = {INPUT: float(degeneration), OUTPUT: degeneration * input_units / output_units}
    for letter, ohms in values.items():
        if not LEAST_OHMS <= ohms <= MOST_OHMS:
            raise ParameterError("degeneration", f"{degeneration:g} ohm gives the {NAMES[letter]} side {ohms:g} ohm at "
                                                 f"{input_units}:{output_units}, outside the rppd range of "
                                                 f"{LEAST_OHMS:g} to {MOST_OHMS:g} ohm")
    return values


@dataclass
class Degeneration:
    ohms: float
    segments: int
    connection: str
    length: float


def size_resistors(values):
    model = rppd_model()
    sizes = {}
    for letter, ohms in values.items():
        segments, connection, length = parallel_fit(model, ohms, RESISTOR_WIDTH)
        sizes[letter] = Degeneration(ohms, segments, connection, length)
    return sizes, model


def resistor_figures(size, model):
    return {
        "ohms": size.ohms,
        "width": RESISTOR_WIDTH,
        "length": size.length,
        "segments": size.segments,
        "connection": size.connection,
        "model_ohms": model_ohms(model, RESISTOR_WIDTH, size.length, size.segments, size.connection),
        "current_limit_ma": RPPD_MA_PER_UM * RESISTOR_WIDTH * size.segments,
    }


# PLACEMENT

def spread(first, first_count, second, second_count):
    # Each first letter sits at the middle of its share of the row, so neither letter bunches at one end.
    total = first_count + second_count
    places = {round((index + 0.5) * total / first_count - 0.5) for index in range(first_count)} if first_count else set()
    return "".join(first if index in places else second for index in range(total))


def placement(input_units, output_units, helper):
    total = input_units + output_units
    both_even = input_units % 2 == 0 and output_units % 2 == 0
    # A helper needs rows of even length, so a mirror with a helper stays on one row when half rows would be odd.
    if both_even and total > ROW_UNITS and not (helper and total // 2 % 2):
        row = symmetric_row(input_units // 2, output_units // 2)
        return [row, row[::-1]]
    return [symmetric_row(input_units, output_units)]


def symmetric_row(input_units, output_units):
    if input_units % 2 and output_units % 2:
        # Two odd counts have no mirror-symmetric row, so an input and an output unit share the axis.
        half = spread(INPUT, (input_units - 1) // 2, OUTPUT, (output_units - 1) // 2)
        return half[::-1] + INPUT + OUTPUT + half
    centre = INPUT if input_units % 2 else OUTPUT if output_units % 2 else ""
    half = spread(INPUT, input_units // 2, OUTPUT, output_units // 2)
    return half[::-1] + centre + half


def with_helper(rows, input_units, output_units):
    if len(rows[0]) % 2:
        raise ParameterError("helper", f"the helper sits on the row's axis, which a {input_units}:{output_units} mirror fills with a unit of its own; double both unit counts")
    placed = []
    for index, row in enumerate(rows):
        middle = len(row) // 2
        letter = HELPER if index == 0 else DUMMY
        placed.append(row[:middle] + letter + row[middle:])
    return placed


# CELL

def hbt_mirror(input_units, output_units, degeneration=None, helper=False, name="mirror_hbt"):
    input_units, output_units = check_counts(input_units, output_units)
    values = check_degeneration(degeneration, input_units, output_units)
    if not isinstance(helper, bool):
        raise ParameterError("helper", f"must be True or False, got {helper!r}")

    emitters = EMITTER_NETS if values else {INPUT: EMITTER_PIN, OUTPUT: EMITTER_PIN}
    rows = placement(input_units, output_units, helper)
    if helper:
        rows = with_helper(rows, input_units, output_units)
        if values:
            # A row carries two emitter nets, so the helper's emitter cannot join E_IN and E_OUT there.
            # The helper moves to a row of its own on the same axis.
            middle = len(rows[0]) // 2
            rows = [row.replace(HELPER, DUMMY) for row in rows] + [DUMMY * middle + HELPER + DUMMY * middle]
        devices = {
            INPUT: ("IN", BASE_NET, emitters[INPUT]),
            OUTPUT: ("OUT", BASE_NET, emitters[OUTPUT]),
            HELPER: ("HELPER", "IN", BASE_NET),
        }
        ports = ["IN", "OUT", EMITTER_PIN, "HELPER", SUBSTRATE]
    else:
        devices = {INPUT: ("IN", "IN", emitters[INPUT]), OUTPUT: ("OUT", "IN", emitters[OUTPUT])}
        ports = ["IN", "OUT", EMITTER_PIN, SUBSTRATE]

    centred = common_centroid(rows, INPUT + OUTPUT)
    if values:
        sizes, model = size_resistors(values)
        cell = degenerated(name, rows, devices, ports, sizes)
        cell.properties["resistors"] = {NAMES[letter]: resistor_figures(size, model) for letter, size in sizes.items()}
    else:
        cell = build(name, rows, devices, ports, ("p",), names=NAMES)
    join_groups(cell, rows, devices)
    cell.properties.update(
        input_units=input_units,
        output_units=output_units,
        helper=helper,
        degeneration=values[INPUT] if values else None,
        pattern="/".join(rows),
        common_centroid=centred,
    )
    return cell


def degenerated(name, rows, devices, ports, sizes, names=NAMES, resistor_names=RESISTOR_NAMES):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    array = Array(drawing, rows, devices).draw()

    # RESISTORS
    # Each resistor hangs from the height of its side's emitter track in the first row. The side on the lower
    # track sits nearer the array, so that the upper track's line passes above the first resistor.
    tracks = {letter: array.tracks[devices[letter][2]][0] for letter in sizes}
    x = array.bbox().right + RESISTOR_GAP
    half = LINE_WIDTH / 2
    feet = []
    lines = {}
    for letter in sorted(sizes, key=lambda letter: tracks[letter][2]):
        size = sizes[letter]
        block = layout.create_cell(f"{name}_{resistor_names[letter]}")
        bodies = draw_bodies(Drawing(layout, block), RESISTOR_WIDTH, size.length, size.segments, size.connection)
        _, _, bottom, right, top_y = tracks[letter]
        y = (bottom + top_y) / 2

        # Mirrored in y, the PLUS ends face the track.
        local = [bodies.ends[index, "bottom"] for index in range(size.segments)]
        turned = db.DTrans(db.DTrans.M0, x - block.dbbox().left, y + local[0].center().y)
        top.insert(db.DCellInstArray(block.cell_index(), turned))
        plus = [turned * box for box in local]
        minus = [turned * bodies.ends[index, "top"] for index in range(size.segments)]
        for box in plus + minus:
            terminal_vias(drawing, box)

        drawing.box(kit.METAL3, right, y - half, plus[-1].right, y + half)
        foot = minus[0].center().y
        drawing.box(kit.METAL3, minus[0].left, foot - half, minus[-1].right, foot + half)
        feet.append((minus[0].center().x, foot))
        lines[letter] = body_lines(resistor_names[letter], devices[letter][2], EMITTER_PIN, RESISTOR_WIDTH,
                                   size.length, size.segments, size.connection)
        x = (turned * block.dbbox()).right + RESISTOR_GAP

    # EMITTER BUS
    bus = min(foot for _, foot in feet)
    for foot_x, foot in feet:
        drawing.box(kit.METAL3, foot_x - half, bus - half, foot_x + half, foot)
    drawing.box(kit.METAL3, feet[0][0] - half, bus - half, feet[-1][0] + half, bus + half)
    emitter_box = db.DBox(feet[0][0] - half, bus - half, feet[0][0] + half, bus + half)

    # RING
    around = ring_box(top.dbbox())
    ring = draw_ring(drawing, "p", around)

    # SUBSTRATE TRACKS TO RING
    x_ring = ring.centre_line.left
    for metal, left, bottom, right, top_y in array.substrate_tracks():
        drawing.box(metal, x_ring - 0.25, bottom, left, top_y)
        drawing.via(0, x_ring, (bottom + top_y) / 2)

    # PINS
    pins = []
    for port in ports:
        if port == SUBSTRATE:
            pins.append(ring_pin(drawing, ring, SUBSTRATE))
            continue
        metal, box = (kit.METAL3, emitter_box) if port == EMITTER_PIN else array.pin_box(port)
        drawing.label(metal, port, box)
        pins.append(Pin(port, metal, box))
    drawing.box(kit.BOUNDARY, *box_corners(bounds(ring)))

    text = subcircuit(name, ports, array.units, names).splitlines()
    text = "\n".join(text[:-1] + [line for letter in sizes for line in lines[letter]] + text[-1:]) + "\n"
    guarded = [{"group": name, "box": list(box_corners(around)), "kind": "p"}]
    return Cell(name, layout, top, pins, text, {"rows": array.rows, "rings": ["p"], "guarded": guarded})


def terminal_vias(drawing, box):
    # As many Via1 and Via2 cuts as the terminal holds, under the Metal3 line that joins it.
    pitch = kit.RULES["V1.a"] + kit.RULES["V1.b"]
    inside = kit.RULES["V1.a"] + 2 * kit.RULES["V1.c1"]
    columns = int((box.width() - inside) / pitch + 1e-9) + 1
    rows = min(int((box.height() - inside) / pitch + 1e-9) + 1, int((LINE_WIDTH - inside) / pitch + 1e-9) + 1)
    centre = box.center()
    drawing.via_stack(0, 2, centre.x, centre.y, columns=columns, rows=rows)


def join_groups(cell, rows, devices):
    # A net on two track groups of one row is joined by a Metal4 connector over the left dummy,
    # since the array straps only nets that reach two rows.
    plan = Array(None, rows, devices)
    plan.plan()
    drawing = Drawing(cell.layout, cell.top)
    for row, groups in enumerate(plan.row_tracks):
        sides = {}
        for side, nets in zip(("collector", "base", "emitter"), groups):
            for index, net in enumerate(nets):
                if net != SUBSTRATE:
                    sides.setdefault(net, []).append((side, index))
        joined = [net for net, places in sides.items() if len(places) > 1 and net not in plan.strap_x]
        for number, net in enumerate(joined):
            x = -PITCH / 2 + CONNECTOR_START + number * CONNECTOR_STEP
            ends = []
            for side, index in sides[net]:
                bottom, top = plan.track_y(row, side, index)
                middle = (bottom + top) / 2
                lower = 2 if side == "emitter" else 1
                drawing.via_stack(lower, 3, x, middle)
                ends.append(middle)
            half = CONNECTOR_WIDTH / 2
            drawing.box(kit.METAL4, x - half, min(ends) - 0.2, x + half, max(ends) + 0.2)
