import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .errors import ParameterError

# RULES
# Values in um from the kit's layout rules document. Metal2 to Metal5 share their rules.

METAL_WIDTH = 0.20        # Mn.a
METAL_SPACE = 0.21        # Mn.b
WIDE_SPACE = 0.24         # Mn.e, beside a line wider than 0.39 um
WIDE_LINE = 0.39
VERY_WIDE_SPACE = 0.60    # Mn.f, beside a line wider than 10 um
VERY_WIDE_LINE = 10.0
METAL_AREA = 0.144        # Mn.d
VIA_SIZE = 0.19           # V1.a and Vn.a
VIA_SPACE = 0.22          # V1.b and Vn.b
VIA_ENCLOSURE = 0.05      # V1.c1, the larger of the two enclosures
TOP_VIA_SIZE = 0.42       # TV1.a
TOP_VIA_METAL5 = 0.10     # TV1.c
TOP_VIA_TOP = 0.42        # TV1.d
TOP_WIDTH = 1.64          # TM1.a
TOP_SPACE = 1.64          # TM1.b

GRID = 0.005

# LAYERS
# Indices into kit.METALS. Signal routes use Metal2 to Metal5 with one direction a layer, and straps use TopMetal1.

ROUTING = (1, 2, 3, 4)
HORIZONTAL = {1: True, 2: False, 3: True, 4: False}
TOP = 5
LAYER_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

WIDTH = 0.40
SPACE = 0.24
STRAP_WIDTH = 2.0
STRAP_SPACE = TOP_SPACE

# A via costs as much as three tracks, so that a route changes layer only where it has to.
VIA_COST = 3

KINDS = ("differential", "signal", "supply")
BLOCKED = "#blocked"


class RouteError(RuntimeError):
    def __init__(self, net, pin, message):
        super().__init__(f"net {net}: {message}")
        self.net = net
        self.pin = pin


# PARAMETERS

def least_width():
    # A lone landing pad on a layer between two vias must hold the metal area rule on its own.
    landing = VIA_SIZE + 2 * VIA_ENCLOSURE
    area_side = math.ceil(math.sqrt(METAL_AREA) / GRID - 1e-9) * GRID
    return max(METAL_WIDTH, landing, area_side)


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check_parameters(width, space, strap_width, strap_space):
    for name, value in (("width", width), ("space", space), ("strap_width", strap_width), ("strap_space", strap_space)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(name, f"must be a length in um, got {value!r}")
    least = least_width()
    if round(width, 3) < round(least, 3):
        raise ParameterError("width", f"must be at least {least:g} um, the side of a via landing that holds Mn.d "
                                      f"{METAL_AREA} um2, got {width:g}")
    if not on_grid(width, 2 * GRID):
        raise ParameterError("width", f"must be a multiple of {2 * GRID:g} um, so that both edges lie on the grid, got {width:g}")
    if round(space, 3) < METAL_SPACE:
        raise ParameterError("space", f"must be at least Mn.b {METAL_SPACE} um, got {space:g}")
    if width > WIDE_LINE and round(space, 3) < WIDE_SPACE:
        raise ParameterError("space", f"must be at least Mn.e {WIDE_SPACE} um beside lines {width:g} um wide, "
                                      f"over {WIDE_LINE} um, got {space:g}")
    if not on_grid(space, GRID):
        raise ParameterError("space", f"must be a multiple of {GRID:g} um, got {space:g}")
    landing = TOP_VIA_SIZE + 2 * TOP_VIA_TOP
    if round(strap_width, 3) < TOP_WIDTH:
        raise ParameterError("strap_width", f"must be at least TM1.a {TOP_WIDTH} um, got {strap_width:g}")
    if round(strap_width, 3) < landing:
        raise ParameterError("strap_width", f"must hold a TopVia1 with its TM1.d enclosure, {landing:g} um, got {strap_width:g}")
    if not on_grid(strap_width, 2 * GRID):
        raise ParameterError("strap_width", f"must be a multiple of {2 * GRID:g} um, got {strap_width:g}")
    if round(strap_space, 3) < TOP_SPACE:
        raise ParameterError("strap_space", f"must be at least TM1.b {TOP_SPACE} um, got {strap_space:g}")
    return float(width), float(space), float(strap_width), float(strap_space)


# GEOMETRY

@dataclass(frozen=True)
class Terminal:
    instance: str
    pin: str
    layer: int
    box: db.DBox

    @property
    def name(self):
        return f"{self.instance}.{self.pin}"

    @property
    def centre(self):
        centre = self.box.center()
        return (math.floor(centre.x / GRID + 1e-6) * GRID, math.floor(centre.y / GRID + 1e-6) * GRID)


@dataclass
class Net:
    name: str
    kind: str
    terminals: list
    partner: str = None
    strap: dict = None


@dataclass
class Shape:
    layer: object
    box: db.DBox


def square(x, y, half):
    return db.DBox(x - half, y - half, x + half, y + half)


def gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0.0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return math.hypot(dx, dy)


def overlaps(first, second):
    return (first.left < second.right - 1e-6 and second.left < first.right - 1e-6
            and first.bottom < second.top - 1e-6 and second.bottom < first.top - 1e-6)


def too_near(first, second, space):
    if overlaps(first, second):
        return True
    return gap(first, second) < space - 1e-6


class Obstacles:
    def __init__(self, layout, cell):
        self.boxes = {}
        layers = [(index, metal) for index, metal in enumerate(kit.METALS)]
        layers += [(("via", index), via) for index, via in enumerate(kit.VIAS)]
        for key, pair in layers:
            index = layout.find_layer(*pair)
            if index is None:
                self.boxes[key] = []
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            boxes = []
            for number, polygon in enumerate(region.each()):
                bbox = polygon.to_dtype(layout.dbu).bbox()
                wide = min(bbox.width(), bbox.height()) > VERY_WIDE_LINE
                for piece in polygon.decompose_trapezoids():
                    boxes.append((piece.bbox().to_dtype(layout.dbu), wide, number))
            self.boxes[key] = boxes

    def halo(self, key, wide, space):
        if isinstance(key, tuple):
            return VIA_SPACE
        if key == TOP:
            return max(space, TOP_SPACE)
        return max(space, VERY_WIDE_SPACE if wide else WIDE_SPACE)

    def own(self, key, box):
        return {number for piece, _, number in self.boxes.get(key, []) if overlaps(piece, box) or gap(piece, box) == 0}

    def clear(self, key, box, space, mine=()):
        for piece, wide, number in self.boxes.get(key, []):
            if number in mine:
                continue
            if too_near(piece, box, self.halo(key, wide, space)):
                return False
        return True


# ROUTER

@dataclass
class Route:
    net: str
    paths: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    cuts: list = field(default_factory=list)
    length: float = 0.0
    vias: int = 0
    layers: set = field(default_factory=set)


class Router:
    def __init__(self, layout, cell, area, width=WIDTH, space=SPACE, strap_width=STRAP_WIDTH, strap_space=STRAP_SPACE):
        self.width, self.space, self.strap_width, self.strap_space = check_parameters(width, space, strap_width, strap_space)
        self.pitch = round(self.width + self.space, 3)
        self.half = self.width / 2
        self.layout = layout
        self.cell = cell
        self.area = area
        self.obstacles = Obstacles(layout, cell)
        self.origin = (0.0, 0.0)
        self.owner = {}
        self.blocked = set()
        self.accesses = []
        self.routes = {}
        self.straps = []

    # GRID

    def columns(self):
        left = math.ceil((self.area.left - self.origin[0]) / self.pitch)
        right = math.floor((self.area.right - self.origin[0]) / self.pitch)
        return left, right

    def rows(self):
        bottom = math.ceil((self.area.bottom - self.origin[1]) / self.pitch)
        top = math.floor((self.area.top - self.origin[1]) / self.pitch)
        return bottom, top

    def x(self, i):
        return round(self.origin[0] + i * self.pitch, 4)

    def y(self, j):
        return round(self.origin[1] + j * self.pitch, 4)

    def node_box(self, node):
        _, i, j = node
        return square(self.x(i), self.y(j), self.half)

    def inside(self, node):
        layer, i, j = node
        left, right = self.columns()
        bottom, top = self.rows()
        return layer in ROUTING and left <= i <= right and bottom <= j <= top

    def nodes_near(self, box, reach):
        left, right = self.columns()
        bottom, top = self.rows()
        first_i = max(left, math.ceil((box.left - reach - self.half - self.origin[0]) / self.pitch))
        last_i = min(right, math.floor((box.right + reach + self.half - self.origin[0]) / self.pitch))
        first_j = max(bottom, math.ceil((box.bottom - reach - self.half - self.origin[1]) / self.pitch))
        last_j = min(top, math.floor((box.top + reach + self.half - self.origin[1]) / self.pitch))
        for i in range(first_i, last_i + 1):
            for j in range(first_j, last_j + 1):
                yield i, j

    def block_obstacles(self):
        for layer in ROUTING:
            for piece, wide, _ in self.obstacles.boxes[layer]:
                halo = self.obstacles.halo(layer, wide, self.space)
                for i, j in self.nodes_near(piece, halo):
                    if too_near(square(self.x(i), self.y(j), self.half), piece, halo):
                        self.blocked.add((layer, i, j))

    def free(self, node, net):
        if not self.inside(node):
            return False
        owner = self.owner.get(node)
        return owner == net or (owner is None and node not in self.blocked)

    def open_to(self, node, net):
        # An access node may lie on its own pin's metal, which blocks the grid for every other net.
        return self.inside(node) and self.owner.get(node) in (None, net)

    def neighbours(self, node):
        layer, i, j = node
        if HORIZONTAL[layer]:
            steps = [(layer, i - 1, j), (layer, i + 1, j)]
        else:
            steps = [(layer, i, j - 1), (layer, i, j + 1)]
        for step in steps:
            yield step, 1
        for other in (layer - 1, layer + 1):
            if other in ROUTING:
                yield (other, i, j), VIA_COST

    # DIFFERENTIAL PAIRS

    def axis(self, net, partner):
        if partner is None or len(net.terminals) != len(partner.terminals):
            raise RouteError(net.name, None, "a differential net needs a partner with as many pins")
        firsts = [terminal.centre for terminal in net.terminals]
        seconds = [terminal.centre for terminal in partner.terminals]
        (x1, y1), (x2, y2) = firsts[0], seconds[0]
        if abs(x1 - x2) < 1e-6:
            axis, where = "x", round((y1 + y2) / 2, 4)
        elif abs(y1 - y2) < 1e-6:
            axis, where = "y", round((x1 + x2) / 2, 4)
        else:
            raise RouteError(net.name, net.terminals[0].name,
                             f"pins {net.terminals[0].name} and {partner.terminals[0].name} of the pair "
                             f"{net.name}, {partner.name} share neither a row nor a column, so they have no mirror axis")
        for terminal in net.terminals:
            image = mirror_point(terminal.centre, axis, where)
            match = [other for other in partner.terminals
                     if abs(other.centre[0] - image[0]) < 1e-6 and abs(other.centre[1] - image[1]) < 1e-6
                     and other.layer == terminal.layer]
            if not match:
                raise RouteError(net.name, terminal.name, f"pin {terminal.name} has no pin of {partner.name} mirrored "
                                                          f"about the pair's axis on the same layer")
        return axis, where

    def mirror_index(self, axis, where):
        origin = self.origin[1] if axis == "x" else self.origin[0]
        total = (2 * where - 2 * origin) / self.pitch
        if abs(total - round(total)) > 1e-6:
            return None
        return round(total)

    # ACCESS

    def access_candidates(self, terminal):
        cx, cy = terminal.centre
        near = []
        i0 = math.floor((cx - self.origin[0]) / self.pitch)
        j0 = math.floor((cy - self.origin[1]) / self.pitch)
        for i in (i0, i0 + 1):
            for j in (j0, j0 + 1):
                near.append((abs(self.x(i) - cx) + abs(self.y(j) - cy), i, j))
        near.sort()
        layers = [layer for layer in ROUTING if layer > terminal.layer]
        if terminal.layer in ROUTING:
            layers.append(terminal.layer)
        for layer in layers:
            for _, i, j in near:
                for order in ("xy", "yx"):
                    yield layer, (layer, i, j), order

    def access_shapes(self, terminal, layer, node, order):
        cx, cy = terminal.centre
        gx, gy = self.x(node[1]), self.y(node[2])
        shapes = []
        cuts = []
        if layer > terminal.layer:
            shapes.append(Shape(terminal.layer, square(cx, cy, self.half)))
        for lower in range(terminal.layer, layer):
            cuts.append(Shape(("via", lower), square(cx, cy, VIA_SIZE / 2)))
            shapes.append(Shape(lower + 1, square(cx, cy, self.half)))
        corner = (gx, cy) if order == "xy" else (cx, gy)
        for (ax, ay), (bx, by) in (((cx, cy), corner), (corner, (gx, gy))):
            shapes.append(Shape(layer, db.DBox(min(ax, bx) - self.half, min(ay, by) - self.half,
                                               max(ax, bx) + self.half, max(ay, by) + self.half)))
        length = abs(gx - cx) + abs(gy - cy)
        return shapes, cuts, length

    def access_clear(self, terminal, shapes, cuts):
        mine = self.obstacles.own(terminal.layer, terminal.box)
        for shape in shapes + cuts:
            own = mine if shape.layer == terminal.layer else ()
            if not self.obstacles.clear(shape.layer, shape.box, self.space, own):
                return False
            for other in self.accesses:
                for placed in other["shapes"] + other["cuts"]:
                    if placed.layer == shape.layer:
                        space = VIA_SPACE if isinstance(shape.layer, tuple) else self.space
                        if too_near(placed.box, shape.box, space):
                            return False
        return True

    def claim_access(self, net, shapes, entry):
        touched = {entry: net}
        for shape in shapes:
            if shape.layer not in ROUTING:
                continue
            for i, j in self.nodes_near(shape.box, self.space):
                node = (shape.layer, i, j)
                box = self.node_box(node)
                if node == entry:
                    continue
                # A track beside the jog, nearer than the spacing, is the net's own, since a wire to it from the jog
                # fills the gap.
                if too_near(box, shape.box, self.space) and node not in self.blocked:
                    touched[node] = net
        for node, who in touched.items():
            if self.owner.get(node) is None or node == entry:
                self.owner[node] = who

    def place_access(self, net, terminal, mirrored=None):
        for layer, node, order in self.access_candidates(terminal):
            shapes, cuts, length = self.access_shapes(terminal, layer, node, order)
            if not self.open_to(node, net.name) or not self.access_clear(terminal, shapes, cuts):
                continue
            image = None
            if mirrored is not None:
                partner, axis, where, total = mirrored
                image_terminal = partner_terminal(partner, terminal, axis, where)
                image_node = mirror_node(node, axis, total)
                image_shapes = [Shape(shape.layer, mirror_box(shape.box, axis, where)) for shape in shapes]
                image_cuts = [Shape(cut.layer, mirror_box(cut.box, axis, where)) for cut in cuts]
                if not self.open_to(image_node, partner.name) or image_node == node:
                    continue
                if not self.access_clear(image_terminal, image_shapes, image_cuts):
                    continue
                image = {"net": partner.name, "terminal": image_terminal, "node": image_node, "shapes": image_shapes,
                         "cuts": image_cuts, "length": length}
            access = {"net": net.name, "terminal": terminal, "node": node, "shapes": shapes, "cuts": cuts, "length": length}
            self.accesses.append(access)
            self.claim_access(net.name, shapes, node)
            if image is not None:
                self.accesses.append(image)
                self.claim_access(partner.name, image["shapes"], image["node"])
            return access, image
        raise RouteError(net.name, terminal.name, f"pin {terminal.name} is walled in: no via stack and jog reaches "
                                                  f"a free track from it on any routing layer")

    # SEARCH

    def search(self, net, starts, goal, allowed):
        # A* over the track grid, in tracks, with a fixed order of expansion so that a floorplan routes the same each time.
        targets = [node for node in goal["nodes"]]
        if not targets and goal.get("landing") is None:
            return None
        box = goal.get("box")

        def estimate(node):
            _, i, j = node
            if box is None:
                return 0
            di = max(box[0] - i, 0, i - box[1])
            dj = max(box[2] - j, 0, j - box[3])
            return di + dj

        target_set = set(targets)
        landing = goal.get("landing")
        frontier = []
        came = {}
        cost = {}
        count = 0
        for start in starts:
            cost[start] = 0
            came[start] = None
            heapq.heappush(frontier, (estimate(start), 0, count, start))
            count += 1
        while frontier:
            _, spent, _, node = heapq.heappop(frontier)
            if spent > cost.get(node, math.inf):
                continue
            if node in target_set or (landing is not None and landing(node)):
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for step, price in self.neighbours(node):
                if not allowed(step):
                    continue
                total = spent + price
                if total < cost.get(step, math.inf):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(frontier, (total + estimate(step), total, count, step))
                    count += 1
        return None

    def goal_box(self, nodes, landing_box=None):
        boxes = [(i, i, j, j) for _, i, j in nodes]
        if landing_box is not None:
            boxes.append(landing_box)
        if not boxes:
            return None
        return (min(b[0] for b in boxes), max(b[1] for b in boxes), min(b[2] for b in boxes), max(b[3] for b in boxes))

    def reach(self, net, starts):
        seen = set(starts)
        todo = list(starts)
        while todo:
            node = todo.pop()
            for step, _ in self.neighbours(node):
                if step not in seen and self.free(step, net):
                    seen.add(step)
                    todo.append(step)
        return len(seen)

    # STRAPS

    def strap_box(self, net):
        strap = net.strap
        if not isinstance(strap, dict) or len(strap) != 1 or next(iter(strap)) not in ("x", "y"):
            raise RouteError(net.name, None, f"a supply net needs a strap as {{y = ...}} (horizontal) or {{x = ...}} "
                                             f"(vertical), got {strap!r}")
        key, where = next(iter(strap.items()))
        if isinstance(where, bool) or not isinstance(where, (int, float)) or not math.isfinite(where) or not on_grid(where, GRID):
            raise RouteError(net.name, None, f"its strap line {key} = {where!r} is no length on the {GRID:g} um grid")
        width = self.strap_width
        centres = [terminal.centre for terminal in net.terminals]
        half = width / 2
        if key == "y":
            low = min(c[0] for c in centres) - width
            high = max(c[0] for c in centres) + width
            box = db.DBox(low, where - half, high, where + half)
        else:
            low = min(c[1] for c in centres) - width
            high = max(c[1] for c in centres) + width
            box = db.DBox(where - half, low, where + half, high)
        box = db.DBox(snap_down(box.left), snap_down(box.bottom), snap_up(box.right), snap_up(box.top))
        if not self.obstacles.clear(TOP, box, self.strap_space):
            raise RouteError(net.name, None, f"its strap at {key} = {where} meets TopMetal1 of a placed cell")
        for other, placed in self.straps:
            if too_near(placed, box, self.strap_space):
                raise RouteError(net.name, None, f"its strap at {key} = {where} lies within TM1.b of the strap of {other}")
        return key, box

    def landing(self, box):
        reach = TOP_VIA_SIZE / 2 + TOP_VIA_TOP
        inner = db.DBox(box.left + reach, box.bottom + reach, box.right - reach, box.top - reach)
        layer = ROUTING[-1]

        def fits(node):
            lay, i, j = node
            if lay != layer:
                return False
            x, y = self.x(i), self.y(j)
            if not (inner.left - 1e-6 <= x <= inner.right + 1e-6 and inner.bottom - 1e-6 <= y <= inner.top + 1e-6):
                return False
            # The TopVia1 landing on Metal5 is wider than a track, so the eight tracks around it stay empty.
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    around = (layer, i + di, j + dj)
                    if not self.inside(around) or around in self.blocked or self.owner.get(around) is not None:
                        return False
            return True

        left = math.ceil((inner.left - self.origin[0]) / self.pitch)
        right = math.floor((inner.right - self.origin[0]) / self.pitch)
        bottom = math.ceil((inner.bottom - self.origin[1]) / self.pitch)
        top = math.floor((inner.top - self.origin[1]) / self.pitch)
        return fits, (left, right, bottom, top)

    # NETS

    def route(self, nets):
        named = {}
        for net in nets:
            if net.kind not in KINDS:
                raise RouteError(net.name, None, f"kind {net.kind!r} is none of {', '.join(KINDS)}")
            if net.name in named:
                raise RouteError(net.name, None, "is given twice")
            named[net.name] = net
        self.set_origin_from(named, nets)

        # The routing area reaches over every strap, with room for the tracks around each landing.
        straps = {}
        for net in nets:
            if net.kind == "supply":
                straps[net.name] = self.strap_box(net)
                self.straps.append((net.name, straps[net.name][1]))
                reach = 2 * self.pitch
                self.area = self.area + straps[net.name][1].enlarged(reach, reach)
        self.block_obstacles()

        # Every pin gets its access before any route, so that no route walls in a later pin.
        pairs = {}
        accesses = {net.name: [] for net in nets}
        for net in nets:
            if net.kind == "differential":
                if net.name in pairs:
                    continue
                partner = named.get(net.partner)
                if partner is None or partner.partner != net.name or partner.kind != "differential":
                    raise RouteError(net.name, None, f"its partner {net.partner!r} is not a differential net that names it back")
                axis, where = self.axis(net, partner)
                total = self.mirror_index(axis, where)
                if total is None:
                    raise RouteError(net.name, None, f"the pair's axis at {'y' if axis == 'x' else 'x'} = {where} lies "
                                                     f"neither on a track nor midway between two, with the grid set by "
                                                     f"an earlier pair")
                pairs[net.name] = (partner, axis, where, total)
                pairs[partner.name] = None
                for terminal in net.terminals:
                    access, image = self.place_access(net, terminal, (partner, axis, where, total))
                    accesses[net.name].append(access)
                    accesses[partner.name].append(image)
            else:
                for terminal in net.terminals:
                    access, _ = self.place_access(net, terminal)
                    accesses[net.name].append(access)

        for net in nets:
            if pairs.get(net.name, 0) is None:
                continue
            if net.kind == "differential":
                self.route_pair(net, pairs[net.name], accesses)
            elif net.kind == "supply":
                self.route_supply(net, accesses[net.name], *straps[net.name])
            else:
                self.route_signal(net, accesses[net.name])
        return self.routes

    def set_origin_from(self, named, nets):
        x0 = y0 = None
        for net in nets:
            if net.kind != "differential":
                continue
            partner = named.get(net.partner)
            if partner is None:
                continue
            axis, where = self.axis(net, partner)
            if not on_grid(where, GRID):
                raise RouteError(net.name, None, f"the pair's axis at {'y' if axis == 'x' else 'x'} = {where} lies off "
                                                 f"the {GRID:g} um grid, so its tracks would too")
            if axis == "x" and y0 is None:
                y0 = where - self.pitch / 2
            if axis == "y" and x0 is None:
                x0 = where - self.pitch / 2
        self.origin = (round(x0 if x0 is not None else 0.0, 4), round(y0 if y0 is not None else 0.0, 4))

    def new_route(self, net, accesses):
        route = Route(net)
        for access in accesses:
            route.shapes += access["shapes"]
            route.cuts += access["cuts"]
            route.length += access["length"]
            route.vias += len(access["cuts"])
            route.layers.update(shape.layer for shape in access["shapes"])
        return route

    def grow(self, net, accesses, allowed, landing=None, landing_box=None):
        tree = []
        paths = []
        if landing is None:
            tree = [accesses[0]["node"]]
            rest = accesses[1:]
        else:
            rest = accesses
        for access in rest:
            start = access["node"]
            goal = {"nodes": tree, "box": self.goal_box(tree, landing_box), "landing": landing}
            path = self.search(net, [start], goal, allowed)
            if path is None:
                self.fail(net, access, tree, allowed)
            paths.append((path, path[-1] in tree))
            tree = tree + [node for node in path if node not in tree]
            for node in path:
                self.owner[node] = net
        return paths

    def fail(self, net, access, tree, allowed):
        # The pin whose side of the wall holds fewer free tracks is the one walled in.
        here = self.reach(net, [access["node"]])
        there = self.reach(net, tree) if tree else math.inf
        if tree and there < here:
            pin = [a for a in self.accesses if a["node"] == tree[0] and a["net"] == net]
            name = pin[0]["terminal"].name if pin else "the rest of the net"
        else:
            name = access["terminal"].name
        raise RouteError(net, name, f"no route reaches pin {name}; every way out of it is blocked")

    def add_paths(self, route, paths):
        for path, _ in paths:
            route.paths.append(path)
            for first, second in zip(path, path[1:]):
                if first[0] == second[0]:
                    route.length += self.pitch
                    route.layers.add(first[0])
                else:
                    route.vias += 1
            route.layers.update(node[0] for node in path)

    def route_signal(self, net, accesses):
        def allowed(node):
            return self.free(node, net.name)

        paths = self.grow(net.name, accesses, allowed)
        route = self.new_route(net.name, accesses)
        self.add_paths(route, paths)
        self.routes[net.name] = route

    def route_pair(self, net, pair, accesses):
        partner, axis, where, total = pair
        first = accesses[net.name][0]["terminal"].centre
        below = first[1] < where if axis == "x" else first[0] < where

        def allowed(node):
            layer, i, j = node
            position = self.y(j) if axis == "x" else self.x(i)
            if (position < where) != below or abs(position - where) < 1e-6:
                return False
            return self.free(node, net.name) and self.free(mirror_node(node, axis, total), partner.name)

        paths = self.grow(net.name, accesses[net.name], allowed)
        images = [([mirror_node(node, axis, total) for node in path], joined) for path, joined in paths]
        for path, _ in images:
            for node in path:
                self.owner[node] = partner.name
        route = self.new_route(net.name, accesses[net.name])
        self.add_paths(route, paths)
        image = self.new_route(partner.name, accesses[partner.name])
        self.add_paths(image, images)
        self.routes[net.name] = route
        self.routes[partner.name] = image

    def route_supply(self, net, accesses, key, box):
        landing, landing_box = self.landing(box)

        def allowed(node):
            return self.free(node, net.name)

        paths = self.grow(net.name, accesses, allowed, landing, landing_box)
        route = self.new_route(net.name, accesses)
        self.add_paths(route, paths)
        layer = ROUTING[-1]
        for path, joined in paths:
            end = path[-1]
            if not joined:
                _, i, j = end
                route.cuts.append(Shape(("via", TOP - 1), square(self.x(i), self.y(j), TOP_VIA_SIZE / 2)))
                route.shapes.append(Shape(layer, square(self.x(i), self.y(j), TOP_VIA_SIZE / 2 + TOP_VIA_METAL5)))
                route.vias += 1
                for di in (-1, 0, 1):
                    for dj in (-1, 0, 1):
                        around = (layer, i + di, j + dj)
                        if self.owner.get(around) is None:
                            self.owner[around] = BLOCKED
        route.shapes.append(Shape(TOP, box))
        route.layers.add(TOP)
        route.length += box.width() if key == "y" else box.height()
        self.routes[net.name] = route

    # DRAWING

    def shapes(self, route):
        shapes = list(route.shapes)
        cuts = list(route.cuts)
        for path in route.paths:
            run = [path[0]]
            for node in path[1:] + [None]:
                if node is not None and node[0] == run[-1][0]:
                    run.append(node)
                    continue
                layer = run[0][0]
                xs = [self.x(n[1]) for n in run]
                ys = [self.y(n[2]) for n in run]
                shapes.append(Shape(layer, db.DBox(min(xs) - self.half, min(ys) - self.half,
                                                   max(xs) + self.half, max(ys) + self.half)))
                if node is not None:
                    lower = min(layer, node[0])
                    cuts.append(Shape(("via", lower), square(self.x(node[1]), self.y(node[2]), VIA_SIZE / 2)))
                    run = [node]
        return shapes, cuts

    def draw(self, cell=None):
        cell = cell or self.cell
        for name in sorted(self.routes):
            shapes, cuts = self.shapes(self.routes[name])
            for shape in shapes:
                insert(self.layout, cell, kit.METALS[shape.layer], shape.box)
            for cut in cuts:
                insert(self.layout, cell, kit.VIAS[cut.layer[1]], cut.box)

    def report(self, pairs=()):
        rows = []
        for name in sorted(self.routes):
            route = self.routes[name]
            rows.append({"net": name, "length_um": round(route.length, 3), "vias": route.vias,
                         "layers": [LAYER_NAMES[layer] for layer in sorted(route.layers)]})
        differences = {}
        for first, second in pairs:
            differences[f"{first},{second}"] = round(self.routes[first].length - self.routes[second].length, 3)
        return {"nets": rows, "pairs": differences, "pitch_um": self.pitch, "origin_um": list(self.origin)}


def insert(layout, cell, layer, box):
    box = db.DBox(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
    cell.shapes(layout.layer(*layer)).insert(box)


def snap_down(value):
    return round(math.floor(value / (2 * GRID) + 1e-6) * 2 * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / (2 * GRID) - 1e-6) * 2 * GRID, 3)


def mirror_point(point, axis, where):
    x, y = point
    return (x, round(2 * where - y, 4)) if axis == "x" else (round(2 * where - x, 4), y)


def mirror_box(box, axis, where):
    if axis == "x":
        return db.DBox(box.left, 2 * where - box.top, box.right, 2 * where - box.bottom)
    return db.DBox(2 * where - box.right, box.bottom, 2 * where - box.left, box.top)


def mirror_node(node, axis, total):
    layer, i, j = node
    return (layer, i, total - j) if axis == "x" else (layer, total - i, j)


def partner_terminal(partner, terminal, axis, where):
    image = mirror_point(terminal.centre, axis, where)
    for other in partner.terminals:
        if abs(other.centre[0] - image[0]) < 1e-6 and abs(other.centre[1] - image[1]) < 1e-6:
            return other
    raise RouteError(partner.name, terminal.name, f"no pin mirrors {terminal.name}")


# PAIR LENGTHS

def check_pair_lengths(report, pitch):
    for pair, difference in report["pairs"].items():
        if not isinstance(difference, (int, float)) or isinstance(difference, bool) or not math.isfinite(difference):
            raise RouteError(pair, None, f"the pair's length difference is no number: {difference!r}")
        if abs(difference) > pitch + 1e-6:
            raise RouteError(pair, None, f"the pair's lengths differ by {difference:g} um, over one track of {pitch:g} um")
    return report
