import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pismo.measure.wiring import NetlistError, agreement, imbalance_pct, read, report, totals

CASES = Path(__file__).parent / "cases"


def test_hand_netlist_totals():
    # A: 1 fF to B and 2.5 fF to SUB. B: 1 fF and 0.5 fF. SUB: 2.5 fF and 0.5 fF. A to A is no wiring.
    table = totals(read(CASES / "wiring_small.spice"))
    assert table["A"] == pytest.approx(3.5e-15)
    assert table["B"] == pytest.approx(1.5e-15)
    assert table["SUB"] == pytest.approx(3.0e-15)


def test_hand_pair_totals():
    # CA: 2 + 4 fF. CB: 2 + 3 fF. BA and BB: 1 + 2 fF each. E: 1.5 fF. All seven capacitors: 15.5 fF.
    table = totals(read(CASES / "wiring_pair.spice"))
    assert table["CA"] == pytest.approx(6.0e-15)
    assert table["CB"] == pytest.approx(5.0e-15)
    assert table["E"] == pytest.approx(1.5e-15)
    assert sum(table.values()) / 2 == pytest.approx(15.5e-15)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_imbalance_is_the_same_in_both_orders(first, second):
    table = {"A": 3.0e-15, "B": 1.0e-15}
    assert imbalance_pct(table, first, second) == pytest.approx(100.0)


def test_imbalance_of_a_missing_net_fails():
    with pytest.raises(NetlistError, match="no net C"):
        imbalance_pct({"A": 1e-15}, "A", "C")


@pytest.mark.parametrize("text, words", [
    (".subckt s A\nC1 A B\n.ends s\n", "two nets and a value"),
    (".subckt s A\nC1 A B 1.2.3\n.ends s\n", "not a capacitance"),
    (".subckt s A\nC1 A B -1f\n.ends s\n", "negative"),
    (".subckt s A\nR1 A B 10\n.ends s\n", "unread line"),
    (".subckt s A\nRfloat0 n 0 9.9e11\n.ends s\n", "floating-net tie"),
    (".subckt s A\nRfloat0 n A 1e15\n.ends s\n", "floating-net tie"),
    (".subckt s A\nRfloat0 n 0 big\n.ends s\n", "not a resistance"),
    (".subckt s A\nRsubstrate untied 0 1.5\n.ends s\n", "substrate tie"),
    (".subckt s A\nRsubstrate untied 0 1.01\n.ends s\n", "substrate tie"),
    (".subckt s A\nRsubstrate untied A 1m\n.ends s\n", "substrate tie"),
    (".subckt s A\nC1 A B 1f\n", "no .ends"),
    ("C1 A B 1f\n", "outside the subcircuit"),
    ("* nothing\n", "no .subckt"),
    (".subckt s A\n.ends s\n.subckt t B\n.ends t\n", "a second subcircuit"),
])
def test_garbled_netlists_fail(tmp_path, text, words):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=words):
        read(path)


def test_netlist_not_in_utf_8_fails(tmp_path):
    path = tmp_path / "latin.spice"
    path.write_bytes(b".subckt s A\n* \xb5m wide\nC1 A B 1f\n.ends s\n")
    result = subprocess.run([sys.executable, "-m", "pismo.measure.wiring", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("wiring: ")
    assert f"{path}: not UTF-8 text" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no extracted netlist"):
        read(tmp_path / "absent.spice")


def test_report_names_its_source():
    text = report([CASES / "wiring_pair.spice"], "signoff run signoff/primitives.toml")
    assert "signoff run signoff/primitives.toml" in text
    assert "| pair | CA | 6.00 |" in text
    # 1 fF between 6 fF and 5 fF is 18.2 % of their mean.
    assert "| pair | CA, CB | 18.2 |" in text
    assert "| pair | BA, BB | 0.0 |" in text


# AGREEMENT WITH THE SIGN-OFF RUN

PAIR_FF = 15.5
SMALL_FF = 4.0


def run_folder(tmp_path, figures, netlists=("pair", "small")):
    folder = tmp_path / "run"
    (folder / "netlists").mkdir(parents=True)
    for cell in netlists:
        shutil.copy(CASES / f"wiring_{cell}.spice", folder / "netlists" / f"{cell}.spice")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return folder


def matching():
    return {"pair.wiring_fF": PAIR_FF, "small.wiring_fF": SMALL_FF, "pair.area_um2": 12.0}


def test_agreement_reads_every_cell(tmp_path):
    rows = agreement(run_folder(tmp_path, matching()))
    assert [cell for cell, _, _ in rows] == ["pair", "small"]
    assert rows[0][1] == pytest.approx(PAIR_FF)
    assert rows[1][1] == pytest.approx(SMALL_FF)


@pytest.mark.parametrize("factor", [1 + 0.9e-6, 1 - 0.9e-6])
def test_agreement_within_the_tolerance_passes(tmp_path, factor):
    figures = matching() | {"pair.wiring_fF": PAIR_FF * factor}
    agreement(run_folder(tmp_path, figures))


@pytest.mark.parametrize("factor", [1 + 1.1e-6, 1 - 1.1e-6])
def test_agreement_just_past_the_tolerance_fails(tmp_path, factor):
    figures = matching() | {"pair.wiring_fF": PAIR_FF * factor}
    with pytest.raises(NetlistError, match="pair: the netlist sums to 15.5 fF"):
        agreement(run_folder(tmp_path, figures))


def test_a_factor_of_two_fails(tmp_path):
    figures = matching() | {"small.wiring_fF": 2 * SMALL_FF}
    with pytest.raises(NetlistError, match="small: the netlist sums to 4 fF, the sign-off report gives 8 fF"):
        agreement(run_folder(tmp_path, figures))


def test_a_figure_without_its_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no extracted netlist"):
        agreement(run_folder(tmp_path, matching(), netlists=("pair",)))


def test_a_netlist_without_its_figure_fails(tmp_path):
    figures = {"pair.wiring_fF": PAIR_FF}
    with pytest.raises(NetlistError, match="for small"):
        agreement(run_folder(tmp_path, figures))


def test_a_netlist_of_another_cell_fails(tmp_path):
    folder = run_folder(tmp_path, matching())
    shutil.copy(CASES / "wiring_small.spice", folder / "netlists" / "pair.spice")
    with pytest.raises(NetlistError, match="pair.spice holds the subcircuit small"):
        agreement(folder)


def test_a_garbled_netlist_fails(tmp_path):
    folder = run_folder(tmp_path, matching())
    (folder / "netlists" / "small.spice").write_text(".subckt small A\nC1 A B\n.ends small\n")
    with pytest.raises(NetlistError, match="two nets and a value"):
        agreement(folder)


def test_a_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path, matching())
    (folder / "report.json").unlink()
    with pytest.raises(NetlistError, match="no sign-off report"):
        agreement(folder)


@pytest.mark.parametrize("text, words", [
    ('{"figures": {"pair.wiring_fF": 15.5', "no figures can be read"),
    ('{"verdict": "OPEN"}', "no figures can be read"),
    ("[1, 2]", "no figures can be read"),
    ('{"figures": [15.5]}', "not a table"),
    ('{"figures": {"pair.area_um2": 12.0}}', "no wiring_fF figure"),
    ('{"figures": {"pair.wiring_fF": "15.5"}}', "not a number"),
    ('{"figures": {"pair.wiring_fF": null}}', "not a number"),
    ('{"figures": {"pair.wiring_fF": NaN}}', "not a number"),
    ('{"figures": {"pair.wiring_fF": true}}', "not a number"),
])
def test_a_garbled_report_fails(tmp_path, text, words):
    folder = run_folder(tmp_path, matching())
    (folder / "report.json").write_text(text)
    with pytest.raises(NetlistError, match=words):
        agreement(folder)


def test_the_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pismo.measure.wiring", "--against", str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no sign-off report" in result.stderr


def test_the_command_passes_on_a_matching_run(tmp_path):
    folder = run_folder(tmp_path, matching())
    result = subprocess.run([sys.executable, "-m", "pismo.measure.wiring", "--against", str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "every total agrees" in result.stdout


@pytest.mark.parametrize("arguments", [[], ["a.spice", "--against", "run"]])
def test_the_command_takes_netlists_or_a_run(arguments):
    result = subprocess.run([sys.executable, "-m", "pismo.measure.wiring", *arguments], capture_output=True, text=True)
    assert result.returncode == 2
    assert "either extracted netlists or --against" in result.stderr


def test_floating_net_tie_carries_no_wiring(tmp_path):
    # Magic's tie of a floating net: 1e15 ohm to ground, read past, while its capacitors still count.
    path = tmp_path / "tie.spice"
    path.write_text(".subckt s A B\nCw0 A n 2f\nCw1 B n 3f\nRfloat0 n 0 1e15\n.ends s\n")
    assert totals(read(path)) == pytest.approx({"A": 2e-15, "B": 3e-15, "n": 5e-15})


def test_substrate_tie_carries_no_wiring(tmp_path):
    # Magic's tie of an untied substrate: 1 milliohm to ground, read past like the floating-net tie.
    path = tmp_path / "tie.spice"
    path.write_text(".subckt s A\nCw0 A untied 2f\nRsubstrate untied 0 1m\n.ends s\n")
    assert totals(read(path)) == pytest.approx({"A": 2e-15, "untied": 2e-15})


@pytest.mark.parametrize("ohms", ["1", "1.0", "1000m"])
def test_substrate_tie_of_1_ohm_is_read(tmp_path, ohms):
    path = tmp_path / "tie.spice"
    path.write_text(f".subckt s A\nCw0 A untied 2f\nRsubstrate untied 0 {ohms}\n.ends s\n")
    assert totals(read(path)) == pytest.approx({"A": 2e-15, "untied": 2e-15})
