#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import ROOT, load  # noqa: E402

scan = load("scan")

NETLIST = Path("blocks/micromixer/micromixer.spice")
OUTPUT = Path(__file__).resolve().with_name("scan.inc")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/micromixer/scan.py")
    parser.add_argument("--check", action="store_true", help="fail unless the committed scan.inc is up to date")
    arguments = parser.parse_args(arguments)
    try:
        text = scan.include(scan.read_devices(ROOT / NETLIST), NETLIST.as_posix())
    except scan.MeasureError as error:
        sys.exit(f"scan: {error}")
    if arguments.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            sys.exit(f"scan: {OUTPUT} differs from what scan.py writes. Run it again.")
        return
    OUTPUT.write_text(text)


if __name__ == "__main__":
    main()
