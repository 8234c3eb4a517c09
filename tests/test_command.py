import subprocess
import sys

import pytest

from pismo.npn import unit_current_limit_ma
from pismo.picture import picture


def test_unit_current_limit_by_hand():
    # Metal1 stub 0.9 um at 1 mA/um gives 0.9 mA, four Via1 cuts 1.6 mA, three Via2 cuts 1.2 mA.
    assert unit_current_limit_ma() == pytest.approx(0.9)


def test_unknown_cell_writes_nothing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pismo", "build", "pair_npn", "nocell", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown cell nocell" in result.stderr
    assert not any(tmp_path.iterdir())


def test_build_writes_layout_and_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pismo", "build", "pair_npn", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / "pair_npn.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "pair_npn.spice").read_text().startswith("* pair_npn")


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        picture(tmp_path / "absent.gds", tmp_path / "absent.png")
