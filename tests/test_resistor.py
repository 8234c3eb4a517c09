import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pismo import kit
from pismo.errors import ParameterError
from pismo.kit import model_text
from pismo.resistor import read_rppd, resistor, rppd_model

ROOT = Path(__file__).resolve().parents[1]
MODELS = kit.kit_root() / "libs.tech" / "ngspice" / "models"

# KIT FIGURES
# rsh_rppd of res_typ in ohm, rzspec in ohm um, weff's 6 nm plus r3_cmc's xw of 6 nm in um.
SHEET = 260.0
END = 35.0
WIDENING = 0.012


def hand_ohms(width, length):
    return SHEET * length / (width + WIDENING) + 2 * END / width


def refused(parameter, **arguments):
    with pytest.raises(ParameterError) as error:
        resistor(**arguments)
    assert error.value.parameter == parameter
    return error.value


# MODEL

def test_model_reads_the_kit_figures():
    model = rppd_model()
    assert model.sheet == pytest.approx(SHEET)
    assert model.end == pytest.approx(END)
    assert model.widening == pytest.approx(WIDENING)


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError):
        rppd_model("nokit")


@pytest.mark.parametrize("old, new", [
    (".LIB res_typ", ".LIB res_nokit"),
    ("rsh_rppd  = 260.0", "rsh_rppd  = ohms"),
])
def test_garbled_corner_file_fails(old, new):
    corners = model_text(MODELS / "cornerRES.lib")
    assert old in corners
    with pytest.raises(kit.KitError):
        read_rppd(corners.replace(old, new, 1), model_text(MODELS / "resistors_mod.lib"))


@pytest.mark.parametrize("old, new", [
    (".subckt rppd ", ".subckt nokit "),
    ("+rzspec=35e-6", "+rzspec"),
    ("+weff=w+0.006e-6", "+weff=w"),
    ("+xw=0.006", "+xw=um"),
])
def test_garbled_model_file_fails(old, new):
    resistors = model_text(MODELS / "resistors_mod.lib")
    assert old in resistors
    with pytest.raises(kit.KitError):
        read_rppd(model_text(MODELS / "cornerRES.lib"), resistors.replace(old, new))


# LENGTH

# (330 - 2 * 35 / 2) * 2.012 / 260 = 2.2828, on the 5 nm grid 2.285
# (1000 / 3 - 2 * 35 / 1) * 1.012 / 260 = 1.0250
# (70 * 2 - 2 * 35 / 2) * 2.012 / 260 = 0.8125, on the grid 0.815
# (20000 - 2 * 35 / 0.5) * 0.512 / 260 = 39.109, on the grid 39.11
@pytest.mark.parametrize("value, width, segments, connection, length", [
    (330, 2, 1, "series", 2.285),
    (1000, 1, 3, "series", 1.025),
    (70, 2, 2, "parallel", 0.815),
    (20000, 0.5, 1, "series", 39.11),
])
def test_length_follows_the_model_arithmetic(value, width, segments, connection, length):
    cell = resistor(value, width=width, segments=segments, connection=connection)
    assert cell.properties["length"] == pytest.approx(length, abs=1e-9)
    lines = [line for line in cell.subcircuit.splitlines() if line.startswith("XR")]
    assert len(lines) == segments
    for line in lines:
        assert line.endswith(f"rppd w={width:g}u l={length:g}u")
    one = hand_ohms(width, length)
    total = one * segments if connection == "series" else one / segments
    assert cell.properties["model_ohms"] == pytest.approx(total, rel=1e-9)
    # Half a grid step of length is the largest error that rounding leaves.
    step = SHEET * 0.0025 / (width + WIDENING)
    assert abs(total - value) <= (step * segments if connection == "series" else step / segments) + 1e-9


# REFUSALS

@pytest.mark.parametrize("width", [0.495, 0, -2, 2.003, "2", True, None])
def test_bad_widths_name_width(width):
    refused("width", value=330, width=width)


def test_least_width_builds():
    assert resistor(1000, width=0.5).properties["width"] == 0.5


@pytest.mark.parametrize("value", [19.99, 20001, 0, -330, "330", True, None])
def test_values_out_of_range_name_value(value):
    refused("value", value=value)


def test_range_ends_build():
    assert resistor(20, width=2, segments=5, connection="parallel").properties["segments"] == 5
    assert resistor(20000, width=2).properties["segments"] == 1


@pytest.mark.parametrize("segments", [0, -1, 1.5, "2", True, None])
def test_bad_segment_counts_name_segments(segments):
    refused("segments", value=330, segments=segments)


def test_series_segments_too_short_name_segments():
    # 330 / 3 = 110 ohm gives 0.580 um, and 330 / 4 = 82.5 ohm would give 0.368 um, under the kit's 0.5 um.
    assert resistor(330, width=2, segments=3).properties["length"] == pytest.approx(0.58)
    refused("segments", value=330, width=2, segments=4)
    refused("segments", value=20, width=2, segments=2)


def test_parallel_segments_too_long_name_segments():
    # Six 120 kohm bodies are 928 um long, and seven 140 kohm bodies would pass the kit's 1000 um.
    assert resistor(20000, width=2, segments=6, connection="parallel").properties["length"] == pytest.approx(928.345)
    refused("segments", value=20000, width=2, segments=7, connection="parallel")


def test_one_body_too_short_names_width():
    refused("width", value=20, width=2)


@pytest.mark.parametrize("width, least", [(2, 99.6), (1, 198.5)])
def test_a_value_under_the_least_names_the_least(width, least):
    # A 0.5 um body of 260 ohm a square with 35 ohm at each end, 12 nm wider than drawn.
    assert least == pytest.approx(260 * 0.5 / (width + 0.012) + 2 * 35 / width, abs=0.05)
    error = refused("width", value=89, width=width)
    assert f"draw {least:.1f} ohm to" in str(error) and "got 89 ohm" in str(error)


def test_a_value_over_the_most_names_the_most():
    error = refused("segments", value=20000, width=2, segments=7, connection="parallel")
    assert "draw 14.2 ohm to 18466 ohm, got 20000 ohm" in str(error)


@pytest.mark.parametrize("connection", ["star", "Series", "", None])
def test_unknown_connection_names_connection(connection):
    refused("connection", value=330, connection=connection)


# LAYOUT

def written(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell.name)


def labelled(layout, top, metal):
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*kit.text_layer(metal))))
    return {text.string: text.bbox().center() for text in texts.each()}


@pytest.mark.parametrize("segments, connection, pieces", [(1, "series", 3), (3, "series", 5), (2, "parallel", 3)])
def test_metal1_joins_the_segments(tmp_path, segments, connection, pieces):
    cell = resistor(1000, width=1, segments=segments, connection=connection, name="resistor_wiring")
    layout, top = written(cell, tmp_path)
    bodies = sum(1 for instance in top.each_inst() if instance.cell.basic_name() == "rppd")
    assert bodies == segments
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.METAL1))).merged()
    assert metal.count() == pieces
    points = labelled(layout, top, kit.METAL1)
    assert set(points) == {"PLUS", "MINUS", "SUB"}
    owner = {name: [index for index, polygon in enumerate(metal.each()) if polygon.inside(point)] for name, point in points.items()}
    assert all(len(found) == 1 for found in owner.values())
    assert len({found[0] for found in owner.values()}) == 3


def test_guarded_box_is_inside_the_ring(tmp_path):
    cell = resistor(330, width=2)
    (entry,) = cell.properties["guarded"]
    assert entry["kind"] == "p" and entry["group"] == cell.name
    box = db.DBox(*entry["box"])
    layout, top = written(cell, tmp_path)
    bodies = db.Region()
    for instance in top.each_inst():
        bodies += db.Region(instance.bbox())
    assert bodies.bbox().to_dtype(layout.dbu).inside(box)
    active = db.Region(top.begin_shapes_rec(layout.layer(*kit.ACTIV))).merged()
    (ring,) = list(active.each())
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).to_dtype(layout.dbu)
    assert box.inside(hole.bbox())


# BENCH AGAINST THE HAND FIGURE

def bench_output(folder, model_line, cell_file, deck):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    shutil.copy(ROOT / "studies" / "review-cases" / ".spiceinit", folder / ".spiceinit")
    lines = deck.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join([lines[0], model_line, f".include {cell_file}", *body, ".end"]) + "\n"
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"PDK": kit.KIT})
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed:\n{done.stdout}\n{done.stderr}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_bench_figure_matches_the_hand_calculation(tmp_path):
    deck = ROOT / "benches" / "primitives" / "resistor.sp"
    cell_file = ROOT / "cells" / "resistor_rppd.spice"
    target = float(re.search(r"(?m)^\.param rppd_target = (\S+)$", deck.read_text())[1])
    width, length = (float(value) for value in re.search(r"w=(\S+)u l=(\S+)u", cell_file.read_text()).groups())
    # 260 * 2.285 / 2.012 + 2 * 35 / 2 = 295.28 + 35 = 330.28 ohm, 0.084 % over 330 ohm
    hand = hand_ohms(width, length)
    assert abs(hand / target - 1) < 0.01
    figures = bench_output(tmp_path, ".lib cornerRES.lib res_typ", cell_file, deck)
    assert figures["rppd_ohms"] == pytest.approx(hand, rel=1e-4)
    assert figures["rppd_error_pct"] == pytest.approx(100 * abs(hand / target - 1), abs=0.01)
