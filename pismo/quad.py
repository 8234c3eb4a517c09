from .array_cell import build
from .errors import ParameterError, whole_number
from .pattern import parse, require_common_centroid

DEVICES = "ABCD"
PORTS = ["CP", "CN", "BP", "BN", "EA", "EB", "SUB"]

# Devices A and B share emitter EA, C and D share EB, and the collectors cross.
TERMINALS = {
    "A": ("CP", "BP", "EA"),
    "B": ("CN", "BN", "EA"),
    "C": ("CP", "BN", "EB"),
    "D": ("CN", "BP", "EB"),
}


def default_pattern(units):
    if units % 2:
        raise ParameterError("units", f"a two-row common-centroid quad needs an even unit count per device, got {units}")
    row = "ABCD" * (units // 2)
    return row + "/" + row[::-1]


def quad(units=2, pattern=None, rings=("p",), name="quad_npn"):
    units = whole_number("units", units)
    if pattern is None:
        pattern = default_pattern(units)
    rows = parse(pattern, DEVICES, units)
    require_common_centroid(pattern, rows, DEVICES)
    cell = build(name, rows, TERMINALS, PORTS, rings)
    cell.properties.update(units=units, pattern=pattern, common_centroid=True)
    return cell
