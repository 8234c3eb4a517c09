import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pismo import kit

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DECK = """PTAT core of the micromixer's bias at {celsius} C
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.temp {celsius}
{cells}
Vcc vcc 0 3.3
Xcopies pg qa sense base vlo hold boost sink vcc mirror_bias
Xptat_a qa 0 0 device_ptat_a
Xptat_b pg qa emitter 0 device_ptat_b
Vmeter emitter 0 0
Rsense sense 0 10k
Rbase base 0 1k
Rvlo vlo 0 1k
Rhold hold 0 1k
Rboost boost 0 1k
Rsink sink 0 1k
Vresistor rtop 0 1
Xresistor rtop 0 0 rppd w=2u l={length}u
.nodeset v(pg)=2.2 v(qa)=0.8
.control
op
let reference = i(vmeter)
let resistor = 1/(-i(vresistor))
print reference resistor
.endc
.end
"""


def ngspice(folder, deck):
    folder.mkdir()
    init = (ROOT / "studies" / "review-cases" / ".spiceinit").read_text()
    for model in ("psp103", "psp103_nqs"):
        init += f"osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/{model}.osdi'\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "PDK": kit.KIT})
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.MULTILINE)}


@pytest.mark.parametrize("celsius", [-40, 27, 125])
def test_reference_follows_the_ptat_law(tmp_path, celsius):
    # Equal collector currents in one unit and eight units put VT ln 8 across the emitter resistor,
    # so I = VT ln 8 / R. R is the same rppd body simulated alone at the same temperature.
    subcircuit = (CELLS / "device_ptat_b.spice").read_text()
    length = re.search(r"rppd w=2u l=(\S+)u", subcircuit)[1]
    cells = "".join((CELLS / f"{name}.spice").read_text() for name in ("mirror_bias", "device_ptat_a", "device_ptat_b"))
    found = ngspice(tmp_path / "core", DECK.format(celsius=celsius, cells=cells, length=length))
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    hand = thermal * math.log(8) / found["resistor"]
    assert found["reference"] == pytest.approx(hand, rel=0.1)
