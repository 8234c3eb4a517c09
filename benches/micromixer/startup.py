#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import load  # noqa: E402

twotone = load()


RUNS = ("slow", "fast", "settled")
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfpin)"]
RF = 20.0e9
IF = 1.0e9
WINDOW = 10e-9
STEP = 0.25e-12
AGREEMENT_DB = 0.2

# Cubic interpolation over steps of up to 4 ps loses about 0.002 dB on the 20 GHz fundamental.
LONGEST_STEP = 4e-12

# The RF pin carries about 17 mV, so 5 mV at the IF is a gain near -10 dB, far under any block that runs.
STARTED_VOLTS = 5e-3


# RESAMPLING

def resample(times, values, start, count):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) < 4:
        raise twotone.MeasureError(f"{len(times)} samples, at least 4 are needed")
    grid = start + STEP * numpy.arange(count)

    # four nearest points
    right = numpy.searchsorted(times, grid, side="right")
    first = numpy.clip(right - 2, 0, len(times) - 4)
    nodes = first[:, None] + numpy.arange(4)
    known = times[nodes]

    # Lagrange weights
    result = numpy.zeros(count)
    for node in range(4):
        weight = numpy.ones(count)
        for other in range(4):
            if other != node:
                weight *= (grid - known[:, other]) / (known[:, node] - known[:, other])
        result += weight * values[nodes[:, node]]
    return result


def last_window(table, run):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise twotone.MeasureError(f"the {run} run has no column {', '.join(missing)} among {', '.join(table)}")
    times = table["time"]

    # window inside the file
    stop = times[-1]
    start = stop - WINDOW
    if times[0] > start + STEP / 1000:
        raise twotone.MeasureError(f"the {run} run covers {(stop - times[0]) * 1e9:.3f} ns, "
                                   f"short of the {WINDOW * 1e9:g} ns window")

    # longest step
    inside = numpy.flatnonzero(times > start)
    first = max(inside[0] - 1, 0)
    steps = numpy.diff(times[first:])
    worst = int(numpy.argmax(steps))
    if steps[worst] > LONGEST_STEP:
        raise twotone.MeasureError(f"the {run} run steps {steps[worst] * 1e12:.3f} ps at t = {times[first + worst]:.6g} s, "
                                   f"over the {LONGEST_STEP * 1e12:g} ps that the resampling allows")

    count = round(WINDOW / STEP)
    intermediate = resample(times, twotone.signal(table, "v(ifp)", "v(ifn)"), start, count)
    rf_pin = resample(times, twotone.signal(table, "v(rfpin)"), start, count)
    return intermediate, rf_pin


# GAINS

def gain(table, run):
    intermediate, rf_pin = last_window(table, run)
    output = twotone.amplitude(intermediate, STEP, IF)
    source = twotone.amplitude(rf_pin, STEP, RF)
    if output < STARTED_VOLTS:
        raise twotone.MeasureError(f"the {run} run's IF amplitude is {output * 1e3:.3f} mV, "
                                   f"under the {STARTED_VOLTS * 1e3:g} mV of a block that started")
    if source == 0:
        raise twotone.MeasureError(f"the {run} run's RF pin has a zero amplitude at {RF:g} Hz")
    return 20 * math.log10(output / source)


def measure(tables):
    gains = {run: gain(tables[run], run) for run in RUNS}

    for run in ("slow", "fast"):
        apart = gains[run] - gains["settled"]
        if abs(apart) > AGREEMENT_DB:
            raise twotone.MeasureError(f"the {run} ramp's gain of {gains[run]:.4f} dB is {apart:+.4f} dB from "
                                       f"the settled {gains['settled']:.4f} dB, more than {AGREEMENT_DB:g} dB")

    return [
        ("gain_db", gains["slow"]),
        ("gain_fast_db", gains["fast"]),
        ("gain_settled_db", gains["settled"]),
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="startup.py")
    for run in RUNS:
        parser.add_argument(run, help=f"the {run} run's wrdata file, in $SIGNOFF_DIR if that is set and the name is relative")
    arguments = parser.parse_args(arguments)

    tables = {}
    try:
        for run in RUNS:
            path = Path(getattr(arguments, run))
            if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
                path = Path(os.environ["SIGNOFF_DIR"]) / path
            tables[run] = twotone.read_waveform(path)
        figures = measure(tables)
    except (twotone.MeasureError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"startup bench: {error}")

    # Print only once every figure is known, so that a failure leaves no figure behind.
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
