from dataclasses import dataclass

import numpy

from .. import kit
from . import Result, RuleError

TOPMETAL2 = (134, 0)
INDUCTOR = (27, 0)
CHUNK = 1_000_000
SIDE_REACH = 2


@dataclass(frozen=True)
class Spacing:
    rule: str
    layers: tuple
    width: float
    run: float
    space: float


# SPACING TABLE
# Space in um beside a line wider than width, where the two face each other over a run longer than run.

METAL2_TO_5 = ((kit.METAL2, "Metal2"), (kit.METAL3, "Metal3"), (kit.METAL4, "Metal4"), (kit.METAL5, "Metal5"))

SPACINGS = (
    Spacing("M1.e", ((kit.METAL1, "Metal1"),), 0.3, 1.0, kit.RULES["M1.e"]),
    Spacing("M1.f", ((kit.METAL1, "Metal1"),), 10.0, 10.0, 0.6),
    Spacing("Mn.e", METAL2_TO_5, 0.39, 1.0, kit.RULES["Mn.e"]),
    Spacing("Mn.f", METAL2_TO_5, 10.0, 10.0, 0.6),
    Spacing("TM2.bR", ((TOPMETAL2, "TopMetal2"),), 5.0, 50.0, 5.0),
)


# EDGES

def edge_array(edges):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in edges.each()]
    return numpy.array(rows, dtype=numpy.int64).reshape(-1, 4)


def check_angles(edges, gds, name):
    dx = edges[:, 2] - edges[:, 0]
    dy = edges[:, 3] - edges[:, 1]
    odd = (dx != 0) & (dy != 0) & (numpy.abs(dx) != numpy.abs(dy))
    if odd.any():
        x, y = edges[numpy.argmax(odd), 0:2] * gds.dbu
        raise RuleError(f"{gds.path}: {name} has an edge at neither 45 nor 90 degrees near ({x:.3f}, {y:.3f})")


# FACING PAIRS
# Polygon hulls run clockwise, so the outside of every edge lies to its left. Two edges face each other
# when they run in opposite directions on parallel lines, each on the other's outside.

def closest_facing(wide, metal, run_dbu):
    worst = None
    step = max(1, CHUNK // max(1, len(metal)))
    second_start = metal[:, 0:2].astype(float)
    second_end = metal[:, 2:4].astype(float)
    other = second_end - second_start
    for first in range(0, len(wide), step):
        chunk = wide[first:first + step]
        start = chunk[:, 0:2].astype(float)
        along = chunk[:, 2:4].astype(float) - start
        length = numpy.hypot(along[:, 0], along[:, 1])
        unit = along / length[:, None]
        outward = numpy.stack([-unit[:, 1], unit[:, 0]], axis=1)

        cross = along[:, None, 0] * other[None, :, 1] - along[:, None, 1] * other[None, :, 0]
        dot = along[:, None, 0] * other[None, :, 0] + along[:, None, 1] * other[None, :, 1]
        offset = second_start[None, :, :] - start[:, None, :]
        gap = (offset * outward[:, None, :]).sum(axis=2)

        # run along the first edge
        low = (offset * unit[:, None, :]).sum(axis=2)
        high = ((second_end[None, :, :] - start[:, None, :]) * unit[:, None, :]).sum(axis=2)
        overlap_start = numpy.maximum(numpy.minimum(low, high), 0.0)
        overlap_end = numpy.minimum(numpy.maximum(low, high), length[:, None])
        run = overlap_end - overlap_start

        selected = (cross == 0) & (dot < 0) & (gap > 0) & (run > run_dbu)
        if not selected.any():
            continue
        row, column = numpy.unravel_index(numpy.argmin(numpy.where(selected, gap, numpy.inf)), gap.shape)
        if worst is None or gap[row, column] < worst[0]:
            middle = (overlap_start[row, column] + overlap_end[row, column]) / 2
            centre = start[row] + unit[row] * middle + outward[row] * gap[row, column] / 2
            worst = (gap[row, column], run[row, column], centre)
    return worst


# MEASUREMENT

def measure_spacing(gds, spacing):
    half_width = gds.to_dbu(spacing.width / 2, f"{spacing.rule} half width")
    run_dbu = gds.to_dbu(spacing.run, f"{spacing.rule} run")
    space_dbu = gds.to_dbu(spacing.space, f"{spacing.rule} space")
    worst = None
    for layer, name in spacing.layers:
        metal = gds.region(layer)
        lines = metal - gds.region(INDUCTOR) if layer == TOPMETAL2 else metal
        wide = lines.sized(-half_width).sized(half_width)
        if wide.is_empty():
            continue
        metal_edges = edge_array(metal.edges())
        check_angles(metal_edges, gds, name)
        # Sides are taken from the drawn edges, since sizing rounds 45 degree edges off their direction.
        # The 2 nm reach lengthens a side only where the drawn edge runs on past the wide part.
        sides = metal.edges().inside_part(wide.sized(SIDE_REACH))
        wide_edges = edge_array(sides)
        found = closest_facing(wide_edges, metal_edges, run_dbu)
        if found is not None and (worst is None or found[0] < worst[0]):
            worst = (*found, name)

    beside = f"beside a line wider than {spacing.width:g} um along a run longer than {spacing.run:g} um"
    if worst is None:
        return Result(spacing.rule, True, None, None, f"no neighbour {beside}")
    gap, run, centre, name = worst
    margin = round((gap - space_dbu) * gds.dbu, 6)
    note = (f"space {gap * gds.dbu:.3f} um on {name} {beside}, run {run * gds.dbu:.3f} um, "
            f"limit {spacing.space:g} um")
    return Result(spacing.rule, gap >= space_dbu, margin, tuple(centre * gds.dbu), note)


def measure(gds):
    return [measure_spacing(gds, spacing) for spacing in SPACINGS]
