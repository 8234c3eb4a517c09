from . import kit
from .array_cell import build
from .draw import Drawing
from .errors import ParameterError, whole_number
from .npn import PITCH, SUBSTRATE, Array
from .pattern import DUMMY, common_centroid

INPUT = "I"
OUTPUT = "O"
HELPER = "H"

MAX_INPUT_UNITS = 8
MAX_RATIO = 8
ROW_UNITS = 12

BASE_NET = "BASE"
NAMES = {INPUT: "IN", OUTPUT: "OUT", HELPER: "HELPER"}

CONNECTOR_WIDTH = 0.3
CONNECTOR_START = 0.8
CONNECTOR_STEP = 1.2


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


def check_degeneration(degeneration):
    if degeneration is None:
        return
    if isinstance(degeneration, bool) or not isinstance(degeneration, (int, float)):
        raise ParameterError("degeneration", f"must be a resistance in ohms or None, got {degeneration!r}")
    if not degeneration > 0:
        raise ParameterError("degeneration", f"must be above 0 ohms, got {degeneration}")
    raise ParameterError("degeneration", "emitter degeneration is not drawn by this generator yet; give None")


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
    check_degeneration(degeneration)
    if not isinstance(helper, bool):
        raise ParameterError("helper", f"must be True or False, got {helper!r}")

    rows = placement(input_units, output_units, helper)
    if helper:
        rows = with_helper(rows, input_units, output_units)
        devices = {
            INPUT: ("IN", BASE_NET, "E"),
            OUTPUT: ("OUT", BASE_NET, "E"),
            HELPER: ("HELPER", "IN", BASE_NET),
        }
        ports = ["IN", "OUT", "E", "HELPER", SUBSTRATE]
    else:
        devices = {INPUT: ("IN", "IN", "E"), OUTPUT: ("OUT", "IN", "E")}
        ports = ["IN", "OUT", "E", SUBSTRATE]

    centred = common_centroid(rows, INPUT + OUTPUT)
    cell = build(name, rows, devices, ports, ("p",), names=NAMES)
    join_groups(cell, rows, devices)
    cell.properties.update(
        input_units=input_units,
        output_units=output_units,
        helper=helper,
        degeneration=None,
        pattern="/".join(rows),
        common_centroid=centred,
    )
    return cell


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
