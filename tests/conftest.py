import pytest

from pismo.catalog import CELLS


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    cells = {}
    for name, make in CELLS.items():
        cell = make()
        cell.write_gds(out / f"{name}.gds")
        cells[name] = (cell, out / f"{name}.gds")
    return cells
