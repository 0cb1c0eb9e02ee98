import numpy
import pytest

from unsure.liberty.tables import Table
from unsure.measure import refine
from unsure.measure.refine import candidates, choose_midpoints, interpolation_miss, second_difference_error

VARIABLES = ("input_net_transition", "total_output_net_capacitance")
INDEX_1 = [5.0, 10.0, 20.0, 40.0]
INDEX_2 = [0.72, 1.44, 2.88]


def test_bounds():
    assert refine.THRESHOLD == 0.025
    assert refine.MAX_ADDED == 2


# PREDICTION
def test_linear_table_has_no_candidates():
    # linear along each axis, with a cross term so that the planes tilt differently
    values = [[3.0 + 0.2 * x1 + 4.0 * x2 + 0.05 * x1 * x2 for x2 in INDEX_2] for x1 in INDEX_1]
    assert numpy.max(second_difference_error(INDEX_1, values, 0)) < 1e-12
    assert numpy.max(second_difference_error(INDEX_2, values, 1)) < 1e-12
    assert candidates(INDEX_1, INDEX_2, [values]) == {}


def test_quadratic_on_uneven_grid():
    # f = x^2 has f'' = 2 at every inner point, so each interval predicts h^2/8 * 2 over
    # the mean of its end values
    # [1, 1.5]  h = 0.5  0.0625 / 1.625
    # [1.5, 3]  h = 1.5  0.5625 / 5.625 = 0.1
    # [3, 4]    h = 1    0.25 / 12.5 = 0.02
    index = [1.0, 1.5, 3.0, 4.0]
    expected = [0.0625 / 1.625, 0.1, 0.02]
    values = numpy.array([[x * x, x * x] for x in index])

    along_1 = second_difference_error(index, values, 0)
    assert along_1.shape == (3, 2)
    for column in range(2):
        assert along_1[:, column] == pytest.approx(expected, rel=1e-12)

    along_2 = second_difference_error(index, values.T, 1)
    assert along_2.shape == (2, 3)
    for row in range(2):
        assert along_2[row] == pytest.approx(expected, rel=1e-12)


# CANDIDATE CELLS
def bowl(offset, mirrored=False):
    """Bends along index_1 only. Interval [0, 1] predicts 0.25 / (offset + 0.5) at the first column,
    or at the last one when mirrored."""
    index_1 = [0.0, 1.0, 2.0]
    index_2 = [0.0, 10.0, 20.0]
    slope = [20.0 - x2 if mirrored else x2 for x2 in index_2]
    values = numpy.array([[offset + x1 * x1 + rise for rise in slope] for x1 in index_1])
    return index_1, index_2, values


@pytest.mark.parametrize("offset, expected", [
    (9.49, {(0, 0): {1}}),       # 0.25 / 9.99 = 2.5025%
    (9.50, {}),                  # 0.25 / 10 = 2.5% exactly, not past it
    (9.51, {}),                  # 0.25 / 10.01 = 2.4975%
])
def test_threshold_along_index_1(offset, expected):
    index_1, index_2, values = bowl(offset)
    assert candidates(index_1, index_2, [values]) == expected


@pytest.mark.parametrize("offset, expected", [(9.49, {(0, 0): {2}}), (9.51, {})])
def test_threshold_along_index_2(offset, expected):
    index_1, index_2, values = bowl(offset)
    assert candidates(index_2, index_1, [values.T]) == expected


# the cell takes the larger prediction of its two edges, so the far edge alone must do
def test_far_edge_along_index_1():
    index_1, index_2, values = bowl(9.49, mirrored=True)
    assert candidates(index_1, index_2, [values]) == {(0, 1): {1}}


def test_far_edge_along_index_2():
    index_1, index_2, values = bowl(9.49, mirrored=True)
    assert candidates(index_2, index_1, [values.T]) == {(1, 0): {2}}


def test_axes_of_several_tables_are_joined():
    # the second table bends along index_2 with h^2/8 |f''| = 100/8 * 0.02 = 0.25, over 9.5 at the first row
    index_1, index_2, values = bowl(9.0)
    across = numpy.array([[9.0 + x1 + 0.01 * x2 * x2 for x2 in index_2] for x1 in index_1])
    assert candidates(index_1, index_2, [values]) == {(0, 0): {1}}
    assert candidates(index_1, index_2, [across]) == {(0, 0): {2}}
    assert candidates(index_1, index_2, [values, across]) == {(0, 0): {1, 2}}


# MISS AT A CENTRE
def test_miss_in_last_interval_of_both_axes():
    # no plane or single bilinear patch fits these values
    table = Table("cell_rise", "delay_template_3x4", VARIABLES, [1.0, 2.0, 4.0], [10.0, 20.0, 40.0, 80.0],
                  [[1.0, 3.0, 8.0, 20.0],
                   [2.0, 5.0, 13.0, 31.0],
                   [6.0, 11.0, 30.0, 70.0]])

    # x1 in [2, 4] share 0.75, x2 in [40, 80] share 0.25
    # along x2 at x1 = 2: 13 + 0.25*(31 - 13) = 17.5
    # along x2 at x1 = 4: 30 + 0.25*(70 - 30) = 40
    # along x1: 17.5 + 0.75*(40 - 17.5) = 34.375
    assert table.at(3.5, 50.0) == pytest.approx(34.375)

    # relative to the measured value, so the two sides give different figures
    assert interpolation_miss(table, 3.5, 50.0, 31.25) == pytest.approx(3.125 / 31.25)
    assert interpolation_miss(table, 3.5, 50.0, 37.5) == pytest.approx(3.125 / 37.5)


# CHOSEN MIDPOINTS
@pytest.mark.parametrize("errors, expected", [
    ((0.04, 0.09, 0.06), [15.0, 30.0]),
    ((0.09, 0.03, 0.06), [7.5, 30.0]),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_two_worst_intervals_of_an_axis(errors, expected, reverse):
    items = [((i, i % 2), (error, {1})) for i, error in enumerate(errors)]
    if reverse:
        items.reverse()
    assert choose_midpoints(dict(items), INDEX_1, INDEX_2) == {1: expected, 2: []}


def test_both_axes_from_one_cell():
    chosen = choose_midpoints({(2, 1): (0.05, {1, 2})}, INDEX_1, INDEX_2)
    assert chosen == {1: [30.0], 2: [pytest.approx(2.16)]}


def test_misses_at_or_below_threshold_add_nothing():
    misses = {(0, 0): (0.025, {1, 2}), (1, 1): (0.01, {2}), (2, 0): (0.0, {1})}
    assert choose_midpoints(misses, INDEX_1, INDEX_2) == {1: [], 2: []}

    misses[(1, 1)] = (0.0251, {2})
    assert choose_midpoints(misses, INDEX_1, INDEX_2) == {1: [], 2: [pytest.approx(2.16)]}
