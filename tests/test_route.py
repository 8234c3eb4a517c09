import klayout.db as db
import pytest

from pismo import kit
from pismo.catalog import BLOCKS
from pismo.cell import Cell, Pin
from pismo.draw import Drawing
from pismo.errors import ParameterError
from pismo.floorplan import FloorplanError, build, parse, read
from pismo.route import (ROUTING, Net, Router, RouteError, Terminal, check_pair_lengths, check_parameters)

PIN = 0.6


# HELPERS

def pins_cell(name, pins, walls=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    placed = []
    for pin, metal, x, y in pins:
        box = drawing.box(metal, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
        placed.append(Pin(pin, metal, box))
    for metal, box in walls:
        drawing.box(metal, *box)
    return Cell(name, layout, top, placed, "", {"guarded": []})


def plain_router(pins, walls=(), **parameters):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    drawing = Drawing(layout, top)
    terminals = {}
    for name, metal, x, y in pins:
        box = drawing.box(metal, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
        instance, pin = name.split(".")
        terminals[name] = Terminal(instance, pin, kit.METALS.index(metal), box)
    for metal, box in walls:
        drawing.box(metal, *box)
    area = top.dbbox().enlarged(6, 6)
    return layout, top, Router(layout, top, area, **parameters), terminals


def shapes_of(layout, cell):
    return sorted((layout.get_info(index).layer, layout.get_info(index).datatype, str(shape.dbox))
                  for index in layout.layer_indexes() for shape in cell.shapes(index).each())


def planar_steps(path):
    return sum(1 for first, second in zip(path, path[1:]) if first[0] == second[0])


def nodes_of(route):
    return {node for path in route.paths for node in path}


def wall(metal, x, y, inner, width=0.6):
    outer = inner + width
    return [(metal, (x - outer, y + inner, x + outer, y + outer)), (metal, (x - outer, y - outer, x + outer, y - inner)),
            (metal, (x - outer, y - inner, x - inner, y + inner)), (metal, (x + inner, y - inner, x + outer, y + inner))]


# SHORTEST ROUTE

@pytest.mark.parametrize("end", [(20.0, 0.0), (12.3, 7.7), (3.1, -9.45)])
def test_a_route_on_a_free_grid_is_the_shortest_in_tracks(end):
    pins = [("a.P", kit.METAL2, 0.0, 0.0), ("b.P", kit.METAL2, *end)]
    _, _, router, terminals = plain_router(pins)
    routes = router.route([Net("A", "signal", [terminals["a.P"], terminals["b.P"]])])
    route = routes["A"]
    starts = [access["node"] for access in router.accesses]
    manhattan = abs(starts[0][1] - starts[1][1]) + abs(starts[0][2] - starts[1][2])
    assert len(route.paths) == 1
    assert planar_steps(route.paths[0]) == manhattan

    # Length by hand: the tracks at one pitch each, and each pin's jog from its centre to its track.
    jogs = sum(abs(router.x(a["node"][1]) - a["terminal"].centre[0]) + abs(router.y(a["node"][2]) - a["terminal"].centre[1])
               for a in router.accesses)
    assert route.length == pytest.approx(manhattan * 0.64 + jogs, abs=1e-6)

    # Vias by hand: one cut from each pin up to its Metal3 track, and one pair to run along Metal4 and back.
    assert route.vias == 4


# WALLED PIN

def test_a_pin_walled_in_on_every_side_names_the_net_and_leaves_the_layout_unchanged():
    walls = wall(kit.METAL2, 0, 0, 1.0)
    walls += [(metal, (-3, -3, 3, 3)) for metal in (kit.METAL3, kit.METAL4, kit.METAL5)]
    pins = [("a.P", kit.METAL2, 0.0, 0.0), ("b.P", kit.METAL2, 20.0, 0.0)]
    layout, top, router, terminals = plain_router(pins, walls)
    before = shapes_of(layout, top)
    with pytest.raises(RouteError, match="net A") as caught:
        router.route([Net("A", "signal", [terminals["b.P"], terminals["a.P"]])])
    assert caught.value.net == "A"
    assert caught.value.pin == "a.P"
    assert shapes_of(layout, top) == before


def test_a_pin_walled_in_farther_out_is_named_from_either_end():
    walls = []
    for metal in (kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5):
        walls += wall(metal, 0, 0, 3.0)
    pins = [("a.P", kit.METAL2, 0.0, 0.0), ("b.P", kit.METAL2, 20.0, 0.0)]
    for order in (["a.P", "b.P"], ["b.P", "a.P"]):
        layout, top, router, terminals = plain_router(pins, walls)
        before = shapes_of(layout, top)
        with pytest.raises(RouteError, match="pin a.P") as caught:
            router.route([Net("A", "signal", [terminals[name] for name in order])])
        assert caught.value.pin == "a.P"
        assert shapes_of(layout, top) == before


def test_a_floorplan_that_fails_to_route_builds_nothing():
    cells = {"pin": lambda: pins_cell("pin", [("P", kit.METAL2, 0, 0)]),
             "walled": lambda: pins_cell("walled", [("P", kit.METAL2, 0, 0)],
                                         wall(kit.METAL2, 0, 0, 1.0)
                                         + [(metal, (-3, -3, 3, 3)) for metal in (kit.METAL3, kit.METAL4, kit.METAL5)])}
    floorplan = parse({"cell": "walled_block",
                       "place": [{"name": "a", "cell": "walled", "at": [0, 0]}, {"name": "b", "cell": "pin", "at": [20, 0]}],
                       "net": [{"name": "A", "kind": "signal", "pins": ["b.P", "a.P"]}]})
    with pytest.raises(RouteError, match="net A: .*pin a.P"):
        build(floorplan, cells)


# CROSSING NETS

def test_two_crossing_nets_change_layer_and_share_no_track_cell():
    pins = [("a.W", kit.METAL2, 0.0, 5.0), ("a.E", kit.METAL2, 20.0, 5.0),
            ("b.S", kit.METAL2, 10.0, -5.0), ("b.N", kit.METAL2, 10.0, 15.0)]
    _, _, router, terminals = plain_router(pins)
    routes = router.route([Net("A", "signal", [terminals["a.W"], terminals["a.E"]]),
                           Net("B", "signal", [terminals["b.S"], terminals["b.N"]])])
    first, second = nodes_of(routes["A"]), nodes_of(routes["B"])
    assert not first & second
    crossings = {(i, j) for _, i, j in first} & {(i, j) for _, i, j in second}
    assert crossings
    for i, j in crossings:
        layers_a = {layer for layer, x, y in first if (x, y) == (i, j)}
        layers_b = {layer for layer, x, y in second if (x, y) == (i, j)}
        assert not layers_a & layers_b
    assert routes["A"].vias > 0 and routes["B"].vias > 0


def test_each_layer_runs_one_way():
    pins = [("a.W", kit.METAL2, 0.0, 0.0), ("a.E", kit.METAL2, 15.0, 9.0)]
    _, _, router, terminals = plain_router(pins)
    route = router.route([Net("A", "signal", [terminals["a.W"], terminals["a.E"]])])["A"]
    for path in route.paths:
        for (layer, i, j), (other, k, m) in zip(path, path[1:]):
            if layer == other:
                horizontal = j == m
                assert horizontal == (layer in (1, 3))


# COUPLED PAIRS

def pair_pins(spread=1.5):
    return [("a.P", kit.METAL2, 0.0, -spread), ("a.N", kit.METAL2, 0.0, spread),
            ("b.P", kit.METAL2, 30.0, -spread), ("b.N", kit.METAL2, 30.0, spread)]


def pair_nets(terminals):
    return [Net("P", "differential", [terminals["a.P"], terminals["b.P"]], "N"),
            Net("N", "differential", [terminals["a.N"], terminals["b.N"]], "P")]


@pytest.mark.parametrize("obstacle", [(12, -5, 18, 5), (12, -5, 18, -0.5)])
def test_a_pair_around_an_obstacle_keeps_equal_length(obstacle):
    walls = [(metal, obstacle) for metal in (kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5)]
    _, _, router, terminals = plain_router(pair_pins(), walls)
    routes = router.route(pair_nets(terminals))
    report = router.report([("P", "N")])
    assert check_pair_lengths(report, router.pitch) is report
    assert routes["P"].length == pytest.approx(routes["N"].length, abs=1e-6)
    assert routes["P"].length > 30 + 2 * 3.0
    for node in nodes_of(routes["P"]):
        assert router.y(node[2]) < -5 or router.x(node[1]) < 12 or router.x(node[1]) > 18
    assert not nodes_of(routes["P"]) & nodes_of(routes["N"])


@pytest.mark.parametrize("difference", [0.65, -0.65, 3.2, -3.2])
def test_a_pair_whose_lengths_differ_by_more_than_a_track_fails(difference):
    with pytest.raises(RouteError, match="lengths differ"):
        check_pair_lengths({"pairs": {"P,N": difference}}, 0.64)


@pytest.mark.parametrize("difference", [0.64, -0.64, 0.0])
def test_a_pair_within_one_track_passes(difference):
    check_pair_lengths({"pairs": {"P,N": difference}}, 0.64)


@pytest.mark.parametrize("difference", [None, "0", float("nan"), True])
def test_a_garbled_pair_difference_fails(difference):
    with pytest.raises(RouteError):
        check_pair_lengths({"pairs": {"P,N": difference}}, 0.64)


def test_a_pair_with_pins_off_its_mirror_is_refused():
    pins = pair_pins()
    pins[3] = ("b.N", kit.METAL2, 30.0, 2.0)
    _, _, router, terminals = plain_router(pins)
    with pytest.raises(RouteError, match="b.P has no pin of N mirrored"):
        router.route(pair_nets(terminals))


def test_a_pair_with_no_common_row_or_column_is_refused():
    pins = pair_pins()
    pins[1] = ("a.N", kit.METAL2, 1.0, 1.5)
    _, _, router, terminals = plain_router(pins)
    with pytest.raises(RouteError, match="share neither a row nor a column"):
        router.route(pair_nets(terminals))


# PARAMETERS

GOOD = {"width": 0.38, "space": 0.21, "strap_width": 1.64, "strap_space": 1.64}


def test_the_least_parameters_pass():
    assert check_parameters(**GOOD) == (0.38, 0.21, 1.64, 1.64)
    assert check_parameters(0.4, 0.24, 2.0, 1.64) == (0.4, 0.24, 2.0, 1.64)


@pytest.mark.parametrize("name, value, rule", [
    ("width", 0.37, "Mn.d"),
    ("space", 0.205, "Mn.b"),
    ("strap_width", 1.63, "TM1.a"),
    ("strap_space", 1.635, "TM1.b"),
])
def test_a_value_just_under_its_rule_is_refused(name, value, rule):
    with pytest.raises(ParameterError, match=rule):
        check_parameters(**{**GOOD, name: value})


def test_a_wide_line_needs_the_wide_spacing():
    with pytest.raises(ParameterError, match="Mn.e"):
        check_parameters(0.4, 0.235, 2.0, 1.64)


@pytest.mark.parametrize("name, value", [("width", 0.385), ("space", 0.2425), ("width", "0.4"), ("space", None),
                                         ("strap_width", 2.005)])
def test_off_grid_or_garbled_parameters_are_refused(name, value):
    with pytest.raises(ParameterError, match=name):
        check_parameters(**{**GOOD, "width": 0.4, "space": 0.24, name: value})


def test_the_router_checks_its_parameters():
    with pytest.raises(ParameterError, match="space"):
        plain_router([("a.P", kit.METAL2, 0.0, 0.0)], space=0.2)


# FLOORPLANS

def floorplan(**changes):
    data = {"cell": "block",
            "place": [{"name": "a", "cell": "pin", "at": [0, 0]}, {"name": "b", "cell": "pin", "at": [20, 0]}],
            "net": [{"name": "A", "kind": "signal", "pins": ["a.P", "b.P"]}]}
    data.update(changes)
    return data


@pytest.mark.parametrize("changes, message", [
    ({"net": [{"name": "A", "kind": "signal", "pins": ["a.Q", "b.P"]}]}, "names pin a.Q"),
    ({"net": [{"name": "A", "kind": "signal", "pins": ["c.P", "b.P"]}]}, "names pin c.P"),
    ({"net": [{"name": "A", "kind": "wire", "pins": ["a.P", "b.P"]}]}, "kind 'wire'"),
    ({"net": [{"name": "A", "kind": "differential", "pins": ["a.P", "b.P"]}]}, "names its partner"),
    ({"net": [{"name": "A", "kind": "supply", "pins": ["a.P", "b.P"]}]}, "needs a strap"),
    ({"net": [{"name": "A", "kind": "signal", "pins": ["a.P"]}, {"name": "B", "kind": "signal", "pins": ["a.P"]}]},
     "pin a.P is on both A and B"),
    ({"net": [{"name": "A", "kind": "signal", "pins": ["a.P"]}, {"name": "A", "kind": "signal", "pins": ["b.P"]}]},
     "net A is given twice"),
    ({"guard": [{"name": "ring", "kind": "p", "around": ["c"]}]}, "rings c"),
    ({"place": [{"name": "a", "cell": "pin", "at": [0, 0]}, {"name": "a", "cell": "pin", "at": [20, 0]}]},
     "a is placed twice"),
    ({"place": [{"name": "a", "cell": "pin", "at": [0.0025, 0]}]}, "off the 5 nm grid"),
    ({"place": [{"name": "a", "cell": "nokit_cell", "at": [0, 0]}, {"name": "b", "cell": "pin", "at": [20, 0]}]},
     "nokit_cell"),
    ({"ports": ["B"]}, "port B is no net"),
    ({"wires": []}, "unknown key wires"),
    ({"router": {"widht": 0.4}}, "unknown key widht"),
    ({"router": {"margin": -1}}, "margin must be a length"),
    ({"guard": [{"name": "ring", "around": ["a"], "spacing": 1}]}, "unknown key spacing"),
])
def test_a_bad_floorplan_fails_by_name(changes, message):
    cells = {"pin": lambda: pins_cell("pin", [("P", kit.METAL2, 0, 0)])}
    with pytest.raises(FloorplanError, match=message):
        build(parse(floorplan(**changes)), cells)


@pytest.mark.parametrize("strap, message", [({"y": "low"}, "no length"), ({"y": 3.0025}, "no length"),
                                            ({"z": 3.0}, "needs a strap as"), ({"x": 1.0, "y": 2.0}, "needs a strap as")])
def test_a_bad_strap_is_refused_by_name(strap, message):
    cells = {"pin": lambda: pins_cell("pin", [("P", kit.METAL2, 0, 0)])}
    nets = [{"name": "A", "kind": "supply", "pins": ["a.P", "b.P"], "strap": strap}]
    with pytest.raises(RouteError, match=f"net A: .*{message}"):
        build(parse(floorplan(net=nets)), cells)


def test_a_missing_or_garbled_floorplan_file_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no floorplan"):
        read(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("cell = \n")
    with pytest.raises(FloorplanError, match="not TOML"):
        read(garbled)


def test_a_small_floorplan_routes_and_labels_its_ports():
    cells = {"pin": lambda: pins_cell("pin", [("P", kit.METAL2, 0, 0)])}
    block = build(parse(floorplan(ports=["A"])), cells)
    assert block.ports == ["A"]
    assert [row["net"] for row in block.properties["route"]["nets"]] == ["A"]
    texts = [shape.text.string for index in block.layout.layer_indexes()
             for shape in block.top.shapes(index).each() if shape.is_text()]
    assert texts.count("A") == 2


# THE TEST BLOCK

def test_the_same_floorplan_routed_twice_gives_the_same_gds(tmp_path):
    first, second = BLOCKS["routed_pair_load"](), BLOCKS["routed_pair_load"]()
    first.write_gds(tmp_path / "first.gds")
    second.write_gds(tmp_path / "second.gds")
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


def test_the_test_block_routes_its_pair_mirrored():
    block = BLOCKS["routed_pair_load"]()
    route = block.properties["route"]
    assert route["pairs"] == {"OUTP,OUTN": 0.0}
    lengths = {row["net"]: row["length_um"] for row in route["nets"]}
    assert lengths["OUTP"] == lengths["OUTN"] > 10
    assert block.ports == ["INP", "INN", "OUTP", "OUTN", "IREF", "VCC", "GND"]
    layers = {row["net"]: row["layers"] for row in route["nets"]}
    assert "TopMetal1" in layers["VCC"] and "TopMetal1" in layers["GND"]
    assert "TopMetal1" not in layers["TAIL"]
    assert all(layer in [f"Metal{index + 1}" for index in (0, *ROUTING)] for layer in layers["TAIL"])


def test_the_test_block_keeps_one_copy_of_each_kit_cell():
    block = BLOCKS["routed_pair_load"]()
    names = [cell.name for cell in block.layout.each_cell()]
    assert names.count("npn13G2") == 1
    assert not [name for name in names if "$" in name]


def test_a_pair_whose_axis_lies_off_the_grid_is_refused():
    pins = pair_pins()
    pins[0] = ("a.P", kit.METAL2, 0.0, -1.5025)
    pins[2] = ("b.P", kit.METAL2, 30.0, -1.5025)
    _, _, router, terminals = plain_router(pins)
    with pytest.raises(RouteError, match="off the 0.005 um grid"):
        router.route(pair_nets(terminals))
