#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import ROOT, load  # noqa: E402

twotone = load()
scan = load("scan")
wakeup = load("wakeup")

NETLIST = Path("blocks/micromixer/micromixer.spice")


def waveform(name):
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return twotone.read_waveform(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="wakeup.py")
    parser.add_argument("--abort", action="store_true",
                        help="a run whose PD rises before the gain settles, measured without a wake time")
    parser.add_argument("wake", help="the wake run's wrdata file, in $SIGNOFF_DIR if that is set and the name is relative")
    parser.add_argument("settled", nargs="?", help="the settled run's wrdata file, not given with --abort")
    parser.add_argument("--netlist", default=NETLIST, type=Path,
                        help="the block netlist that the scan vectors come from, relative to the project's root")
    arguments = parser.parse_args(arguments)
    if arguments.abort == (arguments.settled is not None):
        parser.error("give the wake and settled runs, or --abort and the wake run alone")

    try:
        devices = scan.read_devices(ROOT / arguments.netlist)
        wake = waveform(arguments.wake)
        if arguments.abort:
            figures = wakeup.measure_abort(wake, devices)
        else:
            figures = wakeup.measure(wake, waveform(arguments.settled), devices)
    except (twotone.MeasureError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"wakeup bench: {error}")

    # Print only once every figure is known, so that a failure leaves no figure behind.
    for line in scan.printed(figures):
        print(line)


if __name__ == "__main__":
    main()
