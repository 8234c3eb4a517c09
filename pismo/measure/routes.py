import argparse
import math
import sys
from pathlib import Path

from .twotone import read_json
from .wiring import NetlistError, read


class RouteReportError(ValueError):
    pass


def read_floorplan(path):
    path = Path(path)
    data = read_json(path, RouteReportError, "floorplan")
    if not isinstance(data.get("cell"), str):
        raise RouteReportError(f"{path}: the floorplan names no cell")
    route = data.get("route")
    nets = data.get("nets")
    if not isinstance(route, dict) or not isinstance(route.get("nets"), list) or not isinstance(route.get("pairs"), dict):
        raise RouteReportError(f"{path}: the floorplan of {data['cell']} has no route report")
    if not isinstance(nets, list):
        raise RouteReportError(f"{path}: the floorplan of {data['cell']} lists no nets")
    for row in route["nets"]:
        if (not isinstance(row, dict) or not isinstance(row.get("net"), str)
                or not number(row.get("length_um")) or not isinstance(row.get("vias"), int)
                or not isinstance(row.get("layers"), list)):
            raise RouteReportError(f"{path}: a route row cannot be read: {row!r}")
    for pair, difference in route["pairs"].items():
        if pair.count(",") != 1 or not number(difference):
            raise RouteReportError(f"{path}: the pair {pair!r} has difference {difference!r}")
    return data


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def coupling(extracted, first, second):
    seen = set()
    for one, two, _ in extracted.capacitors:
        seen.update((one, two))
    seen.update(extracted.ports)
    for net in (first, second):
        if net not in seen:
            raise RouteReportError(f"no net {net} in the extracted netlist of {extracted.name}")
    return sum(farads for one, two, farads in extracted.capacitors if {one, two} == {first, second})


def report(floorplan_path, netlist_path):
    data = read_floorplan(floorplan_path)
    try:
        extracted = read(netlist_path)
    except NetlistError as error:
        raise RouteReportError(str(error)) from None
    if extracted.name != data["cell"]:
        raise RouteReportError(f"{netlist_path} holds {extracted.name}, not {data['cell']}")
    kinds = {net["name"]: net["kind"] for net in data["nets"]}
    lines = [f"Written by `python -m pismo.measure.routes` from `{floorplan_path}` and `{netlist_path}`.", "",
             "| net | kind | length um | vias | layers |", "|---|---|---|---|---|"]
    for row in data["route"]["nets"]:
        lines.append(f"| {row['net']} | {kinds.get(row['net'], '')} | {row['length_um']:.2f} | {row['vias']} | "
                     f"{', '.join(row['layers'])} |")
    lines += ["", "| pair | length difference um | coupling fF |", "|---|---|---|"]
    for pair, difference in data["route"]["pairs"].items():
        first, second = pair.split(",")
        farads = coupling(extracted, first, second)
        lines.append(f"| {first}, {second} | {difference:.3f} | {farads * 1e15:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python -m pismo.measure.routes",
                                     description="route report of a routed block, with each pair's coupling "
                                                 "capacitance from its extracted netlist")
    parser.add_argument("floorplan")
    parser.add_argument("netlist")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(report(arguments.floorplan, arguments.netlist))
    except RouteReportError as error:
        sys.exit(f"routes: {error}")


if __name__ == "__main__":
    main()
