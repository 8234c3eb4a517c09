from .array_cell import build
from .errors import ParameterError, whole_number
from .pattern import parse, require_common_centroid

DEVICES = "AB"
PORTS = ["CA", "CB", "BA", "BB", "E", "SUB"]

DEFAULT_PATTERNS = {
    1: "AB",
    2: "ABBA",
    3: "ABAB/BxAx",
    4: "ABBA/BAAB",
}


def default_pattern(units):
    if units in DEFAULT_PATTERNS:
        return DEFAULT_PATTERNS[units]
    if units % 2 == 0:
        half = "ABBA" * (units // 4) + ("AB" if units % 4 else "")
        return half + "/" + half[::-1]
    raise ParameterError("units", f"no default pattern for {units} units per side; give one")


def pair(units=2, pattern=None, rings=("p",), name="pair_npn"):
    units = whole_number("units", units)
    if pattern is None:
        pattern = default_pattern(units)
    rows = parse(pattern, DEVICES, units)
    if units == 1:
        # One unit a side has no common centroid, so the pair is drawn mirror-symmetric instead.
        if rows not in (["AB"], ["BA"]):
            raise ParameterError("pattern", f"a pair of one unit a side is drawn as AB, not {pattern!r}")
    else:
        require_common_centroid(pattern, rows, DEVICES)
    devices = {"A": ("CA", "BA", "E"), "B": ("CB", "BB", "E")}
    cell = build(name, rows, devices, PORTS, rings)
    cell.properties.update(units=units, pattern=pattern, common_centroid=units > 1)
    return cell
