import pytest

from pismo import npn_unit, pair, quad
from pismo.errors import ParameterError


@pytest.mark.parametrize("generator", [pair, quad])
@pytest.mark.parametrize("units", [0, -2, 1.5, "2", True, None])
def test_bad_unit_counts_name_units(generator, units):
    with pytest.raises(ParameterError) as error:
        generator(units=units)
    assert error.value.parameter == "units"


def test_unknown_pair_pattern_names_pattern():
    with pytest.raises(ParameterError) as error:
        pair(units=2, pattern="ABCA")
    assert error.value.parameter == "pattern"


def test_uneven_pair_pattern_names_pattern():
    with pytest.raises(ParameterError, match="not common-centroid") as error:
        pair(units=2, pattern="AABB")
    assert error.value.parameter == "pattern"


def test_uneven_quad_pattern_names_pattern():
    with pytest.raises(ParameterError, match="not common-centroid") as error:
        quad(units=2, pattern="ABCD/ABCD")
    assert error.value.parameter == "pattern"


def test_odd_quad_without_pattern_names_units():
    with pytest.raises(ParameterError) as error:
        quad(units=3)
    assert error.value.parameter == "units"


def test_one_unit_pair_is_mirror_symmetric_only():
    cell = pair(units=1)
    assert cell.properties["common_centroid"] is False
    with pytest.raises(ParameterError):
        pair(units=1, pattern="A/B")


@pytest.mark.parametrize("units", [1, 2, 3, 4])
def test_pair_sizes_build(units):
    cell = pair(units=units)
    dummies = sum(row.count("x") for row in cell.properties["rows"])
    assert cell.subcircuit.count(" npn13G2 ") == 2 * units + dummies


@pytest.mark.parametrize("rings", [(), ("n",), ("p", "p"), ("p", "q"), "x"])
def test_bad_rings_name_rings(rings):
    with pytest.raises(ParameterError) as error:
        pair(units=2, rings=rings)
    assert error.value.parameter == "rings"


def test_unit_has_no_dummies():
    cell = npn_unit()
    assert cell.subcircuit.count(" npn13G2 ") == 1
