import math

import numpy
import pytest

from unsure.measure import constraint
from unsure.measure.constraint import Point, SearchError, halvings, passes
from unsure.spice.pool import Outcome

POINT = Point("setup", "rise", 40.0, 40.0)


class FakePlan:
    """Stands in for FlopConstraint: a job is just its offset and supply."""

    passes = staticmethod(passes)

    def job(self, deck, point, offset, vdd, ratio, label=None):
        return (offset, vdd)

    @staticmethod
    def reference_key(point):
        return point.clock_slew


def run(steps, respond):
    """Drives a search generator, answering each job with respond(offset, vdd) -> figures."""
    jobs = next(steps)
    while True:
        outcomes = [Outcome(job, figures=respond(*job)) for job in jobs]
        try:
            jobs = steps.send(outcomes)
        except StopIteration as stop:
            return stop.value


def edge_at(boundary, settled=50.0):
    """A flop whose delay grows without bound as the offset falls to `boundary`."""
    def respond(offset, vdd):
        if offset <= boundary:
            return {"delay": None, "kept": False}
        return {"delay": settled * (1.0 + 2.0 / (offset - boundary)), "kept": True}
    return respond


# HALVINGS
def test_halvings_just_past_a_power_of_two():
    assert halvings(0.1 * 2 ** 9) == 9
    assert halvings(0.1 * 2 ** 9 * 1.001) == 10
    assert halvings(0.1 * 2 ** 9 * 0.999) == 9


def test_halvings_of_an_empty_bracket_fail():
    with pytest.raises(SearchError):
        halvings(0.0)


# PASS CONDITION
def test_pushout_just_past_the_limit_fails_and_just_under_passes():
    assert passes({"delay": 1.0999 * 50.0, "kept": True}, 50.0)
    assert not passes({"delay": 1.1001 * 50.0, "kept": True}, 50.0)


def test_output_that_never_switches_or_falls_back_fails():
    assert not passes({"delay": None, "kept": False}, 50.0)
    assert not passes({"delay": 50.0, "kept": False}, 50.0)
    assert not passes({"delay": math.nan, "kept": True}, 50.0)


# BISECTION
def test_bisection_finds_the_pushout_edge_within_resolution():
    # 50 (1 + 2 / (x - b)) reaches 55 at x = b + 20
    found = run(constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0), edge_at(-7.0))
    assert found == pytest.approx(13.0, abs=constraint.RESOLUTION_PS)
    assert found >= 13.0


def test_bisection_from_a_neighbour_that_is_far_off_falls_back():
    found = run(constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0, seed=300.0), edge_at(-7.0))
    assert found == pytest.approx(13.0, abs=constraint.RESOLUTION_PS)


def test_bracket_whose_ends_agree_fails():
    always = lambda offset, vdd: {"delay": 50.0, "kept": True}
    with pytest.raises(SearchError, match="both"):
        run(constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0), always)
    never = lambda offset, vdd: {"delay": None, "kept": False}
    with pytest.raises(SearchError, match="neither"):
        run(constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0), never)


def test_failed_run_fails_the_search():
    steps = constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0)
    jobs = next(steps)
    with pytest.raises(SearchError, match="halted"):
        steps.send([Outcome(job, failure="halted after 9 accepted time points") for job in jobs])


# SETTLED REFERENCE
def test_reference_that_settles_is_taken_at_the_far_end():
    upper = constraint.first_bracket(40.0, 40.0, 1.0)[1]
    settled, offset = run(constraint.settle(FakePlan(), "", POINT, 0.7, 1.0), edge_at(-7.0))
    assert offset == upper
    assert settled == pytest.approx(50.0 * (1.0 + 2.0 / (upper + 7.0)))


def test_reference_that_moves_widens_and_fails_after_three_doublings():
    offsets = []

    def drifting(offset, vdd):
        offsets.append(offset)
        return {"delay": 50.0 * (1.0 + 100.0 / offset), "kept": True}

    with pytest.raises(SearchError, match="3 doublings"):
        run(constraint.settle(FakePlan(), "", POINT, 0.7, 1.0), drifting)
    upper = constraint.first_bracket(40.0, 40.0, 1.0)[1]
    assert sorted(set(offsets)) == [upper, 2 * upper, 4 * upper, 8 * upper, 16 * upper]


def test_reference_that_moves_once_widens_once():
    upper = constraint.first_bracket(40.0, 40.0, 1.0)[1]
    settled, offset = run(constraint.settle(FakePlan(), "", POINT, 0.7, 1.0), edge_at(upper - 10.0))
    assert offset > upper


def test_reference_ratio_follows_the_settled_delay():
    slow = lambda offset, vdd: {"delay": (50.0 if vdd == 0.7 else 400.0), "kept": True}
    settled, ratio = run(constraint.reference(FakePlan(), "", POINT, 0.4), slow)
    assert settled == 400.0 and ratio == pytest.approx(8.0)


def test_reference_that_never_settles_at_low_supply_fails():
    stuck = lambda offset, vdd: {"delay": 50.0, "kept": True} if vdd == 0.7 else {"delay": None, "kept": False}
    with pytest.raises(SearchError, match="no settled reference at 0.4 V"):
        run(constraint.reference(FakePlan(), "", POINT, 0.4), stuck)


# EXTRACTION
def made_run(output_after_crossing):
    """Clock edge at 100 ps, output falling from 0.7 V with its 50% point at 140 ps."""
    time = numpy.arange(0.0, 400.0, 0.1)
    clock = numpy.clip((time - 100.0) / 20.0, 0.0, 1.0) * 0.7
    output = 0.7 * (1.0 - numpy.clip((time - 130.0) / 20.0, 0.0, 1.0))
    output = numpy.where(time > 250.0, output_after_crossing, output)
    vectors = {"time": time * 1e-12, "v(clk)": clock, "v(qn)": output}
    params = {"ta2": 95.0}
    arguments = {"clock": "clk", "output": "qn", "vdd": 0.7, "active_rising": True, "clock_threshold": 0.5,
                 "output_threshold": 0.5, "output_before": True, "output_after": False, "time_scale": 1e-12}
    return vectors, params, arguments


def test_extraction_of_a_captured_and_kept_level():
    figures = constraint.measure(*made_run(0.0))
    assert figures["delay"] == pytest.approx(30.0, abs=0.01)     # 140 ps less the clock's 110 ps
    assert figures["kept"]


def test_output_that_captures_and_then_falls_back_is_not_kept():
    figures = constraint.measure(*made_run(0.7))
    assert not figures["kept"]
    assert not passes(figures, 30.0)


# RUN COUNT
def test_counted_search_records_each_request_and_keeps_the_result():
    runs = []
    found = run(constraint.counted(constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0), runs), edge_at(-7.0))
    assert found == pytest.approx(13.0, abs=constraint.RESOLUTION_PS)
    width = sum(abs(end) for end in constraint.first_bracket(40.0, 40.0, 1.0))
    assert runs == [2] + [1] * halvings(width)


def test_counted_search_passes_a_failure_on():
    runs = []
    never = lambda offset, vdd: {"delay": None, "kept": False}
    with pytest.raises(SearchError, match="neither"):
        run(constraint.counted(constraint.bisect(FakePlan(), "", POINT, 0.7, 50.0, 1.0), runs), never)
    assert runs == [2]
