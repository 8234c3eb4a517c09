#!/usr/bin/env python3
import argparse
import bisect
import math
import sys
from pathlib import Path

import numpy

from pismo.measure import excursions, scan, twotone, wakeup

# PDI and the copies' off latch settle within 4.7 ns of either PD edge at every corner, so an excursion
# up to 5 ns after an edge counts as the edge's own.
EDGE_SECONDS = 5e-9

SENSES = (("over VCC", "over"), ("under ground", "under"))
PHASES = ("power-down", "PD fall", "wake-up", "PD rise", "after the PD rise")


def label(path):
    path = Path(path)
    return f"{path.parent.parent.name} {path.parent.name}"


def bounds(edges):
    fall, rise = edges
    return [-math.inf, fall, fall + EDGE_SECONDS, rise, rise + EDGE_SECONDS, math.inf]


def phase(time, edges):
    return PHASES[bisect.bisect_right(bounds(edges), time) - 1]


def period_table(table):
    times = table["time"]
    means = {name: scan.period_means(times, values) for name, values in table.items() if name.startswith("v(")}
    whole = ~numpy.isnan(means[excursions.SUPPLY])
    if not whole.any():
        raise twotone.MeasureError(f"the run holds no whole LO period from {times[0]:g} s to {times[-1]:g} s")
    return {"time": times[whole], **{name: values[whole] for name, values in means.items()}}


def measure(paths):
    runs = []
    means = []
    edges = {}
    past = {}
    for path in paths:
        name = label(path)
        if name in edges:
            raise twotone.MeasureError(f"{path}: a second run named {name}")
        table = twotone.read_waveform(path)
        edges[name] = wakeup.pd_edges(table)
        runs.append(excursions.excursions(table, name))
        means.append(excursions.excursions(period_table(table), name))

        # phases in which each node passes
        limits = bounds(edges[name])
        for index, title in enumerate(PHASES):
            chosen = (table["time"] >= limits[index]) & (table["time"] < limits[index + 1])
            if not chosen.any():
                continue
            part = {column: values[chosen] for column, values in table.items()}
            for excursion in excursions.excursions(part, name):
                for _, field in SENSES:
                    if getattr(excursion, field).volts > excursions.THRESHOLD_VOLTS:
                        past.setdefault((excursion.node, field), set()).add((name, title))
    return runs, means, edges, past


def table(runs, means, edges, past):
    found = excursions.passing(excursions.worst(runs))
    averaged = {excursion.node: excursion for excursion in excursions.worst(means)}
    if not found:
        return (f"No node of the {len(runs)} runs passes VCC or ground by more than "
                f"{excursions.THRESHOLD_VOLTS * 1e3:g} mV.\n")
    lines = ["| node | past | worst (mV) | run | at (ns) | phase | runs past | phases past | worst LO-period mean (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for excursion in found:
        for sense, field in SENSES:
            worst = getattr(excursion, field)
            if worst.volts <= excursions.THRESHOLD_VOLTS:
                continue
            where = past[(excursion.node, field)]
            count = len({name for name, _ in where})
            phases = ", ".join(title for title in PHASES if any(title == other for _, other in where))
            lines.append(f"| {excursion.node} | {sense} | {worst.volts * 1e3:.1f} | {worst.source} "
                         f"| {worst.time * 1e9:.2f} | {phase(worst.time, edges[worst.source])} "
                         f"| {count} of {len(runs)} | {phases} "
                         f"| {getattr(averaged[excursion.node], field).volts * 1e3:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="nodes.py")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--table", type=Path, help="write the results as a Markdown table")
    arguments = parser.parse_args()
    try:
        text = table(*measure(arguments.files))
    except twotone.MeasureError as error:
        sys.exit(f"nodes.py: {error}")
    if arguments.table:
        arguments.table.parent.mkdir(parents=True, exist_ok=True)
        arguments.table.write_text("<!-- Written by studies/excursions/nodes.py; run `make -C studies/excursions`. -->\n\n"
                                   + text)
    print(text, end="")


if __name__ == "__main__":
    main()
