import argparse
import json
import sys
from pathlib import Path

from .catalog import CELLS


def build(arguments):
    names = arguments.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"pismo: unknown cell {', '.join(unknown)}; the catalogue holds {', '.join(CELLS)}")
    out = Path(arguments.out)
    for name in names:
        cell = CELLS[name]()
        cell.write_gds(out / "gds" / f"{name}.gds")
        cell.write_spice(out / "spice" / f"{name}.spice")
        write_floorplan(cell, out / "floorplan" / f"{name}.json")
        print(f"{name}: {len(cell.pins)} pins, {cell.subcircuit.count('npn13G2')} npn13G2")


def write_floorplan(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    floorplan = {"cell": cell.name, "guarded": cell.properties.get("guarded", [])}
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
