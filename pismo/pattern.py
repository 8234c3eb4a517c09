from fractions import Fraction

from .errors import ParameterError

DUMMY = "x"


def parse(pattern, devices, units):
    if not isinstance(pattern, str) or not pattern:
        raise ParameterError("pattern", f"must be a string of device letters, got {pattern!r}")
    rows = pattern.split("/")
    if any(not row for row in rows):
        raise ParameterError("pattern", f"{pattern!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise ParameterError("pattern", f"{pattern!r} has rows of unequal length")
    allowed = set(devices) | {DUMMY}
    for letter in pattern.replace("/", ""):
        if letter not in allowed:
            raise ParameterError("pattern", f"unknown letter {letter!r} in {pattern!r}; use {''.join(devices)} and {DUMMY} for a dummy")
    for device in devices:
        count = pattern.count(device)
        if count != units:
            raise ParameterError("pattern", f"{pattern!r} gives device {device} {count} units, not {units}")
    return rows


def centroids(rows, devices):
    result = {}
    for device in devices:
        places = [(column, row) for row, text in enumerate(rows) for column, letter in enumerate(text) if letter == device]
        result[device] = (Fraction(sum(p[0] for p in places), len(places)), Fraction(sum(p[1] for p in places), len(places)))
    return result


def common_centroid(rows, devices):
    points = centroids(rows, devices)
    return len(set(points.values())) == 1


def require_common_centroid(pattern, rows, devices):
    points = centroids(rows, devices)
    if len(set(points.values())) != 1:
        where = ", ".join(f"{device} at ({float(x):g}, {float(y):g})" for device, (x, y) in points.items())
        raise ParameterError("pattern", f"{pattern!r} is not common-centroid: {where}")
