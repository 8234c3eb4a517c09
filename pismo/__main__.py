import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from .catalog import BLOCKS, CELLS


def build(arguments):
    every = {**CELLS, **BLOCKS}
    names = arguments.cells or list(every)
    unknown = [name for name in names if name not in every]
    if unknown:
        sys.exit(f"pismo: unknown cell {', '.join(unknown)}; the catalogue holds {', '.join(every)}")
    out = Path(arguments.out)
    for name in names:
        cell = every[name]()
        cell.write_gds(out / "gds" / f"{name}.gds")
        # A block's subcircuit is written by hand beside its floorplan, so the build writes none.
        if name in CELLS:
            cell.write_spice(out / "spice" / f"{name}.spice")
        write_floorplan(cell, out / "floorplan" / f"{name}.json")
        print(f"{name}: {len(cell.pins)} pins, {count_npn(cell)} npn13G2")


def count_npn(cell):
    if cell.subcircuit:
        return cell.subcircuit.count("npn13G2")
    npn = cell.layout.cell("npn13G2")
    if npn is None:
        return 0
    return sum(1 for _ in cell.top.begin_instances_rec_touching(db.Box.world()) if _.inst_cell().name == "npn13G2")


def write_floorplan(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    floorplan = {"cell": cell.name, "guarded": cell.properties.get("guarded", [])}
    for key in ("nets", "route"):
        if key in cell.properties:
            floorplan[key] = cell.properties[key]
    path.write_text(json.dumps(floorplan, indent=2) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="pismo")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write each cell's GDS, subcircuit and floorplan")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    arguments = parser.parse_args()
    arguments.run(arguments)


if __name__ == "__main__":
    main()
