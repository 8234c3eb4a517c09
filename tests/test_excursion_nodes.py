import importlib.util
import math
from pathlib import Path

import pytest

from pismo.measure.twotone import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "excursions" / "nodes.py"

spec = importlib.util.spec_from_file_location("excursion_nodes", SCRIPT)
nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodes)

NS = 1e-9


def write_run(folder, corner, kicks, tones=None):
    # PD falls through half its level at 5.5 ns and rises through it at 20.5 ns.
    count = 40 * 16 * 19 if tones else 40
    times = [index * 40 * NS / count for index in range(count + 1)]
    pd = [3.3 if time <= 5 * NS or time >= 21 * NS else 0.0 for time in times]
    columns = {"time": times, "v(vcc)": [3.3] * len(times), "v(pd)": pd}
    for node, (rest, moves) in kicks.items():
        columns[node] = [rest + moves.get(index, 0.0) for index in range(len(times))]
    for node, volts in (tones or {}).items():
        columns[node] = [volts * math.sin(2 * math.pi * 19e9 * time) for time in times]
    path = folder / "wakeup" / corner / "wakeup.txt"
    path.parent.mkdir(parents=True)
    lines = [" ".join(f"{name:>20s}" for name in columns)]
    lines += [" ".join(f"{value:20.12e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("time, phase", [(5.4, "power-down"), (5.6, "PD fall"), (10.4, "PD fall"), (10.6, "wake-up"),
                                         (20.6, "PD rise"), (25.6, "after the PD rise")])
def test_each_time_falls_in_its_phase(time, phase):
    assert nodes.phase(time * NS, (5.5 * NS, 20.5 * NS)) == phase


def test_the_table_gives_the_worst_run_and_every_phase_past(tmp_path):
    tt = write_run(tmp_path, "tt", {"v(xdut.a)": (0.0, {7: -0.03, 30: -0.02}), "v(xdut.b)": (3.3, {15: 0.015})})
    slow = write_run(tmp_path, "slow_cold", {"v(xdut.a)": (0.0, {7: -0.04}), "v(xdut.b)": (3.3, {})})
    text = nodes.table(*nodes.measure([tt, slow]))
    assert ("| v(xdut.a) | under ground | 40.0 | wakeup slow_cold | 7.00 | PD fall | 2 of 2 "
            "| PD fall, after the PD rise |") in text
    assert "| v(xdut.b) | over VCC | 15.0 | wakeup tt | 15.00 | wake-up | 1 of 2 | wake-up |" in text
    assert "| v(xdut.b) | under ground" not in text


def test_a_tone_passes_at_its_peaks_while_its_mean_stays_at_ground(tmp_path):
    path = write_run(tmp_path, "tt", {}, tones={"v(xdut.lobp)": 0.2})
    text = nodes.table(*nodes.measure([path]))
    row = next(line for line in text.splitlines() if line.startswith("| v(xdut.lobp) | under ground"))
    figures = row.split(" | ")
    assert float(figures[2]) == pytest.approx(200.0, abs=0.1)
    assert abs(float(figures[-1].rstrip(" |"))) < 0.1


def test_a_quiet_set_of_runs_says_so(tmp_path):
    quiet = write_run(tmp_path, "tt", {"v(xdut.a)": (0.0, {7: -0.005})})
    assert nodes.table(*nodes.measure([quiet])) == "No node of the 1 runs passes VCC or ground by more than 10 mV.\n"


def test_a_run_without_pd_fails(tmp_path):
    path = tmp_path / "wakeup" / "tt" / "wakeup.txt"
    path.parent.mkdir(parents=True)
    path.write_text(" time v(vcc) v(xdut.a)\n 0 3.3 0\n 1e-9 3.3 -0.05\n")
    with pytest.raises(MeasureError, match=r"no column v\(pd\)"):
        nodes.measure([path])
