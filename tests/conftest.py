import pytest

from pismo.__main__ import write_floorplan
from pismo.catalog import CELLS


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    cells = {}
    # The same folders as pismo build, so that the guard-ring check finds each floorplan.
    for name, make in CELLS.items():
        cell = make()
        cell.write_gds(out / "gds" / f"{name}.gds")
        write_floorplan(cell, out / "floorplan" / f"{name}.json")
        cells[name] = (cell, out / "gds" / f"{name}.gds")
    return cells
