import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .twotone import read_text

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:f)?$", re.IGNORECASE)


FLOATING_OHMS = 1e12
TIE_OHMS = 1.0


class NetlistError(ValueError):
    pass


@dataclass
class Extracted:
    name: str
    ports: list
    capacitors: list = field(default_factory=list)
    devices: int = 0


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a capacitance")
    number = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    if number < 0:
        raise NetlistError(f"{where}: negative capacitance {text}")
    return number


def resistance(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a resistance")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist")
    text = read_text(path, NetlistError)
    found = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if found is not None:
                raise NetlistError(f"{where}: a second subcircuit; one cell a file is read")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            found = Extracted(words[1], words[2:])
        elif found is None or ended:
            raise NetlistError(f"{where}: {line.strip()!r} stands outside the subcircuit")
        elif head == ".ends":
            ended = True
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value: {line.strip()!r}")
            found.capacitors.append((words[1], words[2], value(words[3], where)))
        elif head.startswith("x"):
            found.devices += 1
        elif head.startswith("rfloat"):
            # Magic ties a floating net to ground through a resistor of 1e15 ohm, which carries no wiring.
            if len(words) != 4 or words[2] != "0" or resistance(words[3], where) < FLOATING_OHMS:
                raise NetlistError(f"{where}: a floating-net tie needs a net, ground and at least "
                                   f"{FLOATING_OHMS:g} ohm: {line.strip()!r}")
        elif head.startswith("rsubstrate"):
            # A cell with no substrate tie of its own, such as a PMOS group in its n-well ring, gets its
            # substrate net tied to ground through 1 milliohm, which carries no wiring either.
            if len(words) != 4 or words[2] != "0" or resistance(words[3], where) > TIE_OHMS:
                raise NetlistError(f"{where}: a substrate tie needs a net, ground and at most {TIE_OHMS:g} ohm: "
                                   f"{line.strip()!r}")
        else:
            raise NetlistError(f"{where}: unread line {line.strip()!r}")
    if found is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: the subcircuit has no .ends")
    return found


def totals(extracted):
    result = {port: 0.0 for port in extracted.ports}
    for first, second, farads in extracted.capacitors:
        if first == second:
            continue
        result[first] = result.get(first, 0.0) + farads
        result[second] = result.get(second, 0.0) + farads
    return result


def imbalance_pct(table, first, second):
    for net in (first, second):
        if net not in table:
            raise NetlistError(f"no net {net} in the extracted netlist")
    mean = (table[first] + table[second]) / 2
    if mean == 0:
        raise NetlistError(f"{first} and {second} carry no wiring capacitance")
    return 100 * abs(table[first] - table[second]) / mean


PAIRS = [("CA", "CB"), ("BA", "BB"), ("CP", "CN"), ("BP", "BN"), ("EA", "EB")]


def report(paths, source):
    lines = [f"Written by `python -m pismo.measure.wiring` from the extracted netlists of `{source}`.", ""]
    lines += ["| cell | port | wiring fF |", "|---|---|---|"]
    balance = ["", "| cell | ports | imbalance % |", "|---|---|---|"]
    for path in paths:
        extracted = read(path)
        table = totals(extracted)
        for port in extracted.ports:
            lines.append(f"| {extracted.name} | {port} | {table[port] * 1e15:.2f} |")
        for first, second in PAIRS:
            if first in extracted.ports and second in extracted.ports:
                balance.append(f"| {extracted.name} | {first}, {second} | {imbalance_pct(table, first, second):.1f} |")
    return "\n".join(lines + balance) + "\n"


# AGREEMENT WITH THE SIGN-OFF RUN

SUFFIX = ".wiring_fF"
TOLERANCE = 1e-6


def signoff_figures(report_path):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise NetlistError(f"{report_path}: no sign-off report")
    try:
        figures = json.loads(report_path.read_text())["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{report_path}: no figures can be read ({error})") from None
    if not isinstance(figures, dict):
        raise NetlistError(f"{report_path}: the figures are not a table")
    result = {}
    for name, number in figures.items():
        if not name.endswith(SUFFIX):
            continue
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise NetlistError(f"{report_path}: {name} is not a number: {number!r}")
        result[name[:-len(SUFFIX)]] = number
    if not result:
        raise NetlistError(f"{report_path}: no {SUFFIX[1:]} figure")
    return result


def agreement(run_folder):
    run_folder = Path(run_folder)
    figures = signoff_figures(run_folder / "report.json")
    netlists = {path.stem: path for path in sorted((run_folder / "netlists").glob("*.spice"))}
    unmeasured = sorted(set(netlists) - set(figures))
    if unmeasured:
        raise NetlistError(f"no {SUFFIX[1:]} figure in the sign-off report for {', '.join(unmeasured)}")
    rows = []
    for cell in sorted(figures):
        extracted = read(run_folder / "netlists" / f"{cell}.spice")
        if extracted.name != cell:
            raise NetlistError(f"{cell}.spice holds the subcircuit {extracted.name}")
        ours = sum(totals(extracted).values()) / 2 * 1e15
        theirs = figures[cell]
        if abs(ours - theirs) > TOLERANCE * max(abs(ours), abs(theirs)):
            raise NetlistError(f"{cell}: the netlist sums to {ours:.7g} fF, the sign-off report gives {theirs:.7g} fF")
        rows.append((cell, ours, theirs))
    return rows


def main():
    parser = argparse.ArgumentParser(prog="python -m pismo.measure.wiring")
    parser.add_argument("netlists", nargs="*")
    parser.add_argument("--source", default="signoff run signoff/primitives.toml")
    parser.add_argument("--against", metavar="RUN_FOLDER",
                        help="compare each netlist's total with the figure of that sign-off run")
    arguments = parser.parse_args()
    if bool(arguments.netlists) == bool(arguments.against):
        parser.error("give either extracted netlists or --against a sign-off run folder")
    try:
        if arguments.against:
            for cell, ours, theirs in agreement(arguments.against):
                print(f"{cell}: {ours:.7g} fF from the netlist, {theirs:.7g} fF from the report")
            print(f"wiring: every total agrees with {arguments.against}/report.json within {TOLERANCE:g}")
        else:
            sys.stdout.write(report(arguments.netlists, arguments.source))
    except NetlistError as error:
        sys.exit(f"wiring: {error}")


if __name__ == "__main__":
    main()
