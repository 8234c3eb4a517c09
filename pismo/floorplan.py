import math
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit
from .cell import Cell, Pin
from .draw import Drawing
from .route import KINDS, Net, Router, Terminal, check_pair_lengths
from .ring import bounds, draw_ring, ring_box

ROOT = Path(__file__).resolve().parents[1]
MARGIN = 4.0
ROUTER_KEYS = {"width", "space", "strap_width", "strap_space", "margin"}
SUBSTRATE = "SUB"


class FloorplanError(ValueError):
    pass


@dataclass
class Placement:
    name: str
    cell: str
    at: tuple
    mirror: bool = False


@dataclass
class Guard:
    name: str
    kind: str
    around: list


@dataclass
class Floorplan:
    cell: str
    ports: list
    places: list
    guards: list
    nets: list
    router: dict = field(default_factory=dict)
    source: str = ""


# READING

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path}: no floorplan")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FloorplanError(f"{path}: the floorplan is not TOML ({error})") from None
    return parse(data, str(path))


def parse(data, where="floorplan"):
    known = {"cell", "ports", "router", "place", "guard", "net"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise FloorplanError(f"{where}: unknown key {', '.join(unknown)}")
    name = data.get("cell")
    if not isinstance(name, str) or not name:
        raise FloorplanError(f"{where}: names no cell")
    places = [placement(where, entry) for entry in table_list(data, "place", where)]
    guards = [guard(where, entry) for entry in table_list(data, "guard", where)]
    nets = [net(where, entry) for entry in table_list(data, "net", where)]
    ports = data.get("ports", [])
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise FloorplanError(f"{where}: ports must be a list of net names")
    router = data.get("router", {})
    if not isinstance(router, dict):
        raise FloorplanError(f"{where}: [router] must be a table")
    extra = sorted(set(router) - ROUTER_KEYS)
    if extra:
        raise FloorplanError(f"{where}: [router] has unknown key {', '.join(extra)}")
    margin = router.get("margin", MARGIN)
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not margin >= 0:
        raise FloorplanError(f"{where}: [router] margin must be a length in um, got {margin!r}")
    floorplan = Floorplan(name, ports, places, guards, nets, router, where)
    check(floorplan)
    return floorplan


def table_list(data, key, where):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise FloorplanError(f"{where}: [[{key}]] entries must be tables")
    return entries


def text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise FloorplanError(f"{where} has no {key}")
    return value


def placement(where, entry):
    name = text(entry, "name", f"{where}: a [[place]] entry")
    inside = f"{where}: place {name}"
    extra = sorted(set(entry) - {"name", "cell", "at", "mirror"})
    if extra:
        raise FloorplanError(f"{inside}: unknown key {', '.join(extra)}")
    at = entry.get("at")
    if (not isinstance(at, list) or len(at) != 2
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in at)):
        raise FloorplanError(f"{inside}: at must be [x, y] in um, got {at!r}")
    if any(abs(v / 0.005 - round(v / 0.005)) > 1e-6 for v in at):
        raise FloorplanError(f"{inside}: at {at} is off the 5 nm grid")
    mirror = entry.get("mirror", False)
    if not isinstance(mirror, bool):
        raise FloorplanError(f"{inside}: mirror must be true or false, got {mirror!r}")
    return Placement(name, text(entry, "cell", inside), (float(at[0]), float(at[1])), mirror)


def guard(where, entry):
    name = text(entry, "name", f"{where}: a [[guard]] entry")
    inside = f"{where}: guard {name}"
    extra = sorted(set(entry) - {"name", "kind", "around"})
    if extra:
        raise FloorplanError(f"{inside}: unknown key {', '.join(extra)}")
    kind = entry.get("kind", "p")
    if kind != "p":
        raise FloorplanError(f"{inside}: a block's own ring is a p+ substrate ring, not {kind!r}")
    around = entry.get("around")
    if not isinstance(around, list) or not around or not all(isinstance(item, str) for item in around):
        raise FloorplanError(f"{inside}: around must list placed instances")
    return Guard(name, kind, around)


def net(where, entry):
    name = text(entry, "name", f"{where}: a [[net]] entry")
    inside = f"{where}: net {name}"
    extra = sorted(set(entry) - {"name", "kind", "pins", "partner", "strap"})
    if extra:
        raise FloorplanError(f"{inside}: unknown key {', '.join(extra)}")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise FloorplanError(f"{inside}: kind {kind!r} is none of {', '.join(KINDS)}")
    pins = entry.get("pins")
    if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) and pin.count(".") == 1 for pin in pins):
        raise FloorplanError(f"{inside}: pins must list INSTANCE.PIN names, got {pins!r}")
    partner = entry.get("partner")
    if kind == "differential" and not isinstance(partner, str):
        raise FloorplanError(f"{inside}: a differential net names its partner")
    if kind != "differential" and partner is not None:
        raise FloorplanError(f"{inside}: only a differential net has a partner")
    strap = entry.get("strap")
    if kind == "supply" and strap is None:
        raise FloorplanError(f"{inside}: a supply net needs a strap")
    if kind != "supply" and strap is not None:
        raise FloorplanError(f"{inside}: only a supply net has a strap")
    return {"name": name, "kind": kind, "pins": pins, "partner": partner, "strap": strap}


def check(floorplan):
    where = floorplan.source
    names = [p.name for p in floorplan.places] + [g.name for g in floorplan.guards]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise FloorplanError(f"{where}: instance {', '.join(doubled)} is placed twice")
    for item in floorplan.guards:
        missing = [name for name in item.around if name not in [p.name for p in floorplan.places]]
        if missing:
            raise FloorplanError(f"{where}: guard {item.name} rings {', '.join(missing)}, which is not placed")
    nets = [entry["name"] for entry in floorplan.nets]
    doubled = sorted({name for name in nets if nets.count(name) > 1})
    if doubled:
        raise FloorplanError(f"{where}: net {', '.join(doubled)} is given twice")
    used = {}
    for entry in floorplan.nets:
        for pin in entry["pins"]:
            if pin in used:
                raise FloorplanError(f"{where}: pin {pin} is on both {used[pin]} and {entry['name']}")
            used[pin] = entry["name"]
    missing = [port for port in floorplan.ports if port not in nets]
    if missing:
        raise FloorplanError(f"{where}: port {', '.join(missing)} is no net")


# BUILDING

def block(path):
    return build(read(ROOT / path if not Path(path).is_absolute() else path))


def build(floorplan, cells=None):
    if cells is None:
        from .catalog import CELLS
        cells = CELLS
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(floorplan.cell)
    drawing = Drawing(layout, top)

    # PLACEMENT
    made = {}
    terminals = {}
    guarded = []
    outlines = {}
    for place in floorplan.places:
        if place.cell not in cells:
            raise FloorplanError(f"{floorplan.source}: place {place.name} names cell {place.cell}, "
                                 f"which the catalogue does not hold")
        if place.cell not in made:
            made[place.cell] = (cells[place.cell](), None)
        cell, copied = made[place.cell]
        if copied is None:
            copied = copy_cell(layout, cell)
            made[place.cell] = (cell, copied)
        trans = db.DTrans(db.DTrans.M0 if place.mirror else db.DTrans.R0, db.DVector(*place.at))
        top.insert(db.DCellInstArray(copied.cell_index(), trans))
        outlines[place.name] = trans * cell.top.dbbox()
        for pin in cell.pins:
            terminals[f"{place.name}.{pin.name}"] = Terminal(place.name, pin.name, kit.METALS.index(pin.layer),
                                                             trans * pin.box)
        for group in cell.properties.get("guarded", []):
            box = trans * db.DBox(*group["box"])
            guarded.append({"group": f"{place.name}.{group['group']}", "box": rounded(box), "kind": group["kind"]})
    merge_kit_cells(layout)

    # RINGS
    for item in floorplan.guards:
        around = db.DBox()
        for name in item.around:
            around += outlines[name]
        ring = draw_ring(drawing, item.kind, ring_box(around))
        line = ring.centre_line
        half = ring.width / 2
        x = round((line.left + line.right) / 2, 3)
        box = db.DBox(x - half, line.bottom - half, x + half, line.bottom + half)
        terminals[f"{item.name}.{SUBSTRATE}"] = Terminal(item.name, SUBSTRATE, 0, box)
        guarded.append({"group": item.name, "box": rounded(ring_box(around)), "kind": item.kind})
        outlines[item.name] = bounds(ring)

    # NETS
    nets = []
    for entry in floorplan.nets:
        missing = [pin for pin in entry["pins"] if pin not in terminals]
        if missing:
            raise FloorplanError(f"{floorplan.source}: net {entry['name']} names pin {', '.join(missing)}, "
                                 f"which no placed instance has")
        nets.append(Net(entry["name"], entry["kind"], [terminals[pin] for pin in entry["pins"]], entry["partner"],
                        entry["strap"]))

    # ROUTING
    extent = db.DBox()
    for box in outlines.values():
        extent += box
    margin = floorplan.router.get("margin", MARGIN)
    area = extent.enlarged(margin, margin)
    parameters = {key: value for key, value in floorplan.router.items() if key != "margin"}
    router = Router(layout, top, area, **parameters)
    started = time.perf_counter()
    router.route(nets)
    seconds = time.perf_counter() - started
    pairs = []
    for entry in nets:
        if entry.kind == "differential" and (entry.partner, entry.name) not in pairs:
            pairs.append((entry.name, entry.partner))
    report = check_pair_lengths(router.report(pairs), router.pitch)
    report["seconds"] = round(seconds, 3)
    router.draw()

    # PORTS
    pins = []
    by_name = {entry.name: entry for entry in nets}
    for port in floorplan.ports:
        terminal = by_name[port].terminals[0]
        metal = kit.METALS[terminal.layer]
        drawing.label(metal, port, terminal.box)
        pins.append(Pin(port, metal, terminal.box))

    outline = ring_box(top.dbbox())
    drawing.box(kit.BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)

    properties = {
        "guarded": guarded,
        "nets": [{"name": entry.name, "kind": entry.kind, "pins": [t.name for t in entry.terminals],
                  "partner": entry.partner} for entry in nets],
        "route": report,
        "block": True,
    }
    return Cell(floorplan.cell, layout, top, pins, "", properties)


def rounded(box):
    return [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]


def copy_cell(layout, cell):
    copied = layout.create_cell(cell.name)
    copied.copy_tree(cell.top)
    # Only the block's own ports are labelled, so the primitives' labels go.
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
            copied.shapes(index).clear()
    return copied


def merge_kit_cells(layout):
    # Each primitive brings its own copy of a kit cell. Copies equal to the first are merged into it, so
    # that the GDS holds one npn13G2, and a differing copy keeps a name without the copy suffix.
    while True:
        copies = [cell for cell in layout.each_cell() if "$" in cell.name]
        if not copies:
            return
        cell = min(copies, key=lambda item: item.name)
        base_name = cell.name.split("$")[0]
        base = layout.cell(base_name)
        if base is not None and same(layout, base, cell):
            for parent_index in list(cell.each_parent_cell()):
                parent = layout.cell(parent_index)
                for instance in list(parent.each_inst()):
                    if instance.cell_index == cell.cell_index():
                        instance.cell_index = base.cell_index()
            layout.delete_cell_rec(cell.cell_index())
        else:
            number = 1
            while layout.cell(f"{base_name}_{number}") is not None:
                number += 1
            cell.name = f"{base_name}_{number}"


def same(layout, first, second):
    for index in layout.layer_indexes():
        one = db.Region(first.begin_shapes_rec(index))
        two = db.Region(second.begin_shapes_rec(index))
        if not (one ^ two).is_empty():
            return False
        texts = sorted(str(t) for t in db.Texts(first.begin_shapes_rec(index)).each())
        others = sorted(str(t) for t in db.Texts(second.begin_shapes_rec(index)).each())
        if texts != others:
            return False
    return True
