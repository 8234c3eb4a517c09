import csv
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from pismo.errors import ParameterError
from pismo.theory.iip3 import cascade, gilbert, micromixer, micromixer_cubic, thermal_voltage

STUDY = Path(__file__).resolve().parents[1] / "studies" / "iip3"


def study(name):
    spec = importlib.util.spec_from_file_location(name, STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decibels_apart(a, b):
    return abs(20 * math.log10(a / b))


# HAND VALUES

def test_undegenerated_gilbert_pair_is_four_thermal_voltages():
    # i = I0 tanh(v / 2VT) = I0 (v/2VT - v^3/24VT^3 + ...), so a1 = 1/2VT and a3 = -1/24VT^3.
    # The intercept sqrt(4/3 |a1/a3|) = sqrt(4/3 * 24VT^3/2VT) = sqrt(16 VT^2) = 4 VT.
    thermal = thermal_voltage(27)
    stage = gilbert(tail=2e-3, degeneration=0, source=100)
    assert decibels_apart(stage.iip3_volts, 4 * thermal) < 0.1


def test_undegenerated_matched_micromixer_is_eight_thermal_voltages():
    # With g = 0 the input resistance is VT/2Iq, so a matched source has Rg Iq/VT = 1/2.
    # E/VT = (1/2 + 1/2) x + (2*0 - 1)/(48 * 1) x^3 = x - x^3/48.
    # The intercept is VT sqrt(4/3 * 1^3/(1/48)) = VT sqrt(64) = 8 VT.
    thermal = thermal_voltage(27)
    quiescent = 1.3e-3
    matched = thermal / (2 * quiescent)
    stage = micromixer(quiescent, degeneration=0, source=matched)
    assert stage.input_resistance == pytest.approx(matched)
    assert decibels_apart(stage.iip3_volts, 8 * thermal) < 0.1


def test_matched_micromixer_in_available_power():
    # 8 VT = 0.2069 V at 27 C from VT/2Iq = 9.95 ohm: 0.2069^2 / (8 * 9.95) W = 0.538 mW, -2.69 dBm.
    thermal = thermal_voltage(27)
    quiescent = 1.3e-3
    stage = micromixer(quiescent, 0, thermal / (2 * quiescent))
    assert stage.iip3_dbm == pytest.approx(-2.69, abs=0.02)


# MICROMIXER CUBIC TERM

@pytest.mark.parametrize("ratio, sign", [(0.0, -1), (0.49, -1), (0.51, 1), (3.0, 1)])
def test_cubic_sign_changes_at_one_half(ratio, sign):
    assert math.copysign(1, micromixer_cubic(ratio)) == sign
    quiescent = 1e-3
    stage = micromixer(quiescent, ratio * thermal_voltage() / quiescent, 50)
    assert math.copysign(1, stage.cubic) == sign


def test_cubic_coefficient_value():
    # (2 * 2 - 1)/(48 * 3) = 3/144
    assert micromixer_cubic(2.0) == pytest.approx(3 / 144)


def test_null_gives_an_unbounded_intercept():
    quiescent = 1.3e-3
    stage = micromixer(quiescent, 0.5 * thermal_voltage() / quiescent, 50)
    assert math.isinf(stage.iip3_volts)
    assert math.isinf(stage.iip3_dbm)


def test_intercept_rises_towards_the_null_from_both_sides():
    quiescent = 1e-3
    below = [micromixer(quiescent, g * thermal_voltage() / quiescent, 50).iip3_dbm for g in (0.3, 0.45)]
    above = [micromixer(quiescent, g * thermal_voltage() / quiescent, 50).iip3_dbm for g in (0.7, 0.55)]
    assert below[0] < below[1]
    assert above[0] < above[1]


# DESIGN POINT AND CASCADE

def test_design_point():
    # Rin = (59 + 25.86/1.3)/2 = 39.45 ohm
    stage = micromixer(1.3e-3, 59, 50)
    assert stage.input_resistance == pytest.approx(39.45, abs=0.01)
    assert stage.transconductance == pytest.approx(1 / (50 + 39.45), rel=1e-3)


def test_cascade_adds_inverse_powers():
    # 1/10 mW + 10/10 mW = 1.1 /mW, so -10 log10(1.1) = -0.41 dBm.
    assert cascade(10, 10, 10) == pytest.approx(-0.414, abs=0.001)
    assert cascade(10, -100, 10) == pytest.approx(10, abs=0.001)
    assert math.isinf(cascade(math.inf, 10, math.inf))


@pytest.mark.parametrize("call", [
    lambda: micromixer(0, 59, 50),
    lambda: micromixer(1e-3, -1, 50),
    lambda: micromixer(1e-3, 59, "fifty"),
    lambda: gilbert(True, 0, 50),
    lambda: gilbert(1e-3, 0, 50, celsius=-300),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ParameterError):
        call()


# STUDY SCRIPTS

def test_grid_judges_just_past_the_tolerance():
    grid = study("grid")
    point = grid.Point("micromixer", "ideal", 1e-3, 2.0, -40.0)
    assert grid.judged(point, {"measured_dbm": "6.9", "deviation_db": "+0.49"}) is None
    assert grid.judged(point, {"measured_dbm": "6.9", "deviation_db": "-0.51"}) is not None
    assert grid.judged(point, {"note": "ngspice exited 1"}) is not None


def test_grid_slope_in_both_orders():
    grid = study("grid")
    low = {"device": "ideal", "level_dbm": "-35.0", "im3_db": "-166.0"}
    high = {"device": "ideal", "level_dbm": "-25.0", "im3_db": "-136.0"}
    assert grid.slopes([low, high])["ideal"] == pytest.approx(3.0)
    assert grid.slopes([high, low])["ideal"] == pytest.approx(3.0)


def test_operating_point_refuses_a_garbled_figure():
    operating = study("operating_point")
    assert operating.figures("rin_ohm = 43.8\nnoise\n")["rin_ohm"] == 43.8
    with pytest.raises(operating.RunError):
        operating.figures("rin_ohm = 4x.8\n")
    with pytest.raises(operating.RunError):
        operating.figures("rin_ohm = \n")


# NGSPICE AGAINST THE MODEL

@pytest.mark.parametrize("stage, quiescent, ratio", [
    ("micromixer", "1.3e-3", "2.96541"),
    ("micromixer", "0.5e-3", "0"),
    ("gilbert", "1e-3", "2"),
])
def test_ngspice_ideal_device_matches_the_model(tmp_path, stage, quiescent, ratio):
    done = subprocess.run(
        [sys.executable, str(STUDY / "grid.py"), "--out", str(tmp_path), "--point", stage, "ideal", quiescent, ratio],
        capture_output=True, text=True, timeout=300,
    )
    assert done.returncode == 0, done.stderr
    with open(tmp_path / "results.csv") as handle:
        (row,) = list(csv.DictReader(handle))
    assert abs(float(row["deviation_db"])) <= 0.5


# S11 WINDOW

def test_s11_of_a_matched_resistance_behind_the_coupler():
    # 2 pF at 20 GHz is -j3.979 ohm, so Z = 50 - j3.979 and |G| = 3.979/|100 - j3.979| = 0.03976.
    window = study("window")
    assert window.s11_db(50.0, 0.0, 2e-12, 20e9) == pytest.approx(20 * math.log10(0.03976), abs=0.01)


def test_s11_window_edges_and_a_load_too_large():
    window = study("window")
    low, high = window.window(75e-15, 2e-12, -11.0)
    assert window.worst_db(low, 75e-15, 2e-12) <= -11.0 < window.worst_db(low - 0.25, 75e-15, 2e-12)
    assert window.worst_db(high, 75e-15, 2e-12) <= -11.0 < window.worst_db(high + 0.25, 75e-15, 2e-12)
    assert window.window(99e-15, 2e-12, -11.0) is None
