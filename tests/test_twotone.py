import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from pismo.measure.twotone import MeasureError, amplitude, floor, intercept, read_waveform, signal, window

CASES = Path(__file__).parent / "cases"

FA = 20.0e9
FB = 20.1e9
STEP = 0.25e-12
START = 5e-9
STOP = 15e-9
COUNT = 40000


def tones(*parts, start=START, count=COUNT):
    times = start + numpy.arange(count) * STEP
    total = numpy.zeros(count)
    for level, frequency, phase in parts:
        total += level * numpy.cos(2 * numpy.pi * frequency * times + phase)
    return total


def write_waveform(path, times, columns):
    lines = [" time" + "".join(f"  {name}" for name in columns)]
    values = numpy.column_stack([times, *columns.values()])
    lines += [" " + "  ".join(f"{number: .12e}" for number in row) for row in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_waveform(path):
    # a1 = 1 and a3 = -1/3 put the intercept at A^2 = 4/3 * |1 / (-1/3)| = 4 V^2, so 2 V.
    # Each tone then brings 4 / (8 * 50) W = 10 mW, which is 10 dBm.
    # The drive of A = 10 mV brings 1e-4 / 400 W = 0.25 uW a tone, -36.02 dBm.
    # Its compression term (9/4) * (1/3) * 1e-6 V is 7.5e-5 of a1 A, under 0.001 dB.
    times = numpy.arange(60001) * STEP
    drive = 0.01 * (numpy.cos(2 * numpy.pi * FA * times) + numpy.cos(2 * numpy.pi * FB * times))
    return write_waveform(path, times, {"v(in)": drive, "v(out)": drive - drive ** 3 / 3})


HAND_INPUT_DBM = 10 * math.log10(0.01 ** 2 / (8 * 50) / 1e-3)
HAND_IIP3_DBM = 10.0


def test_hand_case_gives_the_intercept(tmp_path):
    table = read_waveform(hand_waveform(tmp_path / "hand.txt"))
    samples, step = window(table["time"], signal(table, "v(out)"), START, STOP)
    result = intercept(samples, step, (FA, FB), HAND_INPUT_DBM)
    assert len(samples) == COUNT
    assert result.iip3_dbm == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert result.floor_margin_db > 100


def test_amplitude_of_a_known_tone():
    samples = tones((0.3, FA, 1.1), (0.2, FB, -0.4))
    assert amplitude(samples, STEP, FA) == pytest.approx(0.3)
    assert amplitude(samples, STEP, FB) == pytest.approx(0.2)


def test_signal_takes_a_difference(tmp_path):
    table = read_waveform(hand_waveform(tmp_path / "hand.txt"))
    assert numpy.allclose(signal(table, "v(out)", "v(in)"), -table["v(in)"] ** 3 / 3, atol=1e-12)


@pytest.mark.parametrize("low, high", [(1e-5, 1e-6), (1e-6, 1e-5)])
def test_the_worse_product_is_reported(low, high):
    # A 0.1 V fundamental stands 80 dB over a 1e-5 V product, which puts that intercept 40 dB above the input.
    # Over a 1e-6 V product it stands 100 dB, 50 dB above the input.
    samples = tones((0.1, FA, 0), (0.1, FB, 0), (low, 2 * FA - FB, 0), (high, 2 * FB - FA, 0))
    result = intercept(samples, STEP, (FA, FB), -30.0)
    assert result.iip3_low_dbm == pytest.approx(-30.0 + (-20 - 20 * math.log10(low)) / 2)
    assert result.iip3_high_dbm == pytest.approx(-30.0 + (-20 - 20 * math.log10(high)) / 2)
    assert result.iip3_dbm == min(result.iip3_low_dbm, result.iip3_high_dbm)
    assert result.iip3_dbm == pytest.approx(10.0)


def test_a_mixer_counts_the_lo_among_the_generators():
    # RF at 20.0 and 20.1 GHz beat with an 18 GHz LO down to 2.0 and 2.1 GHz, and the LO leaks through.
    samples = tones((0.1, 2.0e9, 0), (0.1, 2.1e9, 0), (1e-5, 1.9e9, 0), (1e-5, 2.2e9, 0), (0.05, 18e9, 0))
    result = intercept(samples, STEP, (2.0e9, 2.1e9), -30.0, generators=(FA, FB, 18e9))
    assert result.iip3_dbm == pytest.approx(10.0)


def test_a_product_outside_the_generators_fails():
    samples = tones((0.1, 2.0e9, 0), (0.1, 2.1e9, 0), (1e-5, 1.9e9, 0), (1e-5, 2.2e9, 0))
    with pytest.raises(MeasureError, match="no mixing product of the generators"):
        intercept(samples, STEP, (2.0e9, 2.1e9), -30.0, generators=(FA, FB))


# FLOOR RULE

BAND = (25e9, 35e9)
FLOOR = 1e-7


def floored(low_db, high_db=None):
    # Every bin of 25 to 35 GHz is empty of products up to order 9, so each gets a tone of FLOOR and the RMS is FLOOR.
    high_db = low_db if high_db is None else high_db
    low = FLOOR * 10 ** (low_db / 20)
    high = FLOOR * 10 ** (high_db / 20)
    parts = [(0.1, FA, 0), (0.1, FB, 0), (low, 2 * FA - FB, 0), (high, 2 * FB - FA, 0)]
    parts += [(FLOOR, index * 1e8, 0.37 * index) for index in range(250, 351)]
    return tones(*parts)


def test_the_floor_is_the_rms_of_the_empty_bins():
    assert floor(floored(30), STEP, (FA, FB), BAND) == pytest.approx(FLOOR, rel=1e-6)


def test_a_product_19_db_above_the_floor_fails():
    with pytest.raises(MeasureError, match="19.00 dB above the floor"):
        intercept(floored(19), STEP, (FA, FB), -30.0, band=BAND)


def test_a_product_21_db_above_the_floor_passes():
    result = intercept(floored(21), STEP, (FA, FB), -30.0, band=BAND)
    assert result.floor_margin_db == pytest.approx(21, abs=1e-4)


@pytest.mark.parametrize("low_db, high_db", [(19, 30), (30, 19)])
def test_the_weaker_product_19_db_above_the_floor_fails(low_db, high_db):
    with pytest.raises(MeasureError, match="19.00 dB above the floor"):
        intercept(floored(low_db, high_db), STEP, (FA, FB), -30.0, band=BAND)


@pytest.mark.parametrize("low_db, high_db", [(21, 30), (30, 21)])
def test_the_weaker_product_sets_the_floor_margin(low_db, high_db):
    result = intercept(floored(low_db, high_db), STEP, (FA, FB), -30.0, band=BAND)
    assert result.floor_margin_db == pytest.approx(21, abs=1e-4)


def test_a_floor_needs_16_empty_bins():
    with pytest.raises(MeasureError, match="15 empty bins"):
        floor(floored(30), STEP, (FA, FB), (25e9, 26.4e9))


def test_a_zero_product_fails():
    with pytest.raises(MeasureError, match="2fa - fb has zero amplitude"):
        intercept(numpy.zeros(COUNT), STEP, (FA, FB), -30.0)


# WINDOW

def test_a_window_one_step_short_of_whole_periods_fails():
    times = START + numpy.arange(COUNT + 1) * STEP
    samples, step = window(times, tones((0.1, FA, 0), (0.1, FB, 0), count=COUNT + 1), START, STOP - STEP)
    with pytest.raises(MeasureError, match="not a whole number"):
        intercept(samples, step, (FA, FB), -30.0)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_a_tone_just_off_a_whole_number_of_periods(sense, offset, passes):
    # FA makes 200 periods in the window, so a shift of offset / 200 of FA moves it offset periods off its bin.
    periods = FA * COUNT * STEP
    assert periods == pytest.approx(200)
    frequency = FA * (1 + sense * offset / periods)
    samples = tones((0.3, FA, 0))
    if passes:
        assert amplitude(samples, STEP, frequency) == pytest.approx(0.3)
    else:
        with pytest.raises(MeasureError, match=f"makes {200 + sense * offset:.6f} periods .* not a whole number"):
            amplitude(samples, STEP, frequency)


def test_a_file_ending_one_step_early_fails():
    times = START + numpy.arange(COUNT) * STEP
    with pytest.raises(MeasureError, match="short of the window's stop"):
        window(times, tones((0.1, FA, 0)), START, STOP)


def test_a_window_of_part_of_a_step_fails():
    times = START + numpy.arange(COUNT + 1) * STEP
    with pytest.raises(MeasureError, match="not a whole number of samples"):
        window(times, numpy.zeros(COUNT + 1), START, STOP - STEP / 2)


def test_an_uneven_time_step_fails():
    table = read_waveform(CASES / "twotone_uneven.txt")
    with pytest.raises(MeasureError, match="not uniform: 2.6e-13 s at t = 5e-13 s"):
        window(table["time"], signal(table, "v(out)"), 0, 1e-12)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("shift, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_a_step_just_past_the_uniform_tolerance_fails(sense, shift, passes):
    # Moving one sample lengthens one step and shortens the next by as much, so the mean step stays STEP.
    times = START + numpy.arange(COUNT + 1) * STEP
    times[COUNT // 2] += sense * shift * STEP
    values = tones((0.1, FA, 0), count=COUNT + 1)
    if passes:
        samples, step = window(times, values, START, STOP)
        assert len(samples) == COUNT
        assert step == pytest.approx(STEP)
    else:
        with pytest.raises(MeasureError, match="the time step is not uniform"):
            window(times, values, START, STOP)


# WAVEFORM FILE

def test_a_missing_column_fails():
    table = read_waveform(CASES / "twotone_uneven.txt")
    with pytest.raises(MeasureError, match=r"no column v\(in\)"):
        signal(table, "v(out)", "v(in)")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: no waveform file"):
        read_waveform(tmp_path / "absent.txt")


def test_the_garbled_case_fails():
    with pytest.raises(MeasureError, match="twotone_garbled.txt line 4: 'overflow' is not a number"):
        read_waveform(CASES / "twotone_garbled.txt")


@pytest.mark.parametrize("text, words", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    ("0 1\n1e-12 2\n", "line 1: no header"),
    ("v(out) time\n0 1\n1e-12 2\n", "the first vector is v\\(out\\)"),
    ("time v(out)\n0 1\n1e-12\n", "line 3: 1 fields where the header names 2"),
    ("time v(out)\n0 1\n1e-12 nan\n", "line 3: 'nan' is not a number"),
    ("time v(out)\n0 1\n", "1 rows of samples"),
    ("time v(out)\n0 1\n1e-12 2\n1e-12 3\n", "line 4: the time 1e-12 s does not increase"),
])
def test_garbled_waveforms_fail(tmp_path, text, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_waveform(path)


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "pismo.measure.twotone", *map(str, arguments),
                           "--window", "5e-9", "15e-9", "--tones", "20e9", "20.1e9",
                           "--input-dbm", str(HAND_INPUT_DBM)], capture_output=True, text=True)


def test_the_command_prints_the_intercept(tmp_path):
    result = command(hand_waveform(tmp_path / "hand.txt"), "--plus", "v(out)", "--prefix", "hand")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["hand_iip3_dbm"]) == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert float(lines["hand_fundamental_low_db"]) == pytest.approx(-40, abs=0.01)
    assert "hand_floor_margin_db" in lines


def test_the_command_fails_on_a_garbled_file():
    result = command(CASES / "twotone_garbled.txt", "--plus", "v(out)")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("twotone: ")
    assert "'overflow' is not a number" in result.stderr


def test_the_command_fails_on_a_file_that_is_not_utf_8(tmp_path):
    path = tmp_path / "latin.txt"
    path.write_bytes(b" time v(out)\n 0 1\n 1e-12 \xb52\n")
    result = command(path, "--plus", "v(out)")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("twotone: ")
    assert f"{path}: not UTF-8 text" in result.stderr
    assert "Traceback" not in result.stderr
