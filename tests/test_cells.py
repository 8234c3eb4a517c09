import re

import klayout.db as db
import pytest

from pismo import kit
from pismo.catalog import CELLS

METAL_NUMBERS = {metal[0] for metal in kit.METALS}

# CELL KINDS
NPN_ARRAYS = ["npn_unit", "pair_npn", "pair_npn1", "pair_npn3", "pair_npn4", "quad_npn", "quad_npn4", "mirror_hbt",
              "device_q1", "device_qc2", "device_qb", "mirror_q3q2", "device_ptat_a", "device_ptat_b", "device_stack",
              "mirror_sense"]
KIT_PCELLS = ["resistor_rppd", "coupler_cmim", "mirror_mos", "coupler_lo", "coupler_bypass", "resistor_lo_bias",
              "resistor_lo_offset", "resistor_sense", "mirror_bias", "mirror_mos_pmos7", "mirror_mos_narrow",
              "mirror_mos_odd_length", "resistor_load", "mirror_sink"]

# Terminal of each device's substrate or body, counted from the instance name.
BODY_TERMINAL = {"npn13G2": 4, "rppd": 3, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}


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


def test_every_cell_has_a_kind():
    assert sorted(NPN_ARRAYS + KIT_PCELLS) == sorted(CELLS)


@pytest.mark.parametrize("name", NPN_ARRAYS)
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


def ring_net(cell):
    # The MOS mirror's ring is its source rail, every other cell's is the substrate.
    return "SUB" if "SUB" in ports(cell.subcircuit) else "S"


def device_lines(cell):
    for line in cell.subcircuit.splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(word for word in words[1:] if not re.match(r"^[A-Z_0-9]+$", word))
            yield words, model


@pytest.mark.parametrize("name", list(CELLS))
def test_dummies_are_shorted_to_the_ring_net(built, name):
    cell, _ = built[name]
    rail = ring_net(cell)
    for words, model in device_lines(cell):
        if words[0].startswith("XDUMMY"):
            assert words[1:BODY_TERMINAL[model] + 1] == [rail] * BODY_TERMINAL[model]


def test_substrate_terminal_of_every_device_is_the_ring_pin(built):
    for cell, _ in built.values():
        rail = ring_net(cell)
        for words, model in device_lines(cell):
            if model in BODY_TERMINAL:
                assert words[BODY_TERMINAL[model]] == rail, " ".join(words)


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
