import itertools
from types import SimpleNamespace

import pytest

from unsure import characterize
from unsure.characterize import Characterization
from unsure.liberty.tables import Table
from unsure.measure.constraint_tables import ConstraintTable
from unsure.measure.pulse_tables import PulseTable
from unsure.profile import ProfileError

SHIPPED = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
CORNER = SimpleNamespace(name="tt")
CELL = SimpleNamespace(name="FLOP")


def timing(kind, when=None, two_dimensional=True):
    shipped = Table("rise_constraint", "t", (), SHIPPED, SHIPPED if two_dimensional else [],
                    [[0.0] * 7] * 7 if two_dimensional else [0.0] * 7)
    return SimpleNamespace(pin="D", timing_type=kind, when=when, label=f"D {kind}",
                           tables={"rise_constraint": shipped, "fall_constraint": shipped})


def surface(x1, x2):
    """A plane with a 3 ps bump at 160 by 160 ps, which the outer subgrid's centre check sees."""
    return 1.0 + 0.02 * x1 - 0.01 * x2 + (3.0 if (x1, x2) == (160.0, 160.0) else 0.0)


def constraint_table(index, function=surface, when=None, state=None):
    table = ConstraintTable(CORNER, CELL, timing("setup_rising", when), "rise_constraint", "setup", "rise", None, "",
                            list(index), list(index), state=dict(state or {}))
    table.values = {point: function(*point) for point in itertools.product(index, index)}
    return table


def job_of(constraints=(), pulses=()):
    job = Characterization.__new__(Characterization)
    job.workers = 1
    job.constraint_plans, job.derived, job.pulse_tables = list(constraints), [], list(pulses)
    job.counts = {"simulated": 0, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [], "resized": []}
    return job


@pytest.fixture
def runs(monkeypatch):
    """Point searches answered from each table's own function, recorded in order."""
    asked = []

    def point_search(table, measured, point):
        asked.append((id(table), measured, point))
        function = table.function if measured is None else measured.function
        key = point if measured is None else (measured.state, point[0])
        value = function(*point)
        shadow = SimpleNamespace(values={} if value is None else {key: value},
                                 failures={key: "no crossing"} if value is None else {}, runs={key: 4},
                                 reference_runs=[2])
        return shadow, "search"

    monkeypatch.setattr(characterize, "_point_search", point_search)
    monkeypatch.setattr(characterize, "drive", lambda searches, workers, description: (None, {}))
    monkeypatch.setattr(characterize, "add_counts", lambda counts, added: None)
    return asked


def test_a_miss_at_the_centre_adds_it_and_its_value_is_not_run_again(runs):
    table = constraint_table([5.0, 320.0])
    table.function = surface
    job = job_of([table])
    job.refine_constraints()
    assert (table.index_1, table.index_2) == ([5.0, 160.0, 320.0], [5.0, 160.0, 320.0])
    assert table.complete()
    assert all(table.values[point] == pytest.approx(surface(*point)) for point in table.values)
    points = [point for _, _, point in runs]
    assert points.count((160.0, 160.0)) == 1
    # the five checks of the outer square, which become the 3 by 3 grid with no run of their own,
    # then the seven checks of its cells
    assert len(points) == 5 + 7 == len(set(points))
    assert job.constraints == [table]
    line, = job.between_summary()
    assert "written on [5, 160, 320] by [5, 160, 320] ps after 12 checks and 1 misses" in line


def test_when_tables_share_their_indices_and_a_miss_in_one_adds_to_both(runs):
    flat = constraint_table([5.0, 320.0], function=lambda x1, x2: 2.0, when="(!SE)")
    flat.function = lambda x1, x2: 2.0
    bumped = constraint_table([5.0, 320.0], when="(SE)")
    bumped.function = surface
    job = job_of([flat, bumped])
    job.refine_constraints()
    assert flat.index_1 == bumped.index_1 == [5.0, 160.0, 320.0]
    assert flat.complete() and bumped.complete()
    assert len(job.between) == 1


def test_when_tables_on_different_indices_fail(runs):
    job = job_of([constraint_table([5.0, 320.0], when="(SE)"), constraint_table([5.0, 160.0, 320.0], when="(!SE)")])
    with pytest.raises(characterize.PlanError, match="different indices"):
        job.refine_constraints()


def test_a_table_on_the_shipped_grid_runs_no_check(runs):
    table = constraint_table(SHIPPED)
    job = job_of([table])
    job.refine_constraints()
    assert runs == [] and job.between == []


def test_a_failed_check_leaves_the_table_incomplete(runs):
    table = constraint_table([5.0, 320.0])
    table.function = lambda x1, x2: None if (x1, x2) == (160.0, 160.0) else surface(x1, x2)
    job = job_of([table])
    job.refine_constraints()
    assert not table.complete()
    assert "no crossing" in table.failures[(160.0, 160.0)]
    line, = job.between_summary()
    assert "check at (160.0, 160.0) failed: no crossing" in line


def test_a_table_with_a_failed_grid_point_is_not_checked(runs):
    table = constraint_table([5.0, 320.0])
    del table.values[(320.0, 5.0)]
    table.failures[(320.0, 5.0)] = "no crossing"
    table.function = surface
    job = job_of([table])
    job.refine_constraints()
    assert runs == []
    line, = job.between_summary()
    assert "not checked, a point of its subgrid failed" in line


def test_a_pulse_table_takes_its_widest_state(runs):
    # two states, one linear and one with a 3 ps bump at 160 ps, so only the widest misses there
    def make(function, state):
        return SimpleNamespace(state=state, function=function, deck=lambda: "")

    plans = [make(lambda x, *_: 30.0 + 0.1 * x, "D=0"),
             make(lambda x, *_: 31.0 + 0.1 * x + (3.0 if x == 160.0 else 0.0), "D=1")]
    table = PulseTable(CORNER, CELL, timing("min_pulse_width", two_dimensional=False), "rise_constraint", plans,
                       [5.0, 320.0])
    table.values = {(plan.state, x): plan.function(x) for plan in plans for x in (5.0, 320.0)}
    job = job_of(pulses=[table])
    job.refine_constraints()
    # 47.0 ps between 31.5 and 63 ps against 50 ps direct: 3 ps past a bound of 2.5 ps
    assert table.index_1 == [5.0, 160.0, 320.0] and table.complete()
    assert table.values[("D=1", 160.0)] == pytest.approx(50.0)


def test_a_subgrid_short_of_the_shipped_ends_is_refused():
    table = constraint_table([5.0, 160.0])
    with pytest.raises(ProfileError, match="must hold the shipped ends 5 and 320"):
        characterize._reaches_ends("FLOP", table, [SHIPPED, SHIPPED], [table.index_1, table.index_2])
    one = constraint_table([5.0])
    with pytest.raises(ProfileError, match="index_1 5, which must hold"):
        characterize._reaches_ends("FLOP", one, [SHIPPED, SHIPPED], [one.index_1, one.index_2])
