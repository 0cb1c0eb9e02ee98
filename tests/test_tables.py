import numpy
import pytest

from unsure.liberty.tables import Table, TableError

VARIABLES = ("input_net_transition", "total_output_net_capacitance")
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0, 80.0]

# No plane or single bilinear patch fits these values, so a wrong interval gives a wrong answer.
VALUES = [
    [1.0, 3.0, 8.0, 20.0],
    [2.0, 5.0, 13.0, 31.0],
    [6.0, 11.0, 30.0, 70.0],
]


def delay_table():
    return Table("cell_rise", "delay_template_3x4", VARIABLES, INDEX_1, INDEX_2, VALUES)


# TWO AXES
def test_grid_points_are_exact():
    table = delay_table()
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert table.at(x1, x2) == pytest.approx(VALUES[row][column], abs=1e-12)


def test_first_cell_midpoint():
    # shares 0.5 and 0.5 of corners 1, 3, 2, 5
    assert delay_table().at(1.5, 15.0) == pytest.approx(0.25 * (1 + 3 + 2 + 5))


def test_first_cell_unequal_shares():
    # x share 0.25, y share 0.75
    # 0.75*0.25*1 + 0.75*0.75*3 + 0.25*0.25*2 + 0.25*0.75*5 = 0.1875 + 1.6875 + 0.125 + 0.9375
    assert delay_table().at(1.25, 17.5) == pytest.approx(2.9375)


def test_last_row_middle_column():
    # x in [2, 4] share 0.5, y in [20, 40] share 0.5, corners 5, 13, 11, 30
    assert delay_table().at(3.0, 30.0) == pytest.approx(59.0 / 4.0)


def test_last_interval_of_both_axes():
    # x in [2, 4] share 0.75, y in [40, 80] share 0.25
    # along y at x = 2: 13 + 0.25*(31 - 13) = 17.5
    # along y at x = 4: 30 + 0.25*(70 - 30) = 40
    # along x: 17.5 + 0.75*(40 - 17.5) = 34.375
    assert delay_table().at(3.5, 50.0) == pytest.approx(34.375)


def test_beyond_last_index_extends_end_interval():
    # x share (6 - 2)/2 = 2, y share (100 - 40)/40 = 1.5
    # along y at x = 2: 13 + 1.5*(31 - 13) = 40
    # along y at x = 4: 30 + 1.5*(70 - 30) = 90
    # along x: 40 + 2*(90 - 40) = 140
    assert delay_table().at(6.0, 100.0) == pytest.approx(140.0)


def test_below_first_index_extends_first_interval():
    # x share (0 - 1)/1 = -1, y share (5 - 10)/10 = -0.5
    # along y at x = 1: 1 - 0.5*(3 - 1) = 0
    # along y at x = 2: 2 - 0.5*(5 - 2) = 0.5
    # along x: 0 - 1*(0.5 - 0) = -0.5
    assert delay_table().at(0.0, 5.0) == pytest.approx(-0.5)


def test_beyond_one_axis_only():
    # x on the grid at 2, y share (120 - 40)/40 = 2: 13 + 2*(31 - 13) = 49
    assert delay_table().at(2.0, 120.0) == pytest.approx(49.0)


# ONE AXIS
def pulse_width_table():
    return Table("rise_constraint", "mpw_constraint_template_4x1", ("constrained_pin_transition",),
                 [5.0, 10.0, 20.0, 40.0], values=[3.0, 4.0, 7.0, 15.0])


def test_one_axis():
    table = pulse_width_table()
    assert not table.two_dimensional
    assert [table.at(x) for x in (5.0, 10.0, 20.0, 40.0)] == pytest.approx([3.0, 4.0, 7.0, 15.0])
    assert table.at(15.0) == pytest.approx(5.5)                 # 4 + 0.5*(7 - 4)
    assert table.at(30.0) == pytest.approx(11.0)                # 7 + 0.5*(15 - 7)
    assert table.at(80.0) == pytest.approx(31.0)                # 7 + 3*(15 - 7)
    assert table.at(0.0) == pytest.approx(2.0)                  # 3 - 1*(4 - 3)


# BAD TABLES
def test_flat_values_are_read_row_by_row():
    table = Table("cell_rise", "delay_template_3x4", VARIABLES, INDEX_1, INDEX_2, numpy.ravel(VALUES))
    assert table.values.tolist() == VALUES


@pytest.mark.parametrize("values", [
    [row[:3] for row in VALUES],                     # one column short
    VALUES[:2],                                      # one row short
    numpy.ravel(VALUES)[:11],                        # one value short
    numpy.reshape(VALUES, (4, 3)),                   # rows of the wrong length, same count
])
def test_values_shape_mismatch(values):
    with pytest.raises(TableError):
        Table("cell_rise", "delay_template_3x4", VARIABLES, INDEX_1, INDEX_2, values)


@pytest.mark.parametrize("index_1, index_2", [
    ([1.0, 2.0, 2.0], INDEX_2),
    ([1.0, 4.0, 2.0], INDEX_2),
    (INDEX_1, [10.0, 40.0, 20.0, 80.0]),
    (INDEX_1, [80.0, 40.0, 20.0, 10.0]),
])
def test_index_not_increasing(index_1, index_2):
    with pytest.raises(TableError, match="increasing"):
        Table("cell_rise", "delay_template_3x4", VARIABLES, index_1, index_2, VALUES)


def test_one_axis_index_not_increasing():
    with pytest.raises(TableError):
        Table("rise_constraint", "mpw_constraint_template_4x1", ("constrained_pin_transition",),
              [5.0, 20.0, 10.0, 40.0], values=[3.0, 4.0, 7.0, 15.0])


def test_non_number_value():
    values = [list(row) for row in VALUES]
    values[1][2] = float("nan")
    with pytest.raises(TableError):
        Table("cell_rise", "delay_template_3x4", VARIABLES, INDEX_1, INDEX_2, values)
