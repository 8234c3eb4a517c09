import subprocess
import sys
from pathlib import Path

import pytest

from pismo.measure import excursions
from pismo.measure.twotone import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "excursions"
NS = 1e-9


def by_node(path):
    return {excursion.node: excursion for excursion in excursions.read(path)}


def command(*paths):
    return subprocess.run([sys.executable, "-m", "pismo.measure.excursions", *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def write_run(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(f"{name:>20s}" for name in names)]
    lines += [" ".join(f"{value:20.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# THRESHOLD

def test_a_node_just_past_the_threshold_passes_in_both_senses():
    found = by_node(CASES / "threshold.txt")
    over = found["v(xdut.over_past)"]
    under = found["v(xdut.under_past)"]
    assert over.passing and under.passing
    assert over.over.volts == pytest.approx(10.1e-3, abs=1e-9)
    assert under.under.volts == pytest.approx(10.1e-3, abs=1e-9)
    assert over.over.time == pytest.approx(2 * NS)
    assert under.under.time == pytest.approx(2 * NS)


def test_a_node_just_inside_the_threshold_does_not_pass_in_either_sense():
    found = by_node(CASES / "threshold.txt")
    assert not found["v(xdut.over_inside)"].passing
    assert not found["v(xdut.under_inside)"].passing
    assert found["v(xdut.over_inside)"].over.volts == pytest.approx(9.9e-3, abs=1e-9)
    assert found["v(xdut.under_inside)"].under.volts == pytest.approx(9.9e-3, abs=1e-9)


def test_over_vcc_is_taken_against_vcc_at_the_same_time_point():
    # The node stands over the 3.0 V that VCC starts at, but never over VCC at the same time.
    step = by_node(CASES / "threshold.txt")["v(xdut.supply_step)"]
    assert step.over.volts == pytest.approx(-0.02, abs=1e-9)
    assert not step.passing


def test_the_supply_is_not_judged_against_itself():
    assert "v(vcc)" not in by_node(CASES / "threshold.txt")


# GREATEST OF TWO

@pytest.mark.parametrize("node, time", [("v(xdut.over_larger_first)", 1 * NS), ("v(xdut.over_larger_last)", 3 * NS)])
def test_the_greater_of_two_excursions_over_vcc_is_picked(node, time):
    found = by_node(CASES / "two_excursions.txt")[node]
    assert found.over.volts == pytest.approx(30e-3, abs=1e-9)
    assert found.over.time == pytest.approx(time)


@pytest.mark.parametrize("node, time", [("v(xdut.under_larger_first)", 1 * NS),
                                        ("v(xdut.under_larger_last)", 3 * NS)])
def test_the_greater_of_two_excursions_under_ground_is_picked(node, time):
    found = by_node(CASES / "two_excursions.txt")[node]
    assert found.under.volts == pytest.approx(40e-3, abs=1e-9)
    assert found.under.time == pytest.approx(time)


def test_the_worst_over_runs_names_the_run_of_each_sense(tmp_path):
    times = [0, 1 * NS, 2 * NS]
    first = write_run(tmp_path / "first.txt", {"time": times, "v(vcc)": [3.3] * 3, "v(xdut.a)": [0, 3.35, -0.02]})
    second = write_run(tmp_path / "second.txt", {"time": times, "v(vcc)": [3.3] * 3, "v(xdut.a)": [0, 3.32, -0.06]})
    found = excursions.worst([excursions.read(first), excursions.read(second)])
    assert len(found) == 1
    assert found[0].over.volts == pytest.approx(0.05)
    assert found[0].over.source == str(first)
    assert found[0].under.volts == pytest.approx(0.06)
    assert found[0].under.source == str(second)
    assert found[0].under.time == pytest.approx(2 * NS)


# REFUSED INPUTS

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        excursions.read(tmp_path / "absent.txt")


def test_a_file_without_vcc_fails():
    with pytest.raises(MeasureError, match=r"no column v\(vcc\)"):
        excursions.read(CASES / "no_supply.txt")


def test_a_file_without_time_fails():
    with pytest.raises(MeasureError, match="not time"):
        excursions.read(CASES / "no_time.txt")


def test_a_garbled_line_fails_with_its_number():
    with pytest.raises(MeasureError, match="line 3: '-5.0000000000o0e-02' is not a number"):
        excursions.read(CASES / "garbled.txt")


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="line 3: 'nan' is not a number"):
        excursions.read(CASES / "not_finite.txt")


def test_a_file_with_no_node_besides_vcc_fails(tmp_path):
    path = write_run(tmp_path / "supply.txt", {"time": [0, NS], "v(vcc)": [3.3, 3.3]})
    with pytest.raises(MeasureError, match=r"no node voltage besides v\(vcc\)"):
        excursions.read(path)


# COMMAND

def test_the_command_prints_the_passing_nodes():
    done = command(CASES / "threshold.txt")
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| v(")]
    assert sorted(row.split(" | ")[0] for row in rows) == ["| v(xdut.over_past)", "| v(xdut.under_past)"]
    assert "| v(xdut.over_past) | 10.1 | 2.0000 |" in done.stdout


def test_the_command_says_when_no_node_passes():
    done = command(CASES / "quiet.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "excursions: no node of the 1 runs passes VCC or ground by more than 10 mV"


@pytest.mark.parametrize("name, words", [("absent.txt", "no waveform file"), ("no_supply.txt", "no column v(vcc)"),
                                         ("no_time.txt", "not time"), ("garbled.txt", "line 3"),
                                         ("not_finite.txt", "line 3")])
def test_the_command_fails_on_a_refused_file(name, words):
    done = command(CASES / "quiet.txt", CASES / name)
    assert done.returncode == 1
    assert done.stderr.startswith("excursions: ")
    assert words in done.stderr
    assert done.stdout == ""


# AGAINST NGSPICE

def test_capacitive_dividers_against_the_hand_figures(tmp_path):
    (tmp_path / "divider.sp").write_text((CASES / "divider.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = by_node(tmp_path / "divider.txt")

    # A 3.3 V edge through 1 pF onto 2 pF lifts the node 3.3 / 3 = 1.1 V over VCC, and a 3.3 V fall
    # through 0.5 pF onto 2 pF takes the other 3.3 / 5 = 0.66 V under ground.
    assert found["v(up)"].over.volts == pytest.approx(1.1, abs=3e-3)
    assert found["v(down)"].under.volts == pytest.approx(0.66, abs=3e-3)
    assert found["v(up)"].over.time == pytest.approx(1.1 * NS, abs=0.05 * NS)
    assert found["v(down)"].under.time == pytest.approx(1.1 * NS, abs=0.05 * NS)
