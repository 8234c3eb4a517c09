import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

from pismo.measure import scan, wakeup
from pismo.measure.twotone import MeasureError, amplitude

from post_script import run_post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "micromixer" / "startup.py"
STARTUP_DECK = ROOT / "benches" / "micromixer" / "startup.sp"
POWERDOWN_DECK = ROOT / "benches" / "micromixer" / "powerdown.sp"
CONFIGURATION = ROOT / "signoff" / "micromixer.toml"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("startup_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

RUNS = ("slow", "fast", "settled")
FILES = ("startup_slow.txt", "startup_fast.txt", "startup_settled.txt")
NETLIST = CASES / "scan_small.spice"
DEVICES = scan.read_devices(NETLIST)
SCAN_NAMES = ["vce_max_v", "veb_reverse_max_v", "hv_mos_max_v", "lv_mos_max_v"]


# SYNTHETIC RUNS

# The RF pin carries 17 mV at 20 GHz and the IF 53.6 mV at 1 GHz, 3.1529 or 9.9743 dB.
RF_VOLTS = 0.017
IF_VOLTS = 0.0536
HAND_GAIN_DB = 9.9743


def uneven_times(stop, longest, seed=11):
    # Steps between a fifth of the longest and the longest, ending on the stop and starting 50 ps before the window.
    steps = numpy.random.default_rng(seed).uniform(0.2, 1.0, int(2 * (bench.WINDOW + 50e-12) / longest) + 10) * longest
    times = stop - numpy.concatenate([[0], numpy.cumsum(steps)])
    times = times[times >= stop - bench.WINDOW - 50e-12]
    return times[::-1]


def table(gain_db=HAND_GAIN_DB, if_volts=None, stop=10.065e-6, longest=wakeup.LONGEST_STEP, emitter=0.1, base=0.9):
    times = uneven_times(stop, longest)
    output = RF_VOLTS * 10 ** (gain_db / 20) if if_volts is None else if_volts
    intermediate = output * numpy.cos(2 * numpy.pi * 1.0e9 * times + 0.4)
    intermediate += 2e-3 * numpy.cos(2 * numpy.pi * 19.0e9 * times)
    steady = numpy.ones(len(times))
    ripple = 1e-9 * numpy.cos(2 * numpy.pi * 19.0e9 * times)

    # Both npn13G2 groups of the case netlist conduct, and the MOS nodes stay at their levels.
    return {
        "time": times,
        "v(ifp)": 2.8 + intermediate / 2,
        "v(ifn)": 2.8 - intermediate / 2,
        "v(rfpin)": 0.9 + RF_VOLTS * numpy.cos(2 * numpy.pi * 20.0e9 * times - 1.1),
        "v(pd)": 0 * steady,
        "v(xdut.basea)": base * steady,
        "v(xdut.baseb)": base * steady,
        "v(xdut.emitter)": emitter * steady,
        "@q.xdut.xqa.qnpn13g2[ic]": 100e-6 * steady + ripple,
        "@q.xdut.xqb.qnpn13g2[ic]": 300e-6 * steady + ripple,
    }


def tables(slow=HAND_GAIN_DB, fast=HAND_GAIN_DB, settled=HAND_GAIN_DB):
    return {"slow": table(slow), "fast": table(fast, stop=165e-9), "settled": table(settled, stop=165e-9)}


def figures(found):
    return {figure.name: figure.value for figure in bench.measure(found, DEVICES) if isinstance(figure, scan.Figure)}


def write(path, found):
    header = "time" + "".join(f" {name}" for name in found if name != "time")
    numpy.savetxt(path, numpy.column_stack(list(found.values())), fmt="% .12e", header=header, comments=" ")
    return path


# FIGURES AGAINST HAND VALUES

def test_gain_is_the_if_tone_over_the_rf_pin():
    found = figures(tables())
    assert 20 * math.log10(IF_VOLTS / RF_VOLTS) == pytest.approx(HAND_GAIN_DB, abs=1e-4)
    for name in ("gain_db", "gain_fast_db", "gain_settled_db"):
        assert found[name] == pytest.approx(20 * math.log10(IF_VOLTS / RF_VOLTS), abs=0.01)


def test_figures_come_in_their_order():
    found = bench.measure(tables(slow=9.9, fast=10.0, settled=10.05), DEVICES)
    assert [figure.name for figure in found] == ["gain_db", "gain_fast_db", "gain_settled_db"] + SCAN_NAMES
    assert [figure.value for figure in found[:3]] == pytest.approx([9.9, 10.0, 10.05], abs=0.01)


def test_resampling_loses_under_0_05_db_on_the_fundamentals():
    # The steps reach the longest that the script allows, and the loss is measured against the exact tones.
    times = uneven_times(1e-6, wakeup.LONGEST_STEP, seed=5)
    start = times[-1] - bench.WINDOW
    count = round(bench.WINDOW / wakeup.STEP)
    losses = {}
    for frequency in (1.0e9, 19.0e9, 20.0e9):
        exact = numpy.cos(2 * numpy.pi * frequency * times + 0.7)
        samples = wakeup.resample(times, exact, start, count)
        losses[frequency] = 20 * math.log10(amplitude(samples, wakeup.STEP, frequency))
    assert all(abs(loss) < 0.05 for loss in losses.values()), losses

    # Linear interpolation over the same steps loses about 0.1 dB at 20 GHz, which the check must see.
    grid = start + wakeup.STEP * numpy.arange(count)
    linear = numpy.interp(grid, times, numpy.cos(2 * numpy.pi * 20.0e9 * times + 0.7))
    assert abs(20 * math.log10(amplitude(linear, wakeup.STEP, 20.0e9))) > 0.05


# DEVICE VOLTAGES

@pytest.mark.parametrize("slow_emitter, fast_emitter", [(0.1, 0.3), (0.3, 0.1)])
def test_scan_figures_are_the_worse_of_the_ramps(slow_emitter, fast_emitter):
    # A lower emitter raises VCE and lowers reverse VEB, so each figure comes from a different ramp.
    found = tables()
    found["slow"] = table(emitter=slow_emitter)
    found["fast"] = table(emitter=fast_emitter, stop=165e-9)
    result = {figure.name: figure for figure in bench.measure(found, DEVICES) if isinstance(figure, scan.Figure)}
    low, high = sorted((slow_emitter, fast_emitter))
    assert result["vce_max_v"].value == pytest.approx(2.8 + IF_VOLTS / 2 - low, abs=1e-3)
    assert result["veb_reverse_max_v"].value == pytest.approx(high - 0.9)
    assert result["lv_mos_max_v"].value == pytest.approx(0.9 - low)


def test_a_missing_scan_vector_names_the_run():
    found = tables()
    del found["fast"]["@q.xdut.xqb.qnpn13g2[ic]"]
    with pytest.raises(MeasureError, match=r"the fast run: no vector @q.xdut.xqb.qnpn13g2\[ic\]"):
        figures(found)


# AGREEMENT WITH THE SETTLED RUN

@pytest.mark.parametrize("run", ["slow", "fast"])
@pytest.mark.parametrize("sense", [1, -1])
def test_a_ramp_just_past_0_2_db_fails(run, sense):
    with pytest.raises(MeasureError, match=f"the {run} ramp's gain .* more than 0.2 dB"):
        figures(tables(**{run: HAND_GAIN_DB + sense * 0.21}))


@pytest.mark.parametrize("run", ["slow", "fast"])
@pytest.mark.parametrize("sense", [1, -1])
def test_a_ramp_just_inside_0_2_db_passes(run, sense):
    found = figures(tables(**{run: HAND_GAIN_DB + sense * 0.19}))
    name = "gain_db" if run == "slow" else "gain_fast_db"
    assert found[name] - found["gain_settled_db"] == pytest.approx(sense * 0.19, abs=0.005)


@pytest.mark.parametrize("run", RUNS)
def test_a_block_that_never_starts_fails(run):
    found = tables()
    found[run] = table(if_volts=1e-3, stop=found[run]["time"][-1])
    with pytest.raises(MeasureError, match=f"the {run} run's IF amplitude is 1.000 mV"):
        figures(found)


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("volts, passes", [(5.1e-3, True), (4.9e-3, False)])
def test_a_run_just_under_5_mv_fails(run, volts, passes):
    # Every run carries 5.1 mV, so that the gains agree, and the tested run the tested level.
    found = {name: table(if_volts=5.1e-3, stop=values["time"][-1]) for name, values in tables().items()}
    found[run] = table(if_volts=volts, stop=found[run]["time"][-1])
    if passes:
        found = figures(found)
        for name in ("gain_db", "gain_fast_db", "gain_settled_db"):
            assert found[name] == pytest.approx(20 * math.log10(5.1e-3 / RF_VOLTS), abs=0.01)
    else:
        with pytest.raises(MeasureError, match=f"the {run} run's IF amplitude is 4.900 mV, under the 5 mV"):
            figures(found)


def test_no_run_starting_fails_although_the_gains_agree():
    found = {run: table(if_volts=1e-4) for run in RUNS}
    with pytest.raises(MeasureError, match="under the 5 mV of a block that started"):
        figures(found)


# REFUSED INPUT

def test_a_run_short_of_the_window_fails():
    found = tables()
    found["fast"] = {name: values[len(values) // 2:] for name, values in found["fast"].items()}
    with pytest.raises(MeasureError, match="the fast run covers .* short of the 10 ns window"):
        figures(found)


def test_a_step_past_the_longest_fails():
    found = tables()
    found["settled"] = table(stop=165e-9, longest=2 * wakeup.LONGEST_STEP)
    with pytest.raises(MeasureError, match="over the 4 ps that the resampling allows"):
        figures(found)


def test_a_missing_column_fails():
    found = tables()
    del found["slow"]["v(rfpin)"]
    with pytest.raises(MeasureError, match=r"the slow run has no column v\(rfpin\)"):
        figures(found)


# COMMAND LINE

def run(*arguments, folder=None, netlist=NETLIST):
    return run_post_script(SCRIPT, *arguments, "--netlist", netlist, folder=folder)


def printed_figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))


def write_runs(folder, found):
    for run_name, name in zip(RUNS, FILES):
        write(folder / name, found[run_name])


def refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("startup bench: ")
    assert words in done.stderr


def test_signoff_run_prints_every_figure(tmp_path):
    write_runs(tmp_path, tables())
    done = run(*FILES, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = printed_figures(done)
    assert list(printed) == ["gain_db", "gain_fast_db", "gain_settled_db"] + SCAN_NAMES
    for name in ("gain_db", "gain_fast_db", "gain_settled_db"):
        assert float(printed[name]) == pytest.approx(HAND_GAIN_DB, abs=0.01)


def test_a_failed_ramp_prints_nothing(tmp_path):
    write_runs(tmp_path, tables(slow=HAND_GAIN_DB - 0.21))
    refused(run(*FILES, folder=tmp_path), "the slow ramp's gain")


@pytest.mark.parametrize("absent", FILES)
def test_a_missing_file_fails(tmp_path, absent):
    write_runs(tmp_path, tables())
    (tmp_path / absent).unlink()
    refused(run(*FILES, folder=tmp_path), f"{absent}: no waveform file")


def test_a_garbled_file_fails(tmp_path):
    write_runs(tmp_path, tables())
    shutil.copy(CASES / "startup_garbled.txt", tmp_path / "startup_fast.txt")
    refused(run(*FILES, folder=tmp_path), "startup_fast.txt line 4: '2.79x' is not a number")


def test_a_short_file_fails(tmp_path):
    write_runs(tmp_path, tables())
    shutil.copy(CASES / "startup_short.txt", tmp_path / "startup_settled.txt")
    refused(run(*FILES, folder=tmp_path), "the settled run covers 0.004 ns, short of the 10 ns window")


def test_an_empty_file_fails(tmp_path):
    write_runs(tmp_path, tables())
    (tmp_path / "startup_slow.txt").write_text("")
    refused(run(*FILES, folder=tmp_path), "startup_slow.txt: empty file")


# NGSPICE AGAINST THE DECKS

# The stand-in multiplies the RF pin by the LO pins' difference and by VCC over vdd, with a gain of 10.
# The LO pins see no load, so their difference is 0.448276 V, and the IF at 1 GHz is
# 10 * 0.448276 / 2 = 2.24138 times the RF pin, 7.0103 dB, once VCC stands at vdd.
# A diode-connected npn13G2 on 10 kohm from VCC gives the scan one device that conducts.
MIXER = """
.param vdd = 3.3
.subckt micromixer VCC GND RF LOP LON IFP IFN PD
Cpin RF GND 100f
Bif IFP IFN v = 10 * v(RF) * (v(LOP) - v(LON)) * v(VCC) / {vdd}
Rcommon IFN VCC 1k
Rpd PD GND 1meg
Rdiode VCC DIODE 10k
XDIODE DIODE DIODE GND GND npn13G2 Nx=1
.ends micromixer
"""
HAND_MIXER_GAIN_DB = 7.0103

# The scan refuses ideal elements, so it reads the stand-in's kit device from a netlist of its own.
MIXER_SCAN = """
.subckt micromixer VCC GND RF LOP LON IFP IFN PD
XDIODE DIODE DIODE GND GND npn13G2 Nx=1
XSWITCH IFN VCC GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XCORE DIODE DIODE GND GND sg13_lv_nmos w=1u l=0.13u ng=1
.ends micromixer
"""


def simulate(deck, folder, stand_in, models="", npn=()):
    # signoff adds the configuration's options and the CI form, and the deck's step control rests on both.
    settings = tomllib.loads(CONFIGURATION.read_text())
    options = settings["spice"]["options"]
    forms = "".join(f".include {ROOT / name.replace('$form', settings['vars']['form'])}\n"
                    for name in settings["spice"]["include"])
    title, rest = deck.read_text().split("\n", 1)
    (folder / deck.name).write_text(f"{title}\n.option {options}\n{forms}{models}{stand_in}\n{rest}")

    # The stand-in starts its operating point from no node guess and with its own devices off.
    benches = folder / "benches" / "micromixer"
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "start_nodes.inc").write_text("* no node guess for the stand-in\n")
    off = scan.off_include(npn, "the stand-in") if npn else "* the stand-in holds no npn13G2\n"
    (benches / "start_off.inc").write_text(off)

    # The decks include the scan list from $ROOT, here the run folder.
    environment = dict(os.environ, ROOT=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_startup_deck_gives_the_hand_gain(tmp_path):
    assert os.environ.get("PDK_ROOT"), "the stand-in's npn13G2 needs PDK_ROOT"
    models = f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ\n"
    netlist = tmp_path / "mixer_scan.spice"
    netlist.write_text(MIXER_SCAN)
    include = tmp_path / "benches" / "micromixer" / "scan.inc"
    include.parent.mkdir(parents=True)
    include.write_text(scan.include(scan.read_devices(netlist), "the stand-in"))

    simulate(STARTUP_DECK, tmp_path, MIXER, models, scan.every_npn(netlist))
    done = run(*FILES, folder=tmp_path, netlist=netlist)
    assert done.returncode == 0, done.stderr
    printed = printed_figures(done)
    assert list(printed) == ["gain_db", "gain_fast_db", "gain_settled_db", "vce_max_v", "veb_reverse_max_v",
                             "hv_mos_max_v", "lv_mos_max_v"]
    for name in ("gain_db", "gain_fast_db", "gain_settled_db"):
        assert float(printed[name]) == pytest.approx(HAND_MIXER_GAIN_DB, abs=0.01)

    # The diode's VCE is its VBE. Its emitter sits at or under its base, level with it at t = 0.
    assert 0.6 < float(printed["vce_max_v"]) < 1.0
    assert float(printed["veb_reverse_max_v"]) == pytest.approx(0, abs=1e-3)


# The stand-in draws 3.3 V / 33 kohm = 100 uA from VCC and 3.3 V / 330 kohm = 10 uA from PD, 110 uA.
# Its 1 pF from LOP to VCC carries about 3.8 mA of LO current through the supply, which the window averages out.
LEAKY = """
.param vdd = 3.3
.subckt micromixer VCC GND RF LOP LON IFP IFN PD
Rsupply VCC GND 33k
Rpd PD GND 330k
Clo LOP VCC 1p
Rif IFP VCC 1k
Rifn IFN VCC 1k
.ends micromixer
"""


def test_powerdown_deck_gives_the_hand_current(tmp_path):
    output = simulate(POWERDOWN_DECK, tmp_path, LEAKY)
    found = re.search(r"^ipd_ua\s*=\s*(\S+)", output, re.MULTILINE)
    assert found, output
    assert float(found[1]) == pytest.approx(110.0, abs=0.05)
