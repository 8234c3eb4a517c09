import math
from dataclasses import dataclass

from pismo.errors import ParameterError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


@dataclass(frozen=True)
class Stage:
    input_resistance: float
    transconductance: float
    linear: float
    cubic: float
    iip3_volts: float
    iip3_dbm: float


def thermal_voltage(celsius=27.0):
    if not celsius > -KELVIN:
        raise ParameterError("celsius", f"must lie above absolute zero, got {celsius}")
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def positive(parameter, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ParameterError(parameter, f"must be a positive number, got {value!r}")
    return float(value)


def not_negative(parameter, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
        raise ParameterError(parameter, f"must be zero or a positive number, got {value!r}")
    return float(value)


def available_dbm(amplitude, source):
    if math.isinf(amplitude):
        return math.inf
    return 10 * math.log10(amplitude**2 / (8 * source) / 1e-3)


def intercept_volts(linear, cubic):
    # The source voltage is a series in the output, E = A1 x + A3 x^3. Its inverse has
    # b1 = 1/A1 and b3 = -A3/A1^4, so the intercept sqrt(4/3 |b1/b3|) is sqrt(4/3 A1^3/|A3|).
    if cubic == 0:
        return math.inf
    return math.sqrt(4 / 3 * linear**3 / abs(cubic))


# GILBERT RF STAGE

def gilbert(tail, degeneration, source, celsius=27.0, beta=math.inf):
    tail = positive("tail", tail)
    degeneration = not_negative("degeneration", degeneration)
    source = positive("source", source)
    beta = positive("beta", beta)
    thermal = thermal_voltage(celsius)

    # Base current through the source adds to the emitter resistance.
    emitter = degeneration + source / (2 * (beta + 1))
    linear = 2 * thermal + emitter * tail
    cubic = 2 * thermal / 3

    alpha = beta / (beta + 1)
    volts = intercept_volts(linear, cubic)
    return Stage(
        input_resistance=2 * (beta + 1) * (degeneration + 2 * thermal / tail),
        transconductance=alpha * tail / linear,
        linear=linear / tail,
        cubic=cubic / tail**3,
        iip3_volts=volts,
        iip3_dbm=available_dbm(volts, source),
    )


# MICROMIXER RF STAGE

def micromixer_cubic(ratio):
    # RE Iq/VT carries rounding error, so a ratio within 1e-12 of the null is the null.
    if math.isclose(ratio, 0.5, rel_tol=1e-12):
        return 0.0
    return (2 * ratio - 1) / (48 * (ratio + 1))


def micromixer(quiescent, degeneration, source, celsius=27.0):
    quiescent = positive("quiescent", quiescent)
    degeneration = not_negative("degeneration", degeneration)
    source = positive("source", source)
    thermal = thermal_voltage(celsius)
    ratio = degeneration * quiescent / thermal

    # Source voltage over VT as a series in x = (I3 - I1)/Iq.
    linear = (1 + ratio) / 2 + source * quiescent / thermal
    cubic = micromixer_cubic(ratio)

    volts = thermal * intercept_volts(linear, cubic)
    input_resistance = (degeneration + thermal / quiescent) / 2
    return Stage(
        input_resistance=input_resistance,
        transconductance=1 / (source + input_resistance),
        linear=thermal * linear / quiescent,
        cubic=thermal * cubic / quiescent**3,
        iip3_volts=volts,
        iip3_dbm=available_dbm(volts, source),
    )


# CASCADE

def cascade(first_dbm, gain_db, second_dbm):
    # Intercepts add as inverse powers, the second one referred back through the first gain.
    total = 0.0
    if not math.isinf(first_dbm):
        total += 10 ** (-first_dbm / 10)
    if not math.isinf(second_dbm):
        total += 10 ** ((gain_db - second_dbm) / 10)
    if total == 0:
        return math.inf
    return -10 * math.log10(total)
