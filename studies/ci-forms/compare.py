#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class CompareError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise CompareError(f"{path}: the header is not {','.join(COLUMNS)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise CompareError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise CompareError(f"{path}:{number}: the value {value!r} of {row} at {where} is not a number") from None
        if not math.isfinite(number_value):
            raise CompareError(f"{path}:{number}: the value of {row} at {where} is {value}")
        if (row, where) in values:
            raise CompareError(f"{path}:{number}: {row} at {where} appears twice")
        values[(row, where)] = (number_value, unit)
    if not values:
        raise CompareError(f"{path}: no figures")
    return values


def compare(short, long):
    missing = sorted(set(short) ^ set(long))
    if missing:
        names = ", ".join(f"{row} at {where}" for row, where in missing)
        raise CompareError(f"the two runs do not hold the same figures: {names}")

    table = []
    for key in short:
        (short_value, unit), (long_value, long_unit) = short[key], long[key]
        if unit != long_unit:
            raise CompareError(f"{key[0]} at {key[1]} is in {unit} in one run and {long_unit} in the other")
        table.append((*key, short_value, long_value, short_value - long_value, unit))
    return table


def markdown(table, short_name, long_name):
    lines = [f"Written by studies/ci-forms/compare.py from {short_name} and {long_name}.", "",
             "| row | corner | CI form | long form | CI less long | unit |",
             "|---|---|---|---|---|---|"]
    for row, where, short_value, long_value, difference, unit in table:
        lines.append(f"| {row} | {where} | {short_value:.6g} | {long_value:.6g} | {difference:+.4g} | {unit} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="compare.py")
    parser.add_argument("short", help="values.csv of the CI form's run")
    parser.add_argument("long", help="values.csv of the long form's run")
    parser.add_argument("--short-name", default="the CI form's run")
    parser.add_argument("--long-name", default="the long form's run")
    arguments = parser.parse_args(arguments)
    try:
        table = compare(read_values(arguments.short), read_values(arguments.long))
    except CompareError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(table, arguments.short_name, arguments.long_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
