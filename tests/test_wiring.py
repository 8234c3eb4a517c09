from pathlib import Path

import pytest

from pismo.measure.wiring import NetlistError, imbalance_pct, read, report, totals

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def test_hand_netlist_totals():
    # A: 1 fF to B and 2.5 fF to SUB. B: 1 fF and 0.5 fF. SUB: 2.5 fF and 0.5 fF. A to A is no wiring.
    table = totals(read(CASES / "wiring_small.spice"))
    assert table["A"] == pytest.approx(3.5e-15)
    assert table["B"] == pytest.approx(1.5e-15)
    assert table["SUB"] == pytest.approx(3.0e-15)


def test_totals_agree_with_the_sign_off_total():
    # signoff run signoff/primitives.toml printed pair_npn.wiring_fF = 57.23098 for this netlist.
    extracted = read(FIXTURES / "pair_npn.extracted.spice")
    assert sum(totals(extracted).values()) / 2 == pytest.approx(57.23098e-15, rel=1e-6)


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


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no extracted netlist"):
        read(tmp_path / "absent.spice")


def test_report_names_its_source():
    text = report([FIXTURES / "pair_npn.extracted.spice"], "signoff run signoff/primitives.toml")
    assert "signoff run signoff/primitives.toml" in text
    assert "| pair_npn | CA, CB |" in text
