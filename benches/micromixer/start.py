#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import load  # noqa: E402

scan = load("scan")

RUNNING_POINT = Path("build/signoff/micromixer.sim.sparam/spec/sparam/tt/running_point.txt")
OUTPUT = Path(__file__).resolve().with_name("start_nodes.inc")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/micromixer/start.py")
    parser.add_argument("running_point", nargs="?", default=RUNNING_POINT, type=Path,
                        help="the sparam bench's running_point.txt at tt, from "
                             "signoff sim signoff/micromixer.toml sparam --corner tt --schematic")
    arguments = parser.parse_args(arguments)
    path = arguments.running_point
    try:
        text = scan.nodes_include(scan.running_point(path.read_text(), path.name), "the sparam bench at tt")
    except (scan.MeasureError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"start: {error}")
    OUTPUT.write_text(text)


if __name__ == "__main__":
    main()
