#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELLS = ROOT / "cells"
PARTS = ("top.spice", "bias.spice", "sequence.spice")
OUTPUT = HERE / "micromixer.spice"

# Kit devices that the block places directly.
KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(RuntimeError):
    pass


def instantiated(text):
    names = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = [word for word in line.split() if "=" not in word]
        if words[-1] not in names:
            names.append(words[-1])
    return names


def defined(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE)


def netlist():
    parts = []
    for name in PARTS:
        path = HERE / name
        if not path.is_file():
            raise NetlistError(f"netlist: {path} is missing")
        parts.append(path.read_text())
    own = set(defined("".join(parts)))

    # Library cells in the order the block names them.
    cells = []
    for name in instantiated("".join(parts)):
        if name in own or name in KIT_DEVICES:
            continue
        path = CELLS / f"{name}.spice"
        if not path.is_file():
            raise NetlistError(f"netlist: the block places {name}, which has no subcircuit in {CELLS}")
        cells.append(path.read_text())

    head = ("* micromixer, written by blocks/micromixer/netlist.py from the hand-written top.spice and\n"
            "* bias.spice and the library's subcircuits in cells/\n")
    return head + "\n".join(parts + cells)


def main():
    parser = argparse.ArgumentParser(prog="blocks/micromixer/netlist.py")
    parser.add_argument("--check", action="store_true", help="fail unless the committed netlist is up to date")
    arguments = parser.parse_args()
    try:
        text = netlist()
    except NetlistError as error:
        sys.exit(str(error))
    if arguments.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            sys.exit(f"netlist: {OUTPUT} differs from what netlist.py writes; run it again")
        return
    OUTPUT.write_text(text)


if __name__ == "__main__":
    main()
