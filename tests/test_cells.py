import re

import klayout.db as db
import pytest

from pismo import kit
from pismo.catalog import CELLS

METAL_NUMBERS = {metal[0] for metal in kit.METALS}


def labels(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_NUMBERS or info.datatype != kit.PIN_DATATYPE:
            continue
        pins = db.Region(top.shapes(index))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            inside = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if not inside.is_empty():
                found.setdefault(shape.text.string, set()).add(info.layer)
    return layout, top, found


def ports(subcircuit):
    header = next(line for line in subcircuit.splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


@pytest.mark.parametrize("name", list(CELLS))
def test_every_port_has_a_pin_on_metal(built, name):
    cell, path = built[name]
    _, _, found = labels(path, name)
    for port in ports(cell.subcircuit):
        assert port in found, f"{name}: port {port} has no labelled pin on metal"


@pytest.mark.parametrize("name", list(CELLS))
def test_device_count_is_units_plus_dummies(built, name):
    cell, path = built[name]
    layout, top, _ = labels(path, name)
    placed = sum(1 for instance in top.each_inst() if instance.cell.name == kit.NPN_CELL)
    rows = cell.properties["rows"]
    units = sum(len(row) for row in rows)
    dummies = sum(row.count("x") for row in rows)
    devices = [line for line in cell.subcircuit.splitlines() if re.match(r"^X\S+ .* npn13G2 ", line)]
    assert placed == units == len(devices)
    assert sum(1 for line in devices if line.startswith("XDUMMY")) == dummies


@pytest.mark.parametrize("name", list(CELLS))
def test_subcircuit_repeats_instances(built, name):
    cell, _ = built[name]
    for line in cell.subcircuit.splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


@pytest.mark.parametrize("name", list(CELLS))
def test_dummies_are_shorted_to_substrate(built, name):
    cell, _ = built[name]
    for line in cell.subcircuit.splitlines():
        if line.startswith("XDUMMY"):
            assert line.split()[1:5] == ["SUB"] * 4


def test_substrate_terminal_of_every_device_is_the_ring_pin(built):
    for cell, _ in built.values():
        for line in cell.subcircuit.splitlines():
            if line.startswith("X"):
                assert line.split()[4] == "SUB"


def test_quad_collectors_cross(built):
    cell, _ = built["quad_npn"]
    terminals = {line.split()[0]: line.split()[1:4] for line in cell.subcircuit.splitlines() if line.startswith("X") and not line.startswith("XDUMMY")}
    assert terminals["XA_1"] == ["CP", "BP", "EA"]
    assert terminals["XB_1"] == ["CN", "BN", "EA"]
    assert terminals["XC_1"] == ["CP", "BN", "EB"]
    assert terminals["XD_1"] == ["CN", "BP", "EB"]


def test_committed_netlists_match_the_generators():
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    for name, make in CELLS.items():
        assert (root / "cells" / f"{name}.spice").read_text() == make().subcircuit
