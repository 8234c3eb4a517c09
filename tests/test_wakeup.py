import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from pismo.measure import scan, twotone, wakeup
from pismo.measure.twotone import MeasureError

from post_script import run_post_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "micromixer" / "wakeup.py"
CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "scan_small.spice"
DEVICES = scan.read_devices(NETLIST)

NS = 1e-9
PERIOD = 1 / scan.LO
VDD = 3.3
RF_VOLTS = 0.017
IF_VOLTS = 0.0536
FALL = 5.05 * NS


# SYNTHETIC RUNS

def uneven(stop, seed=7, longest=wakeup.LONGEST_STEP):
    steps = numpy.random.default_rng(seed).uniform(0.5, 1.0, int(stop / longest * 2) + 10) * longest
    times = numpy.concatenate([[0], numpy.cumsum(steps)])
    return numpy.append(times[times < stop], stop)


def tones(times, envelope):
    intermediate = IF_VOLTS * envelope * numpy.cos(2 * numpy.pi * wakeup.IF * times + 0.4)
    return {
        "time": times,
        "v(ifp)": 2.8 + intermediate / 2,
        "v(ifn)": 2.8 - intermediate / 2,
        "v(rfpin)": 0.9 + RF_VOLTS * numpy.cos(2 * numpy.pi * wakeup.RF * times - 1.1),
    }


def wake_run(envelope, awake=60 * NS, after=12 * NS, base_offset=0.0, seed=7):
    # PD falls from 5 ns to 5.1 ns, so its half crossing is at 5.05 ns, and rises 100 ps the same way.
    rise = FALL + awake
    times = uneven(rise + after, seed)
    pd = numpy.interp(times, [0, 5 * NS, 5.1 * NS, rise - 0.05 * NS, rise + 0.05 * NS, 1],
                      [VDD, VDD, 0, 0, VDD, VDD])
    since = numpy.clip(times - FALL, 0, None)
    table = tones(times, numpy.where(times > FALL, envelope(since), 0.0))
    table["v(pd)"] = pd

    # The bases run at 0.9 V, fall back to 0 V with a 1 ns time constant after the rise and carry the LO.
    # The emitters stay at 0.1 V.
    running = (times > FALL) & (times < rise)
    falling = numpy.where(times >= rise, 0.9 * numpy.exp(-(times - rise) / NS), 0.0)
    base = numpy.where(running, 0.9, falling) + base_offset * (times >= rise)
    base += 0.2 * numpy.sin(2 * numpy.pi * scan.LO * times)
    base[0] = 0.0
    displacement = 40e-6 * numpy.sin(2 * numpy.pi * scan.LO * times)
    table.update({
        "v(xdut.basea)": base,
        "v(xdut.baseb)": base,
        "v(xdut.emitter)": numpy.full(len(times), 0.1),
        "@q.xdut.xqa.qnpn13g2[ic]": numpy.where(running, 100e-6, 0.0) + displacement,
        "@q.xdut.xqb.qnpn13g2[ic]": numpy.where(running, 300e-6, 0.0) + displacement,
    })
    table.update(precharge(times))
    return table, rise


# The precharge window runs from 1 ns to 20 ns after the PD fall, with node A 0.3 V under Q3's level.
# Node A rests at 0 V before it and runs at 0.9 V after it.
Q3_ON = 0.8
OPEN = FALL + 1 * NS
CLOSE = FALL + 20 * NS


def precharge(times, dips=()):
    precharging = numpy.interp(times, [0, OPEN - 0.1 * NS, OPEN + 0.1 * NS, CLOSE - 0.1 * NS, CLOSE + 0.1 * NS, 1],
                               [0, 0, 2.3, 2.3, 0, 0])
    node_a = numpy.select([times < OPEN, times < CLOSE], [0.0, Q3_ON - 0.3], 0.9)
    for at, margin in dips:
        node_a = numpy.where(abs(times - at) < 0.2 * NS, Q3_ON - margin, node_a)
    return {"v(xdut.a)": node_a, "v(xdut.precharging)": precharging, "v(q3_on)": numpy.full(len(times), Q3_ON)}


def settled_run(envelope=lambda since: numpy.ones(len(since)), stop=20 * NS):
    times = uneven(stop, seed=13)
    return tones(times, envelope(times))


def settled():
    return wakeup.settled_gain(settled_run())


def gains_of(table, rise):
    return wakeup.window_gains(table, FALL, rise)


# An envelope that holds levels[k] in window k after the fall and 1 after the last.
def steps_of(levels):
    def envelope(since):
        index = numpy.floor(since / NS + 1e-9).astype(int)
        return numpy.where(index < len(levels), numpy.asarray(levels)[numpy.clip(index, 0, len(levels) - 1)], 1.0)
    return envelope


def decibels(value):
    return 10 ** (value / 20)


SETTLED_DB = 20 * math.log10(IF_VOLTS / RF_VOLTS)


# SETTLED GAIN

def test_settled_gain_is_the_if_tone_over_the_rf_pin():
    assert settled() == pytest.approx(SETTLED_DB, abs=0.005)


@pytest.mark.parametrize("span_db, passes", [(0.19, True), (0.21, False)])
def test_a_settled_run_spanning_more_than_0_2_db_fails(span_db, passes):
    # Only the last of the ten windows moves.
    stop = 20 * NS
    run = settled_run(lambda times: numpy.where(times >= stop - NS, decibels(span_db), 1.0), stop)
    if passes:
        assert wakeup.settled_gain(run) == pytest.approx(SETTLED_DB + span_db / 10, abs=0.005)
    else:
        with pytest.raises(MeasureError, match=r"span 0\.2\d* dB, more than 0.2 dB"):
            wakeup.settled_gain(run)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("moved", [0, 9])
@pytest.mark.parametrize("span_db, passes", [(0.19, True), (0.21, False)])
def test_any_settled_window_spanning_more_than_0_2_db_fails(sense, moved, span_db, passes):
    # The first or the last of the ten windows moves up or down.
    stop = 20 * NS
    begin = stop - (10 - moved) * NS
    level = decibels(sense * span_db)
    run = settled_run(lambda times: numpy.where((times >= begin) & (times < begin + NS), level, 1.0), stop)
    if passes:
        assert wakeup.settled_gain(run) == pytest.approx(SETTLED_DB + sense * span_db / 10, abs=0.005)
    else:
        with pytest.raises(MeasureError, match=r"span 0\.2\d* dB, more than 0.2 dB"):
            wakeup.settled_gain(run)


@pytest.mark.parametrize("volts, passes", [(5.1e-3, True), (4.9e-3, False)])
def test_a_settled_run_just_under_5_mv_fails(volts, passes):
    run = settled_run(lambda times: numpy.full(len(times), volts / IF_VOLTS))
    if passes:
        assert wakeup.settled_gain(run) == pytest.approx(20 * math.log10(volts / RF_VOLTS), abs=0.005)
    else:
        with pytest.raises(MeasureError, match="falls to 4.900 mV, under the 5 mV of a block that started"):
            wakeup.settled_gain(run)


def test_a_settled_run_that_never_started_fails():
    with pytest.raises(MeasureError, match="under the 5 mV of a block that started"):
        wakeup.settled_gain(settled_run(lambda times: 1e-3 * numpy.ones(len(times))))


def test_a_settled_run_short_of_ten_windows_fails():
    with pytest.raises(MeasureError, match="short of its last 10 windows"):
        wakeup.settled_gain(settled_run(stop=9.5 * NS))


@pytest.mark.parametrize("gap, passes", [(3.9e-12, True), (4.1e-12, False)])
def test_a_step_just_past_4_ps_fails(gap, passes):
    # Steps of 2 ps, except one at 15 ns, inside the last ten windows.
    before = 2e-12 * numpy.arange(7501)
    after = before[-1] + gap + 2e-12 * numpy.arange(2501)
    run = tones(numpy.concatenate([before, after]), numpy.ones(len(before) + len(after)))
    if passes:
        assert wakeup.settled_gain(run) == pytest.approx(SETTLED_DB, abs=0.005)
    else:
        with pytest.raises(MeasureError, match="steps 4.100 ps at t = 1.5e-08 s, over the 4 ps"):
            wakeup.settled_gain(run)


# WAKE TIME

def test_the_first_review_case_reads_53_ns_and_fails_the_end_rule():
    # DR4: a gain that starts 50 % low and settles with 35 ns, run to 60 ns after the fall. It crosses 1 dB
    # where 1 - 0.5 exp(-t / 35 ns) = 10^(-1/20), at 35 ns * ln(0.5 / 0.1087) = 53.4 ns.
    table, rise = wake_run(lambda since: 1 - 0.5 * numpy.exp(-since / (35 * NS)))
    gains = gains_of(table, rise)
    reference = settled()
    assert wakeup.wake_time(gains, reference) / NS == pytest.approx(53, abs=1)

    # Against its own last windows the same run reads about 32 ns, which is why the reference is a second run.
    assert wakeup.wake_time(gains, float(numpy.mean(gains[-10:]))) / NS == pytest.approx(32, abs=1.5)

    # At 60 ns the gain is still 0.8 dB low, so the whole measurement fails on the 0.2 dB rule.
    with pytest.raises(MeasureError, match="last 10 before the PD rise .* more than 0.2 dB"):
        wakeup.measure(table, settled_run(), DEVICES)


def test_wake_time_against_a_hand_calculation():
    # Gain deficit d exp(-t / tau) with tau = 10 ns and d = (1 - 10^(-1/20)) * exp(2.1) = 0.108749 * 8.16617
    # = 0.88806, so the 1 dB crossing is at tau * ln(d / 0.108749) = 10 ns * 2.1 = 21.0 ns. The window from
    # 20 ns to 21 ns lies wholly outside and the one from 21 ns to 22 ns wholly inside, so t_wake is 21 ns.
    deficit = (1 - 10 ** (-1 / 20)) * math.exp(2.1)
    assert deficit == pytest.approx(0.88806, abs=1e-5)
    table, rise = wake_run(lambda since: 1 - deficit * numpy.exp(-since / (10 * NS)), awake=60 * NS)
    figures = {figure.name: figure.value for figure in wakeup.measure(table, settled_run(), DEVICES)
               if isinstance(figure, scan.Figure)}
    assert figures["t_wake_ns"] == pytest.approx(21.0, abs=1e-9)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("away_db, expected", [(1.01, 20), (0.99, 10)])
def test_a_window_just_past_or_inside_1_db(sense, away_db, expected):
    # Half gain for 10 ns, then the tested level for 10 ns, then the settled gain.
    levels = [0.5] * 10 + [decibels(sense * away_db)] * 10
    table, rise = wake_run(steps_of(levels), awake=40 * NS)
    assert wakeup.wake_time(gains_of(table, rise), settled()) == pytest.approx(expected * NS)


def test_a_block_that_never_starts_fails():
    table, _ = wake_run(lambda since: numpy.zeros(len(since)), awake=20 * NS)
    with pytest.raises(MeasureError, match="reads -inf dB"):
        wakeup.measure(table, settled_run(), DEVICES)


def test_a_run_that_never_settles_fails():
    table, _ = wake_run(lambda since: 0.5 + since / (40 * NS), awake=40 * NS)
    with pytest.raises(MeasureError, match="more than 0.2 dB"):
        wakeup.measure(table, settled_run(), DEVICES)


def test_a_run_that_starts_awake_fails():
    table, rise = wake_run(lambda since: numpy.ones(len(since)), awake=20 * NS)
    with pytest.raises(MeasureError, match="did not start from power-down"):
        wakeup.wake_time(gains_of(table, rise), settled())


@pytest.mark.parametrize("sense", [1, -1])
def test_a_last_window_just_past_0_2_db_fails(sense):
    levels = [0.5] * 5 + [1.0] * 14 + [decibels(sense * 0.21)]
    table, rise = wake_run(steps_of(levels), awake=20 * NS)
    gains = gains_of(table, rise)
    with pytest.raises(MeasureError, match="more than 0.2 dB"):
        wakeup.check_settled_end(gains, settled())

    # The same window 0.19 dB away passes.
    levels[-1] = decibels(sense * 0.19)
    table, rise = wake_run(steps_of(levels), awake=20 * NS)
    wakeup.check_settled_end(gains_of(table, rise), settled())


def test_the_wake_time_ends_after_the_last_window_outside():
    # Out for two windows, back inside for two, out again in the fifth and then settled.
    gains = [4.0, 4.0, 10.0, 10.0, 8.9] + [10.0] * 10
    assert wakeup.wake_time(gains, 10.0) == pytest.approx(5 * NS)


@pytest.mark.parametrize("count, passes", [(11, True), (10, False)])
def test_the_end_rule_needs_11_windows(count, passes):
    gains = [4.0] + [10.0] * (count - 1)
    if passes:
        wakeup.check_settled_end(gains, 10.0)
    else:
        with pytest.raises(MeasureError, match="10 whole windows .* at least 11 are needed"):
            wakeup.check_settled_end(gains, 10.0)


@pytest.mark.parametrize("earlier, later, words", [
    (10.21, 10.1, r"reads 10.2100 dB, \+0.2100 dB"),
    (10.1, 10.21, r"reads 10.2100 dB, \+0.2100 dB"),
    (9.79, 10.1, "reads 9.7900 dB, -0.2100 dB"),
    (10.1, 9.79, "reads 9.7900 dB, -0.2100 dB"),
])
def test_the_worst_of_the_last_ten_windows_is_judged(earlier, later, words):
    gains = [4.0] + [10.0] * 8 + [earlier] + [10.0] * 2 + [later]
    with pytest.raises(MeasureError, match=words + " from the settled 10.0000 dB, more than 0.2 dB"):
        wakeup.check_settled_end(gains, 10.0)


# PD EDGES

def test_pd_edges_are_the_half_crossings():
    table, rise = wake_run(lambda since: numpy.ones(len(since)), awake=20 * NS)
    fall, found = wakeup.pd_edges(table)
    assert fall == pytest.approx(FALL, abs=1e-15)
    assert found == pytest.approx(rise, abs=1e-15)


@pytest.mark.parametrize("levels, words", [
    ([VDD, VDD, VDD], "never falls"),
    ([VDD, 0, 0], "does not rise"),
    ([0, VDD, 0], "does not start in power-down"),
])
def test_a_missing_pd_edge_fails(levels, words):
    times = numpy.linspace(0, 10 * NS, 1001)
    table = {"time": times, "v(pd)": numpy.interp(times, [0, 5 * NS, 10 * NS], levels)}
    with pytest.raises(MeasureError, match=words):
        wakeup.pd_edges(table)


# END POINT (W4)

def test_the_end_point_is_reached_through_the_lo_swing():
    # The bases swing 0.2 V at the LO around their decay, which crosses 10 mV at ln(0.9 / 0.01) ns = 4.50 ns.
    table, rise = wake_run(lambda since: numpy.ones(len(since)), awake=20 * NS)
    found = wakeup.end_point(table, DEVICES, rise)
    assert math.log(90) * NS - PERIOD < found < math.log(90) * NS + 2 * PERIOD


def test_a_base_that_stays_12_mv_off_fails():
    table, rise = wake_run(lambda since: numpy.ones(len(since)), awake=20 * NS, base_offset=0.012)
    with pytest.raises(MeasureError, match=r"v\(xdut.base.\) averages 12.0.. mV .* 10 mV end point"):
        wakeup.end_point(table, DEVICES, rise)


@pytest.mark.parametrize("offsets, named", [
    ((0.012, 0.0), "basea"),
    ((0.0, 0.012), "baseb"),
    ((0.012, 0.015), "baseb"),
    ((0.015, 0.012), "basea"),
])
def test_either_base_off_the_end_point_fails(offsets, named):
    table, rise = wake_run(lambda since: numpy.ones(len(since)), awake=20 * NS)
    after = table["time"] >= rise
    table["v(xdut.basea)"] = table["v(xdut.basea)"] + offsets[0] * after
    table["v(xdut.baseb)"] = table["v(xdut.baseb)"] + offsets[1] * after
    with pytest.raises(MeasureError, match=rf"v\(xdut.{named}\) averages {1000 * max(offsets):.0f}.0.. mV"):
        wakeup.end_point(table, DEVICES, rise)


def test_a_run_ending_at_the_rise_has_no_end_point():
    table, rise = wake_run(lambda since: numpy.ones(len(since)), awake=20 * NS, after=0.001 * NS)
    with pytest.raises(MeasureError, match="no whole LO period after the PD rise"):
        wakeup.end_point(table, DEVICES, rise)


# COMMAND LINE

def write(path, table):
    header = " ".join(table)
    numpy.savetxt(path, numpy.column_stack(list(table.values())), fmt="% .12e", header=header, comments=" ")
    return path


def run(*arguments, folder=None):
    return run_post_script(SCRIPT, *arguments, "--netlist", NETLIST, folder=folder)


def refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("wakeup bench: ")
    assert words in done.stderr


def printed_figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))


def write_runs(folder, envelope=lambda since: 1 - 0.9 * numpy.exp(-since / (3 * NS))):
    table, _ = wake_run(envelope, awake=30 * NS)
    write(folder / "wakeup.txt", table)
    write(folder / "wakeup_settled.txt", settled_run())


def test_signoff_run_prints_every_figure(tmp_path):
    write_runs(tmp_path)
    done = run("wakeup.txt", "wakeup_settled.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = printed_figures(done)
    assert list(printed) == ["t_wake_ns", "vce_max_v", "veb_reverse_max_v", "hv_mos_max_v", "lv_mos_max_v",
                             "t_end_ns", "precharge_margin_v"]

    # 1 - 0.9 exp(-t / 3 ns) averages a deficit of 2.7 (exp(-5/3) - exp(-2)) = 0.1446 from 5 ns to 6 ns and
    # 2.7 (exp(-2) - exp(-7/3)) = 0.1036 from 6 ns to 7 ns, against 1 - 10^(-1/20) = 0.1087 for 1 dB.
    assert float(printed["t_wake_ns"]) == pytest.approx(6.0)
    assert float(printed["vce_max_v"]) == pytest.approx(2.8 + IF_VOLTS / 2 - 0.1, abs=1e-3)
    assert float(printed["hv_mos_max_v"]) == pytest.approx(VDD, abs=1e-6)


def test_the_abort_mode_prints_no_wake_time(tmp_path):
    table, _ = wake_run(lambda since: 1 - 0.5 * numpy.exp(-since / NS), awake=15 * NS)
    write(tmp_path / "wakeup.txt", table)
    done = run("--abort", "wakeup.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert list(printed_figures(done)) == ["vce_max_v", "veb_reverse_max_v", "hv_mos_max_v", "lv_mos_max_v",
                                           "t_end_ns"]


def test_the_abort_mode_fails_short_of_the_end_point(tmp_path):
    table, _ = wake_run(lambda since: numpy.ones(len(since)), awake=15 * NS, base_offset=0.012)
    write(tmp_path / "wakeup.txt", table)
    refused(run("--abort", "wakeup.txt", folder=tmp_path), "10 mV end point")


def test_a_failed_wake_prints_nothing(tmp_path):
    write_runs(tmp_path, envelope=lambda since: 1 - 0.5 * numpy.exp(-since / (35 * NS)))
    refused(run("wakeup.txt", "wakeup_settled.txt", folder=tmp_path), "more than 0.2 dB")


@pytest.mark.parametrize("absent", ["wakeup.txt", "wakeup_settled.txt"])
def test_a_missing_file_fails(tmp_path, absent):
    write_runs(tmp_path)
    (tmp_path / absent).unlink()
    refused(run("wakeup.txt", "wakeup_settled.txt", folder=tmp_path), f"{absent}: no waveform file")


@pytest.mark.parametrize("column", ["v(pd)", "v(rfpin)", "@q.xdut.xqb.qnpn13g2[ic]", "v(xdut.baseb)"])
def test_a_missing_column_fails(tmp_path, column):
    table, _ = wake_run(lambda since: 1 - 0.9 * numpy.exp(-since / (3 * NS)), awake=30 * NS)
    del table[column]
    write(tmp_path / "wakeup.txt", table)
    write(tmp_path / "wakeup_settled.txt", settled_run())
    refused(run("wakeup.txt", "wakeup_settled.txt", folder=tmp_path), column)


@pytest.mark.parametrize("name", ["wakeup.txt", "wakeup_settled.txt"])
def test_a_garbled_file_fails(tmp_path, name):
    write_runs(tmp_path)
    shutil.copy(CASES / "wakeup_garbled.txt", tmp_path / name)
    refused(run("wakeup.txt", "wakeup_settled.txt", folder=tmp_path), f"{name} line 3: '0.9o' is not a number")


def test_the_settled_run_is_required_without_abort(tmp_path):
    write_runs(tmp_path)
    done = run("wakeup.txt", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# PRECHARGE MARGIN

def precharge_table(dips=(), stop=40 * NS):
    times = uneven(stop)
    return {"time": times, **precharge(times, dips)}


@pytest.mark.parametrize("margin", [0.149, 0.151])
def test_a_margin_just_past_0_15_v_reads_as_it_is(margin):
    figure = wakeup.precharge_margin(precharge_table([(FALL + 10 * NS, margin)]), FALL)
    assert figure.name == "precharge_margin_v"
    assert figure.value == pytest.approx(margin, abs=1e-9)
    assert figure.time == pytest.approx(FALL + 10 * NS, abs=0.2 * NS)


@pytest.mark.parametrize("first, second", [(0.2, 0.17), (0.17, 0.2)])
def test_the_least_of_two_margins_in_both_orders(first, second):
    figure = wakeup.precharge_margin(precharge_table([(FALL + 5 * NS, first), (FALL + 15 * NS, second)]), FALL)
    assert figure.value == pytest.approx(0.17, abs=1e-9)
    assert figure.time == pytest.approx(FALL + (5 if first < second else 15) * NS, abs=0.2 * NS)


def test_node_a_after_the_window_is_not_judged():
    # Once the loop runs, node A stands over Q3's level, so a margin after the close is no fault.
    figure = wakeup.precharge_margin(precharge_table([(CLOSE + 5 * NS, -0.1)]), FALL)
    assert figure.value == pytest.approx(0.3, abs=1e-9)


def test_node_a_between_the_fall_and_the_window_is_judged():
    figure = wakeup.precharge_margin(precharge_table([(FALL + 0.5 * NS, 0.05)]), FALL)
    assert figure.value == pytest.approx(0.05, abs=1e-9)


def test_a_window_that_never_opens_fails():
    table = precharge_table()
    table["v(xdut.precharging)"] = numpy.zeros(len(table["time"]))
    with pytest.raises(MeasureError, match="under the 1 V of a window that opened"):
        wakeup.precharge_margin(table, FALL)


def test_a_window_that_never_closes_fails():
    table = precharge_table(stop=CLOSE - 2 * NS)
    with pytest.raises(MeasureError, match="does not close within the run"):
        wakeup.precharge_margin(table, FALL)


@pytest.mark.parametrize("column", wakeup.PRECHARGE_COLUMNS)
def test_a_missing_precharge_column_fails(column):
    table = precharge_table()
    del table[column]
    with pytest.raises(MeasureError, match=re.escape(column)):
        wakeup.precharge_margin(table, FALL)


def test_the_margin_against_a_hand_set_operating_point(tmp_path):
    # Node A is set to 0.55 V by a source, and an operating point of the same Q3 and Q2 copy gives
    # Q3's level at 1 uA a unit. The margin must be that level less 0.55 V.
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    deck = (CASES / "precharge_margin.sp").read_text()
    deck = deck.replace("MODELS", str(models)).replace("MIRROR", str(ROOT / "cells" / "mirror_q3q2.spice"))
    (tmp_path / "margin.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    level = float(re.search(r"^v\(q3_on\) = (\S+)", done.stdout, re.M).group(1))

    # IS of 1.2e-17 A and NF of 1.018 give 0.662 V for 1 uA a unit at 27 C. The reverse Early voltage
    # of 5.3 V adds 3.6 mV and the 75 ohm emitter resistors 0.5 mV. Twice the current would add 18 mV.
    assert level == pytest.approx(0.666, abs=0.010)
    figure = wakeup.precharge_margin(twotone.read_waveform(tmp_path / "margin.txt"), 1 * NS)
    assert figure.value == pytest.approx(level - 0.55, abs=1e-4)
