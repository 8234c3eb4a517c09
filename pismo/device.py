from .array_cell import build
from .errors import ParameterError, whole_number
from .hbt_mirror import EMITTER_PIN, ROW_UNITS, degenerated, join_groups, resistor_figures, size_resistors
from .npn import SUBSTRATE
from .resistor import LEAST_OHMS, MOST_OHMS

DEVICE = "Q"
NAMES = {DEVICE: "Q"}
RESISTOR_NAMES = {DEVICE: "RE"}
EMITTER_NET = "E_ARRAY"
MOST_UNITS = 2 * ROW_UNITS


# CHECKS

def check_units(units):
    units = whole_number("units", units)
    if units > MOST_UNITS:
        raise ParameterError("units", f"at most {MOST_UNITS} units, two rows of {ROW_UNITS}, got {units}")
    if units > ROW_UNITS and units % 2:
        raise ParameterError("units", f"above {ROW_UNITS} units the device takes two equal rows, so an even count, got {units}")
    return units


def check_degeneration(degeneration):
    if degeneration is None:
        return None
    if isinstance(degeneration, bool) or not isinstance(degeneration, (int, float)):
        raise ParameterError("degeneration", f"must be a resistance in ohms or None, got {degeneration!r}")
    if not LEAST_OHMS <= degeneration <= MOST_OHMS:
        raise ParameterError("degeneration", f"must lie from {LEAST_OHMS:g} to {MOST_OHMS:g} ohm, got {degeneration:g}")
    return float(degeneration)


def placement(units):
    if units > ROW_UNITS:
        return [DEVICE * (units // 2)] * 2
    return [DEVICE * units]


# CELL

def npn_device(units, degeneration=None, diode=False, name="npn_device"):
    units = check_units(units)
    ohms = check_degeneration(degeneration)
    if not isinstance(diode, bool):
        raise ParameterError("diode", f"must be True or False, got {diode!r}")

    emitter = EMITTER_NET if ohms is not None else EMITTER_PIN
    base = "C" if diode else "B"
    devices = {DEVICE: ("C", base, emitter)}
    ports = ["C"] + ([] if diode else ["B"]) + [EMITTER_PIN, SUBSTRATE]
    rows = placement(units)

    if ohms is not None:
        sizes, model = size_resistors({DEVICE: ohms})
        cell = degenerated(name, rows, devices, ports, sizes, names=NAMES, resistor_names=RESISTOR_NAMES)
        cell.properties["resistor"] = resistor_figures(sizes[DEVICE], model)
    else:
        cell = build(name, rows, devices, ports, ("p",), names=NAMES)
    if diode:
        join_groups(cell, rows, devices)

    cell.properties.update(
        units=units,
        degeneration=ohms,
        diode=diode,
        pattern="/".join(rows),
    )
    return cell
