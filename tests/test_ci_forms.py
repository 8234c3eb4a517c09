import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "ci-forms" / "compare.py"

spec = importlib.util.spec_from_file_location("ci_forms_compare", SCRIPT)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

HEADER = "row,where,value,unit,netlist\n"
SHORT = HEADER + "iip3,slow_cold,-1.6478,dBm,schematic\nnpn_vce_wake,fast_hot,1.9312,V,schematic\n"
LONG = HEADER + "npn_vce_wake,fast_hot,1.9376,V,schematic\niip3,slow_cold,-1.6554,dBm,schematic\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run(tmp_path, short_text, long_text, capsys):
    code = compare.main([str(write(tmp_path, "short.csv", short_text)), str(write(tmp_path, "long.csv", long_text))])
    return code, capsys.readouterr()


def test_the_difference_is_the_ci_form_less_the_long_form(tmp_path, capsys):
    # -1.6478 less -1.6554 is +0.0076 dBm, and 1.9312 less 1.9376 is -0.0064 V, whatever the order of the lines.
    code, printed = run(tmp_path, SHORT, LONG, capsys)
    assert code == 0, printed.err
    lines = printed.out.splitlines()
    assert "| iip3 | slow_cold | -1.6478 | -1.6554 | +0.0076 | dBm |" in lines
    assert "| npn_vce_wake | fast_hot | 1.9312 | 1.9376 | -0.0064 | V |" in lines
    assert lines[0].startswith("Written by studies/ci-forms/compare.py")


def test_swapped_runs_swap_the_sign(tmp_path, capsys):
    code, printed = run(tmp_path, LONG, SHORT, capsys)
    assert code == 0
    assert "| iip3 | slow_cold | -1.6554 | -1.6478 | -0.0076 | dBm |" in printed.out.splitlines()


def test_a_missing_run_fails(tmp_path, capsys):
    code = compare.main([str(tmp_path / "none.csv"), str(write(tmp_path, "long.csv", LONG))])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [
    (HEADER + "iip3,slow_cold,n/a,dBm,schematic\n", "not a number"),
    (HEADER + "iip3,slow_cold,-1.6,dBm\n", "4 fields"),
    (HEADER + "iip3,slow_cold,nan,dBm,schematic\n", "is nan"),
    ("row,value\niip3,-1.6\n", "the header"),
    (HEADER, "no figures"),
    (HEADER + "iip3,slow_cold,-1.6,dBm,schematic\niip3,slow_cold,-1.7,dBm,schematic\n", "appears twice"),
])
def test_a_garbled_run_fails(tmp_path, capsys, text, says):
    code, printed = run(tmp_path, text, LONG, capsys)
    assert code == 1
    assert says in printed.err


def test_a_figure_in_one_run_only_fails(tmp_path, capsys):
    code, printed = run(tmp_path, SHORT + "wake_up,tt,26,ns,schematic\n", LONG, capsys)
    assert code == 1
    assert "wake_up at tt" in printed.err


def test_a_changed_unit_fails(tmp_path, capsys):
    code, printed = run(tmp_path, SHORT.replace("V,schematic", "mV,schematic"), LONG, capsys)
    assert code == 1
    assert "in mV in one run and V in the other" in printed.err
