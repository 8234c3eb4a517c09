import argparse
import time

import klayout.db as db

from pismo import kit
from pismo.cell import Cell, Pin
from pismo.draw import Drawing
from pismo.floorplan import build, parse

PIN = 0.6
ROW = 2.0
WIDTH = 40.0


def column(name, count):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    pins = []
    for index in range(count):
        box = drawing.box(kit.METAL2, -PIN / 2, index * ROW - PIN / 2, PIN / 2, index * ROW + PIN / 2)
        pins.append(Pin(f"P{index}", kit.METAL2, box))
    return Cell(name, layout, top, pins, "", {"guarded": []})


def floorplan(count):
    # Net k joins pin k on the left to pin count-1-k on the right, so every net crosses every other.
    nets = [{"name": f"N{index}", "kind": "signal", "pins": [f"left.P{index}", f"right.P{count - 1 - index}"]}
            for index in range(count)]
    return parse({"cell": f"scale_{count}",
                  "place": [{"name": "left", "cell": "column", "at": [0, 0]},
                            {"name": "right", "cell": "column", "at": [WIDTH, 0]}],
                  "net": nets})


def run(count):
    cells = {"column": lambda: column("column", count)}
    started = time.perf_counter()
    block = build(floorplan(count), cells)
    total = time.perf_counter() - started
    route = block.properties["route"]
    length = sum(row["length_um"] for row in route["nets"])
    vias = sum(row["vias"] for row in route["nets"])
    return route["seconds"], total, length, vias


def main():
    parser = argparse.ArgumentParser(prog="python studies/router/scale.py")
    parser.add_argument("counts", nargs="+", type=int)
    arguments = parser.parse_args()
    print("| nets | routing s | build s | wire um | vias |")
    print("|---|---|---|---|---|")
    for count in arguments.counts:
        seconds, total, length, vias = run(count)
        print(f"| {count} | {seconds:.2f} | {total:.2f} | {length:.1f} | {vias} |")


if __name__ == "__main__":
    main()
