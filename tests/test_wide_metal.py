import io
import subprocess
import sys

import klayout.db as db
import pytest

from pismo import kit
from pismo.rules import Gds, RuleError, latchup, wide_metal
from pismo.rules.__main__ import PASSED, UNDECIDED, VIOLATION, run

CASES = [(spacing, layer, name) for spacing in wide_metal.SPACINGS for layer, name in spacing.layers]
CASE_NAMES = [f"{spacing.rule}-{name}" for spacing, layer, name in CASES]


def write(path, layer, boxes, dbu=0.001, extra=()):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("TOP")
    for box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for other, box in extra:
        top.shapes(layout.layer(*other)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def result_for(path, rule):
    gds = Gds(path)
    (spacing,) = [spacing for spacing in wide_metal.SPACINGS if spacing.rule == rule]
    return wide_metal.measure_spacing(gds, spacing)


def pair(spacing, gap, width=None, run=None):
    # A wide line along x from 0, and a narrow neighbour above it whose run is centred on the line.
    width = spacing.width + 0.1 if width is None else width
    run = spacing.run + 1.0 if run is None else run
    length = run + 4.0
    start = (length - run) / 2
    top = width + gap
    return [(0, 0, length, width), (start, top, start + run, top + 0.3)]


# LIMITS

@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
def test_space_just_under_the_limit_fails(tmp_path, spacing, layer, name):
    path = write(tmp_path / "under.gds", layer, pair(spacing, spacing.space - 0.01))
    result = result_for(path, spacing.rule)
    assert not result.passed
    assert result.margin == pytest.approx(-0.01, abs=1e-6)
    assert name in result.note


@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
def test_space_at_the_limit_passes(tmp_path, spacing, layer, name):
    path = write(tmp_path / "at.gds", layer, pair(spacing, spacing.space))
    result = result_for(path, spacing.rule)
    assert result.passed
    assert result.margin == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
@pytest.mark.parametrize("below", [0.01, 0.0])
def test_line_not_wider_than_the_threshold_does_not_trigger(tmp_path, spacing, layer, name, below):
    boxes = pair(spacing, spacing.space - 0.01, width=spacing.width - below)
    result = result_for(write(tmp_path / "narrow.gds", layer, boxes), spacing.rule)
    assert result.passed and result.margin is None


@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
@pytest.mark.parametrize("below", [0.01, 0.0])
def test_run_not_longer_than_the_threshold_does_not_trigger(tmp_path, spacing, layer, name, below):
    boxes = pair(spacing, spacing.space - 0.01, run=spacing.run - below)
    result = result_for(write(tmp_path / "short.gds", layer, boxes), spacing.rule)
    assert result.passed and result.margin is None


@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
def test_run_just_past_the_threshold_triggers(tmp_path, spacing, layer, name):
    boxes = pair(spacing, spacing.space - 0.01, run=spacing.run + 0.01)
    result = result_for(write(tmp_path / "long.gds", layer, boxes), spacing.rule)
    assert not result.passed
    assert result.note.count(f"run {spacing.run + 0.01:.3f} um") == 1


# ORDER

@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
@pytest.mark.parametrize("wider_first", [True, False])
def test_two_wide_lines_of_unequal_width_in_either_order(tmp_path, spacing, layer, name, wider_first):
    narrow_width, wide_width = spacing.width + 0.1, spacing.width + 1.0
    length = spacing.run + 4.0
    lower_width, upper_width = (wide_width, narrow_width) if wider_first else (narrow_width, wide_width)
    gap = spacing.space + 0.03
    lower = (0, 0, length, lower_width)
    upper = (0, lower_width + gap, length, lower_width + gap + upper_width)
    boxes = [lower, upper] if wider_first else [upper, lower]
    result = result_for(write(tmp_path / "both.gds", layer, boxes), spacing.rule)
    assert result.passed
    assert result.margin == pytest.approx(0.03, abs=1e-6)
    assert result.place[1] == pytest.approx(lower_width + gap / 2, abs=1e-6)


@pytest.mark.parametrize("spacing, layer, name", CASES, ids=CASE_NAMES)
@pytest.mark.parametrize("closer_above", [True, False])
def test_worst_of_two_neighbours_in_either_order(tmp_path, spacing, layer, name, closer_above):
    width = spacing.width + 0.1
    length = spacing.run + 4.0
    above, below = (spacing.space + 0.02, spacing.space + 0.05)
    if not closer_above:
        above, below = below, above
    boxes = [(0, width + above, length, width + above + 0.3), (0, 0, length, width),
             (0, -below - 0.3, length, -below)]
    result = result_for(write(tmp_path / "worst.gds", layer, boxes[::1 if closer_above else -1]), spacing.rule)
    assert result.margin == pytest.approx(0.02, abs=1e-6)
    assert (result.place[1] > width) == closer_above


@pytest.mark.parametrize("closer, farther", [("Metal2", "Metal5"), ("Metal5", "Metal2"), ("Metal3", "Metal4"),
                                             ("Metal4", "Metal3")])
def test_worst_of_the_layers_in_either_order(tmp_path, closer, farther):
    (spacing,) = [spacing for spacing in wide_metal.SPACINGS if spacing.rule == "Mn.e"]
    layers = {name: layer for layer, name in spacing.layers}
    extra = [(layers[farther], box) for box in pair(spacing, spacing.space + 0.05)]
    path = write(tmp_path / "layers.gds", layers[closer], pair(spacing, spacing.space + 0.02), extra=extra)
    result = result_for(path, "Mn.e")
    assert result.passed
    assert result.margin == pytest.approx(0.02, abs=1e-6)
    assert f"on {closer} " in result.note


# HAND CALCULATION

def test_space_matches_hand_calculation(tmp_path):
    # Metal2 line 0.5 um wide up to y 0.5, neighbour from y 0.73 over x 3 to 8.
    # Space 0.73 - 0.5 = 0.23 um, margin 0.23 - 0.24 = -0.01 um, run 5 um, centre (5.5, 0.615).
    path = write(tmp_path / "hand.gds", kit.METAL2, [(0, 0, 20, 0.5), (3, 0.73, 8, 0.93)])
    result = result_for(path, "Mn.e")
    assert not result.passed
    assert result.margin == pytest.approx(-0.01, abs=1e-6)
    assert "run 5.000 um" in result.note
    assert result.place == pytest.approx((5.5, 0.615), abs=1e-6)


def test_notch_of_one_polygon_counts(tmp_path):
    # A U of Metal1 whose arms are 0.5 um wide and 0.2 um apart.
    boxes = [(0, 0, 5, 0.5), (0, 0.7, 5, 1.2), (0, 0, 0.5, 1.2)]
    result = result_for(write(tmp_path / "notch.gds", kit.METAL1, boxes), "M1.e")
    assert result.margin == pytest.approx(0.2 - kit.RULES["M1.e"], abs=1e-6)


def test_parallel_slanted_lines_are_measured(tmp_path):
    # Two 45 degree lines 0.2 um apart along x stand 0.2 / sqrt(2) = 0.1414 um apart across.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    shapes = top.shapes(layout.layer(*kit.METAL2))
    shapes.insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(1, 0), db.DPoint(6, 5), db.DPoint(5, 5)]))
    shapes.insert(db.DPolygon([db.DPoint(1.2, 0), db.DPoint(1.5, 0), db.DPoint(6.5, 5), db.DPoint(6.2, 5)]))
    layout.write(str(tmp_path / "slant.gds"))
    result = result_for(tmp_path / "slant.gds", "Mn.e")
    assert result.margin == pytest.approx(0.2 / 2 ** 0.5 - kit.RULES["Mn.e"], abs=1e-3)


def test_inductor_topmetal2_is_not_a_wide_line(tmp_path):
    spacing = wide_metal.SPACINGS[-1]
    boxes = pair(spacing, spacing.space - 0.01)
    extra = [(wide_metal.INDUCTOR, boxes[0])]
    result = result_for(write(tmp_path / "inductor.gds", wide_metal.TOPMETAL2, boxes, extra=extra), "TM2.bR")
    assert result.passed and result.margin is None


def test_off_angle_edge_cannot_be_decided(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    shapes = top.shapes(layout.layer(*kit.METAL1))
    shapes.insert(db.Box(0, 0, 5000, 1000))
    shapes.insert(db.Polygon([db.Point(0, 1300), db.Point(5000, 1300), db.Point(5000, 1600), db.Point(0, 1400)]))
    layout.write(str(tmp_path / "angle.gds"))
    with pytest.raises(RuleError, match="neither 45 nor 90"):
        result_for(tmp_path / "angle.gds", "M1.e")


def test_threshold_off_the_database_grid_cannot_be_decided(tmp_path):
    path = write(tmp_path / "coarse.gds", kit.METAL2, [(0, 0, 10, 1)], dbu=0.002)
    with pytest.raises(RuleError, match="database grid"):
        result_for(path, "Mn.e")


# COMMAND LINE

def command(*paths):
    out = io.StringIO()
    status = run([str(path) for path in paths], measurements=[latchup.measure, wide_metal.measure], out=out)
    return status, out.getvalue().splitlines()


def test_every_built_cell_passes(built):
    status, lines = command(*[path for cell, path in built.values()])
    assert status == PASSED
    assert len(lines) == len(built) * (1 + len(wide_metal.SPACINGS))
    assert all(" pass " in line for line in lines)


def test_violation_exits_non_zero(tmp_path):
    spacing = wide_metal.SPACINGS[0]
    path = write(tmp_path / "under.gds", kit.METAL1, pair(spacing, spacing.space - 0.01))
    status, lines = command(path)
    assert status == VIOLATION
    assert any("M1.e FAIL margin -0.010 um" in line for line in lines)


def test_missing_gds_fails(tmp_path, built):
    status, lines = command(built["npn_unit"][1], tmp_path / "missing.gds")
    assert status == UNDECIDED
    assert "no such GDS file" in lines[-1]


@pytest.mark.parametrize("garble", ["truncated", "noise", "text"])
def test_garbled_gds_fails(tmp_path, built, garble):
    data = built["npn_unit"][1].read_bytes()
    path = tmp_path / "garbled.gds"
    if garble == "truncated":
        path.write_bytes(data[: len(data) // 2])
    elif garble == "noise":
        path.write_bytes(data[:200] + bytes(range(256)) * 8)
    else:
        path.write_text("not a layout\n")
    status, lines = command(path)
    assert status == UNDECIDED
    assert lines == [lines[0]] and " ERROR " in lines[0]


def test_command_line_exit_status(tmp_path, built):
    spacing = wide_metal.SPACINGS[0]
    # The command line also runs the guard-ring check, which reads a floorplan beside the GDS.
    (tmp_path / "gds").mkdir()
    (tmp_path / "floorplan").mkdir()
    (tmp_path / "floorplan" / "under.json").write_text('{"cell": "TOP", "guarded": []}\n')
    bad = write(tmp_path / "gds" / "under.gds", kit.METAL1, pair(spacing, spacing.space - 0.01))
    good = built["npn_unit"][1]
    for paths, expected in (([good], PASSED), ([good, bad], VIOLATION), ([bad, tmp_path / "none.gds"], UNDECIDED)):
        finished = subprocess.run([sys.executable, "-m", "pismo.rules", *map(str, paths)],
                                  capture_output=True, text=True)
        assert finished.returncode == expected, finished.stdout + finished.stderr


def test_undecided_rule_leaves_the_others_printed(built):
    def undecided(gds):
        raise RuleError(f"{gds.path}: cannot decide")

    out = io.StringIO()
    status = run([str(built["npn_unit"][1])], measurements=[undecided, wide_metal.measure], out=out)
    lines = out.getvalue().splitlines()
    assert status == UNDECIDED
    assert " ERROR " in lines[0] and len(lines) == 1 + len(wide_metal.SPACINGS)
