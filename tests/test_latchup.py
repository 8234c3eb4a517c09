import io
import math

import klayout.db as db
import pytest

from pismo import kit, npn
from pismo.draw import Drawing
from pismo.ring import draw_ring
from pismo.rules import Gds, RuleError, latchup
from pismo.rules.__main__ import UNDECIDED, run

GATPOLY = (5, 0)
LIMIT = kit.RULES["LU.b"]


def write(path, shapes, npn_at=None, polygons=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    drawing = Drawing(layout, top)
    for layer, boxes in shapes:
        for box in boxes:
            drawing.box(layer, *box)
    for layer, points in polygons:
        top.shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    if npn_at is not None:
        unit = npn.unit(layout)
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*npn_at)))
    layout.write(str(path))
    return path


def tie(*boxes):
    return [(kit.ACTIV, boxes), (kit.PSD, boxes)]


def n_active(*boxes):
    return [(kit.ACTIV, boxes)]


def measured(path):
    (result,) = latchup.measure(Gds(path))
    return result


def distance(result):
    return LIMIT - result.margin


def nmos_group(drawing, left, bottom, fingers=4):
    length, width, pitch = 0.13, 2.0, 0.94
    right = left + fingers * pitch + 0.4
    drawing.box(kit.ACTIV, left, bottom, right, bottom + width)
    for finger in range(fingers):
        x = left + 0.4 + finger * pitch + 0.2
        drawing.box(GATPOLY, x, bottom - 0.18, x + length, bottom + width + 0.18)
    for finger in range(fingers + 1):
        x = left + 0.2 + finger * pitch
        drawing.box(kit.CONT, x - 0.08, bottom + 0.92, x + 0.08, bottom + 1.08)
        drawing.box(kit.METAL1, x - 0.13, bottom + 0.2, x + 0.13, bottom + 1.8)
    return db.DBox(left, bottom - 0.18, right, bottom + width + 0.18)


def nmos_layout(path, ring=False, tie_at=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    drawing = Drawing(layout, top)
    group = nmos_group(drawing, 0.0, 0.0)
    if ring:
        draw_ring(drawing, "p", group)
    if tie_at is not None:
        for layer in (kit.ACTIV, kit.PSD):
            drawing.box(layer, tie_at, 0.0, tie_at + 1.0, 2.0)
    layout.write(str(path))
    return path


# DISTANCE AGAINST THE LIMIT

def test_n_active_just_inside_the_limit_passes(tmp_path):
    path = write(tmp_path / "inside.gds", tie((0, 0, 1, 10)) + n_active((5, 0, 1 + LIMIT - 0.1, 10)))
    result = measured(path)
    assert result.passed
    assert 19.9 <= distance(result) <= 19.9 + latchup.RESOLUTION
    assert result.place[0] == pytest.approx(20.9, abs=0.01)


def test_n_active_just_past_the_limit_fails(tmp_path):
    path = write(tmp_path / "outside.gds", tie((0, 0, 1, 10)) + n_active((5, 0, 1 + LIMIT + 0.1, 10)))
    result = measured(path)
    assert not result.passed
    assert 20.1 <= distance(result) <= 20.1 + latchup.RESOLUTION
    assert result.margin < -0.09


def test_corner_distance_matches_hand_calculation(tmp_path):
    # The far corner (15, 12) lies hypot(13, 10) = 16.4012 um from the tie's corner (2, 2).
    path = write(tmp_path / "corner.gds", tie((0, 0, 2, 2)) + n_active((10, 8, 15, 12)))
    result = measured(path)
    assert math.hypot(13, 10) <= distance(result) <= math.hypot(13, 10) + latchup.RESOLUTION
    assert result.place == pytest.approx((15, 12), abs=0.02)


def test_strip_between_two_ties_is_farthest_on_their_midline(tmp_path):
    # Ties end at x = 1 and start at x = 30, so the midline x = 15.5 lies 14.5 um from both.
    path = write(tmp_path / "strip.gds", tie((0, 0, 1, 5), (30, 0, 31, 5)) + n_active((2, 0, 29, 5)))
    result = measured(path)
    assert 14.5 <= distance(result) <= 14.5 + latchup.RESOLUTION
    assert result.place[0] == pytest.approx(15.5, abs=0.02)


def test_slanted_area_matches_hand_calculation(tmp_path):
    # The slanted side runs from (15, 0) to (5, 10). Its lower end is 15 - 1 = 14 um from the tie.
    triangle = [(kit.ACTIV, [(5, 0), (15, 0), (5, 10)])]
    result = measured(write(tmp_path / "slant.gds", tie((0, 0, 1, 10)), polygons=triangle))
    assert 14 <= distance(result) <= 14 + latchup.RESOLUTION
    assert result.place == pytest.approx((15, 0), abs=0.02)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_area_wins_in_either_order(tmp_path, far_first):
    near_y, far_y = (20, 0) if far_first else (0, 20)
    near = tie((0, near_y, 1, near_y + 4)) + n_active((2, near_y, 13, near_y + 4))
    far = tie((0, far_y, 1, far_y + 4)) + n_active((2, far_y, 16, far_y + 4))
    path = write(tmp_path / "two.gds", far + near if far_first else near + far)
    result = measured(path)
    assert 15 <= distance(result) <= 15 + latchup.RESOLUTION
    assert far_y <= result.place[1] <= far_y + 4


# DERIVED LAYERS

def test_nothing_in_a_well_is_measured(tmp_path):
    path = write(tmp_path / "well.gds", n_active((0, 0, 40, 5)) + [(kit.NWELL, [(-1, -1, 41, 6)])])
    result = measured(path)
    assert result.passed and result.margin is None


def test_p_active_inside_a_well_is_no_tie(tmp_path):
    shapes = n_active((0, 0, 2, 2)) + tie((4, 0, 6, 2)) + [(kit.NWELL, [(3, -1, 7, 3)])]
    result = measured(write(tmp_path / "welltie.gds", shapes))
    assert not result.passed and "no substrate tie" in result.note


def test_butted_tie_measures_from_the_far_end(tmp_path):
    path = write(tmp_path / "butted.gds", tie((0, 0, 1, 3)) + n_active((1, 0, 12, 3)))
    assert 11 <= distance(measured(path)) <= 11 + latchup.RESOLUTION


# DEVICE GROUPS

def test_nmos_group_without_a_tie_fails(tmp_path):
    result = measured(nmos_layout(tmp_path / "nmos.gds"))
    assert not result.passed and "no substrate tie" in result.note


def test_nmos_group_with_a_distant_tie_only_fails(tmp_path):
    result = measured(nmos_layout(tmp_path / "nmos_far.gds", tie_at=30.0))
    assert not result.passed
    assert result.place[0] == pytest.approx(0.0, abs=0.01)


def test_nmos_group_in_a_substrate_ring_passes(tmp_path):
    result = measured(nmos_layout(tmp_path / "nmos_ring.gds", ring=True))
    assert result.passed and result.margin > 15


def test_npn_ring_alone_is_a_tie(tmp_path):
    # The kit's collector N+ spans y 0.98 to 1.28 inside a ring hole from y -2.63 to 3.08 and x -2.65 to 2.65.
    # Its lower edge lies 3.08 - 0.98 = 2.1 um below the top of the hole, and for |x| up to 0.55 no side is nearer.
    result = measured(write(tmp_path / "npn.gds", [], npn_at=(0, 0)))
    assert result.passed
    assert 2.1 <= distance(result) <= 2.1 + latchup.RESOLUTION
    assert result.place[1] == pytest.approx(0.98, abs=0.01)


def test_every_built_cell_passes(built):
    for name, (cell, path) in built.items():
        result = measured(path)
        assert result.passed, f"{name}: {result.note}"


# BAD INPUT

def test_farthest_point_that_does_not_settle_is_undecided(tmp_path, monkeypatch):
    # The strip's farthest points lie along its midline, which two levels of boxes cannot bound to 0.01 um.
    monkeypatch.setattr(latchup, "MOST_LEVELS", 2)
    path = write(tmp_path / "strip.gds", tie((0, 0, 1, 5), (30, 0, 31, 5)) + n_active((2, 0, 29, 5)))
    with pytest.raises(RuleError, match="did not settle to 0.01 um in 2 levels"):
        measured(path)

    out = io.StringIO()
    assert run([str(path)], measurements=[latchup.measure], out=out) == UNDECIDED
    assert out.getvalue().splitlines() == [f"{path} ERROR LU.b: the farthest N+ point did not settle "
                                           f"to 0.01 um in 2 levels"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError, match="no such GDS"):
        Gds(tmp_path / "missing.gds")


def test_garbled_gds_fails(tmp_path, built):
    data = built["npn_unit"][1].read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RuleError, match="unreadable"):
        Gds(path)
