import importlib.util
import shutil
from pathlib import Path

import pytest

BLOCK = Path(__file__).resolve().parents[1] / "blocks" / "micromixer"


def netlist_module(folder):
    spec = importlib.util.spec_from_file_location("netlist", folder / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_what_the_script_writes():
    module = netlist_module(BLOCK)
    assert (BLOCK / "micromixer.spice").read_text() == module.netlist()


def test_every_placed_cell_is_defined_once():
    module = netlist_module(BLOCK)
    text = module.netlist()
    defined = module.defined(text)
    assert len(defined) == len(set(defined))
    missing = [name for name in module.instantiated(text) if name not in defined and name not in module.KIT_DEVICES]
    assert missing == []


def test_ports_are_those_of_the_plan():
    header = next(line for line in (BLOCK / "top.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["micromixer", "VCC", "GND", "RF", "LOP", "LON", "IFP", "IFN", "PD"]


def test_no_multiplier_on_a_subcircuit():
    for line in (BLOCK / "micromixer.spice").read_text().splitlines():
        if line.startswith("X"):
            assert not any(word.lower().startswith("m=") for word in line.split()), line


def test_a_cell_without_a_subcircuit_fails(tmp_path):
    copy = tmp_path / "blocks" / "micromixer"
    copy.mkdir(parents=True)
    for name in ("netlist.py", "top.spice", "bias.spice", "sequence.spice"):
        shutil.copy(BLOCK / name, copy / name)
    (tmp_path / "cells").mkdir()
    module = netlist_module(copy)
    with pytest.raises(module.NetlistError, match="has no subcircuit"):
        module.netlist()


def test_a_missing_part_fails(tmp_path):
    copy = tmp_path / "blocks" / "micromixer"
    copy.mkdir(parents=True)
    shutil.copy(BLOCK / "netlist.py", copy / "netlist.py")
    module = netlist_module(copy)
    with pytest.raises(module.NetlistError, match="top.spice is missing"):
        module.netlist()
