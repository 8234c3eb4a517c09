#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import ROOT, load  # noqa: E402

twotone = load()
scan = load("scan")
wakeup = load("wakeup")


RUNS = ("slow", "fast", "settled")
SCANNED = ("slow", "fast")
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfpin)"]
WINDOW = 10e-9
AGREEMENT_DB = 0.2
NETLIST = Path("blocks/micromixer/micromixer.spice")


# GAINS

def gain(table, run):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise twotone.MeasureError(f"the {run} run has no column {', '.join(missing)} among {', '.join(table)}")
    times = table["time"]

    # last window inside the file
    stop = times[-1]
    start = stop - WINDOW
    if times[0] > start + wakeup.STEP / 1000:
        raise twotone.MeasureError(f"the {run} run covers {(stop - times[0]) * 1e9:.3f} ns, "
                                   f"short of the {WINDOW * 1e9:g} ns window")

    output, source = wakeup.amplitudes(table, start, stop, f"the {run} run")
    if output < wakeup.STARTED_VOLTS:
        raise twotone.MeasureError(f"the {run} run's IF amplitude is {output * 1e3:.3f} mV, "
                                   f"under the {wakeup.STARTED_VOLTS * 1e3:g} mV of a block that started")
    return 20 * math.log10(output / source)


def measure(tables, devices):
    gains = {run: gain(tables[run], run) for run in RUNS}

    for run in SCANNED:
        apart = gains[run] - gains["settled"]
        if abs(apart) > AGREEMENT_DB:
            raise twotone.MeasureError(f"the {run} ramp's gain of {gains[run]:.4f} dB is {apart:+.4f} dB from "
                                       f"the settled {gains['settled']:.4f} dB, more than {AGREEMENT_DB:g} dB")

    # device voltages
    scans = []
    for run in SCANNED:
        try:
            scans.append(scan.scan(tables[run], devices))
        except twotone.MeasureError as error:
            raise twotone.MeasureError(f"the {run} run: {error}") from None

    return [
        scan.Figure("gain_db", gains["slow"], None, math.nan),
        scan.Figure("gain_fast_db", gains["fast"], None, math.nan),
        scan.Figure("gain_settled_db", gains["settled"], None, math.nan),
    ] + scan.worst(*scans)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="startup.py")
    for run in RUNS:
        parser.add_argument(run, help=f"the {run} run's wrdata file, in $SIGNOFF_DIR if that is set and the name is relative")
    parser.add_argument("--netlist", default=NETLIST, type=Path,
                        help="the block netlist that the scan vectors come from, relative to the project's root")
    arguments = parser.parse_args(arguments)

    tables = {}
    try:
        devices = scan.read_devices(ROOT / arguments.netlist)
        for run in RUNS:
            path = Path(getattr(arguments, run))
            if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
                path = Path(os.environ["SIGNOFF_DIR"]) / path
            tables[run] = twotone.read_waveform(path)
        figures = measure(tables, devices)
    except (twotone.MeasureError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"startup bench: {error}")

    # Print only once every figure is known, so that a failure leaves no figure behind.
    for line in scan.printed(figures):
        print(line)


if __name__ == "__main__":
    main()
