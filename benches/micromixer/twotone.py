#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import load  # noqa: E402

twotone = load()


WINDOW = (5e-9, 15e-9)
RF_TONES = (20.0e9, 20.1e9)
LO = 19.0e9
IF_TONES = (1.0e9, 1.1e9)
GENERATORS = (LO, *RF_TONES)

COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfpin)", "i(vrf)", "i(vcc)", "v(lop)", "v(lon)"]
DEVICE_PREFIX = "vce_"


def ratio_db(numerator, denominator, quantity):
    if numerator == 0 or denominator == 0:
        raise twotone.MeasureError(f"{quantity} has a zero amplitude")
    return 20 * math.log10(numerator / denominator)


def measure(table, input_dbm):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise twotone.MeasureError(f"no column {', '.join(missing)} among {', '.join(table)}")
    devices = [name for name in table if name.startswith(DEVICE_PREFIX)]
    if not devices:
        raise twotone.MeasureError(f"no {DEVICE_PREFIX}NAME column among {', '.join(table)}")

    def take(plus, minus=None):
        return twotone.window(table["time"], twotone.signal(table, plus, minus), *WINDOW)

    # signals of the window
    intermediate, step = take("v(ifp)", "v(ifn)")
    rf_pin, _ = take("v(rfpin)")
    rf_current, _ = take("i(vrf)")
    supply, _ = take("i(vcc)")
    local, _ = take("v(lop)", "v(lon)")

    # supply and gain
    # ngspice counts a source's current from its plus node through the source, so the supply reads negative.
    icc_ma = -float(numpy.mean(supply)) * 1e3
    gain_db = ratio_db(twotone.amplitude(intermediate, step, IF_TONES[0]),
                       twotone.amplitude(rf_pin, step, RF_TONES[0]), "the RF pin at 20 GHz")

    # intercept
    result = twotone.intercept(intermediate, step, IF_TONES, input_dbm, generators=GENERATORS)

    # device voltages
    # The deck writes the VCE of every npn13G2 group except the PTAT core's eight-unit device, for the
    # reason its comment gives. Each column counts whether its device conducts or not, so in steady
    # state this maximum is stricter than the row, which counts a device only above 10 uA a unit.
    highest = {name: float(numpy.max(take(name)[0])) for name in devices}
    device = max(devices, key=highest.get)

    # LO leak
    lo_if_db = ratio_db(twotone.amplitude(local, step, LO),
                        twotone.amplitude(intermediate, step, LO), "the IF at the LO frequency")

    # RF port
    # The deck's vrf is a meter between the 50 ohm and the pin, with its plus node on the source side,
    # so i(vrf) is the current into the pin.
    current = twotone.phasor(rf_current, step, RF_TONES[0])
    if current == 0:
        raise twotone.MeasureError("the RF pin current at 20 GHz has a zero amplitude")
    impedance = twotone.phasor(rf_pin, step, RF_TONES[0]) / current

    figures = [
        ("icc_ma", icc_ma),
        ("gain_db", gain_db),
        ("iip3_dbm", result.iip3_dbm),
        ("iip3_low_dbm", result.iip3_low_dbm),
        ("iip3_high_dbm", result.iip3_high_dbm),
        ("floor_margin_db", result.floor_margin_db),
        ("vce_max_v", highest[device]),
        ("lo_if_db", lo_if_db),
        ("rf_port_real_ohm", impedance.real),
        ("rf_port_imag_ohm", impedance.imag),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise twotone.MeasureError(f"{name} is {value}")
    return figures, device.removeprefix(DEVICE_PREFIX)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="twotone.py")
    parser.add_argument("file", help="the deck's wrdata file, in $SIGNOFF_DIR if that is set and the name is relative")
    parser.add_argument("--input-dbm", required=True, type=float, metavar="P",
                        help="available source power of each RF tone")
    arguments = parser.parse_args(arguments)

    path = Path(arguments.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    try:
        figures, device = measure(twotone.read_waveform(path), arguments.input_dbm)
    except (twotone.MeasureError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"twotone bench: {error}")

    # Print only once every figure is known, so that a failure leaves no figure behind.
    for name, value in figures:
        print(f"{name} = {value:.4f}")
        if name == "vce_max_v":
            print(f"# vce_max_device = {device}")


if __name__ == "__main__":
    main()
