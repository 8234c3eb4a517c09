#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECKS = ("block_op.cir", "wake_level.cir")
TIMEOUT = 300
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# name: process, passives and HBT section, supply, temperature
CORNERS = {
    "tt": ("tt", "typ", 3.3, 27),
    "slow_hot": ("ss", "wcs", 3.0, 125),
    "fast_cold": ("ff", "bcs", 3.3, -40),
    "fast_hot": ("ff", "bcs", 3.3, 125),
    "slow_cold": ("ss", "wcs", 3.0, -40),
}
RUNNING = ("vlo_running", "vcas_running")
FIGURES = ("vlo_running", "offset_0 quad_vce_max", "offset_0 q1_vce_max",
           "offset_0.45 quad_vce_max", "offset_0.45 q1_vce_max")
LINE = re.compile(r"^(offset_[0-9.]+ [a-z0-9_]+|[a-z0-9_]+) = (\S+)\s*$")
INIT = """set num_threads=1
setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi'
"""


class RunError(Exception):
    pass


def run(corner, out):
    process, section, supply, celsius = CORNERS[corner]
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    models = os.path.expandvars(MODELS)
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{section}",
        f".lib {models}/cornerCAP.lib cap_{section}",
        f".lib {models}/cornerHBT.lib hbt_{section}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".param supply = {supply:g}",
        f".temp {celsius:g}",
    ]
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(INIT)
    found = {}
    for deck in DECKS:
        text = (HERE / deck).read_text().replace("../../blocks/", f"{ROOT}/blocks/")
        (folder / deck).write_text(text)
        found.update(ngspice(corner, folder, deck))

        # The sweep takes the block's running levels as parameters.
        if deck == DECKS[0]:
            missing = [name for name in RUNNING if name not in found]
            if missing:
                raise RunError(f"{corner}: no {', '.join(missing)} in the log of {deck}")
            lines = [f".param {name} = {found[name]:.6g}" for name in RUNNING]
            (folder / "running.inc").write_text("\n".join(lines) + "\n")

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunError(f"{corner}: no {', '.join(missing)} in the logs")
    return corner, supply, found


def ngspice(corner, folder, deck):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{corner}: ngspice ran past {TIMEOUT} s on {deck}") from None
    log = folder / f"{Path(deck).stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{corner}: ngspice exited with {done.returncode}, see {log}")

    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{corner}: {line!r} in the log of {deck} holds no number") from None
    return found


def table(results):
    lines = [
        "| corner | VCC (V) | running VLO (V) | quad VCE at running VLO (V) | Q1 VCE at running VLO (V) "
        "| quad VCE at VLO - 0.45 V (V) | Q1 VCE at VLO - 0.45 V (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, supply, found in results:
        values = " | ".join(f"{found[name]:.3f}" for name in FIGURES)
        lines.append(f"| {corner} | {supply:g} | {values} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="wake_level.py")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "wake-level")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--table", type=Path, help="write the results as a Markdown table")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("wake_level.py: PDK_ROOT is not set")
    shutil.rmtree(arguments.out, ignore_errors=True)

    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda corner: run(corner, arguments.out), CORNERS))
    except RunError as error:
        sys.exit(f"wake_level.py: {error}")
    text = table(results)
    if arguments.table:
        arguments.table.write_text("<!-- Written by studies/wake-level/wake_level.py; run `make -C studies/wake-level`. -->\n\n" + text)
    print(text, end="")


if __name__ == "__main__":
    main()
