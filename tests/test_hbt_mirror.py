import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pismo import kit
from pismo.errors import ParameterError
from pismo.hbt_mirror import hbt_mirror
from pismo.pattern import DUMMY

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches" / "primitives"
MODELS = ["cornerHBT.lib hbt_typ", "cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ"]


# REFUSALS

@pytest.mark.parametrize("units", [0, -1, 1.5, "2", True, None, 9])
def test_bad_input_unit_counts_name_input_units(units):
    with pytest.raises(ParameterError) as error:
        hbt_mirror(units, 2)
    assert error.value.parameter == "input_units"


@pytest.mark.parametrize("units", [0, -1, 2.0, "2", False, None])
def test_bad_output_unit_counts_name_output_units(units):
    with pytest.raises(ParameterError) as error:
        hbt_mirror(1, units)
    assert error.value.parameter == "output_units"


@pytest.mark.parametrize("input_units, output_units", [(1, 9), (2, 17), (4, 33)])
def test_ratio_just_over_one_to_eight_names_output_units(input_units, output_units):
    with pytest.raises(ParameterError, match="1:8") as error:
        hbt_mirror(input_units, output_units)
    assert error.value.parameter == "output_units"


@pytest.mark.parametrize("input_units, output_units", [(2, 1), (4, 3)])
def test_ratio_under_one_to_one_names_output_units(input_units, output_units):
    with pytest.raises(ParameterError) as error:
        hbt_mirror(input_units, output_units)
    assert error.value.parameter == "output_units"


@pytest.mark.parametrize("input_units, output_units", [(1, 8), (2, 8), (4, 32)])
def test_ratio_at_the_limits_builds(input_units, output_units):
    cell = hbt_mirror(input_units, output_units)
    assert cell.properties["output_units"] == output_units


@pytest.mark.parametrize("degeneration", [-1, -0.001, 0, "100", True, math.nan, math.inf])
def test_bad_degeneration_names_degeneration(degeneration):
    with pytest.raises(ParameterError) as error:
        hbt_mirror(2, 2, degeneration=degeneration)
    assert error.value.parameter == "degeneration"


# At 1:4 the output side takes a quarter of the degeneration, so 80 ohm is the least and gives it 20 ohm.
@pytest.mark.parametrize("input_units, output_units, degeneration, side", [
    (1, 4, 79.99, "OUT"),
    (2, 2, 19.99, "IN"),
    (1, 1, 20000.01, "IN"),
    (2, 16, 20000.01, "IN"),
])
def test_degeneration_just_past_the_rppd_range_names_degeneration(input_units, output_units, degeneration, side):
    with pytest.raises(ParameterError, match=f"the {side} side") as error:
        hbt_mirror(input_units, output_units, degeneration=degeneration)
    assert error.value.parameter == "degeneration"


@pytest.mark.parametrize("input_units, output_units, degeneration", [(1, 4, 80), (2, 2, 20), (1, 1, 20000)])
def test_degeneration_at_the_rppd_range_builds(input_units, output_units, degeneration):
    cell = hbt_mirror(input_units, output_units, degeneration=degeneration)
    assert cell.properties["degeneration"] == degeneration


@pytest.mark.parametrize("input_units, output_units, degeneration", [(1, 2, None), (1, 8, None), (3, 6, None), (1, 2, 100)])
def test_helper_on_a_unit_at_the_axis_names_helper(input_units, output_units, degeneration):
    with pytest.raises(ParameterError, match="axis") as error:
        hbt_mirror(input_units, output_units, degeneration=degeneration, helper=True)
    assert error.value.parameter == "helper"


def test_helper_flag_must_be_a_flag():
    with pytest.raises(ParameterError) as error:
        hbt_mirror(2, 2, helper="yes")
    assert error.value.parameter == "helper"


# PLACEMENT

@pytest.mark.parametrize("input_units, output_units, helper", [
    (1, 2, False), (2, 2, False), (2, 8, True), (1, 8, False), (6, 6, False), (2, 16, True), (4, 16, True), (8, 8, False),
])
def test_ratios_that_allow_it_are_common_centroid(input_units, output_units, helper):
    cell = hbt_mirror(input_units, output_units, helper=helper)
    assert cell.properties["common_centroid"] is True


@pytest.mark.parametrize("input_units, output_units", [(1, 1), (3, 5), (5, 3 * 5)])
def test_two_odd_counts_are_recorded_as_not_common_centroid(input_units, output_units):
    cell = hbt_mirror(input_units, output_units)
    assert cell.properties["common_centroid"] is False


def test_helper_sits_on_the_axis():
    row = hbt_mirror(2, 8, helper=True).properties["pattern"]
    assert row[len(row) // 2] == "H"
    assert row.replace("H", "") == row.replace("H", "")[::-1]


def test_helper_with_degeneration_takes_a_row_on_the_axis():
    # A row holds two emitter nets, and E_IN and E_OUT fill the mirror's rows.
    rows = hbt_mirror(2, 2, degeneration=100, helper=True).properties["pattern"].split("/")
    assert rows == ["OIxIO", "xxHxx"]
    rows = hbt_mirror(4, 16, degeneration=400, helper=True).properties["pattern"].split("/")
    assert len(rows) == 3 and "H" not in rows[0] + rows[1] and rows[2].index("H") == len(rows[2]) // 2


def test_guard_ring_is_recorded():
    (entry,) = hbt_mirror(2, 2, name="mirror_guarded").properties["guarded"]
    assert entry["group"] == "mirror_guarded" and entry["kind"] == "p"
    left, bottom, right, top = entry["box"]
    assert left < right and bottom < top


# UNIT COUNTS

def drawn_and_written(cell):
    placed = sum(1 for instance in cell.top.each_inst() if instance.cell.name == kit.NPN_CELL)
    devices = [line.split() for line in cell.subcircuit.splitlines() if re.match(r"^X\S+ .* npn13G2 Nx=1$", line)]
    return placed, devices


@pytest.mark.parametrize("input_units, output_units, helper", [(6, 6, False), (1, 8, False), (2, 8, True), (4, 16, True), (3, 5, False)])
def test_drawn_units_equal_the_subcircuit(input_units, output_units, helper):
    cell = hbt_mirror(input_units, output_units, helper=helper)
    placed, devices = drawn_and_written(cell)
    letters = "".join(cell.properties["rows"])
    assert placed == len(letters) == len(devices)
    assert sum(1 for device in devices if device[0].startswith("XIN_")) == input_units == letters.count("I")
    assert sum(1 for device in devices if device[0].startswith("XOUT_")) == output_units == letters.count("O")
    assert sum(1 for device in devices if device[0].startswith("XHELPER_")) == int(helper) == letters.count("H")
    assert sum(1 for device in devices if device[0].startswith("XDUMMY")) == letters.count(DUMMY)


def test_input_side_is_diode_connected_without_helper():
    devices = drawn_and_written(hbt_mirror(2, 4))[1]
    assert {tuple(device[1:4]) for device in devices if device[0].startswith("XIN_")} == {("IN", "IN", "E")}
    assert {tuple(device[1:4]) for device in devices if device[0].startswith("XOUT_")} == {("OUT", "IN", "E")}


def test_helper_drives_the_bases_from_in():
    devices = drawn_and_written(hbt_mirror(2, 4, helper=True))[1]
    assert {tuple(device[1:4]) for device in devices if device[0].startswith("XHELPER_")} == {("HELPER", "IN", "BASE")}
    assert {tuple(device[1:4]) for device in devices if device[0].startswith("XIN_")} == {("IN", "BASE", "E")}


# DEGENERATION

# rsh_rppd of res_typ in ohm, rzspec in ohm um, weff's 6 nm plus r3_cmc's xw of 6 nm in um.
SHEET = 260.0
END = 35.0
WIDENING = 0.012
RESISTOR = re.compile(r"^XR(IN|OUT)\d+ (\S+) (\S+) SUB rppd w=(\S+)u l=(\S+)u$")


def hand_ohms(width, length):
    return SHEET * length / (width + WIDENING) + 2 * END / width


def written_bodies(cell):
    found = {"IN": [], "OUT": []}
    for line in cell.subcircuit.splitlines():
        matched = RESISTOR.match(line)
        if matched:
            side, plus, minus, width, length = matched.groups()
            assert (plus, minus) == (f"E_{side}", "E")
            found[side].append((float(width), float(length)))
    return found


# Each body is (R - 2 x 35 / 2) x 2.012 / 260 um long on the 5 nm grid, with R the side's value times its parallel
# count, the fewest that reaches the kit's 0.5 um.
# 100 ohm: 65 x 2.012 / 260 = 0.5030, so 0.505
# 200 ohm: 165 x 2.012 / 260 = 1.2768, so 1.275
# 50 ohm: 15 x 2.012 / 260 = 0.116, so two of 100 ohm
# 25 ohm: four of 100 ohm
# 80 ohm: 45 x 2.012 / 260 = 0.348, so two of 160 ohm, 125 x 2.012 / 260 = 0.9673, so 0.965
# 20 ohm: five of 100 ohm
# 60 ohm: two of 120 ohm, 85 x 2.012 / 260 = 0.6578, so 0.66
# 20 kohm: 19965 x 2.012 / 260 = 154.498, so 154.5
@pytest.mark.parametrize("input_units, output_units, degeneration, bodies", [
    (2, 2, 100, {"IN": (1, 0.505), "OUT": (1, 0.505)}),
    (1, 4, 200, {"IN": (1, 1.275), "OUT": (2, 0.505)}),
    (1, 8, 200, {"IN": (1, 1.275), "OUT": (4, 0.505)}),
    (1, 4, 80, {"IN": (2, 0.965), "OUT": (5, 0.505)}),
    (3, 5, 100, {"IN": (1, 0.505), "OUT": (2, 0.66)}),
    (1, 1, 20000, {"IN": (1, 154.5), "OUT": (1, 154.5)}),
])
def test_resistor_values_follow_the_model_arithmetic(input_units, output_units, degeneration, bodies):
    cell = hbt_mirror(input_units, output_units, degeneration=degeneration)
    found = written_bodies(cell)
    targets = {"IN": degeneration, "OUT": degeneration * input_units / output_units}
    for side, (count, length) in bodies.items():
        assert found[side] == [(2.0, length)] * count
        ohms = hand_ohms(2.0, length) / count
        assert cell.properties["resistors"][side]["model_ohms"] == pytest.approx(ohms, rel=1e-9)
        # Half a grid step of length is the largest error that rounding leaves.
        step = SHEET * 0.0025 / (2.0 + WIDENING)
        assert abs(ohms - targets[side]) <= step / count + 1e-9


def drawn_bodies(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell.name)
    marker = db.Region(top.begin_shapes_rec(layout.layer(*RESISTOR_MARKER))).merged()
    return layout, top, sorted((round(box.width(), 3), round(box.height(), 3))
                               for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in marker.each()))


# The kit's PolyRes marker covers exactly one body, w across and l along.
RESISTOR_MARKER = (128, 0)


# The lower emitter track in the first row and the longer resistor change sides between these cases.
@pytest.mark.parametrize("input_units, output_units, degeneration, helper", [
    (2, 2, 100, False), (1, 1, 100, False), (1, 4, 200, False), (3, 5, 100, False), (1, 8, 200, False),
    (2, 2, 100, True), (4, 12, 300, False),
])
def test_drawn_bodies_equal_the_subcircuit(tmp_path, input_units, output_units, degeneration, helper):
    cell = hbt_mirror(input_units, output_units, degeneration=degeneration, helper=helper, name="mirror_degenerated")
    written = sorted(body for side in written_bodies(cell).values() for body in side)
    layout, top, drawn = drawn_bodies(cell, tmp_path)
    assert drawn == written
    assert sum(1 for line in cell.subcircuit.splitlines() if " rppd " in line) == len(drawn)


@pytest.mark.parametrize("input_units, output_units, degeneration", [(1, 4, 200), (3, 5, 100), (1, 1, 20000)])
def test_guarded_box_holds_array_and_resistors(tmp_path, input_units, output_units, degeneration):
    cell = hbt_mirror(input_units, output_units, degeneration=degeneration, name="mirror_degenerated")
    (entry,) = cell.properties["guarded"]
    assert entry["kind"] == "p" and entry["group"] == cell.name
    box = db.DBox(*entry["box"])
    layout, top, _ = drawn_bodies(cell, tmp_path)
    placed = db.DBox()
    for instance in top.each_inst():
        placed += instance.dbbox()
    assert placed.inside(box)
    # Each npn13G2 carries an Activ ring of its own, so only the top cell's Activ is read.
    active = db.Region(top.shapes(layout.layer(*kit.ACTIV))).merged()
    (ring,) = [polygon for polygon in active.each() if polygon.holes() == 1]
    hole = db.Polygon(list(ring.each_point_hole(0))).to_dtype(layout.dbu)
    assert box.inside(hole.bbox())


def test_emitter_pin_is_on_metal3_beside_the_array():
    cell = hbt_mirror(2, 2, degeneration=100)
    pin = cell.pin("E")
    assert pin.layer == kit.METAL3
    units = [instance.dbbox() for instance in cell.top.each_inst() if instance.cell.name == kit.NPN_CELL]
    assert pin.box.left > max(unit.right for unit in units)


def test_committed_sample_matches_the_generator():
    assert (ROOT / "cells" / "mirror_hbt.spice").read_text() == hbt_mirror(6, 6, name="mirror_hbt").subcircuit


# BENCHES AGAINST HAND VALUES

def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    # The mirror bench also holds the MOS mirror, whose PSP model is compiled Verilog-A.
    init = (ROOT / "studies" / "review-cases" / ".spiceinit").read_text()
    init += "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PDK": kit.KIT})
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?i)\berror\b", done.stdout + done.stderr), done.stdout + done.stderr
    return done.stdout


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


def bench(name, includes):
    title, body = (BENCHES / name).read_text().split("\n", 1)
    header = [f".lib {model}" for model in MODELS] + [f".include {path}" for path in includes]
    return "\n".join([title, *header, ".param vdd=3.3", body])


def test_figure_parser_refuses_a_missing_or_doubled_figure():
    with pytest.raises(AssertionError):
        figure("hbt_error_pct = \n", "hbt_error_pct")
    with pytest.raises(AssertionError):
        figure("x = 1\nx = 2\n", "x")


UNIT = """npn13G2 unit at the mirror's current density
.lib cornerHBT.lib hbt_typ
Vb b 0 dc {vbe}
Vc c 0 dc {vce}
Vm cm c 0
X1 cm b 0 0 npn13G2 Nx=1
.control
op
let ic = -i(vm)
let ib = -i(vb)
print ic ib
.endc
.end
"""


def unit_point(folder, vbe, vce):
    output = ngspice(folder, UNIT.format(vbe=vbe, vce=vce))
    return figure(output, "ic"), figure(output, "ib")


def unit_vbe(folder, current, above=None):
    # Bisection on VBE for a collector current, with VCE = VBE or VBE plus a fixed collector-base drop.
    low, high = 0.6, 1.0
    for _ in range(30):
        vbe = (low + high) / 2
        flowing, _ = unit_point(folder, vbe, vbe if above is None else vbe + above)
        low, high = (vbe, high) if flowing < current else (low, vbe)
    return vbe


def test_mirror_error_against_beta_and_early_voltage(tmp_path):
    # Each of the six input units carries 1 mA / 6. Beta is read at VCE = VBE, and the Early voltage from
    # the same VBE at VCE = 1.0 V, as the output units see it.
    vbe = unit_vbe(tmp_path, 1e-3 / 6)
    current, base = unit_point(tmp_path, vbe, vbe)
    beta = current / base
    held, _ = unit_point(tmp_path, vbe, 1.0)
    early = current * (1.0 - vbe) / (held - current)
    assert 100 < beta < 5000 and early > 0

    # Iout/Iin = (1 + (1.0 - VBE)/VA) / (1 + 2/beta)
    hand = 100 * abs((1 + (1.0 - vbe) / early) / (1 + 2 / beta) - 1)
    output = ngspice(tmp_path, bench("mirror.sp", sorted((ROOT / "cells").glob("*.spice"))))
    assert figure(output, "hbt_error_pct") == pytest.approx(hand, rel=0.2)


def test_offset_of_two_units_against_one(tmp_path):
    # Side A has twice side B's emitter area, so at equal collector currents its base sits lower.
    # Ideally by VT ln 2, more with the units' series resistance, which one unit run at each
    # current density includes.
    output = ngspice(tmp_path, bench("pair.sp", [CASES / "pair_npn_uneven.spice"]))
    offset = figure(output, "offset_mv")
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    ideal = -1e3 * thermal * math.log(2)
    assert 1.0 < offset / ideal < 1.6
    second = 1e3 * (unit_vbe(tmp_path, 0.25e-3, 0.18) - unit_vbe(tmp_path, 0.5e-3, 0.18))
    assert offset == pytest.approx(second, rel=0.05)
