"""Stated-driver bench arithmetic"""

import pytest

from edpal.char import passbench
from edpal.char.run import Table

SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)
TABLE = Table([[1.0, 2.0], [3.0, 4.0]])


def test_lookup_corners_and_middle():
    assert passbench.lookup(TABLE, SLEWS, LOADS, 0.01, 0.001) == pytest.approx(1.0)
    assert passbench.lookup(TABLE, SLEWS, LOADS, 0.1, 0.01) == pytest.approx(4.0)
    assert passbench.lookup(TABLE, SLEWS, LOADS, 0.055, 0.0055) == pytest.approx(2.5)


def test_lookup_beyond_the_grid_is_linear():
    assert passbench.lookup(TABLE, SLEWS, LOADS, 0.19, 0.001) == pytest.approx(5.0)
    assert passbench.lookup(TABLE, SLEWS, LOADS, 0.01, 0.019) == pytest.approx(3.0)


def test_lookup_refuses_a_falling_axis():
    with pytest.raises(passbench.BenchError):
        passbench.lookup(TABLE, (0.1, 0.01), LOADS, 0.05, 0.005)


def test_path_error_sign():
    assert passbench.path_error(1.0, 0.9) == pytest.approx(-0.1)
    assert passbench.path_error(0.9, 1.0) == pytest.approx(1 / 9)
    with pytest.raises(passbench.BenchError):
        passbench.path_error(0.0, 1.0)


@pytest.mark.parametrize("errors, expected", [
    ([0.02, -0.05, -0.099, -0.101], 3),
    ([0.02, -0.05, -0.101, -0.099], 2),
    ([-0.101, 0.0, 0.0, 0.0], None),
    ([0.0, 0.0, 0.0, 0.1], 4),
])
def test_largest_load_stops_at_the_first_miss(errors, expected):
    loads = [1, 2, 3, 4]
    assert passbench.largest_load(errors, loads) == expected


def test_largest_load_ignores_the_order_given():
    assert passbench.largest_load([-0.2, 0.01, 0.05], [3, 1, 2]) == 2
    assert passbench.largest_load([0.05, 0.01, -0.2], [2, 1, 3]) == 2


def test_largest_load_needs_matching_lists():
    with pytest.raises(passbench.BenchError):
        passbench.largest_load([0.0], [1, 2])
