import importlib.util
import os
import subprocess
from pathlib import Path

import numpy
import pytest

from pismo.measure import scan, twotone
from pismo.measure.twotone import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BLOCK = ROOT / "blocks" / "micromixer" / "micromixer.spice"
SCRIPT = ROOT / "benches" / "micromixer" / "scan.py"

PERIOD = 1 / scan.LO


def uneven(stop, seed=3, longest=4e-12):
    steps = numpy.random.default_rng(seed).uniform(0.2, 1.0, int(2 * stop / longest) + 10) * longest
    times = numpy.concatenate([[0], numpy.cumsum(steps)])
    return numpy.append(times[times < stop], stop)


def npn(name, collector="c", base="b", emitter="e", units=1, representative_units=1):
    return scan.Npn(name, collector, base, emitter, units, representative_units, 1, f"@q.{name}.qnpn13g2[ic]")


def devices(*groups, mos=()):
    return scan.Devices(list(groups), list(mos), [])


# DEVICE TABLE OF THE BLOCK

def test_block_groups_and_units():
    table = scan.read_devices(BLOCK)
    groups = {group.instance: group for group in table.npn}
    assert len(groups) == 16

    # Q1 is six unit instances on one set of nets.
    q1 = groups["xdut.xq1.xq_1"]
    assert (q1.collector, q1.base, q1.emitter) == ("xdut.eb", "xdut.base", "xdut.xq1.e_array")
    assert (q1.units, q1.members, q1.representative_units) == (6, 6, 1)
    assert q1.current == "@q.xdut.xq1.xq_1.qnpn13g2[ic]"

    # The quad's four switching devices have two units each, on the bench's IF nets.
    quad = [group for name, group in groups.items() if name.startswith("xdut.xquad.")]
    assert sorted((group.collector, group.emitter, group.units) for group in quad) == [
        ("ifn", "xdut.ea", 2), ("ifn", "xdut.eb", 2), ("ifp", "xdut.ea", 2), ("ifp", "xdut.eb", 2)]

    # Two dummies in each of the 10 HBT cells and four in the quad.
    assert len(table.dummies) == 24
    assert all(".xdummy" in name for name in table.dummies)

    assert len(table.mos_of("hv")) == 105

    # The precharge sink's reference is the one thin-oxide mirror, three input fingers, three output
    # fingers and two dummies.
    assert sorted(device.instance for device in table.mos_of("lv")) == [
        "xdut.xsink_mirror.xdummy_1", "xdut.xsink_mirror.xdummy_2", "xdut.xsink_mirror.xin_1",
        "xdut.xsink_mirror.xin_2", "xdut.xsink_mirror.xin_3", "xdut.xsink_mirror.xout_1",
        "xdut.xsink_mirror.xout_2", "xdut.xsink_mirror.xout_3"]


def test_a_netlist_that_is_not_utf_8_names_the_file(tmp_path):
    path = tmp_path / "latin.spice"
    path.write_bytes(BLOCK.read_bytes().replace(b"*", b"\xe9*", 1))
    with pytest.raises(MeasureError, match=f"{path}: not UTF-8 text"):
        scan.read_devices(path)


def test_block_emitter_on_ground_has_no_vector():
    table = scan.read_devices(BLOCK)
    ptat = next(group for group in table.npn if group.instance == "xdut.xbias.xptat_a.xq_1")
    assert ptat.emitter == "0"
    assert "v(0)" not in scan.vectors(table)


def test_scan_list_leaves_out_the_deck_columns():
    names = scan.vectors(scan.read_devices(BLOCK))
    assert len(names) == len(set(names))
    assert not set(names) & set(scan.DECK_COLUMNS)
    assert "v(xdut.eb)" in names and "@q.xdut.xquad.xa_1.qnpn13g2[ic]" in names


def test_an_unknown_kit_device_is_refused():
    with pytest.raises(MeasureError, match="xdut.xcells.xq2 places nokit_npn, which is no subcircuit"):
        scan.read_devices(CASES / "scan_unknown.spice")


BROKEN = [
    (".subckt other A\n.ends other\n", "no subcircuit micromixer"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nXa VCC GND inner\n.ends micromixer\n"
     ".subckt inner A B C\n.ends inner\n", "connects 2 nets to inner, which has 3 ports"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nXq VCC RF GND npn13G2 Nx=1\n.ends micromixer\n",
     "connects 3 nets to npn13g2, which has 4 terminals"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nR1 VCC GND 1k\n.ends micromixer\n", "cannot read"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nXq VCC RF GND GND npn13G2 Nx=two\n.ends micromixer\n",
     "Nx=two is not a number"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nXq VCC RF GND GND npn13G2 Nx=1\n", "has no .ends"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nXq VCC RF GND GND npn13G2 Nx==1\n.ends micromixer\n",
     "cannot read the parameter"),
    (".subckt micromixer VCC GND RF LOP LON IFP IFN PD\nXloop VCC GND RF LOP LON IFP IFN PD micromixer\n"
     ".ends micromixer\n", "micromixer places itself"),
]


@pytest.mark.parametrize("text, words", BROKEN)
def test_a_broken_netlist_is_refused(text, words):
    with pytest.raises(MeasureError, match=words):
        scan.device_table(text)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        scan.read_devices(tmp_path / "absent.spice")


def test_dummies_are_left_out_and_units_add_up():
    table = scan.read_devices(CASES / "scan_small.spice")
    assert [group.instance for group in table.npn] == ["xdut.xqa", "xdut.xqb"]
    assert table.npn[1].units == 2 and table.npn[1].representative_units == 2
    assert table.dummies == ["xdut.xdummy"]
    assert [(device.instance, device.kind) for device in table.mos] == [("xdut.xswitch", "hv"), ("xdut.xcore", "lv")]


# SCAN INCLUDE

def bench_script():
    spec = importlib.util.spec_from_file_location("scan_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_include_is_current():
    done = subprocess.run(["python3", str(SCRIPT), "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def scratch_script(tmp_path):
    script = bench_script()
    script.OUTPUT = tmp_path / "scan.inc"
    script.OFF_OUTPUT = tmp_path / "start_off.inc"
    return script


def test_a_stale_include_fails_the_check(tmp_path):
    script = scratch_script(tmp_path)
    script.main([])
    script.OUTPUT.write_text("set scan = ( v(xdut.eb) )\n")
    with pytest.raises(SystemExit, match="scan.inc differs from what scan.py writes"):
        script.main(["--check"])

    script.main([])
    script.main(["--check"])
    assert script.OUTPUT.read_text().splitlines()[1].startswith("set scan = ( v(xdut.eb) ")


def test_a_stale_start_fails_the_check(tmp_path):
    script = scratch_script(tmp_path)
    script.main([])
    lines = script.OFF_OUTPUT.read_text().splitlines()
    script.OFF_OUTPUT.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SystemExit, match="start_off.inc differs from what scan.py writes"):
        script.main(["--check"])


@pytest.mark.parametrize("missing", ["OUTPUT", "OFF_OUTPUT"])
def test_a_missing_include_fails_the_check(tmp_path, missing):
    script = scratch_script(tmp_path)
    script.main([])
    getattr(script, missing).unlink()
    with pytest.raises(SystemExit, match="differs from what scan.py writes"):
        script.main(["--check"])


# OPERATING POINT START

def test_every_npn_of_the_block_starts_off():
    names = scan.every_npn(BLOCK)
    assert len(names) == len(set(names))
    table = scan.read_devices(BLOCK)
    assert sum(group.members for group in table.npn) + len(table.dummies) == len(names)
    lines = scan.off_include(names, "the block").splitlines()
    assert "alter @q.xdut.xquad.xa_1.qnpn13g2[off]=1" in lines
    assert "alter @q.xdut.xq1.xdummy1.qnpn13g2[off]=1" in lines
    assert all(line.startswith("*") for line in lines[:2])
    assert len(lines) == len(names) + 2


def test_every_npn_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        scan.every_npn(tmp_path / "absent.spice")


def test_a_block_without_npn_has_nothing_to_start(tmp_path):
    path = tmp_path / "mos.spice"
    path.write_text(".subckt micromixer VCC GND RF LOP LON IFP IFN PD\n"
                    "XSWITCH IFP PD GND GND sg13_hv_nmos w=1u l=0.45u ng=1\n.ends micromixer\n")
    with pytest.raises(MeasureError, match="holds no npn13G2"):
        scan.every_npn(path)


RUNNING = """xdut.vlo = 2.5969000000e+00
xdut.xbias.pg = 2.2060000000e+00
xdut.xq1.xq_1.t = 1.5000000000e+00
q.xdut.xq1.xq_1.qnpn13g2#collci = 1.0000000000e+00
vcc#branch = -3.7060000000e-03
vcc = 3.3000000000e+00
"""


def test_the_node_guess_takes_every_node_of_the_block():
    voltages = scan.running_point(RUNNING, "running_point.txt")
    assert voltages["xdut.vlo"] == pytest.approx(2.5969)
    lines = scan.nodes_include(voltages, "the test").splitlines()
    assert [line for line in lines if not line.startswith("*")] == [
        ".nodeset v(xdut.vlo)=2.597", ".nodeset v(xdut.xbias.pg)=2.206", ".nodeset v(xdut.xq1.xq_1.t)=1.5"]


@pytest.mark.parametrize("line", ["xdut.vlo = two volts", "xdut.vlo 2.5", "xdut.vlo = nan", "xdut vlo = 2.5"])
def test_a_garbled_running_point_fails(line):
    with pytest.raises(MeasureError, match="running_point.txt line 2: cannot read"):
        scan.running_point(f"xdut.a = 0.93\n{line}\n", "running_point.txt")


def test_a_running_point_without_the_block_fails():
    with pytest.raises(MeasureError, match="no node of xdut"):
        scan.nodes_include(scan.running_point("vcc = 3.3\n", "running_point.txt"), "the test")


def test_the_start_script_fails_on_a_missing_file(tmp_path):
    script = ROOT / "benches" / "micromixer" / "start.py"
    done = subprocess.run(["python3", str(script), str(tmp_path / "absent.txt")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("start: ")
    assert "absent.txt" in done.stderr


# LO-PERIOD MEANS

def test_period_means_of_a_ramp_on_uneven_steps():
    # The mean of v = t over the period from k T to (k + 1) T is (k + 1/2) T, whatever the samples.
    times = uneven(20 * PERIOD + 0.3 * PERIOD)
    means = scan.period_means(times, times)
    index = numpy.floor(times / PERIOD + 1e-6)
    whole = index < 20
    assert means[whole] == pytest.approx((index[whole] + 0.5) * PERIOD, rel=1e-9)


def test_a_trailing_part_period_has_no_mean():
    times = uneven(3.5 * PERIOD)
    means = scan.period_means(times, numpy.ones(len(times)))
    assert numpy.all(numpy.isnan(means[times >= 3 * PERIOD]))
    assert means[times < 3 * PERIOD] == pytest.approx(1.0)


def test_the_lo_averages_out_of_a_period_mean():
    # The trapezoid rule on steps of up to 4 ps leaves about 0.1 % of the swing, far under 10 uA.
    times = uneven(10 * PERIOD)
    means = scan.period_means(times, 2e-6 + 40e-6 * numpy.sin(2 * numpy.pi * scan.LO * times + 0.3))
    assert means[times < 10 * PERIOD - PERIOD / 1e4] == pytest.approx(2e-6, abs=0.1e-6)


# CONDUCTION (W3)

def recorded(level, times):
    # A current as ngspice records it moves a little from point to point.
    return level + 1e-9 * numpy.sin(2 * numpy.pi * scan.LO * times)


def conduction(mean, vce=3.3, times=None):
    times = uneven(40 * PERIOD) if times is None else times
    current = mean + 40e-6 * numpy.sin(2 * numpy.pi * scan.LO * times)
    return times, current, vce


def two_groups(mean, units=1, representative_units=1):
    # A running device at 1.0 V carries 100 uA. The other swings by the LO's displacement current at 3.3 V.
    times, current, _ = conduction(mean)
    table = {
        "time": times,
        "v(run_c)": numpy.full(len(times), 1.0),
        "@q.running.qnpn13g2[ic]": recorded(100e-6, times),
        "v(swing_c)": numpy.full(len(times), 3.3),
        "@q.swinging.qnpn13g2[ic]": current,
    }
    found = devices(npn("running", "run_c", "0", "0"),
                    npn("swinging", "swing_c", "0", "0", units, representative_units))
    return scan.vce_max(table, found)


@pytest.mark.parametrize("mean, counted", [(0.2e-6, False), (15e-6, True), (9.9e-6, False), (10.1e-6, True)])
def test_vce_counts_on_the_period_mean_of_the_current(mean, counted):
    figure = two_groups(mean)
    assert figure.value == pytest.approx(3.3 if counted else 1.0)
    assert figure.device == ("swinging" if counted else "running")


@pytest.mark.parametrize("mean, counted", [(19.8e-6, False), (20.2e-6, True)])
def test_a_two_unit_representative_needs_twice_the_current(mean, counted):
    assert two_groups(mean, units=2, representative_units=2).value == pytest.approx(3.3 if counted else 1.0)


def test_a_group_of_two_single_units_judges_its_representative_alone():
    assert two_groups(15e-6, units=2, representative_units=1).value == pytest.approx(3.3)


def test_a_block_that_never_conducts_fails():
    times, current, _ = conduction(0.2e-6)
    table = {"time": times, "v(c)": numpy.full(len(times), 3.3), "@q.q.qnpn13g2[ic]": current}
    with pytest.raises(MeasureError, match="never conducted"):
        scan.vce_max(table, devices(npn("q", "c", "0", "0")))


def test_a_current_that_never_changes_fails():
    # ngspice writes a device current saved before a reset as one value at every point.
    times, _, _ = conduction(15e-6)
    table = {"time": times, "v(c)": numpy.full(len(times), 1.0), "@q.q.qnpn13g2[ic]": numpy.full(len(times), 50e-6)}
    with pytest.raises(MeasureError, match=r"holds 5e-05 A at all \d+ time points, so ngspice did not record it"):
        scan.vce_max(table, devices(npn("q", "c", "0", "0")))


def test_a_larger_vce_where_the_current_does_not_count():
    # 3.0 V for the first 20 periods with no current, then 1.2 V at 100 uA.
    times = uneven(40 * PERIOD)
    late = times >= 20 * PERIOD
    table = {"time": times, "v(c)": numpy.where(late, 1.2, 3.0), "@q.q.qnpn13g2[ic]": numpy.where(late, 100e-6, 0.0)}
    figure = scan.vce_max(table, devices(npn("q", "c", "0", "0")))
    assert figure.value == pytest.approx(1.2)
    assert figure.time >= 20 * PERIOD


# GREATEST IN BOTH ORDERS

def peaks(first, second):
    times = numpy.union1d(uneven(10 * PERIOD), [5 * PERIOD])
    bump = numpy.exp(-((times - 5 * PERIOD) / PERIOD) ** 2)
    return times, first * bump, second * bump


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_vce_and_veb_take_the_greater_device(order):
    times, low, high = peaks(1.3, 1.5)
    # VCE peaks at 1.1 V on one and 1.0 V on two, reverse VEB at 0.2 V on one and 0.5 V on two.
    table = {"time": times, "v(c_one)": low, "v(c_two)": high, "v(e_one)": 0.2 * low / 1.3,
             "v(e_two)": 0.5 * high / 1.5,
             "@q.one.qnpn13g2[ic]": recorded(1e-3, times), "@q.two.qnpn13g2[ic]": recorded(1e-3, times)}
    groups = {name: npn(name, f"c_{name}", "0", f"e_{name}") for name in ("one", "two")}
    found = devices(*(groups[name] for name in order))

    vce = scan.vce_max(table, found)
    assert (vce.device, vce.value) == ("one", pytest.approx(1.1))
    veb = scan.veb_reverse_max(table, found)
    assert (veb.device, veb.value) == ("two", pytest.approx(0.5))


@pytest.mark.parametrize("kind", ["hv", "lv"])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mos_takes_the_greater_device(kind, order):
    times, low, high = peaks(1.1, 1.4)
    table = {"time": times, "v(g_one)": low, "v(g_two)": high}
    both = [scan.Mos("one", kind, "0", "g_one", "0", "0"), scan.Mos("two", kind, "0", "g_two", "0", "0")]
    figure = scan.mos_max(table, devices(mos=[both[index] for index in order]), kind)
    assert (figure.name, figure.device, figure.value) == (f"{kind}_mos_max_v", "two", pytest.approx(1.4))


@pytest.mark.parametrize("drain, gate, source, expected", [
    (0.2, 2.9, 0.0, 2.9),
    (3.1, 0.1, 0.0, 3.1),
    (0.0, -0.4, 1.5, 1.9),
    (2.5, 0.5, 1.0, 2.0),
])
def test_mos_takes_the_greatest_of_vgs_vds_and_vgd(drain, gate, source, expected):
    times = uneven(4 * PERIOD)
    steady = numpy.ones(len(times))
    table = {"time": times, "v(d)": drain * steady, "v(g)": gate * steady, "v(s)": source * steady}
    figure = scan.mos_max(table, devices(mos=[scan.Mos("m", "hv", "d", "g", "s", "0")]), "hv")
    assert figure.value == pytest.approx(expected)


@pytest.mark.parametrize("stress, expected", [(1.649, 1.649), (1.651, 1.651)])
def test_a_thin_oxide_device_just_past_1_65_v_reads_as_it_is(stress, expected):
    times = uneven(4 * PERIOD)
    table = {"time": times, "v(g)": stress * numpy.ones(len(times))}
    figure = scan.mos_max(table, devices(mos=[scan.Mos("m", "lv", "0", "g", "0", "0")]), "lv")
    assert (figure.name, figure.value) == ("lv_mos_max_v", pytest.approx(expected, abs=1e-12))


@pytest.mark.parametrize("kind", ["hv", "lv"])
def test_a_class_without_devices_fails(kind):
    times = uneven(40 * PERIOD)
    steady = numpy.ones(len(times))
    table = {"time": times, "v(c)": steady, "v(b)": 0.9 * steady, "v(g)": 3.3 * steady,
             "@q.q.qnpn13g2[ic]": recorded(1e-3, times)}
    other = "lv" if kind == "hv" else "hv"
    found = devices(npn("q", "c", "b", "0"), mos=[scan.Mos("m", other, "0", "g", "0", "0")])
    with pytest.raises(MeasureError, match=f"holds no sg13_{kind} device, so {kind}_mos_max_v has no figure"):
        scan.scan(table, found)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_runs_in_both_orders(order):
    slow = [scan.Figure("vce_max_v", 1.2, "a", 0.0), scan.Figure("veb_reverse_max_v", 0.3, "b", 0.0),
            scan.Figure("hv_mos_max_v", 3.1, "e", 0.0), scan.Figure("lv_mos_max_v", 1.2, "g", 0.0)]
    fast = [scan.Figure("vce_max_v", 1.1, "c", 0.0), scan.Figure("veb_reverse_max_v", 0.4, "d", 0.0),
            scan.Figure("hv_mos_max_v", 3.2, "f", 0.0), scan.Figure("lv_mos_max_v", 1.1, "h", 0.0)]
    runs = [slow, fast]
    found = scan.worst(*(runs[index] for index in order))
    assert [(figure.device, figure.value) for figure in found] == [("a", 1.2), ("d", 0.4), ("f", 3.2), ("g", 1.2)]


# MISSING INPUT

def test_a_missing_vector_is_named():
    times = uneven(4 * PERIOD)
    table = {"time": times, "v(c)": numpy.ones(len(times))}
    with pytest.raises(MeasureError, match=r"no vector @q.q.qnpn13g2\[ic\]"):
        scan.scan(table, devices(npn("q", "c", "0", "0")))


def test_a_missing_time_column_fails():
    with pytest.raises(MeasureError, match="no time column"):
        scan.scan({"v(c)": numpy.ones(4)}, devices(npn("q", "c", "0", "0")))


# REVERSE VEB AGAINST NGSPICE

def test_reverse_veb_against_a_hand_set_operating_point(tmp_path):
    # Base 0 V, emitter 0.7 V and collector 1 V are held by sources, so the scan must read 0.7 V.
    assert os.environ.get("PDK_ROOT"), "the npn13G2 model needs PDK_ROOT"
    netlist = CASES / "scan_veb.spice"
    table = scan.read_devices(netlist)
    (tmp_path / "scan.inc").write_text(scan.include(table, "tests/cases/scan_veb.spice"))
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    title, body = (CASES / "scan_veb.sp").read_text().split("\n", 1)
    (tmp_path / "veb.sp").write_text(f"{title}\n.lib {models} hbt_typ\n.include {netlist}\n{body}")

    done = subprocess.run(["ngspice", "-b", "veb.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figure = scan.veb_reverse_max(twotone.read_waveform(tmp_path / "scan_veb.txt"), table)
    assert figure.value == pytest.approx(0.7, abs=1e-3)
