import math

import numpy

from .. import kit
from . import Result, RuleError

RULE = "LU.b"
RESOLUTION = 0.01
MOST_LEVELS = 48
CHUNK = 1_000_000

# LAYERS
# Layers that the kit's deck reads for LU.b and kit.py does not name.

NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


def derive(gds):
    # The deck's own derivations, so that the npn13G2's uncontacted p+ ring counts as a tie as it does there.
    activ = gds.region(kit.ACTIV)
    psd = gds.region(kit.PSD)
    digisub = gds.region(DIGISUB)
    digisub_edge = digisub - digisub.sized(-1)
    pwell = gds.extent() - gds.region(PWELL_BLOCK) - gds.region(kit.NWELL) - digisub_edge
    n_active = (activ - (psd + gds.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return n_active.merged(), ties.merged()


# DISTANCE TO TIES

def tie_edges(ties, dbu):
    rows = []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            rows.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return numpy.array(rows, dtype=float).reshape(-1, 4) * dbu


def distances(points, edges):
    points = numpy.asarray(points, dtype=float).reshape(-1, 2)
    result = numpy.empty(len(points))
    start = edges[:, 0:2]
    along = edges[:, 2:4] - start
    length_squared = numpy.maximum((along ** 2).sum(axis=1), 1e-30)
    step = max(1, CHUNK // max(1, len(edges)))
    for first in range(0, len(points), step):
        chunk = points[first:first + step]
        offset = chunk[:, None, :] - start[None, :, :]
        fraction = numpy.clip((offset * along[None, :, :]).sum(axis=2) / length_squared, 0.0, 1.0)
        nearest = start[None, :, :] + fraction[:, :, None] * along[None, :, :]
        result[first:first + step] = numpy.sqrt(((chunk[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    return result


# N+ PIECES

def pieces(n_active, dbu):
    convex = []
    for polygon in n_active.each():
        for piece in polygon.decompose_trapezoids():
            points = [(point.x * dbu, point.y * dbu) for point in piece.each_point()]
            convex.append(numpy.array(points, dtype=float))
    return convex


def clip(polygon, box):
    left, bottom, right, top = box
    planes = ((0, left, 1), (0, right, -1), (1, bottom, 1), (1, top, -1))
    points = list(map(tuple, polygon))
    for axis, bound, sense in planes:
        if not points:
            break
        kept = []
        for index, current in enumerate(points):
            previous = points[index - 1]
            current_in = sense * (current[axis] - bound) >= 0
            previous_in = sense * (previous[axis] - bound) >= 0
            if current_in != previous_in:
                fraction = (bound - previous[axis]) / (current[axis] - previous[axis])
                crossing = [previous[0] + fraction * (current[0] - previous[0]),
                            previous[1] + fraction * (current[1] - previous[1])]
                crossing[axis] = bound
                kept.append(tuple(crossing))
            if current_in:
                kept.append(current)
        points = kept
    return points


# FARTHEST POINT
# Branch and bound over boxes. The distance to the ties changes by at most the distance moved, so a box
# can hold nothing farther than its centre's distance plus its half diagonal.

def is_rectangle(points):
    if len(points) != 4:
        return False
    following = numpy.roll(points, -1, axis=0)
    return bool(((points[:, 0] == following[:, 0]) | (points[:, 1] == following[:, 1])).all())


def clip_boxes(convex, rectangles, extents, owners, boxes):
    # Rectangles clip as arrays, and other pieces one by one.
    low = numpy.maximum(boxes[:, 0:2], extents[owners, 0:2])
    high = numpy.minimum(boxes[:, 2:4], extents[owners, 2:4])
    bounds = numpy.concatenate([low, high], axis=1)
    witnesses = (low + high) / 2
    keep = rectangles[owners] & (low <= high).all(axis=1)
    for row in numpy.nonzero(~rectangles[owners])[0]:
        points = clip(convex[owners[row]], boxes[row])
        if points:
            points = numpy.array(points)
            bounds[row] = (points[:, 0].min(), points[:, 1].min(), points[:, 0].max(), points[:, 1].max())
            witnesses[row] = points.mean(axis=0)
            keep[row] = True
    return owners[keep], bounds[keep], witnesses[keep]


def farthest(convex, edges, resolution=RESOLUTION):
    corners = numpy.concatenate(convex)
    corner_distances = distances(corners, edges)
    best_index = int(numpy.argmax(corner_distances))
    best = float(corner_distances[best_index])
    best_point = tuple(corners[best_index])
    settled = best

    rectangles = numpy.array([is_rectangle(points) for points in convex])
    extents = numpy.array([(p[:, 0].min(), p[:, 1].min(), p[:, 0].max(), p[:, 1].max()) for p in convex])
    owners = numpy.arange(len(convex))
    boxes = extents.copy()
    for _ in range(MOST_LEVELS):
        owners, bounds, witnesses = clip_boxes(convex, rectangles, extents, owners, boxes)
        if len(owners) == 0:
            return best, best_point, max(best, settled)
        centres = (bounds[:, 0:2] + bounds[:, 2:4]) / 2
        radii = numpy.hypot(bounds[:, 2] - bounds[:, 0], bounds[:, 3] - bounds[:, 1]) / 2

        # bounds of each box
        witness_distances = distances(witnesses, edges)
        top = int(numpy.argmax(witness_distances))
        if witness_distances[top] > best:
            best = float(witness_distances[top])
            best_point = tuple(witnesses[top])
        upper = distances(centres, edges) + radii
        done = upper <= best + resolution
        if done.any():
            settled = max(settled, float(upper[done].max()))

        # split the rest in four
        owners = numpy.repeat(owners[~done], 4)
        left, bottom, right, top_y = bounds[~done].T
        middle_x, middle_y = centres[~done].T
        quarters = [(left, bottom, middle_x, middle_y), (middle_x, bottom, right, middle_y),
                    (left, middle_y, middle_x, top_y), (middle_x, middle_y, right, top_y)]
        boxes = numpy.stack([numpy.stack(quarter, axis=1) for quarter in quarters], axis=1).reshape(-1, 4)
    raise RuleError(f"{RULE}: the farthest N+ point did not settle to {resolution} um in {MOST_LEVELS} levels")


# MEASUREMENT

def measure(gds):
    limit = kit.RULES[RULE]
    n_active, ties = derive(gds)
    if n_active.is_empty():
        return [Result(RULE, True, None, None, "no N+ Activ outside a well")]
    if ties.is_empty():
        box = n_active.bbox()
        place = (box.center().x * gds.dbu, box.center().y * gds.dbu)
        return [Result(RULE, False, None, place, "N+ Activ outside a well and no substrate tie")]

    edges = tie_edges(ties, gds.dbu)
    best, place, upper = farthest(pieces(n_active, gds.dbu), edges)
    # Round up to 1 nm, so that the printed distance is never below the bound.
    distance = math.ceil(upper * 1000 - 1e-6) / 1000
    margin = round(limit - distance, 6)
    note = (f"farthest N+ Activ {distance:.3f} um from a substrate tie, limit {limit:g} um, "
            f"resolution {RESOLUTION:g} um")
    return [Result(RULE, margin >= 0, margin, place, note)]
