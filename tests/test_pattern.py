import pytest

from pismo.errors import ParameterError
from pismo.pair import default_pattern as pair_pattern
from pismo.pattern import centroids, common_centroid, parse, require_common_centroid
from pismo.quad import default_pattern as quad_pattern

OFFERED_PAIRS = [pair_pattern(units) for units in (2, 3, 4, 6, 8)]
OFFERED_QUADS = [quad_pattern(units) for units in (2, 4, 6)]


@pytest.mark.parametrize("pattern", OFFERED_PAIRS)
def test_offered_pair_patterns_share_a_centroid(pattern):
    rows = pattern.split("/")
    points = centroids(rows, "AB")
    assert points["A"] == points["B"]


@pytest.mark.parametrize("pattern", OFFERED_QUADS)
def test_offered_quad_patterns_share_a_centroid(pattern):
    rows = pattern.split("/")
    points = centroids(rows, "ABCD")
    assert len(set(points.values())) == 1


@pytest.mark.parametrize("pattern", ["AABB", "BBAA", "AB/AB", "BA/BA", "ABBA/AABB", "ABBA/BBAA"])
def test_uneven_patterns_are_found_in_both_orders(pattern):
    rows = pattern.split("/")
    assert not common_centroid(rows, "AB")
    with pytest.raises(ParameterError, match="not common-centroid"):
        require_common_centroid(pattern, rows, "AB")


def test_centroid_offsets_in_x_and_y_are_both_seen():
    assert centroids(["AB"], "AB") == {"A": (0, 0), "B": (1, 0)}
    assert centroids(["A", "B"], "AB") == {"A": (0, 0), "B": (0, 1)}
    assert not common_centroid(["A", "B"], "AB")


def test_inner_dummies_do_not_count():
    rows = parse("ABAB/BxAx", "AB", 3)
    assert common_centroid(rows, "AB")


@pytest.mark.parametrize("pattern, words", [
    ("", "pattern"),
    ("ABQA", "unknown letter 'Q'"),
    ("AB/B", "unequal length"),
    ("AB//BA", "empty row"),
    ("ABBB", "gives device A 1 units"),
])
def test_bad_patterns_name_the_parameter(pattern, words):
    with pytest.raises(ParameterError) as error:
        parse(pattern, "AB", 2)
    assert error.value.parameter == "pattern"
    assert words in str(error.value)
