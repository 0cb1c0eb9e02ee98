import itertools

import pytest

from unsure.measure import between
from unsure.measure.between import BetweenError, Group, bound, check_points, inner

SHIPPED = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


# BOUND
@pytest.mark.parametrize("direct, expected", [
    (0.0, 2.0), (-10.0, 2.0), (40.0, 2.0), (-40.0, 2.0),
    (40.02, 2.001), (-40.02, 2.001), (100.0, 5.0), (-100.0, 5.0)])
def test_bound_is_the_larger_of_2_ps_and_5_percent(direct, expected):
    assert bound(direct) == pytest.approx(expected, abs=1e-12)


def test_bound_figures():
    assert between.BOUND_PS == 2.0 and between.BOUND_SHARE == 0.05


# CHECK POINTS
@pytest.mark.parametrize("low, high, expected", [
    (5.0, 320.0, 160.0),          # centre 162.5
    (5.0, 160.0, 80.0),           # centre 82.5
    (5.0, 80.0, 40.0),            # centre 42.5
    (5.0, 40.0, 20.0),            # centre 22.5
    (20.0, 80.0, 40.0),
    (160.0, 320.0, None), (5.0, 10.0, None)])
def test_inner_index_nearest_the_centre(low, high, expected):
    assert inner(SHIPPED, low, high) == expected


@pytest.mark.parametrize("shipped", [[0.0, 1.0, 3.0, 4.0], [0.0, 3.0, 1.0, 4.0]])
def test_inner_takes_the_lower_of_two_as_near_in_either_order(shipped):
    assert inner(shipped, 0.0, 4.0) == 1.0


def test_outer_square_is_checked_at_its_centre_and_the_middle_of_each_edge():
    assert check_points([[5.0, 320.0], [5.0, 320.0]], [SHIPPED, SHIPPED]) == {
        (160.0, 160.0): {1, 2}, (160.0, 5.0): {1}, (160.0, 320.0): {1}, (5.0, 160.0): {2}, (320.0, 160.0): {2}}


def test_an_interval_on_shipped_neighbours_is_checked_at_both_ends_on_its_own_axis():
    found = check_points([[5.0, 160.0, 320.0], [5.0, 160.0, 320.0]], [SHIPPED, SHIPPED])
    assert found == {(80.0, 80.0): {1, 2}, (80.0, 5.0): {1}, (80.0, 160.0): {1}, (80.0, 320.0): {1},
                     (5.0, 80.0): {2}, (160.0, 80.0): {2}, (320.0, 80.0): {2}}


def test_the_shipped_grid_has_no_check_point():
    assert check_points([SHIPPED, SHIPPED], [SHIPPED, SHIPPED]) == {}
    assert check_points([SHIPPED], [SHIPPED]) == {}


def test_centres_alone_without_edges():
    assert check_points([[5.0, 320.0], [5.0, 320.0]], [SHIPPED, SHIPPED], edges=False) == {(160.0, 160.0): {1, 2}}
    assert check_points([[5.0, 160.0, 320.0], [5.0, 320.0]], [SHIPPED, SHIPPED], edges=False) == {
        (80.0, 160.0): {1, 2}, (160.0, 160.0): {2}, (320.0, 160.0): {2}}


def test_one_axis():
    assert check_points([[5.0, 320.0]], [SHIPPED]) == {(160.0,): {1}}
    assert check_points([[5.0, 40.0, 320.0]], [SHIPPED]) == {(20.0,): {1}, (160.0,): {1}}


@pytest.mark.parametrize("written", [
    [[5.0], [5.0, 320.0]],                  # one point: STA would apply it at every transition
    [[5.0, 160.0], [5.0, 320.0]],           # short of the last shipped index
    [[10.0, 320.0], [5.0, 320.0]],          # short of the first
    [[5.0, 30.0, 320.0], [5.0, 320.0]],     # off the shipped index
    [[], [5.0, 320.0]]])
def test_an_index_short_of_the_shipped_ends_or_off_it_fails(written):
    with pytest.raises(BetweenError):
        check_points(written, [SHIPPED, SHIPPED])


# JUDGING
def plane(x1, x2):
    return 3.0 + 0.1 * x1 - 0.05 * x2


def group(function, written, parts=1):
    """A group whose parts are `function` plus 0, 1, ... ps, measured on `written`."""
    values = {f"part {k}": {point: function(*point) + k for point in itertools.product(*written)}
              for k in range(parts)}
    return Group("test", [SHIPPED] * len(written), [list(axis) for axis in written], values)


def run_checks(found, function, parts=1):
    for point in found.unrun():
        found.direct[point] = {f"part {k}": function(*point) + k for k in range(parts)}


def test_a_plane_holds_between_its_points():
    found = group(plane, [[5.0, 320.0], [5.0, 320.0]])
    run_checks(found, plane)
    assert found.judge() == []
    assert found.written == [[5.0, 320.0], [5.0, 320.0]]
    assert found.worst()[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bend, misses", [(1.999, False), (2.001, True)])
def test_a_bend_just_past_2_ps_adds_the_centre_on_both_axes(bend, misses):
    # a bump of `bend` ps at the centre check point only, a plane elsewhere
    def bumped(x1, x2):
        return plane(x1, x2) + (bend if (x1, x2) == (160.0, 160.0) else 0.0)

    found = group(bumped, [[5.0, 320.0], [5.0, 320.0]])
    run_checks(found, bumped)
    added = found.judge()
    if misses:
        assert found.written == [[5.0, 160.0, 320.0], [5.0, 160.0, 320.0]]
        assert sorted(added) == [(5.0, 160.0), (160.0, 5.0), (160.0, 160.0), (160.0, 320.0), (320.0, 160.0)]
        assert found.misses == [((160.0, 160.0), "part 0", pytest.approx(plane(160.0, 160.0)),
                                 pytest.approx(bumped(160.0, 160.0)))]
    else:
        assert added == [] and found.misses == []


def test_a_miss_on_an_edge_adds_only_its_own_axis():
    written = [[5.0, 160.0, 320.0], [5.0, 160.0, 320.0]]

    def bumped(x1, x2):
        return plane(x1, x2) + (3.0 if (x1, x2) == (80.0, 320.0) else 0.0)

    found = group(bumped, written)
    run_checks(found, bumped)
    assert sorted(found.judge()) == [(80.0, 5.0), (80.0, 160.0), (80.0, 320.0)]
    assert found.written == [[5.0, 80.0, 160.0, 320.0], [5.0, 160.0, 320.0]]


def test_five_percent_rules_above_40_ps():
    # a table at 100 ps, direct 100 + e at the centre: the bound 0.05 (100 + e) is passed at e = 5.263 ps
    for error, misses in ((5.25, False), (5.28, True)):
        def bumped(x1, x2, error=error):
            return 100.0 + (error if (x1, x2) == (160.0, 160.0) else 0.0)

        found = group(bumped, [[5.0, 320.0], [5.0, 320.0]])
        run_checks(found, bumped)
        assert bool(found.judge()) is misses


@pytest.mark.parametrize("bumped_part", [0, 1])
def test_each_part_and_their_worst_are_judged_in_either_order(bumped_part):
    # two parts 1 ps apart; a 2.5 ps bump in one of them at the centre misses whichever it is
    def value(x1, x2, part):
        return plane(x1, x2) + part + (2.5 if part == bumped_part and (x1, x2) == (160.0, 160.0) else 0.0)

    found = Group("test", [SHIPPED, SHIPPED], [[5.0, 320.0], [5.0, 320.0]],
                  {f"part {k}": {point: value(*point, k) for point in itertools.product([5.0, 320.0], [5.0, 320.0])}
                   for k in (0, 1)})
    found.direct[(160.0, 160.0)] = {f"part {k}": value(160.0, 160.0, k) for k in (0, 1)}
    found.judge()
    names = sorted(name for _, name, _, _ in found.misses)
    assert names == sorted({f"part {bumped_part}", "worst"} if bumped_part == 1 else {f"part {bumped_part}"})


def test_the_worst_of_parts_can_miss_where_each_part_holds():
    # each part is linear, one rising and one falling along index_1, so their worst bends at the centre
    def rising(x1, x2):
        return 0.05 * x1

    def falling(x1, x2):
        return 16.0 - 0.05 * x1

    corners = list(itertools.product([5.0, 320.0], [5.0, 320.0]))
    found = Group("test", [SHIPPED, SHIPPED], [[5.0, 320.0], [5.0, 320.0]],
                  {"rising": {p: rising(*p) for p in corners}, "falling": {p: falling(*p) for p in corners}})
    found.direct[(160.0, 160.0)] = {"rising": rising(160.0, 160.0), "falling": falling(160.0, 160.0)}
    found.judge()
    assert [name for _, name, _, _ in found.misses] == ["worst"]


def test_worst_picks_the_largest_share_of_its_bound_in_either_order():
    written = [[5.0, 160.0, 320.0], [5.0, 160.0, 320.0]]
    for first, second in ((1.0, 1.5), (1.5, 1.0)):
        def bumped(x1, x2, first=first, second=second):
            return plane(x1, x2) + {(80.0, 160.0): first, (80.0, 320.0): second}.get((x1, x2), 0.0)

        found = group(bumped, written)
        run_checks(found, bumped)
        assert found.judge() == []
        over, point, *_ = found.worst()
        assert over == pytest.approx(0.75)
        assert point == ((80.0, 320.0) if second > first else (80.0, 160.0))


def test_lookup_between_points_is_bilinear_off_the_grid_in_the_last_interval():
    # a table whose four corners of the last cell all differ, read at (200, 250) in the last interval
    # of both axes of a 3 by 3 grid, against the bilinear weights written out here
    written = [[5.0, 160.0, 320.0], [5.0, 160.0, 320.0]]
    values = {(x1, x2): 1.0 + 0.01 * x1 + 0.02 * x2 + 0.0001 * x1 * x2 + (7.0 if (x1, x2) == (320.0, 320.0) else 0.0)
              for x1, x2 in itertools.product(*written)}
    found = Group("test", [SHIPPED, SHIPPED], written, {"part 0": values})
    (_, table, _), = found.tables()
    corners = {key: value for key, value in values.items() if key[0] >= 160.0 and key[1] >= 160.0}
    t, u = (200.0 - 160.0) / 160.0, (250.0 - 160.0) / 160.0
    weighted = ((1 - t) * (1 - u) * corners[(160.0, 160.0)] + t * (1 - u) * corners[(320.0, 160.0)]
                + (1 - t) * u * corners[(160.0, 320.0)] + t * u * corners[(320.0, 320.0)])
    assert len(set(corners.values())) == 4
    assert table.at(200.0, 250.0) == pytest.approx(weighted, rel=1e-12)
    assert table.at(250.0, 200.0) != pytest.approx(weighted, rel=1e-3)


def test_a_point_added_to_the_grid_is_no_longer_judged():
    def bumped(x1, x2):
        return plane(x1, x2) + (3.0 if (x1, x2) == (160.0, 160.0) else 0.0)

    found = group(bumped, [[5.0, 320.0], [5.0, 320.0]])
    run_checks(found, bumped)
    for point in found.judge():
        found.parts["part 0"][point] = bumped(*point)
    assert found.worst() is None
    assert sorted(found.unrun()) == [(5.0, 80.0), (80.0, 5.0), (80.0, 80.0), (80.0, 160.0), (80.0, 320.0),
                                     (160.0, 80.0), (320.0, 80.0)]


def test_a_missing_value_at_a_grid_point_fails():
    found = group(plane, [[5.0, 320.0], [5.0, 320.0]])
    del found.parts["part 0"][(320.0, 5.0)]
    run_checks(found, plane)
    with pytest.raises(KeyError):
        found.judge()
