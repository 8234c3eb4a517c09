import importlib.util
import math
import sys
from pathlib import Path

import numpy

RF = 20.0e9
IF = 1.0e9
STEP = 0.25e-12

# Cubic interpolation over steps of up to 4 ps loses about 0.002 dB on the 20 GHz fundamental.
LONGEST_STEP = 4e-12

# The RF pin carries about 17 mV, so 5 mV at the IF is a gain near -10 dB, far under any block that runs.
STARTED_VOLTS = 5e-3

WINDOW = 1e-9
BAND_DB = 1.0
SETTLED_DB = 0.2
SETTLED_WINDOWS = 10
END_VOLTS = 10e-3

WAKE_COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfpin)", "v(pd)"]
PRECHARGE_COLUMNS = ["v(xdut.a)", "v(xdut.precharging)", "v(q3_on)"]

# PRECHARGING swings over the logic rail, which stands at 1.9 V or more at every corner.
PRECHARGING_VOLTS = 1.0
SETTLED_COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfpin)"]


def sibling(name):
    qualified = f"pismo.measure.{name}"
    if qualified in sys.modules:
        return sys.modules[qualified]

    # Load by path, because pismo/__init__.py imports klayout, which signoff's python3 does not have.
    spec = importlib.util.spec_from_file_location(qualified, Path(__file__).with_name(f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    sys.modules[qualified] = module
    spec.loader.exec_module(module)
    return module


twotone = sibling("twotone")
scan = sibling("scan")
MeasureError = twotone.MeasureError


def require(table, columns, run):
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"the {run} run has no column {', '.join(missing)} among {', '.join(table)}")


# RESAMPLING

def resample(times, values, start, count):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) < 4:
        raise MeasureError(f"{len(times)} samples, at least 4 are needed")
    grid = start + STEP * numpy.arange(count)

    # four nearest points
    right = numpy.searchsorted(times, grid, side="right")
    first = numpy.clip(right - 2, 0, len(times) - 4)
    nodes = first[:, None] + numpy.arange(4)
    known = times[nodes]

    # Lagrange weights
    result = numpy.zeros(count)
    for node in range(4):
        weight = numpy.ones(count)
        for other in range(4):
            if other != node:
                weight *= (grid - known[:, other]) / (known[:, node] - known[:, other])
        result += weight * values[nodes[:, node]]
    return result


def check_steps(times, start, stop, what):
    first = max(int(numpy.searchsorted(times, start, side="right")) - 1, 0)
    last = min(int(numpy.searchsorted(times, stop, side="left")), len(times) - 1)
    steps = numpy.diff(times[first:last + 1])
    if len(steps) == 0:
        raise MeasureError(f"{what} holds no step between {start:g} s and {stop:g} s")
    worst = int(numpy.argmax(steps))
    if steps[worst] > LONGEST_STEP:
        raise MeasureError(f"{what} steps {steps[worst] * 1e12:.3f} ps at t = {times[first + worst]:.6g} s, "
                           f"over the {LONGEST_STEP * 1e12:g} ps that the resampling allows")


def amplitudes(table, start, stop, what):
    times = table["time"]
    tolerance = STEP / 1000
    if times[0] > start + tolerance or times[-1] < stop - tolerance:
        raise MeasureError(f"{what} runs from {times[0]:.6g} s to {times[-1]:.6g} s, "
                           f"outside the window {start:.6g} s to {stop:.6g} s")
    check_steps(times, start, stop, what)
    count = round((stop - start) / STEP)
    intermediate = resample(times, twotone.signal(table, "v(ifp)", "v(ifn)"), start, count)
    rf_pin = resample(times, twotone.signal(table, "v(rfpin)"), start, count)
    output = twotone.amplitude(intermediate, STEP, IF)
    source = twotone.amplitude(rf_pin, STEP, RF)
    if source == 0:
        raise MeasureError(f"{what} has a zero RF pin amplitude at {RF:g} Hz")
    return output, source


def decibels(output, source):
    return -math.inf if output == 0 else 20 * math.log10(output / source)


# PD EDGES

def crossing(times, values, index, level):
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


def pd_edges(table):
    times = table["time"]
    pd = twotone.signal(table, "v(pd)")
    if not pd[0] > 0:
        raise MeasureError(f"v(pd) starts at {pd[0]:.4g} V, so the run does not start in power-down")
    level = pd[0] / 2
    below = pd < level

    falls = numpy.flatnonzero(~below[:-1] & below[1:])
    if len(falls) == 0:
        raise MeasureError(f"v(pd) never falls through {level:.4g} V, half its starting value")
    fall = crossing(times, pd, falls[0], level)

    rises = numpy.flatnonzero(below[:-1] & ~below[1:])
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasureError(f"v(pd) does not rise through {level:.4g} V after its fall at {fall * 1e9:.4f} ns")
    return fall, crossing(times, pd, rises[0], level)


# GAINS

def window_gains(table, fall, rise):
    count = math.floor((rise - fall) / WINDOW + 1e-9)
    gains = []
    for index in range(count):
        start = fall + index * WINDOW
        what = f"the wake run's window at {(start - fall) * 1e9:.0f} ns after the PD fall"
        gains.append(decibels(*amplitudes(table, start, start + WINDOW, what)))
    return gains


def settled_gain(table):
    require(table, SETTLED_COLUMNS, "settled")
    times = table["time"]
    stop = times[-1]
    start = stop - SETTLED_WINDOWS * WINDOW
    if times[0] > start + STEP / 1000:
        raise MeasureError(f"the settled run covers {(stop - times[0]) * 1e9:.3f} ns, "
                           f"short of its last {SETTLED_WINDOWS} windows of {WINDOW * 1e9:g} ns")

    outputs = []
    gains = []
    for index in range(SETTLED_WINDOWS):
        begin = start + index * WINDOW
        output, source = amplitudes(table, begin, begin + WINDOW, "the settled run")
        outputs.append(output)
        gains.append(decibels(output, source))

    if min(outputs) < STARTED_VOLTS:
        raise MeasureError(f"the settled run's IF amplitude falls to {min(outputs) * 1e3:.3f} mV, "
                           f"under the {STARTED_VOLTS * 1e3:g} mV of a block that started")
    span = max(gains) - min(gains)
    if span > SETTLED_DB:
        raise MeasureError(f"the settled run's last {SETTLED_WINDOWS} windows span {span:.4f} dB, "
                           f"more than {SETTLED_DB:g} dB")
    return float(numpy.mean(gains))


# WAKE TIME

def wake_time(gains, settled):
    if not gains:
        raise MeasureError("no whole window between the PD fall and the PD rise")
    outside = [abs(gain - settled) > BAND_DB for gain in gains]
    if not outside[0]:
        raise MeasureError(f"the first window after the PD fall reads {gains[0]:.4f} dB, within {BAND_DB:g} dB of "
                           f"the settled {settled:.4f} dB, so the run did not start from power-down")
    last = max(index for index, away in enumerate(outside) if away)
    return (last + 1) * WINDOW


def check_settled_end(gains, settled):
    if len(gains) < SETTLED_WINDOWS + 1:
        raise MeasureError(f"{len(gains)} whole windows between the PD fall and the PD rise, "
                           f"at least {SETTLED_WINDOWS + 1} are needed")
    worst = max(gains[-SETTLED_WINDOWS:], key=lambda gain: abs(gain - settled))
    if abs(worst - settled) > SETTLED_DB:
        raise MeasureError(f"a window of the last {SETTLED_WINDOWS} before the PD rise reads {worst:.4f} dB, "
                           f"{worst - settled:+.4f} dB from the settled {settled:.4f} dB, more than {SETTLED_DB:g} dB")


# END POINT

def end_point(table, devices, rise):
    times = table["time"]
    bases = []
    for group in devices.npn:
        if scan.vector(group.base) is not None and group.base not in bases:
            bases.append(group.base)
    if not bases:
        raise MeasureError("the device table has no npn13G2 base off ground")

    after = times > rise
    away = {}
    for net in bases:
        values = scan.node(table, net)
        means = scan.period_means(times, values)
        away[net] = abs(means - values[0])
    judged = after & ~numpy.isnan(away[bases[0]])
    if not judged.any():
        raise MeasureError(f"the run holds no whole LO period after the PD rise at {rise * 1e9:.4f} ns")

    # last period outside
    outside = numpy.zeros(len(times), dtype=bool)
    for net in bases:
        outside |= judged & (away[net] > END_VOLTS)
    last = numpy.flatnonzero(judged)[-1]
    if outside[last]:
        net = max(bases, key=lambda name: away[name][last])
        raise MeasureError(f"the base v({net}) averages {away[net][last] * 1e3:.3f} mV from its power-down value "
                           f"over the last whole LO period, so the run ends short of the "
                           f"{END_VOLTS * 1e3:g} mV end point")
    if not outside.any():
        return 0.0
    period = 1 / scan.LO
    index = numpy.flatnonzero(outside)[-1]
    return (math.floor(times[index] / period + 1e-6) + 1) * period - rise


# PRECHARGE MARGIN

def precharge_window(table, fall):
    times = table["time"]
    precharging = twotone.signal(table, "v(xdut.precharging)")
    after = times >= fall
    peak = float(precharging[after].max()) if after.any() else -math.inf
    if peak < PRECHARGING_VOLTS:
        raise MeasureError(f"v(xdut.precharging) reaches {peak:.4g} V after the PD fall, under the "
                           f"{PRECHARGING_VOLTS:g} V of a window that opened")
    level = peak / 2
    high = precharging > level
    opens = numpy.flatnonzero(after[1:] & ~high[:-1] & high[1:])
    if len(opens) == 0:
        raise MeasureError("v(xdut.precharging) is high at the PD fall, so the window did not open on it")
    closes = numpy.flatnonzero(high[:-1] & ~high[1:])
    closes = closes[closes > opens[0]]
    if len(closes) == 0:
        raise MeasureError(f"the precharge window opens at {crossing(times, precharging, opens[0], level) * 1e9:.4f} ns "
                           f"and does not close within the run")
    return crossing(times, precharging, closes[0], level)


def precharge_margin(table, fall):
    require(table, PRECHARGE_COLUMNS, "wake")
    close = precharge_window(table, fall)
    times = table["time"]
    judged = (times >= fall) & (times <= close)
    margin = twotone.signal(table, "v(q3_on)") - twotone.signal(table, "v(xdut.a)")
    index = numpy.flatnonzero(judged)[int(numpy.argmin(margin[judged]))]
    return scan.Figure("precharge_margin_v", float(margin[index]), None, float(times[index]))


# MEASUREMENTS

def measure(wake, settled, devices):
    require(wake, WAKE_COLUMNS, "wake")
    fall, rise = pd_edges(wake)
    gains = window_gains(wake, fall, rise)
    reference = settled_gain(settled)
    wake_seconds = wake_time(gains, reference)
    check_settled_end(gains, reference)
    end_seconds = end_point(wake, devices, rise)
    margin = precharge_margin(wake, fall)
    return ([scan.Figure("t_wake_ns", wake_seconds * 1e9, None, fall + wake_seconds)]
            + scan.scan(wake, devices)
            + [scan.Figure("t_end_ns", end_seconds * 1e9, None, rise + end_seconds), margin])


def measure_abort(wake, devices):
    require(wake, WAKE_COLUMNS, "wake")
    _, rise = pd_edges(wake)
    end_seconds = end_point(wake, devices, rise)
    return scan.scan(wake, devices) + [scan.Figure("t_end_ns", end_seconds * 1e9, None, rise + end_seconds)]
