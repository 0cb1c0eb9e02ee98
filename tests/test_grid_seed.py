from types import SimpleNamespace

import pytest

from unsure.measure import constraint, constraint_tables
from unsure.measure.constraint import SEED_LINE_PS, SEED_PLANE_PS, SEED_PS, Point, SearchError
from unsure.spice.pool import Outcome

from test_constraint import FakePlan, exponential_edge, recorded, run

POINT = Point("setup", "rise", 40.0, 40.0)


# PREDICTED SEEDS
def test_plane_through_three_neighbours():
    found = {(0, 0): 10.0, (0, 1): 13.0, (1, 0): 17.0}
    assert constraint.predicted(found, 1, 1) == (20.0, SEED_PLANE_PS)


def test_plane_on_a_table_whose_corners_all_differ_is_exact_for_separable_values():
    def value(row, column):
        return 3.0 * row ** 2 - 5.0 * column + 0.5 * column ** 3
    found = {(row, column): value(row, column) for row in range(3) for column in range(4) if (row, column) != (2, 3)}
    seed, half = constraint.predicted(found, 2, 3)
    assert seed == pytest.approx(value(2, 3))
    assert half == SEED_PLANE_PS


@pytest.mark.parametrize("found, expected", [
    ({(0, 0): 4.0, (0, 1): 7.0}, 10.0),                   # along the first row
    ({(0, 0): 4.0, (1, 0): 9.0}, 14.0),                   # down the first column
])
def test_line_through_two_points_before(found, expected):
    row, column = (0, 2) if (0, 1) in found else (2, 0)
    assert constraint.predicted(found, row, column) == (expected, SEED_LINE_PS)


def test_row_line_comes_before_the_column_line():
    found = {(0, 2): 1.0, (1, 2): 2.0, (2, 0): 30.0, (2, 1): 20.0}
    # (1, 1) is missing, so no plane; the row gives 10, the column 3
    assert constraint.predicted(found, 2, 2) == (10.0, SEED_LINE_PS)


def test_missing_neighbour_falls_back_to_one_neighbour_then_none():
    assert constraint.predicted({(0, 0): 5.0}, 0, 1) == (5.0, SEED_PS)
    assert constraint.predicted({(0, 0): 5.0}, 1, 0) == (5.0, SEED_PS)
    # the point before failed, so its value is missing: no seed at all
    assert constraint.predicted({(0, 0): 5.0}, 0, 2) == (None, SEED_PS)
    assert constraint.predicted({}, 0, 0) == (None, SEED_PS)


# BRACKET LADDER
def test_narrow_seed_widens_four_times_at_each_try_up_to_the_widest():
    tried = constraint.brackets(POINT, 1.0, seed=20.0, half=SEED_PLANE_PS)
    halves = [(high - low) / 2 for low, high in tried[:-1]]
    assert halves == pytest.approx([0.375, 1.5, 6.0, 24.0])
    assert tried[-1] == constraint.first_bracket(POINT.clock_slew, POINT.data_slew, 1.0)


def test_default_half_keeps_the_two_seeded_brackets():
    tried = constraint.brackets(POINT, 2.0, seed=20.0)
    assert tried[:2] == [(20.0 - 32.0, 52.0), (20.0 - 128.0, 148.0)]
    assert len(tried) == 3


def test_half_just_past_the_widest_gives_no_seeded_bracket():
    tried = constraint.brackets(POINT, 1.0, seed=20.0, half=constraint.SEED_WIDEST_PS * 1.01)
    assert len(tried) == 1


def test_half_that_is_not_positive_fails():
    with pytest.raises(SearchError, match="half width"):
        constraint.brackets(POINT, 1.0, seed=20.0, half=0.0)


def test_plane_seed_near_the_edge_closes_in_five_runs():
    respond, offsets = recorded(exponential_edge(21.3))
    found = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0, seed=21.4, half=SEED_PLANE_PS), respond)
    assert len(offsets) <= 5
    assert 21.3 <= found <= 21.3 + constraint.RESOLUTION_PS


def test_plane_seed_off_by_a_picosecond_still_finds_the_edge():
    respond, offsets = recorded(exponential_edge(21.3))
    found = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0, seed=22.5, half=SEED_PLANE_PS), respond)
    assert offsets[:4] == [22.5 - 0.375, 22.5 + 0.375, 22.5 - 1.5, 22.5 + 1.5]
    assert 21.3 <= found <= 21.3 + constraint.RESOLUTION_PS


# TABLE SEARCH
class GridPlan(FakePlan):
    """A flop whose pass edge moves with the point: 10 ps plus 6 ps a row and 4 ps a column of a
    made grid, with a cross term so that no two points agree."""

    def job(self, deck, point, offset, vdd, ratio, label=None):
        return (point, offset)

    @staticmethod
    def reference_point(point, index_1, index_2):
        return point


def edge_of(point):
    row, column = [5.0, 20.0, 80.0].index(point.data_slew), [5.0, 20.0, 80.0].index(point.clock_slew)
    return 10.0 + 6.0 * row + 4.0 * column + 0.3 * row * column


def drive_grid(steps):
    """Answers every run of a table search and returns the (point, offset) of each in order."""
    asked = []
    jobs = next(steps)
    while True:
        asked += jobs
        outcomes = [Outcome(job, figures=exponential_edge(edge_of(job[0]))(job[1], 0.7)) for job in jobs]
        try:
            jobs = steps.send(outcomes)
        except StopIteration:
            return asked


class Shipped:
    @staticmethod
    def at(data_slew, clock_slew):
        return 0.0


def test_table_search_seeds_later_points_from_the_plane():
    index = [5.0, 20.0, 80.0]
    table = SimpleNamespace(plan=GridPlan(), deck="", kind="setup", edge="rise", name="rise_constraint",
                            index_1=index, index_2=index, corner=SimpleNamespace(vdd=0.7, name="tt"),
                            timing=SimpleNamespace(tables={"rise_constraint": Shipped()}),
                            values={}, failures={}, runs={}, reference_runs=[])
    grid = [[Point("setup", "rise", data, clock) for clock in index] for data in index]
    asked = drive_grid(constraint_tables.grid_search(table, grid))
    assert not table.failures
    for (data, clock), value in table.values.items():
        edge = edge_of(Point("setup", "rise", data, clock))
        assert edge <= value <= edge + constraint.RESOLUTION_PS
    # After the two settled runs, a point with three neighbours before it starts 0.375 ps either side
    # of their plane
    for data, clock in [(20.0, 20.0), (80.0, 80.0)]:
        point = Point("setup", "rise", data, clock)
        assert table.runs[(data, clock)] <= 7
        first = [offset for asked_point, offset in asked if asked_point == point][2:4]
        assert first[1] - first[0] == pytest.approx(2 * SEED_PLANE_PS)
