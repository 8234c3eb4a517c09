import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

UNIFORM = 1e-6
WHOLE = 1e-6
MARGIN_DB = 20.0
EMPTY_BINS = 16
ORDER = 9


class MeasureError(ValueError):
    pass


@dataclass
class Intercept:
    fundamental_low: float
    fundamental_high: float
    product_low: float
    product_high: float
    floor: float
    iip3_low_dbm: float
    iip3_high_dbm: float
    iip3_dbm: float
    floor_margin_db: float


# WAVEFORM FILE

def number(text, where):
    try:
        result = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(result):
        raise MeasureError(f"{where}: {text!r} is not a number")
    return result


def read_text(path, error=MeasureError):
    # The bench scripts load this module by its path, outside the package, so the one text reader of the
    # measurements and rules lives here, free of imports from pismo.
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as reason:
        raise error(f"{path}: not UTF-8 text ({reason.reason} at byte {reason.start})") from None
    except OSError as reason:
        raise error(f"{path}: cannot be read ({reason.strerror})") from None


def read_json(path, error, what):
    text = read_text(path, error)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as reason:
        raise error(f"{path}: the {what} is not JSON ({reason.msg}, line {reason.lineno})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: the {what} is not a JSON object")
    return data


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    text = read_text(path)
    names = None
    rows = []
    lines = []

    # header and sample rows
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path} line {line_number}"
        fields = line.split()
        if not fields:
            continue
        if names is None:
            try:
                float(fields[0])
            except ValueError:
                pass
            else:
                raise MeasureError(f"{where}: no header of vector names")
            if fields[0] != "time":
                raise MeasureError(f"{where}: the first vector is {fields[0]}, not time")
            if len(set(fields)) != len(fields):
                raise MeasureError(f"{where}: a vector name is repeated")
            names = fields
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{where}: {len(fields)} fields where the header names {len(names)}")
        rows.append([number(field, where) for field in fields])
        lines.append(line_number)
    if names is None:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of samples, at least 2 are needed")

    columns = numpy.array(rows).T
    steps = numpy.diff(columns[0])
    if not numpy.all(steps > 0):
        row = int(numpy.argmin(steps > 0)) + 1
        raise MeasureError(f"{path} line {lines[row]}: the time {columns[0][row]:g} s does not increase")
    return dict(zip(names, columns))


def signal(table, plus, minus=None):
    for name in (plus, minus):
        if name is not None and name not in table:
            raise MeasureError(f"no column {name} among {', '.join(table)}")
    if minus is None:
        return table[plus]
    return table[plus] - table[minus]


# SAMPLES OF ONE WINDOW

def window(times, values, start, stop):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError(f"{len(times)} samples, at least 2 are needed")
    if not stop > start:
        raise MeasureError(f"the window {start:g} s to {stop:g} s is empty")

    # uniform step
    step = (times[-1] - times[0]) / (len(times) - 1)
    steps = numpy.diff(times)
    worst = int(numpy.argmax(abs(steps - step)))
    if abs(steps[worst] - step) > UNIFORM * step:
        raise MeasureError(f"the time step is not uniform: {steps[worst]:.6g} s at t = {times[worst]:.6g} s "
                           f"against {step:.6g} s on average")

    # window inside the file
    tolerance = step / 1000
    if times[0] > start + tolerance:
        raise MeasureError(f"the waveform begins at {times[0]:g} s, after the window's start {start:g} s")
    if times[-1] < stop - tolerance:
        raise MeasureError(f"the waveform ends at {times[-1]:g} s, short of the window's stop {stop:g} s")

    # whole number of samples
    count = (stop - start) / step
    if abs(count - round(count)) * step > tolerance:
        raise MeasureError(f"the window {start:g} s to {stop:g} s holds {count:.4f} steps of {step:g} s, "
                           f"not a whole number of samples")

    chosen = (times >= start - tolerance) & (times < stop - tolerance)
    if chosen.sum() != round(count):
        raise MeasureError(f"the window {start:g} s to {stop:g} s holds {chosen.sum()} samples, not {round(count)}")
    return values[chosen], step


# SPECTRUM

def bin_of(frequency, count, step, quantity):
    position = frequency * count * step
    if abs(position - round(position)) > WHOLE:
        raise MeasureError(f"{quantity} {frequency:g} Hz makes {position:.6f} periods in the window of {count} samples, "
                           f"not a whole number")
    return round(position)


def generator_bins(generators, count, step):
    if not generators:
        raise MeasureError("no generator frequency for the floor")
    for frequency in generators:
        if not frequency > 0:
            raise MeasureError(f"the generator {frequency:g} Hz is not a positive frequency")
    return [bin_of(frequency, count, step, "the generator") for frequency in generators]


def amplitude(samples, step, frequency):
    return abs(phasor(samples, step, frequency))


def phasor(samples, step, frequency):
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < 2:
        raise MeasureError(f"{count} samples, at least 2 are needed")
    if not 0 < frequency < 1 / (2 * step):
        raise MeasureError(f"the tone {frequency:g} Hz lies outside 0 to Nyquist, {1 / (2 * step):g} Hz")
    position = bin_of(frequency, count, step, "the tone")

    # Reduce the phase modulo the window so that late samples keep their precision. The phase is
    # that of a cosine at the window's first sample.
    phase = (position * numpy.arange(count)) % count
    total = samples @ numpy.exp(-2j * numpy.pi * phase / count)
    return complex(2 * total / count)


def occupied(bins, order, count):
    # lowest order of each sum
    found = {0: 0}
    for generator in bins:
        grown = dict(found)
        for total, used in found.items():
            for coefficient in range(-(order - used), order - used + 1):
                moved = total + coefficient * generator
                spent = used + abs(coefficient)
                if grown.get(moved, order + 1) > spent:
                    grown[moved] = spent
        found = grown

    # Fold products past Nyquist, as the sampled waveform aliases them.
    result = set()
    for total in found:
        folded = abs(total) % count
        result.add(min(folded, count - folded))
    return result


def band_bins(band, count, step):
    nyquist = 1 / (2 * step)
    low, high = (0.0, nyquist) if band is None else band
    if not (0 <= low < high and high * count * step <= count / 2 + WHOLE):
        raise MeasureError(f"the band {low:g} Hz to {high:g} Hz is not an interval within 0 to Nyquist, {nyquist:g} Hz")
    first = max(math.ceil(low * count * step - WHOLE), 1)
    last = min(math.floor(high * count * step + WHOLE), count // 2)
    return range(first, last + 1), low, high


def floor(samples, step, generators, band=None, order=ORDER):
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < 2:
        raise MeasureError(f"{count} samples, at least 2 are needed")
    taken = occupied(generator_bins(generators, count, step), order, count)

    # one-sided peak spectrum
    spectrum = 2 * abs(numpy.fft.rfft(samples)) / count
    if count % 2 == 0:
        spectrum[-1] /= 2

    # empty bins of the band
    candidates, low, high = band_bins(band, count, step)
    empty = [index for index in candidates if index not in taken]
    if len(empty) < EMPTY_BINS:
        raise MeasureError(f"{len(empty)} empty bins in the band {low:g} Hz to {high:g} Hz, "
                           f"at least {EMPTY_BINS} are needed for a floor")
    return float(numpy.sqrt(numpy.mean(spectrum[empty] ** 2)))


# INTERCEPT

def intercept(samples, step, tones, input_dbm, generators=None, band=None):
    first, second = tones
    if first == second:
        raise MeasureError(f"the two tones are both {first:g} Hz")
    generators = list(tones if generators is None else generators)

    # tones and products
    fundamental_low = amplitude(samples, step, first)
    fundamental_high = amplitude(samples, step, second)
    product_low = amplitude(samples, step, 2 * first - second)
    product_high = amplitude(samples, step, 2 * second - first)

    # Refuse a tone or product that the generators cannot make, since its bin would count in the floor.
    count = len(samples)
    taken = occupied(generator_bins(generators, count, step), ORDER, count)
    for quantity, frequency in [("the tone", first), ("the tone", second),
                                ("the product 2fa - fb", 2 * first - second),
                                ("the product 2fb - fa", 2 * second - first)]:
        if bin_of(frequency, count, step, quantity) not in taken:
            raise MeasureError(f"{quantity} at {frequency:g} Hz is no mixing product of the generators "
                               f"{', '.join(f'{value:g}' for value in generators)} Hz")

    for quantity, value in [("the product 2fa - fb", product_low), ("the product 2fb - fa", product_high),
                            ("the fundamental at fa", fundamental_low), ("the fundamental at fb", fundamental_high)]:
        if value == 0:
            raise MeasureError(f"{quantity} has zero amplitude")

    # margin over the floor
    noise = floor(samples, step, generators, band)
    margin = math.inf if noise == 0 else 20 * math.log10(min(product_low, product_high) / noise)
    if margin < MARGIN_DB:
        raise MeasureError(f"the weaker IM3 product stands {margin:.2f} dB above the floor of {noise:.4g}, "
                           f"{MARGIN_DB:g} dB are needed")

    # intercepts
    low_dbm = input_dbm + (20 * math.log10(fundamental_low) - 20 * math.log10(product_low)) / 2
    high_dbm = input_dbm + (20 * math.log10(fundamental_high) - 20 * math.log10(product_high)) / 2
    return Intercept(fundamental_low, fundamental_high, product_low, product_high, noise,
                     low_dbm, high_dbm, min(low_dbm, high_dbm), margin)


def decibels(value):
    return -math.inf if value == 0 else 20 * math.log10(value)


def figures(result):
    return [
        ("iip3_dbm", result.iip3_dbm),
        ("iip3_low_dbm", result.iip3_low_dbm),
        ("iip3_high_dbm", result.iip3_high_dbm),
        ("fundamental_low_db", decibels(result.fundamental_low)),
        ("fundamental_high_db", decibels(result.fundamental_high)),
        ("product_low_db", decibels(result.product_low)),
        ("product_high_db", decibels(result.product_high)),
        ("floor_db", decibels(result.floor)),
        ("floor_margin_db", result.floor_margin_db),
    ]


def main():
    parser = argparse.ArgumentParser(prog="python -m pismo.measure.twotone")
    parser.add_argument("file")
    parser.add_argument("--plus", required=True, metavar="COLUMN")
    parser.add_argument("--minus", metavar="COLUMN")
    parser.add_argument("--window", required=True, nargs=2, type=float, metavar=("START", "STOP"))
    parser.add_argument("--tones", required=True, nargs=2, type=float, metavar=("FA", "FB"))
    parser.add_argument("--input-dbm", required=True, type=float, metavar="P",
                        help="available source power of each tone")
    parser.add_argument("--generator", action="append", type=float, metavar="F",
                        help="a source frequency for the floor, given once for each source (the tones by default)")
    parser.add_argument("--band", nargs=2, type=float, metavar=("LOW", "HIGH"))
    parser.add_argument("--prefix", metavar="NAME")
    arguments = parser.parse_args()
    try:
        table = read_waveform(arguments.file)
        samples, step = window(table["time"], signal(table, arguments.plus, arguments.minus), *arguments.window)
        result = intercept(samples, step, arguments.tones, arguments.input_dbm, arguments.generator, arguments.band)
    except MeasureError as error:
        sys.exit(f"twotone: {error}")
    for name, value in figures(result):
        print(f"{arguments.prefix}_{name} = {value:.4f}" if arguments.prefix else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
