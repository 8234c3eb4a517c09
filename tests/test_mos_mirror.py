import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pismo import kit
from pismo.errors import ParameterError
from pismo.mos_mirror import (DEVICES, MOST_FINGERS, MOST_OUTPUTS, THICK_OXIDE, centroid, interleave,
                               least_cascode_length, mos_mirror)

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "mirror_mos.spice"
BENCH = ROOT / "benches" / "primitives" / "mirror.sp"
HBT_CELL = ROOT / "cells" / "mirror_hbt.spice"


def refused(parameter, **arguments):
    with pytest.raises(ParameterError) as error:
        mos_mirror(**arguments)
    assert error.value.parameter == parameter
    return error.value


def devices(cell):
    return [line.split() for line in cell.subcircuit.splitlines() if line.startswith("X")]


def placed_fingers(cell):
    return sum(1 for instance in cell.top.each_inst() if instance.cell.name.startswith(("nmos", "pmos")))


# REFUSALS

@pytest.mark.parametrize("device", ["sg13_nokit_nmos", "sg13_lv_nfet", "", None, 3])
def test_unknown_device_names_device(device):
    refused("device", device=device)


@pytest.mark.parametrize("device, width", [
    ("sg13_lv_nmos", 0.145),
    ("sg13_lv_pmos", 0.145),
    ("sg13_hv_nmos", 0.295),
    ("sg13_hv_pmos", 0.295),
    ("sg13_lv_nmos", 10.005),
    ("sg13_lv_nmos", 1.002),
    ("sg13_lv_nmos", 0.155),
    ("sg13_lv_nmos", "1"),
    ("sg13_lv_nmos", True),
    ("sg13_lv_nmos", float("nan")),
])
def test_bad_width_names_width(device, width):
    refused("width", device=device, width=width)


@pytest.mark.parametrize("device, length", [
    ("sg13_lv_nmos", 0.125),
    ("sg13_lv_pmos", 0.125),
    ("sg13_hv_nmos", 0.445),
    ("sg13_hv_pmos", 0.395),
    ("sg13_lv_nmos", 10.005),
    ("sg13_lv_nmos", 0.502),
    ("sg13_lv_nmos", None),
])
def test_bad_length_names_length(device, length):
    refused("length", device=device, length=length)


@pytest.mark.parametrize("parameter", ["input_fingers", "output_fingers"])
@pytest.mark.parametrize("count", [0, -1, 1.5, "2", True, None])
def test_bad_finger_count_names_it(parameter, count):
    refused(parameter, **{parameter: count})


@pytest.mark.parametrize("input_fingers, output_fingers, parameter", [
    (MOST_FINGERS, 1, "input_fingers"),
    (1, MOST_FINGERS, "output_fingers"),
])
def test_ratio_past_the_row_names_the_larger_count(input_fingers, output_fingers, parameter):
    refused(parameter, input_fingers=input_fingers, output_fingers=output_fingers, width=0.3, length=0.13)


def test_cascode_under_its_least_length_names_length():
    least = least_cascode_length()
    error = refused("length", cascode=True, length=round(least - 0.005, 3))
    assert "cascode" in str(error)


@pytest.mark.parametrize("cascode", [1, "yes", None])
def test_cascode_flag_names_cascode(cascode):
    refused("cascode", cascode=cascode)


@pytest.mark.parametrize("name", ["", "1mirror", "mirror mos", None])
def test_bad_name_names_name(name):
    refused("name", name=name)


# LIMITS THAT BUILD

@pytest.mark.parametrize("device", list(DEVICES))
def test_least_sizes_build(device):
    least = DEVICES[device]
    cell = mos_mirror(device=device, width=least.least_width, length=least.least_length)
    assert placed_fingers(cell) == len(devices(cell)) == 4


def test_full_row_builds():
    cell = mos_mirror(input_fingers=MOST_FINGERS - 1, output_fingers=1, width=0.3, length=0.13)
    assert placed_fingers(cell) == MOST_FINGERS + 2


def test_cascode_at_its_least_length_builds():
    cell = mos_mirror(cascode=True, length=least_cascode_length())
    assert cell.ports == ["IN", "OUT", "S", "CAS", "DRAIN_IN", "DRAIN_OUT"]


# FINGERS

@pytest.mark.parametrize("device", list(DEVICES))
@pytest.mark.parametrize("cascode", [False, True])
def test_drawn_fingers_equal_the_subcircuit(device, cascode):
    cell = mos_mirror(device=device, input_fingers=2, output_fingers=3, width=1.0, length=1.0, cascode=cascode)
    lines = devices(cell)
    levels = 2 if cascode else 1
    assert placed_fingers(cell) == len(lines) == levels * (2 + 3 + 2)
    assert all(line[5] == device for line in lines)
    assert sum(1 for line in lines if line[0].startswith("XIN_")) == 2
    assert sum(1 for line in lines if line[0].startswith("XOUT_")) == 3
    assert sum(1 for line in lines if line[0].startswith("XDUMMY_")) == 2 * levels


@pytest.mark.parametrize("input_fingers, output_fingers", [(1, 3), (3, 1)])
def test_unequal_ratios_in_both_orders(input_fingers, output_fingers):
    cell = mos_mirror(input_fingers=input_fingers, output_fingers=output_fingers, width=2.0, length=1.0)
    pattern = cell.properties["pattern"]
    assert pattern.count("A") == input_fingers and pattern.count("B") == output_fingers
    lines = devices(cell)
    assert sum(1 for line in lines if line[1] == "IN") == input_fingers
    assert sum(1 for line in lines if line[1] == "OUT") == output_fingers
    assert placed_fingers(cell) == input_fingers + output_fingers + 2
    middle = (len(pattern) - 1) / 2
    assert abs(centroid(pattern, "A") - middle) <= 0.5
    assert abs(centroid(pattern, "B") - middle) <= 0.5


def test_both_orders_draw_mirror_images():
    assert interleave(1, 3) == "BABB"
    assert interleave(3, 1) == "AABA"
    assert interleave(2, 5) == interleave(5, 2).translate(str.maketrans("AB", "BA"))


@pytest.mark.parametrize("first, second", [(2, 2), (4, 4), (2, 6), (6, 2), (3, 4), (4, 3)])
def test_a_pattern_with_an_even_count_is_symmetric(first, second):
    pattern = interleave(first, second)
    assert pattern == pattern[::-1]


def test_dummies_are_shorted_to_the_rail():
    cell = mos_mirror(cascode=True)
    for line in devices(cell):
        if line[0].startswith("XDUMMY_"):
            assert line[1:5] == ["S"] * 4


def test_no_multiplier_and_one_gate_a_finger():
    cell = mos_mirror(input_fingers=2, output_fingers=4, cascode=True)
    for line in cell.subcircuit.splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
    assert all("ng=1" in line for line in map(" ".join, devices(cell)))


def test_cascode_joins_its_devices_in_series():
    cell = mos_mirror(input_fingers=1, output_fingers=2, cascode=True)
    nets = {line[0]: line[1:5] for line in devices(cell)}
    assert nets["XIN_1"] == ["DRAIN_IN", "IN", "S", "S"]
    assert nets["XCASCODE_IN_1"] == ["IN", "CAS", "DRAIN_IN", "S"]
    assert nets["XCASCODE_OUT_2"] == ["OUT", "CAS", "DRAIN_OUT", "S"]


# RINGS, OXIDE AND PINS

def own_region(cell, layer):
    return db.Region(cell.top.shapes(cell.layout.layer(*layer))).merged()


def fingers_box(cell):
    box = db.Box()
    for instance in cell.top.each_inst():
        box += instance.bbox()
    return box


@pytest.mark.parametrize("device, kind", [("sg13_lv_nmos", "p"), ("sg13_hv_nmos", "p"), ("sg13_lv_pmos", "n"), ("sg13_hv_pmos", "n")])
def test_ring_is_closed_and_recorded(device, kind):
    least = DEVICES[device]
    cell = mos_mirror(device=device, width=1.0, length=max(1.0, least.least_length))
    (entry,) = cell.properties["guarded"]
    assert entry["kind"] == kind and entry["group"] == cell.name
    rings = own_region(cell, kit.ACTIV)
    assert rings.count() == 1
    ring = next(rings.each())
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    group = db.DBox(*entry["box"]).to_itype(cell.layout.dbu)
    assert hole.contains(group.p1) and hole.contains(group.p2)
    assert group.contains(fingers_box(cell).p1) and group.contains(fingers_box(cell).p2)


# GRID

def off_grid_shapes(cell):
    step = round(0.005 / cell.layout.dbu)
    found = []
    for layer in cell.layout.layer_indexes():
        for shape in cell.top.shapes(layer).each():
            polygon = shape.polygon if shape.is_box() or shape.is_polygon() or shape.is_path() else None
            if polygon is None:
                continue
            for point in polygon.each_point_hull():
                if point.x % step or point.y % step:
                    found.append((cell.layout.get_info(layer).to_s(), point.x, point.y))
    return found


@pytest.mark.parametrize("arguments", [
    dict(device="sg13_lv_pmos", input_fingers=16, output_fingers=[7, 8, 8, 6, 3, 3, 2], width=0.745, length=2.01),
    dict(device="sg13_lv_nmos", input_fingers=1, output_fingers=1, width=0.745, length=1.0),
    dict(device="sg13_lv_nmos", input_fingers=2, output_fingers=[1], width=1.0, length=1.005),
    dict(device="sg13_lv_nmos", input_fingers=1, output_fingers=2, width=0.3, length=0.135),
    dict(device="sg13_hv_pmos", input_fingers=3, output_fingers=1, width=0.305, length=0.405),
    dict(device="sg13_hv_nmos", input_fingers=1, output_fingers=1, width=2.005, length=1.005, cascode=True),
])
def test_every_drawn_point_lies_on_the_grid(arguments):
    assert off_grid_shapes(mos_mirror(**arguments)) == []


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_thick_oxide_covers_every_finger(device):
    cell = mos_mirror(device=device, input_fingers=2, output_fingers=3, cascode=True)
    oxide = own_region(cell, THICK_OXIDE)
    assert oxide.count() == 1
    for instance in cell.top.each_inst():
        assert (db.Region(instance.bbox()) - oxide).is_empty()


def test_thin_oxide_mirror_draws_no_thick_oxide():
    assert own_region(mos_mirror(), THICK_OXIDE).is_empty()


def test_pmos_well_is_one_piece_around_the_fingers():
    cell = mos_mirror(device="sg13_hv_pmos", input_fingers=2, output_fingers=2, cascode=True)
    well = own_region(cell, kit.NWELL)
    assert well.count() == 1 and next(well.each()).holes() == 0
    assert (db.Region(fingers_box(cell)) - well).is_empty()


@pytest.mark.parametrize("cascode", [False, True])
def test_every_port_has_a_label_on_metal(cascode):
    cell = mos_mirror(cascode=cascode)
    header = next(line for line in cell.subcircuit.splitlines() if line.startswith(".subckt"))
    texts = db.Shapes()
    texts.insert(cell.top.shapes(cell.layout.layer(*kit.pin_layer(kit.METAL2))))
    found = {shape.text.string for shape in texts.each(db.Shapes.STexts)}
    assert set(header.split()[2:]) == found == set(cell.ports)


# SEVERAL OUTPUTS

BIAS = dict(device="sg13_hv_pmos", input_fingers=1, output_fingers=[1, 1, 16, 4, 4], width=10.0, length=1.0,
            name="mirror_bias")


def track_vias(cell, port):
    # Count the Via1 cuts centred on a port's track, which are the drains that reach it; the gate strap's cut
    # lies left of the fingers and is left out.
    middle = cell.pin(port).box.center().to_itype(cell.layout.dbu).y
    cuts = cell.top.shapes(cell.layout.layer(*kit.VIAS[0])).each()
    return sum(1 for cut in cuts if cut.bbox().center().y == middle and cut.bbox().left >= 0)


@pytest.mark.parametrize("output_fingers", [[], (), [1, 0], [0], [2, -1], [1, 1.5], [1, "2"], [True], [None]])
def test_bad_output_list_names_output_fingers(output_fingers):
    refused("output_fingers", output_fingers=output_fingers)


def test_one_output_past_the_most_names_output_fingers():
    error = refused("output_fingers", output_fingers=[1] * (MOST_OUTPUTS + 1))
    assert str(MOST_OUTPUTS) in str(error)


def test_the_most_outputs_build():
    cell = mos_mirror(input_fingers=2, output_fingers=[1] * MOST_OUTPUTS, width=0.3, length=0.13)
    assert cell.ports == ["IN"] + [f"OUT{index}" for index in range(1, MOST_OUTPUTS + 1)] + ["S"]


@pytest.mark.parametrize("input_fingers, output_fingers, parameter", [
    (1, [MOST_FINGERS - 2, 2], "output_fingers"),
    (MOST_FINGERS - 2, [1, 2], "input_fingers"),
])
def test_outputs_past_the_row_name_the_larger_side(input_fingers, output_fingers, parameter):
    refused(parameter, input_fingers=input_fingers, output_fingers=output_fingers, width=0.3, length=0.13)


def test_outputs_that_fill_the_row_build():
    cell = mos_mirror(input_fingers=1, output_fingers=[MOST_FINGERS - 3, 2], width=0.3, length=0.13)
    assert placed_fingers(cell) == MOST_FINGERS + 2


def test_cascode_with_a_list_names_cascode():
    error = refused("cascode", output_fingers=[1, 2], cascode=True)
    assert "list" in str(error)


@pytest.mark.parametrize("output_fingers", [[16, 4], [4, 16], [1, 1, 16, 4, 4], [3, 1, 2]])
def test_drawn_fingers_per_output_equal_the_subcircuit(output_fingers):
    cell = mos_mirror(input_fingers=1, output_fingers=output_fingers, width=2.0, length=1.0)
    lines = devices(cell)
    for index, count in enumerate(output_fingers, start=1):
        port = f"OUT{index}"
        assert sum(1 for line in lines if line[1] == port) == count
        assert track_vias(cell, port) == count
    assert sum(1 for line in lines if line[1] == "IN") == 1
    assert placed_fingers(cell) == len(lines) == 1 + sum(output_fingers) + 2


@pytest.mark.parametrize("output_fingers", [[16, 4], [4, 16]])
def test_unequal_outputs_in_both_orders(output_fingers):
    cell = mos_mirror(input_fingers=2, output_fingers=output_fingers, width=2.0, length=1.0)
    pattern = cell.properties["pattern"]
    assert pattern.count("A") == 2
    assert pattern.count("B") == output_fingers[0] and pattern.count("C") == output_fingers[1]
    assert pattern == pattern[::-1] and cell.properties["common_centroid"]
    assert cell.ports == ["IN", "OUT1", "OUT2", "S"]


def test_both_output_orders_swap_their_letters():
    assert interleave(2, 16, 4) == interleave(2, 4, 16).translate(str.maketrans("BC", "CB"))


def test_odd_outputs_sit_nearest_the_centre_by_count():
    pattern = interleave(1, 1, 1, 16, 4, 4)
    middle = (len(pattern) - 1) / 2
    assert abs(centroid(pattern, "A") - middle) == 0
    assert abs(centroid(pattern, "B") - middle) == 1 and abs(centroid(pattern, "C") - middle) == 1
    for letter in "DEF":
        assert centroid(pattern, letter) == middle


@pytest.mark.parametrize("output_fingers", [4, 1, 7])
def test_one_number_and_a_list_of_one_draw_the_same(output_fingers):
    number = mos_mirror(input_fingers=3, output_fingers=output_fingers)
    listed = mos_mirror(input_fingers=3, output_fingers=[output_fingers])
    assert number.ports == ["IN", "OUT", "S"] and listed.ports == ["IN", "OUT1", "S"]
    assert number.subcircuit.replace(" OUT", " OUT1").replace("XOUT_", "XOUT1_") == listed.subcircuit
    for index in number.layout.layer_indexes():
        info = number.layout.get_info(index)
        if info.datatype in (kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
            continue
        drawn = db.Region(number.top.begin_shapes_rec(index))
        other = db.Region(listed.top.begin_shapes_rec(listed.layout.layer(info.layer, info.datatype)))
        assert (drawn ^ other).is_empty(), info


def test_one_number_keeps_the_committed_subcircuit():
    cell = mos_mirror(device="sg13_lv_nmos", input_fingers=4, output_fingers=4, width=6.0, length=3.0, name="mirror_mos")
    assert cell.subcircuit == CELL.read_text()
    assert cell.ports == ["IN", "OUT", "S"]


def test_bias_mirror_ports_and_fingers():
    cell = mos_mirror(**BIAS)
    assert cell.ports == ["IN", "OUT1", "OUT2", "OUT3", "OUT4", "OUT5", "S"]
    lines = devices(cell)
    assert len(lines) == placed_fingers(cell) == 27 + 2
    assert all(line[2] == "IN" and line[3] == "S" and line[4] == "S" for line in lines if not line[0].startswith("XDUMMY_"))
    assert cell.properties["guarded"][0]["kind"] == "n"
    assert not cell.properties["common_centroid"]


# SAMPLE CELL AGAINST A HAND CALCULATION

def ngspice(folder, deck):
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\n"
        "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
    )
    (folder / "deck.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "PDK": kit.KIT})
    assert done.returncode == 0, done.stdout + done.stderr
    return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.MULTILINE))


def test_mirror_error_agrees_with_the_output_conductance(tmp_path):
    # The output side sits at 0.6 V and the input side at VGS, so Iout/Iin - 1 is about gds/Id (0.6 V - VGS).
    subcircuit = CELL.read_text()
    finger = re.search(r"^XIN_1 .* (sg13_lv_nmos w=\S+ l=\S+ ng=1)$", subcircuit, re.MULTILINE)[1]
    fingers = len(re.findall(r"^XIN_", subcircuit, re.MULTILINE))
    share = 100e-6 / fingers
    one = ngspice(tmp_path / "one", f"""one finger at its share
.lib cornerMOSlv.lib mos_tt
Ifinger 0 g {share}
Xfinger g g 0 0 {finger}
.control
op
let vgs = v(g)
let gds = @n.xfinger.nsg13_lv_nmos[gds]
print vgs gds
.endc
.end
""")
    hand_pct = 100 * float(one["gds"]) / share * (0.6 - float(one["vgs"]))

    bench = BENCH.read_text().split("\n", 1)
    # The mirror bench holds the HBT mirror too, so it needs that cell and its model.
    deck = (bench[0] + "\n.lib cornerMOSlv.lib mos_tt\n.lib cornerHBT.lib hbt_typ\n.param vdd = 3.3\n"
            + subcircuit + HBT_CELL.read_text() + bench[1])
    simulated_pct = float(ngspice(tmp_path / "bench", deck)["mos_error_pct"])
    assert 0.5 < simulated_pct < 5
    assert simulated_pct == pytest.approx(hand_pct, rel=0.25)
