import re
from pathlib import Path

import klayout.db as db
import pytest

from pismo import kit
from pismo.coupler import cmim_model, coupler, read_cmim
from pismo.errors import ParameterError
from pismo.kit import model_text

from test_resistor import bench_output, labelled, written

ROOT = Path(__file__).resolve().parents[1]
MODELS = kit.kit_root() / "libs.tech" / "ngspice" / "models"

# KIT FIGURES
# cap_carea of cap_typ in F per um2, CJSW of cmim_core in F per um.
AREA = 1.5e-15
PERIMETER = 40e-18


def hand_farads(side):
    return AREA * side * side + PERIMETER * 4 * side


def refused(parameter, **arguments):
    with pytest.raises(ParameterError) as error:
        coupler(**arguments)
    assert error.value.parameter == parameter


# MODEL

def test_model_reads_the_kit_figures():
    model = cmim_model()
    assert model.area == pytest.approx(AREA)
    assert model.perimeter == pytest.approx(PERIMETER)


def test_wrong_kit_is_refused():
    with pytest.raises(kit.KitError):
        cmim_model("nokit")


@pytest.mark.parametrize("file, old, new", [
    ("cornerCAP.lib", ".LIB cap_typ", ".LIB cap_nokit"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = farads"),
    ("capacitors_mod.lib", ".model cmim_core", ".model nokit_core"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW"),
])
def test_garbled_model_file_fails(file, old, new):
    texts = {name: model_text(MODELS / name) for name in ("cornerCAP.lib", "capacitors_mod.lib")}
    assert old in texts[file]
    texts[file] = texts[file].replace(old, new, 1)
    with pytest.raises(kit.KitError):
        read_cmim(texts["cornerCAP.lib"], texts["capacitors_mod.lib"])


# PLATE SIZE

# 1.5 s^2 + 0.16 s = C in fF and um, so s = (-0.16 + sqrt(0.0256 + 6 C)) / 3
# 2000 fF gives 36.4616, 50 fF gives 5.7204 and 1000 fF a plate gives 25.7666, each on the 5 nm grid
@pytest.mark.parametrize("value, plates, side", [(2e-12, 1, 36.46), (50e-15, 1, 5.72), (4e-12, 4, 25.765)])
def test_side_follows_the_model_arithmetic(value, plates, side):
    cell = coupler(value, plates=plates)
    assert cell.properties["side"] == pytest.approx(side, abs=1e-9)
    lines = [line for line in cell.subcircuit.splitlines() if line.startswith("XC")]
    assert len(lines) == plates
    for line in lines:
        assert line.endswith(f"cap_cmim w={side:g}u l={side:g}u")
    assert cell.properties["model_farads"] == pytest.approx(plates * hand_farads(side), rel=1e-9)
    assert cell.properties["model_farads"] == pytest.approx(value, rel=5e-4)


# REFUSALS

@pytest.mark.parametrize("value", [49.9e-15, 4.01e-12, 0, -2e-12, "2p", True, None])
def test_values_out_of_range_name_value(value):
    refused("value", value=value)


@pytest.mark.parametrize("bottom", ["TOP", "minus", "SUB", "", None])
def test_unknown_bottom_names_bottom(bottom):
    refused("bottom", value=2e-12, bottom=bottom)


@pytest.mark.parametrize("plates", [0, -1, 1.5, "2", True, None])
def test_bad_plate_counts_name_plates(plates):
    refused("plates", value=2e-12, plates=plates)


def test_plates_with_too_narrow_a_top_plate_name_plates():
    # 50 fF in 5 plates is 2.529 um a side, in 6 plates 2.304 um, where the kit's top plate is narrower than TM1.a.
    assert coupler(50e-15, plates=5).properties["side"] == pytest.approx(2.53)
    refused("plates", value=50e-15, plates=6)


def test_plates_under_the_least_side_name_plates():
    # 50 fF in 24 plates is 1.126 um a side, under Mim.a.
    refused("plates", value=50e-15, plates=24)


# BOTTOM PLATE

@pytest.mark.parametrize("bottom, top", [("MINUS", "PLUS"), ("PLUS", "MINUS")])
def test_bottom_plate_is_on_the_named_side(tmp_path, bottom, top):
    cell = coupler(1e-12, bottom=bottom, plates=4, name="coupler_side")
    assert re.search(rf"(?m)^XC1 {top} {bottom} cap_cmim ", cell.subcircuit)
    layout, placed = written(cell, tmp_path)
    assert set(labelled(layout, placed, kit.METAL5)) == {bottom}
    assert set(labelled(layout, placed, kit.TOPMETAL1)) == {top}
    assert set(labelled(layout, placed, kit.METAL1)) == {"SUB"}
    assert sum(1 for instance in placed.each_inst() if instance.cell.basic_name() == "cmim") == 4
    for metal in (kit.METAL5, kit.TOPMETAL1):
        assert db.Region(placed.begin_shapes_rec(layout.layer(*metal))).merged().count() == 1


def test_guarded_box_is_inside_the_ring(tmp_path):
    cell = coupler(2e-12)
    (entry,) = cell.properties["guarded"]
    assert entry["kind"] == "p" and entry["group"] == cell.name
    box = db.DBox(*entry["box"])
    layout, top = written(cell, tmp_path)
    for metal in (kit.METAL5, kit.TOPMETAL1):
        assert db.Region(top.begin_shapes_rec(layout.layer(*metal))).bbox().to_dtype(layout.dbu).inside(box)
    (ring,) = list(db.Region(top.begin_shapes_rec(layout.layer(*kit.ACTIV))).merged().each())
    assert ring.holes() == 1
    assert box.inside(db.Polygon(list(ring.each_point_hole(0))).to_dtype(layout.dbu).bbox())


# BENCH AGAINST THE HAND FIGURE

def test_bench_figure_matches_the_hand_calculation(tmp_path):
    deck = ROOT / "benches" / "primitives" / "coupler.sp"
    cell_file = ROOT / "cells" / "coupler_cmim.spice"
    target = float(re.search(r"(?m)^\.param cmim_target = (\S+)p$", deck.read_text())[1]) * 1e-12
    text = cell_file.read_text()
    (side,) = {float(value) for value in re.findall(r"w=(\S+)u l=\1u", text)}
    plates = len(re.findall(r"(?m)^XC\d+ ", text))
    # 1.5 * 36.46^2 + 0.04 * 4 * 36.46 = 1994.00 + 5.83 = 1999.83 fF, 0.008 % under 2 pF
    hand = plates * hand_farads(side)
    assert abs(hand / target - 1) < 0.02
    figures = bench_output(tmp_path, ".lib cornerCAP.lib cap_typ", cell_file, deck)
    assert figures["cmim_coupling_ff"] == pytest.approx(hand * 1e15, rel=1e-4)
    assert figures["cmim_error_pct"] == pytest.approx(100 * abs(hand / target - 1), abs=0.01)
