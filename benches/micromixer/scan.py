#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import ROOT, load  # noqa: E402

scan = load("scan")

NETLIST = Path("blocks/micromixer/micromixer.spice")
OUTPUT = Path(__file__).resolve().with_name("scan.inc")
OFF_OUTPUT = Path(__file__).resolve().with_name("start_off.inc")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/micromixer/scan.py")
    parser.add_argument("--check", action="store_true",
                        help="fail unless the committed scan.inc and start_off.inc are up to date")
    arguments = parser.parse_args(arguments)
    try:
        texts = {
            OUTPUT: scan.include(scan.read_devices(ROOT / NETLIST), NETLIST.as_posix()),
            OFF_OUTPUT: scan.off_include(scan.every_npn(ROOT / NETLIST), NETLIST.as_posix()),
        }
    except scan.MeasureError as error:
        sys.exit(f"scan: {error}")
    if arguments.check:
        for output, text in texts.items():
            if not output.is_file() or output.read_text() != text:
                sys.exit(f"scan: {output} differs from what scan.py writes. Run it again.")
        return
    for output, text in texts.items():
        output.write_text(text)


if __name__ == "__main__":
    main()
