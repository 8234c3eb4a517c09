import argparse
import sys

from . import Gds, RuleError, guard, latchup, wide_metal

# MEASUREMENTS
# Each takes an open Gds and returns a list of Result, one a rule.

MEASUREMENTS = [latchup.measure, wide_metal.measure, guard.measure]

PASSED = 0
VIOLATION = 1
UNDECIDED = 2


def run(paths, measurements=MEASUREMENTS, out=sys.stdout):
    status = PASSED
    for path in paths:
        try:
            gds = Gds(path)
        except RuleError as error:
            print(f"{path} ERROR {error}", file=out)
            status = max(status, UNDECIDED)
            continue

        # One rule that cannot decide leaves the others printed.
        for measurement in measurements:
            try:
                results = measurement(gds)
            except RuleError as error:
                print(f"{path} ERROR {error}", file=out)
                status = max(status, UNDECIDED)
                continue
            for result in results:
                print(result.line(path), file=out)
                if not result.passed:
                    status = max(status, VIOLATION)
    return status


def main():
    parser = argparse.ArgumentParser(prog="python -m pismo.rules",
                                     description="measure LU.b, the wide-metal spacing rules and the guard rings on built GDS files")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    sys.exit(run(arguments.gds))


if __name__ == "__main__":
    main()
