#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pismo.measure import twotone
from pismo.theory.iip3 import gilbert, micromixer, thermal_voltage

HERE = Path(__file__).resolve().parent

TONES = (20.0e9, 20.1e9)
WINDOW = (5e-9, 15e-9)
OPTIONS = "reltol=1e-6"
TIMEOUT = 900

STAGES = ("micromixer", "gilbert")
DEVICES = {"ideal": "ideal.inc", "npn13g2": "npn13g2.inc"}

# The Gilbert pair sees 50 ohm on each side, 100 ohm across its input.
SOURCE = {"micromixer": 50.0, "gilbert": 100.0}

QUIESCENT = (0.5e-3, 1.0e-3, 1.3e-3, 2.0e-3, 3.0e-3)
RATIOS = (0.0, 0.25, 0.4, 0.5, 0.6, 0.75, 1.0, 2.0, 3.5, 5.0, 8.0)

# Each point runs 45 dB under the model's intercept, so that fifth-order terms move
# the IM3 products by less than 0.05 dB, and never above the specification's -25 dBm.
SPECIFICATION_LEVEL = -25.0
BELOW_INTERCEPT = 45.0

# Inside this band of g the micromixer's cubic term is small and fifth-order terms
# set IM3, so the cubic model is not held to the tolerance there.
NULL_BAND = (0.25, 0.75)
TOLERANCE_DB = 0.5
SLOPE_TOLERANCE = 0.05

# The operating point chosen from this study.
DESIGN_QUIESCENT = 1.3e-3
DESIGN_DEGENERATION = 59.0

COLUMNS = (
    "stage", "device", "iq_ma", "g", "re_ohm", "level_dbm", "model_dbm",
    "measured_dbm", "low_dbm", "high_dbm", "deviation_db", "im3_db", "floor_margin_db", "note",
)


@dataclass(frozen=True)
class Point:
    stage: str
    device: str
    quiescent: float
    ratio: float
    level: float

    @property
    def degeneration(self):
        return self.ratio * thermal_voltage() / self.quiescent

    @property
    def name(self):
        return f"{self.stage}-{self.device}-{self.quiescent * 1e3:g}mA-g{self.ratio:g}-{self.level:+.1f}dBm"

    @property
    def near_null(self):
        return self.stage == "micromixer" and NULL_BAND[0] < self.ratio < NULL_BAND[1]


def model(stage, quiescent, ratio):
    degeneration = ratio * thermal_voltage() / quiescent
    if stage == "gilbert":
        return gilbert(2 * quiescent, degeneration, SOURCE[stage])
    if stage == "micromixer":
        return micromixer(quiescent, degeneration, SOURCE[stage])
    raise ValueError(f"stage: no stage {stage!r}, only {', '.join(STAGES)}")


def default_level(stage, quiescent, ratio):
    return min(SPECIFICATION_LEVEL, model(stage, quiescent, ratio).iip3_dbm - BELOW_INTERCEPT)


def amplitude(level, source):
    return math.sqrt(8 * source * 1e-3 * 10 ** (level / 10))


# ONE POINT

def write_point(point, folder):
    # ngspice turns a zero resistor into 1e-12 ohm and then finds node A singular, so g = 0
    # runs with 1 milliohm, which moves g by under 1e-4.
    degeneration = max(point.degeneration, 1e-3)
    lines = [
        f".param quiescent={point.quiescent:.6g} degeneration={degeneration:.9g}",
        f".param source={SOURCE[point.stage]:g} amplitude={amplitude(point.level, SOURCE[point.stage]):.9g}",
        f".param tone1={TONES[0]:g} tone2={TONES[1]:g}",
        f".options {OPTIONS}",
        f".include {HERE / DEVICES[point.device]}",
    ]
    (folder / "point.inc").write_text("\n".join(lines) + "\n")
    shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")


def run(point, out):
    folder = out / point.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_point(point, folder)

    row = {
        "stage": point.stage, "device": point.device,
        "iq_ma": f"{point.quiescent * 1e3:g}", "g": f"{point.ratio:g}",
        "re_ohm": f"{point.degeneration:.2f}", "level_dbm": f"{point.level:.1f}",
    }
    expected = model(point.stage, point.quiescent, point.ratio).iip3_dbm
    row["model_dbm"] = "inf" if math.isinf(expected) else f"{expected:.2f}"

    environment = dict(os.environ, PDK="ihp-sg13g2")
    deck = HERE / f"{point.stage}.cir"
    try:
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        row["note"] = f"ngspice timed out after {TIMEOUT} s"
        return row
    if done.returncode != 0:
        row["note"] = f"ngspice exited {done.returncode}, see {folder / 'ngspice.log'}"
        return row

    try:
        table = twotone.read_waveform(folder / "twotone.txt")
        output = twotone.signal(table, "i(vq2)", "i(vq1)")
        samples, step = twotone.window(table["time"], output, *WINDOW)
        result = twotone.intercept(samples, step, TONES, point.level)
    except twotone.MeasureError as error:
        row["note"] = str(error)
        return row

    row["measured_dbm"] = f"{result.iip3_dbm:.2f}"
    row["low_dbm"] = f"{result.iip3_low_dbm:.2f}"
    row["high_dbm"] = f"{result.iip3_high_dbm:.2f}"
    row["floor_margin_db"] = f"{result.floor_margin_db:.1f}"
    row["im3_db"] = f"{20 * math.log10(max(result.product_low, result.product_high)):.2f}"
    if not math.isinf(expected):
        row["deviation_db"] = f"{result.iip3_dbm - expected:+.2f}"
    return row


def judged(point, row):
    if "measured_dbm" not in row:
        return f"{point.name}: {row.get('note', 'no figure')}"
    if point.device != "ideal" or point.near_null:
        return None
    if abs(float(row["deviation_db"])) > TOLERANCE_DB:
        return f"{point.name}: {row['deviation_db']} dB from the model, over {TOLERANCE_DB} dB"
    return None


# GRID

def grid_points(devices, stages):
    for stage in stages:
        for device in devices:
            for quiescent in QUIESCENT:
                for ratio in RATIOS:
                    yield Point(stage, device, quiescent, ratio, default_level(stage, quiescent, ratio))


def slope_points():
    # The design's point at the specification's level and 10 dB under it.
    ratio = DESIGN_DEGENERATION * DESIGN_QUIESCENT / thermal_voltage()
    for device in DEVICES:
        for level in (SPECIFICATION_LEVEL, SPECIFICATION_LEVEL - 10):
            yield Point("micromixer", device, DESIGN_QUIESCENT, ratio, level)


def slopes(rows):
    # IM3 in dB per dB of tone level, from each pair of rows of one device.
    found = {}
    for row in rows:
        if "im3_db" in row:
            found.setdefault(row["device"], []).append((float(row["level_dbm"]), float(row["im3_db"])))
    result = {}
    for device, pairs in found.items():
        if len(pairs) == 2:
            (level_a, im3_a), (level_b, im3_b) = pairs
            result[device] = (im3_a - im3_b) / (level_a - level_b)
    return result


def write_table(rows, path, command, notes=()):
    lines = [
        f"Generated by `{command}`. Do not edit; run it again.",
        "",
        "| stage | device | Iq (mA) | g | RE (ohm) | level (dBm) | model (dBm) | measured (dBm) "
        "| low (dBm) | high (dBm) | measured - model (dB) | IM3 (dB re 1 A) | IM3 over floor (dB) | note |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append("| " + " | ".join(row.get(column, "") for column in COLUMNS) + " |")
    if notes:
        lines += ["", *notes]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="studies/iip3/grid.py")
    parser.add_argument("--out", type=Path, required=True, help="run folders and results.csv")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--stage", choices=STAGES, action="append")
    parser.add_argument("--point", nargs=4, metavar=("STAGE", "DEVICE", "IQ", "G"),
                        help="one point, Iq in A")
    parser.add_argument("--level", type=float, help="tone level of --point in dBm")
    parser.add_argument("--slope", action="store_true", help="the design's point at two levels")
    parser.add_argument("--table", type=Path, help="write the rows as a Markdown table")
    arguments = parser.parse_args()

    if arguments.point:
        stage, device, quiescent, ratio = arguments.point
        if stage not in STAGES or device not in DEVICES:
            parser.error(f"--point: stage is one of {', '.join(STAGES)}, device one of {', '.join(DEVICES)}")
        quiescent, ratio = float(quiescent), float(ratio)
        level = arguments.level if arguments.level is not None else default_level(stage, quiescent, ratio)
        points = [Point(stage, device, quiescent, ratio, level)]
    elif arguments.slope:
        points = list(slope_points())
    else:
        points = list(grid_points(arguments.device or list(DEVICES), arguments.stage or list(STAGES)))

    arguments.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        rows = list(pool.map(lambda point: run(point, arguments.out), points))

    with open(arguments.out / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    writer = csv.DictWriter(sys.stdout, fieldnames=COLUMNS)
    writer.writeheader()
    writer.writerows(rows)

    failures = [message for point, row in zip(points, rows) if (message := judged(point, row))]
    notes = []
    if arguments.slope:
        found = slopes(rows)
        for device in DEVICES:
            if device not in found:
                failures.append(f"slope: no pair of figures for {device}")
                continue
            notes.append(f"IM3 slope with the {device} device: {found[device]:.3f} dB per dB of tone level.")
            if abs(found[device] - 3) > SLOPE_TOLERANCE:
                failures.append(f"slope: {device} IM3 moves {found[device]:.3f} dB per dB, not 3")
        print("\n".join(notes))

    if arguments.table:
        command = "python studies/iip3/grid.py " + " ".join(sys.argv[1:])
        write_table(rows, arguments.table, command, notes)
    for message in failures:
        print(f"grid: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
