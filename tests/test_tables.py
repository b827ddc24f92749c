import math

import pytest

from figard.tables import Table, bilinear, linear, table_value

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 40.0)


def _surface(x, y):
    return x * y + 3 * x + 7 * y + 1


# every cell and the extrapolated region reproduce a bilinear surface exactly
BILINEAR = Table.from_grid(SLEWS, LOADS, [[_surface(x, y) for y in LOADS] for x in SLEWS])
UNEVEN = Table.from_grid(SLEWS, LOADS, [[0, 1, 5], [2, 9, 4], [7, 3, 6]])


# BILINEAR SURFACE
@pytest.mark.parametrize("x, y", [
    (1.5, 15.0),  # first interval on both axes
    (3.0, 30.0),  # last interval on both axes
    (1.25, 35.0),
    (3.5, 12.0),
    (0.5, 5.0),  # below the grid
    (5.0, 50.0),  # above the grid
    (0.5, 50.0),
    (6.0, 2.0),
])
def test_bilinear_surface_is_exact(x, y):
    assert bilinear(BILINEAR, x, y) == pytest.approx(_surface(x, y), rel=1e-12)


# HAND CALCULATION
@pytest.mark.parametrize("x, y, expected", [
    (1.5, 15.0, 3.0),  # mean of 0, 1, 2, 9
    (3.0, 25.0, 5.75),  # u 0.5, v 0.25 over 9, 3, 4, 6
    (5.0, 50.0, 10.5),  # u 1.5, v 1.5 over the last cell
    (0.0, 5.0, 0.5),  # u -1, v -0.5 over the first cell
])
def test_uneven_table_matches_hand_calculation(x, y, expected):
    assert bilinear(UNEVEN, x, y) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_grid_point_returns_entry(i, j):
    assert bilinear(UNEVEN, SLEWS[i], LOADS[j]) == UNEVEN.values[i][j]


# MALFORMED TABLES
@pytest.mark.parametrize("index_1, index_2, grid", [
    ((1.0,), LOADS, [[1, 2, 3]]),
    (SLEWS, (10.0,), [[1], [2], [3]]),
])
def test_single_point_axis_raises(index_1, index_2, grid):
    with pytest.raises(ValueError, match="two points"):
        bilinear(Table.from_grid(index_1, index_2, grid), 1.0, 10.0)


@pytest.mark.parametrize("grid", [
    [[0, 1, 5], [2, 9], [7, 3, 6]],
    [[0, 1, 5], [2, 9, 4]],
    [[0, 1, 5], [2, math.nan, 4], [7, 3, 6]],
    [[0, 1, 5], [2, 9, 4], [7, 3, math.inf]],
])
def test_malformed_table_raises(grid):
    with pytest.raises(ValueError):
        Table.from_grid(SLEWS, LOADS, grid)


# ONE VARIABLE
# every interval has its own slope: 4 per unit, then -1.5, then 0.25
VECTOR = Table.from_vector((1.0, 2.0, 4.0, 8.0), (3.0, 7.0, 4.0, 5.0))


def test_from_vector_gives_one_value_per_row():
    assert VECTOR.index_1 == (1.0, 2.0, 4.0, 8.0)
    assert VECTOR.index_2 == ()
    assert VECTOR.values == ((3.0,), (7.0,), (4.0,), (5.0,))
    assert VECTOR.one_dimensional
    assert VECTOR.array().shape == (4, 1)
    assert not UNEVEN.one_dimensional


@pytest.mark.parametrize("values", [((1.0, 2.0), (3.0,), (4.0,)), ((1.0,), (2.0,)), ((1.0,), (math.nan,), (2.0,))])
def test_malformed_vector_raises(values):
    with pytest.raises(ValueError):
        Table((1.0, 2.0, 4.0), (), values)


@pytest.mark.parametrize("x, expected", [
    (1.25, 4.0),  # first interval
    (7.0, 4.75),  # last interval
    (3.0, 5.5),  # middle interval
    (0.5, 1.0),  # below the grid, on the slope of the first interval
    (10.0, 5.5),  # above the grid, on the slope of the last interval
    (1.0, 3.0),
    (2.0, 7.0),
    (4.0, 4.0),
    (8.0, 5.0),
])
def test_linear_matches_hand_calculation(x, expected):
    assert linear(VECTOR, x) == pytest.approx(expected, abs=1e-12)


def test_linear_needs_two_points():
    with pytest.raises(ValueError, match="two points"):
        linear(Table.from_vector((1.0,), (3.0,)), 1.0)


def test_each_interpolation_refuses_the_other_shape():
    with pytest.raises(ValueError, match="one variable"):
        linear(UNEVEN, 1.5)
    with pytest.raises(ValueError, match="two variables"):
        bilinear(VECTOR, 1.5, 10.0)


# EITHER KIND

def test_table_value_interpolates_either_kind():
    grid = Table.from_grid((10.0, 20.0), (1.0, 3.0), ((0.0, 2.0), (10.0, 12.0)))
    assert table_value(grid, (15.0, 2.0)) == pytest.approx(6.0)
    vector = Table.from_vector((10.0, 20.0, 40.0), (1.0, 3.0, 7.0))
    assert table_value(vector, (30.0,)) == pytest.approx(5.0)
