import importlib.util
import math
import subprocess
from pathlib import Path

import numpy
import pytest

from pismo.measure.twotone import MeasureError, phasor

from post_script import run_post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "micromixer" / "twotone.py"
CASES = Path(__file__).parent / "cases"

STEP = 0.25e-12
SAMPLES = 60001
SETTLED = 20000
WINDOW_SAMPLES = 40000
INPUT_DBM = -25.0

spec = importlib.util.spec_from_file_location("twotone_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# SYNTHETIC BENCH OUTPUT

# The IF path is c (u - u^3 / 3) with u = B (cos 1.0 GHz + cos 1.1 GHz), a1 = c and a3 = -c/3.
# Its intercept lies at B^2 = 4/3 |a1 / a3| = 4 V^2, and B^2 = 4e-3 V^2 stands 30 dB under it.
# Taking that drive as -25 dBm a tone puts IIP3 at +5 dBm. Compression lowers the fundamental
# to c (B - 0.75 B^3), which moves the intercept to 4.987 dBm.
SWING = math.sqrt(4e-3)
SCALE = 2.0
HAND_IIP3_DBM = 5.0

# The IF fundamental is 2 (0.063246 - 0.75 * 0.000253) = 0.12611 V over 0.02 V at the pin, 6.3056 or 15.995 dB.
RF_AMPLITUDE = 0.02
HAND_GAIN_DB = 15.995

# Each IM3 product is c B^3 / 4 = 2 * 0.000253 / 4 = 1.2649e-4 V.
PRODUCT = SCALE * SWING ** 3 / 4

# The LO stands 0.3 V across its pins and 0.3 mV across the IF pins, 60 dB apart.
LO_AMPLITUDE = 0.3
LO_LEAK = 3e-4
HAND_LO_IF_DB = 60.0

HAND_ICC_MA = 4.2


def cosine(amplitude, frequency, phase=0.0):
    times = numpy.arange(SAMPLES) * STEP
    return amplitude * numpy.cos(2 * numpy.pi * frequency * times + phase)


def flat_floor(level, seed=7):
    # Give every bin of the window the same peak amplitude, apart from the IF tones, their products and the LO.
    phases = numpy.random.default_rng(seed).random(WINDOW_SAMPLES // 2 + 1)
    spectrum = level * WINDOW_SAMPLES / 2 * numpy.exp(2j * numpy.pi * phases)
    spectrum[0] = 0
    spectrum[-1] = level * WINDOW_SAMPLES
    for frequency in (0.9e9, 1.0e9, 1.1e9, 1.2e9, 19.0e9):
        spectrum[round(frequency * WINDOW_SAMPLES * STEP)] = 0
    period = numpy.fft.irfft(spectrum, WINDOW_SAMPLES)
    return period[(numpy.arange(SAMPLES) - SETTLED) % WINDOW_SAMPLES]


def waveforms(impedance=40 - 15j, peaks=None, extra_low=0.0, extra_high=0.0, floor=1e-9):
    times = numpy.arange(SAMPLES) * STEP
    before = times < 5e-9
    peaks = peaks or {"q1": 1.1, "q2": 1.3, "q3": 1.2}

    # IF path
    drive = cosine(SWING, 1.0e9) + cosine(SWING, 1.1e9)
    intermediate = SCALE * (drive - drive ** 3 / 3)
    intermediate += cosine(extra_low, 0.9e9) + cosine(extra_high, 1.2e9)
    intermediate += cosine(LO_LEAK, 19.0e9, 0.4) + flat_floor(floor)

    # RF pin and its source current
    current = numpy.zeros(SAMPLES)
    rf_pin = numpy.zeros(SAMPLES)
    for frequency, phase in [(20.0e9, 0.3), (20.1e9, -1.2)]:
        voltage = RF_AMPLITUDE * numpy.exp(1j * phase)
        rf_pin += cosine(abs(voltage), frequency, numpy.angle(voltage))
        current += cosine(abs(voltage / impedance), frequency, numpy.angle(voltage / impedance))

    # Supply current settles from 10 mA, and its ripple holds whole periods in the window.
    supply = -(HAND_ICC_MA + cosine(0.5, 2.0e9)) * 1e-3
    supply[before] = -10e-3

    table = {
        "time": times,
        "v(ifp)": 2.6 + intermediate / 2,
        "v(ifn)": 2.6 - intermediate / 2,
        "v(rfpin)": 0.9 + rf_pin,
        "i(vrf)": current,
        "i(vcc)": supply,
        "v(lop)": 2.4 + cosine(LO_AMPLITUDE / 2, 19.0e9, 1.0),
        "v(lon)": 2.4 - cosine(LO_AMPLITUDE / 2, 19.0e9, 1.0),
    }

    # Each device peaks on a 1 GHz cosine at whole nanoseconds, and every one passes 2.5 V before the window.
    for name, peak in peaks.items():
        voltage = peak - 0.2 + cosine(0.2, 1.0e9)
        voltage[100] = 2.5
        table[f"vce_{name}"] = voltage
    return table


def figures(table, input_dbm=INPUT_DBM):
    found, device = bench.measure(table, input_dbm)
    return dict(found), device


def write(path, table):
    header = "time" + "".join(f" {name}" for name in table if name != "time")
    numpy.savetxt(path, numpy.column_stack(list(table.values())), fmt="% .12e", header=header, comments=" ")
    return path


# FIGURES AGAINST HAND VALUES

def test_supply_current_is_the_window_mean():
    found, _ = figures(waveforms())
    assert found["icc_ma"] == pytest.approx(HAND_ICC_MA, abs=1e-9)


def test_gain_is_the_if_tone_over_the_rf_pin():
    found, _ = figures(waveforms())
    assert found["gain_db"] == pytest.approx(HAND_GAIN_DB, abs=0.001)
    fundamental = SCALE * (SWING - 0.75 * SWING ** 3)
    assert found["gain_db"] == pytest.approx(20 * math.log10(fundamental / RF_AMPLITUDE), abs=1e-9)


def test_polynomial_path_gives_the_intercept():
    found, _ = figures(waveforms())
    assert found["iip3_dbm"] == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert found["iip3_low_dbm"] == pytest.approx(found["iip3_high_dbm"], abs=1e-6)
    assert found["floor_margin_db"] == pytest.approx(20 * math.log10(PRODUCT / 1e-9), abs=0.01)


@pytest.mark.parametrize("side", ["low", "high"])
def test_the_worse_product_is_reported(side):
    # A second product of the same size and phase doubles one IM3 tone, 3.01 dB off that intercept.
    doubled = {f"extra_{side}": -PRODUCT}
    found, _ = figures(waveforms(**doubled))
    other = "high" if side == "low" else "low"
    assert found[f"iip3_{side}_dbm"] == pytest.approx(found[f"iip3_{other}_dbm"] - 10 * math.log10(2), abs=0.01)
    assert found["iip3_dbm"] == found[f"iip3_{side}_dbm"]


def test_lo_leak_is_the_lo_over_the_if_at_19_ghz():
    found, _ = figures(waveforms())
    assert found["lo_if_db"] == pytest.approx(HAND_LO_IF_DB, abs=1e-6)


@pytest.mark.parametrize("impedance", [40 - 15j, 40 + 15j])
def test_rf_port_impedance_keeps_its_sign(impedance):
    found, _ = figures(waveforms(impedance=impedance))
    assert found["rf_port_real_ohm"] == pytest.approx(impedance.real, abs=1e-6)
    assert found["rf_port_imag_ohm"] == pytest.approx(impedance.imag, abs=1e-6)


@pytest.mark.parametrize("peaks, device", [
    ({"q1": 1.5, "q2": 1.2, "qc2": 1.1}, "q1"),
    ({"q1": 1.1, "q2": 1.2, "qc2": 1.5}, "qc2"),
    ({"qa": 1.45, "qb": 1.44}, "qa"),
    ({"qa": 1.44, "qb": 1.45}, "qb"),
])
def test_vce_maximum_names_its_device(peaks, device):
    found, named = figures(waveforms(peaks=peaks))
    assert named == device
    assert found["vce_max_v"] == pytest.approx(peaks[device], abs=1e-12)


def test_phasor_of_a_known_tone():
    samples = cosine(0.3, 20.0e9, 0.7)[SETTLED:SETTLED + WINDOW_SAMPLES]
    assert phasor(samples, STEP, 20.0e9) == pytest.approx(0.3 * numpy.exp(0.7j * 1), abs=1e-12)


# FLOOR RULE

def test_a_product_just_under_20_db_above_the_floor_fails():
    with pytest.raises(MeasureError, match="19.90 dB above the floor"):
        figures(waveforms(floor=PRODUCT / 10 ** (19.9 / 20)))


def test_a_product_just_over_20_db_above_the_floor_passes():
    found, _ = figures(waveforms(floor=PRODUCT / 10 ** (20.1 / 20)))
    assert found["floor_margin_db"] == pytest.approx(20.1, abs=1e-3)


# REFUSED INPUT

def test_a_window_one_sample_short_fails():
    table = {name: values[:-1] for name, values in waveforms().items()}
    with pytest.raises(MeasureError, match="short of the window's stop"):
        figures(table)


def test_a_step_that_splits_the_window_fails():
    table = waveforms()
    table["time"] = table["time"] * 1.2
    with pytest.raises(MeasureError, match="not a whole number of samples"):
        figures(table)


def test_a_missing_column_fails():
    table = waveforms()
    del table["i(vrf)"]
    with pytest.raises(MeasureError, match=r"no column i\(vrf\)"):
        figures(table)


def test_no_device_column_fails():
    table = {name: values for name, values in waveforms().items() if not name.startswith("vce_")}
    with pytest.raises(MeasureError, match="no vce_NAME column"):
        figures(table)


def test_a_zero_amplitude_fails():
    with pytest.raises(MeasureError, match="the RF pin at 20 GHz has a zero amplitude"):
        bench.ratio_db(0.1, 0.0, "the RF pin at 20 GHz")


# COMMAND LINE

def run(*arguments, folder=None):
    return run_post_script(SCRIPT, *arguments, folder=folder)


def test_signoff_run_prints_every_figure(tmp_path):
    write(tmp_path / "twotone.txt", waveforms())
    done = run("--input-dbm", "-25", "twotone.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "# vce_max_device = q2" in lines
    printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert list(printed) == ["icc_ma", "gain_db", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "floor_margin_db",
                             "vce_max_v", "lo_if_db", "rf_port_real_ohm", "rf_port_imag_ohm"]
    assert float(printed["icc_ma"]) == pytest.approx(HAND_ICC_MA, abs=1e-4)
    assert float(printed["gain_db"]) == pytest.approx(HAND_GAIN_DB, abs=0.001)
    assert float(printed["iip3_dbm"]) == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert float(printed["vce_max_v"]) == pytest.approx(1.3, abs=1e-4)
    assert float(printed["lo_if_db"]) == pytest.approx(HAND_LO_IF_DB, abs=1e-4)
    assert float(printed["rf_port_real_ohm"]) == pytest.approx(40, abs=1e-4)
    assert float(printed["rf_port_imag_ohm"]) == pytest.approx(-15, abs=1e-4)


def refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("twotone bench: ")
    assert words in done.stderr


def test_a_missing_file_fails(tmp_path):
    refused(run("--input-dbm", "-25", "twotone.txt", folder=tmp_path), "twotone.txt: no waveform file")


def test_a_missing_column_file_fails():
    refused(run("--input-dbm", "-25", CASES / "twotone_bench_no_lon.txt"), "no column v(lon)")


def test_a_garbled_line_fails():
    refused(run("--input-dbm", "-25", CASES / "twotone_bench_garbled.txt"),
            "twotone_bench_garbled.txt line 3: '-4.1e-03x' is not a number")


def test_a_file_one_sample_short_fails(tmp_path):
    table = {name: values[:-1] for name, values in waveforms().items()}
    refused(run("--input-dbm", "-25", write(tmp_path / "short.txt", table)), "short of the window's stop")


def test_a_failed_floor_margin_prints_nothing(tmp_path):
    write(tmp_path / "twotone.txt", waveforms(floor=PRODUCT / 10 ** (19.9 / 20)))
    refused(run("--input-dbm", "-25", "twotone.txt", folder=tmp_path), "19.90 dB above the floor")


# NGSPICE AGAINST THE CONTRACT

def drive():
    one = "cos(6.283185307e9 * time)"
    other = "cos(6.9115038378e9 * time)"
    return f"(0.0632456 * ({one} + {other}))"


# Write the cube as a product, since this ngspice evaluates u^3 in a B source as |u|^3.
CONTRACT_DECK = f"""twotone contract
vtone1 middle 0 dc 0 sin(0 0.035566 20e9)
vtone2 gen middle dc 0 sin(0 0.035566 20.1e9)
rsource gen meter 50
vrf meter rfpin 0
rin rfpin inner 40
cin inner 0 530.516f
vcc vcc 0 3.3
rsupply vcc 0 785.714
bif ifp 0 v = 2.6 + {drive()} - {drive()} * {drive()} * {drive()} / 3 + 1.5e-4 * cos(1.1938052083e11 * time)
rif ifp 0 1k
vifn ifn 0 2.6
vlop lop 0 dc 2.4 sin(2.4 0.15 19e9)
vlon lon 0 dc 2.4 sin(2.4 -0.15 19e9)
.control
tran 0.25p 15n 0 0.25p
linearize
let vce_q1 = v(ifp) - v(lop)
let vce_q2 = v(vcc) - v(rfpin)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(ifp) v(ifn) v(rfpin) i(vrf) i(vcc) v(lop) v(lon) vce_q1 vce_q2
.endc
.end
"""


def test_ngspice_output_gives_the_hand_figures(tmp_path):
    # The RF source has an EMF of 0.035566 V a tone, 0.035566^2 / (8 * 50) W = 3.162 uW or -25 dBm available.
    # 530.516 fF is -j15 ohm at 20 GHz, so the pin sees 40 - j15 ohm.
    # The pin's amplitude is 0.035566 * 42.720 / 91.241 = 0.016652 V.
    # The IF path is the polynomial above with c = 1, a fundamental of 0.063056 V, 3.7867 or 11.566 dB over the pin.
    # 3.3 V on 785.714 ohm draws 4.2 mA, and the LO's 0.3 V stands 66.02 dB over the 0.15 mV that leaks to the IF.
    # vce_q2 is 3.3 V minus the pin, which peaks near 3.3 + 2 * 0.016652 = 3.3333 V where the two tones meet.
    (tmp_path / "contract.sp").write_text(CONTRACT_DECK)
    simulated = subprocess.run(["ngspice", "-b", "contract.sp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=300)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr

    done = run("--input-dbm", "-25", "twotone.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["icc_ma"]) == pytest.approx(4.2, abs=1e-3)
    assert float(printed["gain_db"]) == pytest.approx(11.566, abs=0.01)
    assert float(printed["iip3_dbm"]) == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert float(printed["vce_max_v"]) == pytest.approx(3.3333, abs=1e-3)
    assert printed["# vce_max_device"] == "q2"
    assert float(printed["lo_if_db"]) == pytest.approx(66.02, abs=0.01)
    assert float(printed["rf_port_real_ohm"]) == pytest.approx(40, abs=0.05)
    assert float(printed["rf_port_imag_ohm"]) == pytest.approx(-15, abs=0.05)
