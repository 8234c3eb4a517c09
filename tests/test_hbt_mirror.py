import math
import os
import re
import shutil
import subprocess
from pathlib import Path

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


@pytest.mark.parametrize("degeneration", [-1, -0.001, 0, "100", True])
def test_bad_degeneration_names_degeneration(degeneration):
    with pytest.raises(ParameterError) as error:
        hbt_mirror(2, 2, degeneration=degeneration)
    assert error.value.parameter == "degeneration"


def test_degeneration_is_refused_until_drawn():
    with pytest.raises(ParameterError, match="not drawn") as error:
        hbt_mirror(2, 2, degeneration=100)
    assert error.value.parameter == "degeneration"


@pytest.mark.parametrize("input_units, output_units", [(1, 2), (1, 8), (3, 6)])
def test_helper_on_a_unit_at_the_axis_names_helper(input_units, output_units):
    with pytest.raises(ParameterError, match="axis") as error:
        hbt_mirror(input_units, output_units, helper=True)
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
