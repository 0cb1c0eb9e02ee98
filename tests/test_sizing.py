import math
from dataclasses import replace
from pathlib import Path

import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import capacitance, constraint, delay_tables, sizing
from unsure.measure.flop import step_rule
from unsure.measure.sizing import BOUND, DEFAULT_SLOPE, Expected, SizingError, bounded, measured, predicted
from unsure.spice.pool import Job, Outcome, Search, drive, produces

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"
PREDICTION = Expected(100.0, 20.0)
OTHER = {"window": "transition", "transition": "window"}


def figures(window, rise, fall=None):
    return {"cell_rise": window - rise, "rise_transition": rise, "cell_fall": window - (fall or rise),
            "fall_transition": fall or rise, "window": window}


# BOUND
@pytest.mark.parametrize("name", ["window", "transition"])
@pytest.mark.parametrize("factor", [0.999 * BOUND, 1 / (0.999 * BOUND)])
def test_guess_just_inside_the_bound_stands(name, factor):
    guess = replace(PREDICTION, **{name: getattr(PREDICTION, name) * factor})
    assert bounded(guess, PREDICTION) is guess


@pytest.mark.parametrize("name", ["window", "transition"])
@pytest.mark.parametrize("factor", [1.001 * BOUND, 1 / (1.001 * BOUND)])
def test_guess_just_past_the_bound_is_replaced(name, factor):
    guess = replace(PREDICTION, **{name: getattr(PREDICTION, name) * factor})
    found = bounded(guess, PREDICTION)
    assert getattr(found, name) == getattr(PREDICTION, name)
    assert getattr(found, OTHER[name]) == getattr(guess, OTHER[name])


def test_a_guess_of_a_thousand_times_is_replaced_in_both():
    assert bounded(Expected(1e5, 2e4), PREDICTION) == PREDICTION
    assert bounded(Expected(0.1, 0.02), PREDICTION) == PREDICTION


# PREDICTION
@pytest.mark.parametrize("order", [1, -1])
def test_prediction_comes_from_the_nearest_point(order):
    near, far = ((20.0, 1.44), figures(50.0, 10.0)), ((40.0, 11.52), figures(300.0, 90.0))
    points = dict([near, far][::order])
    # (20, 1.44) is one step away and (40, 11.52) three: the first is carried up its own transition
    found = predicted(points, 40.0, 1.44)
    assert found.window == pytest.approx(50.0 * 2 ** DEFAULT_SLOPE)
    assert found.transition == pytest.approx(10.0 * 2 ** DEFAULT_SLOPE)
    # and from (40, 5.76) the second is one step away
    found = predicted(points, 40.0, 5.76)
    assert found.window == pytest.approx(300.0 * 0.5 ** DEFAULT_SLOPE)
    assert found.transition == pytest.approx(90.0 * 0.5 ** DEFAULT_SLOPE)


@pytest.mark.parametrize("order", [1, -1])
def test_slope_is_taken_from_the_nearest_point_of_the_row(order):
    # Along the load, 1.44 to 2.88 doubles the window and 1.44 to 11.52 grows it by sqrt(8).
    entries = [((20.0, 1.44), figures(50.0, 10.0)), ((20.0, 2.88), figures(100.0, 20.0)),
               ((20.0, 11.52), figures(50.0 * math.sqrt(8), 10.0 * math.sqrt(8)))]
    points = dict([entries[0]] + entries[1:][::order])
    found = predicted(points, 20.0, 0.72)
    assert found.window == pytest.approx(25.0)
    assert found.transition == pytest.approx(5.0)


def test_slope_is_held_between_flat_and_proportional():
    points = {(20.0, 1.44): figures(50.0, 10.0), (20.0, 2.88): figures(400.0, 9.0)}
    found = predicted(points, 20.0, 0.72)
    assert found.window == pytest.approx(25.0)          # a slope of 3 taken as 1
    assert found.transition == pytest.approx(10.0)      # a falling transition taken as flat


@pytest.mark.parametrize("rise, fall", [(10.0, 12.0), (12.0, 10.0)])
def test_faster_edge_gives_the_transition(rise, fall):
    assert measured(figures(60.0, rise, fall)).transition == 10.0


def test_nothing_measured_predicts_nothing():
    assert predicted({}, 5.0, 0.72) is None


@pytest.mark.parametrize("garbled", [
    {"rise_transition": 10.0},
    {"window": 50.0},
    {"window": float("nan"), "rise_transition": 10.0},
    {"window": 50.0, "rise_transition": -1.0},
    {"window": "50", "rise_transition": 10.0},
])
def test_garbled_measured_point_fails(garbled):
    with pytest.raises(SizingError):
        predicted({(20.0, 1.44): garbled}, 40.0, 1.44)


@pytest.mark.parametrize("point", [(0.0, 1.44), (20.0, -1.0), (float("inf"), 1.44)])
def test_garbled_index_fails(point):
    with pytest.raises(SizingError):
        predicted({point: figures(50.0, 10.0)}, 40.0, 1.44)
    with pytest.raises(SizingError):
        predicted({(20.0, 1.44): figures(50.0, 10.0)}, *point)


@pytest.mark.parametrize("window, transition", [(0.0, 10.0), (50.0, float("nan")), (None, 10.0)])
def test_garbled_expected_sizes_fail(window, transition):
    with pytest.raises(SizingError):
        Expected(window, transition)


# NOTHING MEASURED
@pytest.fixture(scope="module")
def tt_library():
    return read_library(kit.corner("tt").liberty)


def test_unpredicted_transition_is_held_at_the_step_floor(tt_library):
    floor = sizing.STEP_FLOOR * sizing.STEPS_PER_TRANSITION / tt_library.time_scale
    above = Expected(50.0, floor * 1.001)
    assert sizing.unpredicted(above, tt_library, 5.0, 0.72) is above
    found = sizing.unpredicted(Expected(50.0, floor * 0.999), tt_library, 5.0, 0.72)
    assert found == Expected(50.0, floor)
    assert step_rule(found.window * 1e-12, found.transition * 1e-12) == sizing.STEP_FLOOR


def test_window_longer_than_a_probe_needs_the_probe(tt_library):
    probe = sizing.probe_window(tt_library, 5.0, 0.72)
    assert probe == pytest.approx(300.0 + 5.0 + 40.0 * 0.72)
    assert sizing.unpredicted(Expected(probe * 0.999, 20.0), tt_library, 5.0, 0.72) is not None
    assert sizing.unpredicted(Expected(probe * 1.001, 20.0), tt_library, 5.0, 0.72) is None


# RETRY
@pytest.fixture
def arc(build):
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell(CELL)
    found, = delay_tables.plan(library, cell, corner, kit.prepare_netlist("DFFHQNx1"), ["rising_edge"],
                               ([5.0, 10.0], [0.72]))
    return found


def halted(job):
    return Outcome(job, failure="halted after 100000 accepted time points, past the limit of 100000", halted=True)


def measured_outcome(job, window):
    return Outcome(job, figures(window, 0.3 * window))


def window_of(job):
    return job.label["window"]


def test_halted_run_is_retried_once_with_the_prediction(arc):
    arc.points[(10.0, 0.72)] = figures(70.0, 20.0)
    prediction = predicted(arc.points, 5.0, 0.72)
    steps = delay_tables.point_search(arc, 5.0, 0.72)
    first, = steps.send(None)
    assert window_of(first) == arc.plan.expected_window(5.0, 0.72)
    first_outcome = halted(first)
    retry, = steps.send([first_outcome])
    assert first_outcome.resized
    assert window_of(retry) == prediction.window
    assert retry.tmax == step_rule(prediction.window * 1e-12, prediction.transition * 1e-12)
    second = halted(retry)
    with pytest.raises(StopIteration):
        steps.send([second])
    assert not second.resized
    assert "halted" in arc.failures[(5.0, 0.72)] and (5.0, 0.72) not in arc.points


def test_retried_point_is_measured(arc):
    arc.points[(10.0, 0.72)] = figures(70.0, 20.0)
    steps = delay_tables.point_search(arc, 5.0, 0.72)
    first, = steps.send(None)
    retry, = steps.send([halted(first)])
    with pytest.raises(StopIteration):
        steps.send([measured_outcome(retry, window_of(retry))])
    assert arc.points[(5.0, 0.72)]["window"] == window_of(retry) and not arc.failures


def unfinished(job):
    return Outcome(job, failure="no rising crossing of 0.63 after 4e-10", unfinished=True)


@pytest.mark.parametrize("neighbour", [figures(70.0, 20.0), figures(0.07, 0.02)])
def test_unfinished_run_is_retried_once_with_a_longer_window(arc, neighbour):
    # Whether the guess stood or the prediction replaced it, the output did not finish in the window.
    arc.points[(10.0, 0.72)] = neighbour
    steps = delay_tables.point_search(arc, 5.0, 0.72)
    first, = steps.send(None)
    first_outcome = unfinished(first)
    retry, = steps.send([first_outcome])
    assert first_outcome.resized
    assert window_of(retry) == pytest.approx(BOUND * window_of(first))
    assert retry.tmax >= first.tmax
    second = unfinished(retry)
    with pytest.raises(StopIteration):
        steps.send([second])
    assert not second.resized and "no rising crossing" in arc.failures[(5.0, 0.72)]


def test_halt_of_a_run_sized_by_the_prediction_fails_at_once(arc):
    # A guess a thousand times too long is replaced by the prediction, so nothing is left to retry.
    arc.points[(10.0, 0.72)] = figures(0.07, 0.02)
    steps = delay_tables.point_search(arc, 5.0, 0.72)
    first, = steps.send(None)
    assert window_of(first) == predicted(arc.points, 5.0, 0.72).window
    with pytest.raises(StopIteration):
        steps.send([halted(first)])
    assert "halted" in arc.failures[(5.0, 0.72)]


def test_deterministic_failure_is_not_retried(arc):
    arc.points[(10.0, 0.72)] = figures(70.0, 20.0)
    steps = delay_tables.point_search(arc, 5.0, 0.72)
    first, = steps.send(None)
    with pytest.raises(StopIteration):
        steps.send([Outcome(first, failure="no falling crossing")])
    assert arc.failures[(5.0, 0.72)] == "no falling crossing"


@pytest.mark.parametrize("failed", [halted, unfinished])
def test_first_point_halted_is_retried_with_a_probe(arc, failed):
    steps = delay_tables.point_search(arc, 10.0, 0.72)
    first, = steps.send(None)
    assert window_of(first) == arc.plan.expected_window(10.0, 0.72)
    probe, = steps.send([failed(first)])
    assert window_of(probe) == pytest.approx(300.0 + 10.0 + 40.0 * 0.72)
    retry, = steps.send([measured_outcome(probe, 66.0)])
    assert window_of(retry) == 66.0
    assert retry.tmax == step_rule(66.0e-12, 0.3 * 66.0e-12)
    with pytest.raises(StopIteration):
        steps.send([halted(retry)])
    assert "halted" in arc.failures[(10.0, 0.72)]


def test_failed_probe_fails_the_point(arc):
    steps = delay_tables.point_search(arc, 10.0, 0.72)
    first, = steps.send(None)
    probe, = steps.send([halted(first)])
    with pytest.raises(StopIteration):
        steps.send([Outcome(probe, failure="output rise unfinished", unfinished=True)])
    assert arc.failures[(10.0, 0.72)].startswith("probe run")


def test_first_point_beyond_a_probe_window_starts_with_the_probe(arc, monkeypatch):
    shipped = sizing.shipped(arc.plan.sizing, 10.0, 0.72)
    monkeypatch.setattr(sizing, "shipped", lambda *point: Expected(1000.0 * shipped.window, shipped.transition))
    steps = delay_tables.point_search(arc, 10.0, 0.72)
    probe, = steps.send(None)
    assert window_of(probe) == pytest.approx(sizing.probe_window(arc.plan.library, 10.0, 0.72))
    run, = steps.send([measured_outcome(probe, 66.0)])
    assert window_of(run) == 66.0
    with pytest.raises(StopIteration):
        steps.send([halted(run)])
    assert "halted" in arc.failures[(10.0, 0.72)]


def test_unfinished_run_sized_by_a_probe_takes_a_longer_window(arc, monkeypatch):
    shipped = sizing.shipped(arc.plan.sizing, 10.0, 0.72)
    monkeypatch.setattr(sizing, "shipped", lambda *point: Expected(1000.0 * shipped.window, shipped.transition))
    steps = delay_tables.point_search(arc, 10.0, 0.72)
    probe, = steps.send(None)
    run, = steps.send([measured_outcome(probe, 66.0)])
    retry, = steps.send([unfinished(run)])
    assert window_of(retry) == pytest.approx(BOUND * 66.0)
    with pytest.raises(StopIteration):
        steps.send([unfinished(retry)])
    assert "no rising crossing" in arc.failures[(10.0, 0.72)]


def test_rings_run_from_the_largest_point():
    assert delay_tables.rings([5.0, 20.0, 80.0], [0.72, 2.88]) == [
        [(80.0, 2.88)], [(20.0, 0.72), (20.0, 2.88), (80.0, 0.72)], [(5.0, 0.72), (5.0, 2.88)]]


# COUNTS
@produces("final")
def rc_measure(vectors, params, arguments):
    return {"final": float(vectors["v(out)"][-1])}


def test_halted_run_whose_point_runs_again_is_not_counted_failed(build):
    # The deck steps at 0.1 fs while the job expects 1 ps steps, so the run passes its count.
    job = Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-16), ("tstop", 1e-9)),
              probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_sizing:rc_measure",
              label={"point": "tiny step"})

    def resized():
        outcome, = yield [job]
        outcome.resized = True
        return outcome

    def kept():
        outcome, = yield [job]
        return outcome

    (outcome,), counts = drive([Search("tt", resized())], 1)
    assert outcome.halted and counts["failed"] == 0 and not counts["failures"]
    assert len(counts["resized"]) == 1 and "tiny step" in counts["resized"][0]
    (outcome,), counts = drive([Search("tt", kept())], 1)
    assert outcome.halted and counts["failed"] == 1 and not counts["resized"]


# WAITING
def test_search_starts_when_the_one_it_waits_for_has_ended(build):
    order = []

    def step(name):
        order.append(name)
        return name
        yield

    results, _ = drive([Search("tt", step("second"), after=("first",)), Search("tt", step("first"), name="first"),
                        Search("tt", step("alone"), after=("absent",))], 1)
    assert results == ["second", "first", "alone"]
    assert order.index("first") < order.index("second")


def test_searches_that_wait_for_each_other_fail(build):
    def step():
        return None
        yield

    with pytest.raises(RuntimeError, match="never end"):
        drive([Search("tt", step(), name="a", after=("b",)), Search("tt", step(), name="b", after=("a",))], 1)


# CONSTRAINT, PULSE AND CAPACITANCE SIZES
class Measured:
    def __init__(self, points):
        self.points = points


def test_constraint_window_is_bounded_by_its_delay_arc_at_a_kit_corner(arc):
    corner = kit.corner("tt")
    plan = constraint.FlopConstraint(arc.plan.library, arc.cell, corner, arc.plan.netlist, "D", arc.timing)
    shipped = sizing.shipped(arc.timing, 5.0, 0.72)
    assert plan.window(5.0, 1.0) == shipped.window
    plan.sizes.arc = Measured({(5.0, 0.72): figures(shipped.window * 0.9, shipped.transition * 1.1)})
    assert plan.sizes.at(5.0, 0.72) == shipped
    plan.sizes.arc = Measured({(5.0, 0.72): figures(shipped.window / 1000, shipped.transition / 1000)})
    assert plan.window(5.0, 1.0) == pytest.approx(shipped.window / 1000)
    point = constraint.Point("setup", "rise", 5.0, 5.0)
    job = plan.job(plan.deck(point), point, 10.0, corner.vdd, 1.0)
    assert job.tmax == pytest.approx(step_rule(shipped.window / 1000 * 1e-12, shipped.transition / 1000 * 1e-12))


def test_sizes_away_from_the_kit_corners_stay_shipped(arc):
    condition = kit.Corner("tt", "tt", 0.45, 25.0, shipped=False)
    sizes = sizing.Sizes(arc.plan.library, arc.timing, condition)
    sizes.arc = Measured({(5.0, 0.72): figures(0.07, 0.02)})
    assert sizes.at(5.0, 0.72) == sizing.shipped(arc.timing, 5.0, 0.72)


def test_sizes_without_a_measured_point_hold_the_floor(arc):
    sizes = sizing.Sizes(arc.plan.library, arc.timing, kit.corner("tt"))
    sizes.arc = Measured({})
    found = sizes.at(5.0, 0.72)
    assert found == sizing.unpredicted(sizing.shipped(arc.timing, 5.0, 0.72), arc.plan.library, 5.0, 0.72)


def test_capacitance_window_is_bounded_by_its_delay_arc(arc):
    corner = kit.corner("tt")
    found = {}
    searches = capacitance.searches(arc.plan.library, arc.cell, corner, arc.plan.netlist,
                                    kit.ports(arc.plan.netlist, arc.cell.name), arc.timing, found, arc=arc)
    assert all(search.after == (id(arc),) for search in searches)
    shipped = sizing.shipped(arc.timing, 40.0, 0.72)
    arc.points[(40.0, 0.72)] = figures(shipped.window / 1000, shipped.transition / 1000)
    job, = searches[0].steps.send(None)
    assert job.tmax == pytest.approx(shipped.window / 1000 / 200 * 1e-12)


def test_sized_searches_wait_for_the_search_named_by_their_delay_arc(arc):
    sizes = sizing.Sizes(arc.plan.library, arc.timing, kit.corner("tt"))
    assert sizes.after == ()
    sizes.arc = arc
    named, = delay_tables.searches([arc])
    assert sizes.after == (named.name,)
