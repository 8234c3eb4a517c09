import json
from pathlib import Path

import pytest

from pismo.measure.routes import RouteReportError, coupling, read_floorplan, report
from pismo.measure.wiring import read

CASES = Path(__file__).resolve().parent / "cases"
FLOORPLAN = CASES / "routes_block.json"
NETLIST = CASES / "routes_block.spice"


def test_coupling_sums_the_capacitors_between_the_pair_in_either_order():
    # 2.5 fF written OUTP OUTN and 1.25 fF written OUTN OUTP, and none of the others.
    extracted = read(NETLIST)
    assert coupling(extracted, "OUTP", "OUTN") == pytest.approx(3.75e-15)
    assert coupling(extracted, "OUTN", "OUTP") == pytest.approx(3.75e-15)
    assert coupling(extracted, "OUTP", "VCC") == 0


def test_the_report_gives_each_net_and_the_pair():
    text = report(FLOORPLAN, NETLIST)
    assert "| OUTP | differential | 19.39 | 5 | Metal2, Metal3 |" in text
    assert "| VCC | supply | 60.50 | 4 | Metal5, TopMetal1 |" in text
    assert "| OUTP, OUTN | 0.000 | 3.750 |" in text


def test_a_pair_net_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "routes_block.spice"
    netlist.write_text(NETLIST.read_text().replace("OUTN", "OUTX"))
    with pytest.raises(RouteReportError, match="no net OUTN"):
        report(FLOORPLAN, netlist)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(RouteReportError, match="no extracted netlist"):
        report(FLOORPLAN, tmp_path / "none.spice")
    garbled = tmp_path / "routes_block.spice"
    garbled.write_text(NETLIST.read_text().replace("1.25f", "one"))
    with pytest.raises(RouteReportError, match="not a capacitance"):
        report(FLOORPLAN, garbled)


def test_a_netlist_of_another_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.read_text().replace("routes_block", "other_block"))
    with pytest.raises(RouteReportError, match="not routes_block"):
        report(FLOORPLAN, other)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("route"),
    lambda data: data.pop("nets"),
    lambda data: data["route"]["nets"][0].update(length_um="19"),
    lambda data: data["route"]["nets"][0].update(vias=None),
    lambda data: data["route"]["pairs"].update({"OUTP": 0.0}),
    lambda data: data["route"]["pairs"].update({"OUTP,OUTN": float("nan")}),
])
def test_a_garbled_floorplan_fails(tmp_path, change):
    data = json.loads(FLOORPLAN.read_text())
    change(data)
    path = tmp_path / "floorplan.json"
    path.write_text(json.dumps(data))
    with pytest.raises(RouteReportError):
        read_floorplan(path)


def test_a_floorplan_that_is_no_json_fails(tmp_path):
    path = tmp_path / "floorplan.json"
    path.write_text("{")
    with pytest.raises(RouteReportError, match="not JSON"):
        read_floorplan(path)
    with pytest.raises(RouteReportError):
        read_floorplan(tmp_path / "none.json")
