import klayout.db as db
import pytest

from pismo import kit, pair
from pismo.catalog import CELLS
from pismo.draw import Drawing
from pismo.errors import ParameterError
from pismo.ring import draw_ring


def own_region(cell, layer):
    return db.Region(cell.top.shapes(cell.layout.layer(*layer))).merged()


def devices_box(cell):
    box = db.Box()
    for instance in cell.top.each_inst():
        box += instance.bbox()
    return box


@pytest.mark.parametrize("name", list(CELLS))
def test_every_ring_is_closed_around_the_devices(name):
    cell = CELLS[name]()
    rings = own_region(cell, kit.ACTIV)
    assert rings.count() == len(cell.properties["rings"])
    inside = devices_box(cell)
    for polygon in rings.each():
        assert polygon.holes() == 1
        hole = db.Polygon(list(polygon.each_point_hole(0)))
        assert hole.bbox().contains(inside.p1) and hole.bbox().contains(inside.p2)


def test_substrate_ring_carries_pselect_and_the_well_ring_nwell():
    cell = CELLS["quad_npn"]()
    assert own_region(cell, kit.PSD).count() == 1
    assert own_region(cell, kit.NWELL).count() == 1
    assert own_region(cell, kit.NWELL).each().__next__().holes() == 1


def test_a_ring_with_one_side_missing_is_open():
    layout = db.Layout()
    top = layout.create_cell("open")
    drawing = Drawing(layout, top)
    draw_ring(drawing, "p", db.DBox(0, 0, 10, 10))
    activ = layout.layer(*kit.ACTIV)
    side = next(shape for shape in top.shapes(activ).each() if shape.dbox.width() < 1)
    top.shapes(activ).erase(side)
    assert all(polygon.holes() == 0 for polygon in db.Region(top.shapes(activ)).merged().each())


@pytest.mark.parametrize("kind", ["q", "", None])
def test_unknown_ring_kind_names_kind(kind):
    layout = db.Layout()
    drawing = Drawing(layout, layout.create_cell("bad"))
    with pytest.raises(ParameterError) as error:
        draw_ring(drawing, kind, db.DBox(0, 0, 1, 1))
    assert error.value.parameter == "kind"


@pytest.mark.parametrize("spacing", [-1, 0.1, 0.40, "1"])
def test_ring_spacing_under_the_implant_rule_names_spacing(spacing):
    layout = db.Layout()
    drawing = Drawing(layout, layout.create_cell("bad"))
    with pytest.raises(ParameterError) as error:
        draw_ring(drawing, "p", db.DBox(0, 0, 1, 1), spacing=spacing)
    assert error.value.parameter == "spacing"


def test_ring_at_the_least_spacing_is_drawn():
    layout = db.Layout()
    drawing = Drawing(layout, layout.create_cell("least"))
    ring = draw_ring(drawing, "p", db.DBox(0, 0, 1, 1), spacing=0.41)
    assert ring.inner.left == pytest.approx(-0.41)


def test_pair_with_a_well_ring_gains_the_well_port():
    cell = pair(units=2, rings=("p", "n"))
    assert cell.ports[-1] == "WELL"
    assert cell.subcircuit.splitlines()[1].split()[-1] == "WELL"
