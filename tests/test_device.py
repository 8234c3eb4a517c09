import math
import re

import klayout.db as db
import pytest

from pismo import kit
from pismo.device import npn_device
from pismo.errors import ParameterError

# rsh_rppd of res_typ in ohm, rzspec in ohm um, weff's 6 nm plus r3_cmc's xw of 6 nm in um.
SHEET = 260.0
END = 35.0
WIDENING = 0.012

# The kit's PolyRes marker covers exactly one body, w across and l along.
RESISTOR_MARKER = (128, 0)

UNIT = re.compile(r"^X(Q_\d+|DUMMY\d+) (\S+) (\S+) (\S+) SUB npn13G2 Nx=1$")
BODY = re.compile(r"^XRE\d+ (\S+) (\S+) SUB rppd w=(\S+)u l=(\S+)u$")


def refused(parameter, *arguments, **keywords):
    with pytest.raises(ParameterError) as error:
        npn_device(*arguments, **keywords)
    assert error.value.parameter == parameter


def written_units(cell):
    found = [UNIT.match(line) for line in cell.subcircuit.splitlines()]
    return [matched.groups() for matched in found if matched]


def written_bodies(cell):
    found = [BODY.match(line) for line in cell.subcircuit.splitlines()]
    return [matched.groups() for matched in found if matched]


def read_back(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell.name)


# REFUSALS

@pytest.mark.parametrize("units", [0, -1, 1.5, "6", True, None])
def test_bad_unit_counts_name_units(units):
    refused("units", units)


@pytest.mark.parametrize("units", [13, 23, 25])
def test_unit_counts_just_past_a_limit_name_units(units):
    refused("units", units)


@pytest.mark.parametrize("units, rows", [(1, 1), (12, 1), (14, 2), (24, 2)])
def test_unit_counts_at_the_limits_build(units, rows):
    cell = npn_device(units)
    assert len(cell.properties["rows"]) == rows
    assert cell.properties["pattern"].replace("/", "") == "Q" * units


@pytest.mark.parametrize("degeneration", [19.99, 20000.01, 0, -59, "59", True, math.nan, math.inf])
def test_bad_degeneration_names_degeneration(degeneration):
    refused("degeneration", 2, degeneration=degeneration)


@pytest.mark.parametrize("diode", ["yes", 1, 0, None])
def test_diode_flag_must_be_a_flag(diode):
    refused("diode", 2, diode=diode)


# RESISTOR VALUE

def hand_ohms(width, length):
    return SHEET * length / (width + WIDENING) + 2 * END / width


# Each body is (R - 2 x 35 / 2) x 2.012 / 260 um long on the 5 nm grid, with R the value times the parallel count,
# the fewest that reaches the kit's 0.5 um.
# 59 ohm: 24 x 2.012 / 260 = 0.186, so two of 118 ohm, 83 x 2.012 / 260 = 0.6423, so 0.64 and 58.85 ohm
# 177 ohm: 142 x 2.012 / 260 = 1.0989, so 1.1 and 177.15 ohm
# 20 ohm: five of 100 ohm, 65 x 2.012 / 260 = 0.5030, so 0.505 and 20.05 ohm
# 20 kohm: 19965 x 2.012 / 260 = 154.498, so 154.5 and 20000.2 ohm
@pytest.mark.parametrize("degeneration, segments, length, ohms", [
    (59, 2, 0.64, 58.85),
    (177, 1, 1.1, 177.15),
    (20, 5, 0.505, 20.05),
    (20000, 1, 154.5, 20000.2),
])
def test_resistor_follows_the_model_arithmetic(degeneration, segments, length, ohms):
    cell = npn_device(2, degeneration=degeneration)
    assert written_bodies(cell) == [("E_ARRAY", "E", "2", f"{length:g}")] * segments
    figures = cell.properties["resistor"]
    assert (figures["width"], figures["length"], figures["segments"]) == (2.0, length, segments)
    assert figures["model_ohms"] == pytest.approx(hand_ohms(2.0, length) / segments, rel=1e-9)
    assert figures["model_ohms"] == pytest.approx(ohms, abs=0.01)
    # Half a grid step of length is the largest error that rounding leaves.
    step = SHEET * 0.0025 / (2.0 + WIDENING)
    assert abs(figures["model_ohms"] - degeneration) <= step / segments + 1e-9


# SUBCIRCUIT AGAINST LAYOUT

@pytest.mark.parametrize("units, degeneration, diode", [
    (6, 59, False), (6, None, False), (2, 177, True), (1, None, True), (14, None, False), (24, 20, True),
])
def test_drawn_units_and_bodies_equal_the_subcircuit(tmp_path, units, degeneration, diode):
    cell = npn_device(units, degeneration=degeneration, diode=diode, name="device_drawn")
    layout, top = read_back(cell, tmp_path)
    placed = sum(1 for instance in top.each_inst() if instance.cell.name == kit.NPN_CELL)
    written = written_units(cell)
    rows = len(cell.properties["rows"])
    assert placed == len(written) == units + 2 * rows
    assert sum(1 for unit in written if unit[0].startswith("Q_")) == units
    assert sum(1 for unit in written if unit[0].startswith("DUMMY")) == 2 * rows

    marker = db.Region(top.begin_shapes_rec(layout.layer(*RESISTOR_MARKER))).merged()
    drawn = sorted((round(box.width(), 3), round(box.height(), 3))
                   for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in marker.each()))
    assert drawn == sorted((float(width), float(length)) for _, _, width, length in written_bodies(cell))
    if degeneration is None:
        assert drawn == []


# PORTS AND NETS

@pytest.mark.parametrize("degeneration, diode, ports", [
    (None, False, ["C", "B", "E", "SUB"]),
    (59, False, ["C", "B", "E", "SUB"]),
    (None, True, ["C", "E", "SUB"]),
    (177, True, ["C", "E", "SUB"]),
])
def test_ports_follow_the_options(degeneration, diode, ports):
    cell = npn_device(2, degeneration=degeneration, diode=diode, name="device_ports")
    assert cell.ports == ports
    assert cell.subcircuit.splitlines()[1] == f".subckt device_ports {' '.join(ports)}"


@pytest.mark.parametrize("degeneration", [None, 177])
def test_diode_joins_base_to_collector(degeneration):
    units = [unit for unit in written_units(npn_device(2, degeneration=degeneration, diode=True)) if unit[0].startswith("Q_")]
    emitter = "E" if degeneration is None else "E_ARRAY"
    assert units == [("Q_1", "C", "C", emitter), ("Q_2", "C", "C", emitter)]


def test_device_without_diode_keeps_its_base():
    units = [unit for unit in written_units(npn_device(2)) if unit[0].startswith("Q_")]
    assert units == [("Q_1", "C", "B", "E"), ("Q_2", "C", "B", "E")]


def test_emitter_pin_is_the_far_end_of_the_resistor():
    cell = npn_device(6, degeneration=59)
    pin = cell.pin("E")
    assert pin.layer == kit.METAL3
    units = [instance.dbbox() for instance in cell.top.each_inst() if instance.cell.name == kit.NPN_CELL]
    assert pin.box.left > max(unit.right for unit in units)
    assert all(body[1] == "E" for body in written_bodies(cell))
    assert "E" not in [unit[3] for unit in written_units(cell)]


# GUARD RING

@pytest.mark.parametrize("units, degeneration", [(6, 59), (6, None), (1, 20000)])
def test_guarded_box_holds_array_and_resistor(tmp_path, units, degeneration):
    cell = npn_device(units, degeneration=degeneration, name="device_guarded")
    (entry,) = cell.properties["guarded"]
    assert entry["kind"] == "p" and entry["group"] == cell.name
    layout, top = read_back(cell, tmp_path)
    # Boxes compare in database units, since the recorded box and the read-back one round apart in floating point.
    box = db.DBox(*entry["box"]).to_itype(layout.dbu)
    placed = db.Box()
    for instance in top.each_inst():
        placed += instance.bbox()
    assert placed.inside(box)
    # Each npn13G2 carries an Activ ring of its own, so only the top cell's Activ is read.
    active = db.Region(top.shapes(layout.layer(*kit.ACTIV))).merged()
    (ring,) = [polygon for polygon in active.each() if polygon.holes() == 1]
    hole = db.Polygon(list(ring.each_point_hole(0)))
    assert box.inside(hole.bbox())
