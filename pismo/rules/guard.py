import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from ..catalog import CELLS
from ..measure.twotone import read_json
from . import Gds, Result, RuleError

KINDS = {"p": "p+ substrate ring", "n": "n-well ring"}
SIDES = ("top", "bottom", "left", "right")

# Ring material farther than this from a group's box is not taken as a broken ring of that group.
NEAR = 10.0

PASSED = 0
FAILED = 1
UNDECIDED = 2


class GuardError(RuleError):
    pass


@dataclass
class Group:
    name: str
    kind: str
    box: db.DBox


@dataclass
class GroupResult:
    cell: str
    group: str
    kind: str
    passed: bool
    detail: str


# FLOORPLAN

def read_floorplan(path):
    path = Path(path)
    data = read_json(path, GuardError, "floorplan")
    name = data.get("cell")
    if not isinstance(name, str) or not name:
        raise GuardError(f"{path}: the floorplan names no cell")
    guarded = data.get("guarded")
    if not isinstance(guarded, list):
        raise GuardError(f"{path}: the floorplan of {name} has no guarded list")
    return name, [read_group(path, index, entry) for index, entry in enumerate(guarded)]


def read_group(path, index, entry):
    where = f"{path}: guarded entry {index}"
    if not isinstance(entry, dict):
        raise GuardError(f"{where} is not an object")
    name = entry.get("group")
    if not isinstance(name, str) or not name:
        raise GuardError(f"{where} names no group")
    where = f"{path}: group {name}"
    kind = entry.get("kind")
    if kind not in KINDS:
        raise GuardError(f"{where} has kind {kind!r}, not 'p' or 'n'")
    box = entry.get("box")
    if not isinstance(box, list) or len(box) != 4:
        raise GuardError(f"{where} has box {box!r}, not [left, bottom, right, top]")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in box):
        raise GuardError(f"{where} has box {box!r} with a value that is not a length in um")
    left, bottom, right, top = box
    if not (left < right and bottom < top):
        raise GuardError(f"{where} has box {box!r} whose left is not below its right or bottom below its top")
    return Group(name, kind, db.DBox(left, bottom, right, top))


def catalogue_rings(name):
    if name not in CELLS:
        return []
    return list(CELLS[name]().properties.get("rings", []))


def require_listed(path, name, groups):
    listed = {group.kind for group in groups}
    try:
        expected = catalogue_rings(name)
    except kit.KitError as error:
        raise GuardError(f"{path}: cannot build {name} to learn its rings ({error})") from None
    for kind in expected:
        if kind not in listed:
            raise GuardError(f"{path}: the catalogue draws a {KINDS[kind]} in {name}, "
                             f"but the floorplan lists no group of kind {kind}")


def floorplan_beside(gds_path):
    return gds_path.parent.parent / "floorplan" / f"{gds_path.stem}.json"


# LAYOUT

def named_cell(gds, name):
    cell = gds.layout.cell(name)
    if cell is None:
        raise GuardError(f"{gds.path}: the layout holds no cell {name}")
    return cell


class Layers:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def region(self, layer):
        if layer not in self.cache:
            index = self.layout.find_layer(*layer)
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.cache[layer] = shapes.merged()
        return self.cache[layer]

    def tie(self, kind):
        activ = self.region(kit.ACTIV)
        if kind == "p":
            return ((activ & self.region(kit.PSD)) - self.region(kit.NWELL)).merged()
        return ((activ & self.region(kit.NWELL)) - self.region(kit.PSD)).merged()


# GEOMETRY

def holding_hole(polygon, box):
    for index in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(index)))
        if (db.Region(box) - db.Region(hole)).is_empty():
            return hole
    return None


def enclosing(region, box):
    rings = []
    for polygon in region.each():
        hole = holding_hole(polygon, box)
        if hole is not None:
            rings.append((polygon, hole))
    # Sort the innermost ring first, so that a failure is reported for the ring next to the group.
    return sorted(rings, key=lambda ring: ring[0].bbox().area())


def openings(material, box):
    hull = material.bbox()
    frame = db.Region((hull + box).enlarged(1, 1))
    pocket = (frame - material).merged().interacting(db.Region(box))
    edges = (pocket & db.Region(hull)).edges() & db.Region(hull).edges()
    return [edge for edge in edges.merged().each()]


def sticking_out(tie, box):
    box_region = db.Region(box)
    for polygon in tie.each():
        # Rings wholly inside the box belong to the group, such as the npn13G2's own p+ ring.
        if (db.Region(polygon) - box_region).is_empty():
            continue
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (hole & box_region).is_empty():
                continue
            inner = hole.bbox()
            return inner, {
                "left": inner.left - box.left,
                "bottom": inner.bottom - box.bottom,
                "right": box.right - inner.right,
                "top": box.top - inner.top,
            }
    return None


def side_strips(outer, inner):
    return {
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


# REPORT TEXT

def point(x, y, dbu):
    return f"({round(x * dbu, 3):g}, {round(y * dbu, 3):g})"


def place(box, dbu):
    return f"{point(box.left, box.bottom, dbu)} to {point(box.right, box.top, dbu)}"


def gap_places(edges, dbu):
    if not edges:
        return "an unlocated place"
    ends = [sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]) for edge in edges]
    return ", ".join(f"{point(*first, dbu)} to {point(*last, dbu)}" for first, last in sorted(ends))


# CHECK

def ring_fault(layers, polygon, hole, box, dbu):
    ring = db.Region(polygon)
    metal = (ring & layers.region(kit.METAL1)).merged()
    if metal.is_empty():
        return "the ring carries no Metal1"
    metal_rings = enclosing(metal, box)
    if not metal_rings:
        return f"Metal1 on the ring is open, gap at {gap_places(openings(metal, box), dbu)}"

    contacts = layers.region(kit.CONT).inside(db.Region(metal_rings[0][0]))
    strips = side_strips(polygon.bbox(), hole.bbox())
    bare = [side for side in SIDES if contacts.overlapping(db.Region(strips[side])).is_empty()]
    if bare:
        return f"no contacts on the ring's {', '.join(bare)} side" + ("s" if len(bare) > 1 else "")
    return None


def fault_without_ring(layers, tie, box, kind, dbu):
    out = sticking_out(tie, box)
    if out is not None:
        inner, amounts = out
        sides = ", ".join(f"{round(amount * dbu, 3):g} um at the {side}"
                          for side, amount in amounts.items() if amount > 0)
        return f"the box is not inside the ring opening {place(inner, dbu)}, it sticks out by {sides}"

    reach = round(NEAR / dbu)
    near = tie.not_overlapping(db.Region(box)).interacting(db.Region(box.enlarged(reach, reach)))
    other = "n" if kind == "p" else "p"
    activ_loop = enclosing(layers.region(kit.ACTIV) - layers.tie(other), box)
    tie_words = "Activ under pSD outside NWell" if kind == "p" else "Activ in NWell outside pSD"
    if near.is_empty():
        if activ_loop:
            return f"an Activ ring holds the box, but none of it is {tie_words}"
        return f"no {KINDS[kind]} within {NEAR:g} um of the box"

    gaps = gap_places(openings(near, box), dbu)
    if activ_loop:
        return f"the Activ ring is closed, but its {tie_words} is open, gap at {gaps}"
    return f"ring open, gap at {gaps}"


def inspect(layers, cell_name, group):
    dbu = layers.layout.dbu
    box = group.box.to_itype(dbu)
    tie = layers.tie(group.kind)
    rings = enclosing(tie, box)
    if not rings:
        fault = fault_without_ring(layers, tie, box, group.kind, dbu)
        return GroupResult(cell_name, group.name, group.kind, False, fault)

    faults = []
    for polygon, hole in rings:
        fault = ring_fault(layers, polygon, hole, box, dbu)
        if fault is None:
            detail = f"closed ring, opening {place(hole.bbox(), dbu)}"
            return GroupResult(cell_name, group.name, group.kind, True, detail)
        faults.append(fault)
    return GroupResult(cell_name, group.name, group.kind, False, faults[0])


def inspect_all(floorplan, gds):
    name, groups = read_floorplan(floorplan)
    require_listed(floorplan, name, groups)
    layers = Layers(gds.layout, named_cell(gds, name))
    return [inspect(layers, name, group) for group in groups]


def check(floorplan, gds_path):
    return inspect_all(floorplan, Gds(gds_path))


def measure(gds):
    results = inspect_all(floorplan_beside(gds.path), gds)
    if not results:
        return [Result("guard", True, None, None, "no guarded group listed, nothing to check")]
    rules = []
    for result in results:
        note = f"group {result.group} kind {result.kind}, {result.detail}"
        rules.append(Result("guard", result.passed, None, None, note))
    return rules


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pismo.rules.guard",
                                     description="confirm a closed guard ring around every guarded group")
    parser.add_argument("files", nargs="+", metavar="FLOORPLAN.json FILE.gds",
                        help="each floorplan followed by its layout")
    arguments = parser.parse_args(argv)
    if len(arguments.files) % 2:
        parser.error("give each floorplan with its layout, in pairs")

    rows = []
    status = PASSED
    for floorplan, gds in zip(arguments.files[::2], arguments.files[1::2]):
        try:
            results = check(floorplan, gds)
        except RuleError as error:
            print(f"guard: {error}", file=sys.stderr)
            status = UNDECIDED
            continue
        if not results:
            print(f"guard: {floorplan}: no guarded group listed, nothing to check")
        for result in results:
            rows.append((result.cell, result.group, result.kind, "pass" if result.passed else "FAIL", result.detail))
            if not result.passed:
                status = max(status, FAILED)

    if rows:
        header = ("cell", "group", "kind", "result", "detail")
        widths = [max(len(row[column]) for row in rows + [header]) for column in range(4)]
        for row in [header] + rows:
            print("  ".join(text.ljust(width) for text, width in zip(row, widths)) + "  " + row[4])
    return status


if __name__ == "__main__":
    sys.exit(main())
