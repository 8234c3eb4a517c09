import argparse
import sys
from dataclasses import dataclass

import numpy

from .twotone import MeasureError, read_waveform

SUPPLY = "v(vcc)"

# A node a few tens of millivolts over VCC already fails the sg13_hv row at the 3.3 V corners, so we
# flag a node at 10 mV past a rail, which still stands far over the microvolts of ngspice's tolerances.
THRESHOLD_VOLTS = 10e-3


@dataclass
class Peak:
    volts: float
    time: float
    source: str


@dataclass
class Excursion:
    node: str
    over: Peak
    under: Peak

    @property
    def passing(self):
        return self.over.volts > THRESHOLD_VOLTS or self.under.volts > THRESHOLD_VOLTS


# ONE RUN

def peak(values, times, source):
    index = int(numpy.argmax(values))
    return Peak(float(values[index]), float(times[index]), source)


def excursions(table, source):
    if "time" not in table:
        raise MeasureError(f"{source}: no time column")
    if SUPPLY not in table:
        raise MeasureError(f"{source}: no column {SUPPLY} among {', '.join(table)}")
    nodes = [name for name in table if name.startswith("v(") and name != SUPPLY]
    if not nodes:
        raise MeasureError(f"{source}: no node voltage besides {SUPPLY}")

    times = table["time"]
    supply = table[SUPPLY]
    return [Excursion(name, peak(table[name] - supply, times, source), peak(-table[name], times, source))
            for name in nodes]


def read(path):
    return excursions(read_waveform(path), str(path))


# WORST OVER RUNS

def worst(runs):
    found = {}
    for run in runs:
        for excursion in run:
            known = found.get(excursion.node)
            if known is None:
                found[excursion.node] = Excursion(excursion.node, excursion.over, excursion.under)
                continue
            if excursion.over.volts > known.over.volts:
                known.over = excursion.over
            if excursion.under.volts > known.under.volts:
                known.under = excursion.under
    return list(found.values())


def passing(found):
    return sorted((excursion for excursion in found if excursion.passing),
                  key=lambda excursion: -max(excursion.over.volts, excursion.under.volts))


# TABLE

def report(found, count):
    chosen = passing(found)
    if not chosen:
        return [f"excursions: no node of the {count} runs passes VCC or ground by more than "
                f"{THRESHOLD_VOLTS * 1e3:g} mV"]
    lines = [f"excursions: {len(chosen)} nodes pass VCC or ground by more than {THRESHOLD_VOLTS * 1e3:g} mV",
             "",
             "| node | over VCC (mV) | at (ns) | in | under ground (mV) | at (ns) | in |",
             "|---|---|---|---|---|---|---|"]
    for excursion in chosen:
        over, under = excursion.over, excursion.under
        lines.append(f"| {excursion.node} | {over.volts * 1e3:.1f} | {over.time * 1e9:.4f} | {over.source} "
                     f"| {under.volts * 1e3:.1f} | {under.time * 1e9:.4f} | {under.source} |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python -m pismo.measure.excursions")
    parser.add_argument("files", nargs="+", metavar="FILE")
    arguments = parser.parse_args()
    try:
        found = worst(read(path) for path in arguments.files)
    except MeasureError as error:
        sys.exit(f"excursions: {error}")
    print("\n".join(report(found, len(arguments.files))))


if __name__ == "__main__":
    main()
