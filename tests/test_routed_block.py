import pytest

from pismo.catalog import CELLS
from test_hbt_mirror import ROOT, bench, figure, ngspice

BLOCK = ROOT / "blocks" / "routed_pair_load" / "routed_pair_load.spice"
REFERENCE = 150e-6
VCC = 3.3


def test_the_dc_bench_against_hand_values(tmp_path):
    # The mirror copies 150 uA into the tail, and each load drops half of it.
    cells = [ROOT / "cells" / f"{name}.spice" for name in ("pair_npn", "mirror_hbt", "resistor_load")]
    output = ngspice(tmp_path, bench("routed.sp", cells + [BLOCK]))
    tail = figure(output, "itail_ua")
    assert tail == pytest.approx(REFERENCE * 1e6, rel=0.03)

    ohms = CELLS["resistor_load"]().properties["model_ohms"]
    hand = VCC - ohms * REFERENCE / 2
    assert figure(output, "vcm_v") == pytest.approx(hand, abs=0.02)
    assert hand == pytest.approx(2.7, abs=0.01)


def test_the_hand_written_block_names_the_library_cells():
    text = BLOCK.read_text()
    assert ".subckt routed_pair_load INP INN OUTP OUTN IREF VCC GND" in text
    for name in ("pair_npn", "mirror_hbt", "resistor_load"):
        assert (ROOT / "cells" / f"{name}.spice").is_file()
        assert f" {name}\n" in text
    assert " m=" not in text.lower()
