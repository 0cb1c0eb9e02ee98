import math
from pathlib import Path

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


# SEARCH
def recorded(respond):
    """A response that also records each offset asked for."""
    offsets = []

    def record(offset, vdd):
        offsets.append(offset)
        return respond(offset, vdd)
    return record, offsets


def mirrored(respond):
    """The same curve with the pass side below the edge."""
    return lambda offset, vdd: respond(-offset, vdd)


def exponential_edge(edge, settled=50.0, spread=6.0):
    """A flop whose pushout grows exponentially towards a capture limit 30 ps below `edge`."""
    def respond(offset, vdd):
        if offset <= edge - 30.0:
            return {"delay": None, "kept": False}
        return {"delay": settled * (1.0 + 0.1 * numpy.exp((edge - offset) / spread)), "kept": True}
    return respond


def bisection_runs(point=POINT, ratio=1.0):
    low, high = constraint.first_bracket(point.clock_slew, point.data_slew, ratio)
    return 2 + halvings(high - low)


CURVES = {"hyperbolic": (edge_at(-7.0), 13.0), "exponential": (exponential_edge(21.3), 21.3)}
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_miss(case):
    """True when signoff/pending lists this test case as a miss."""
    return any(line.split()[0] == f"miss:test:{case}" for line in PENDING.read_text().splitlines() if line.strip())


@pytest.mark.parametrize("curve", sorted(CURVES))
@pytest.mark.parametrize("order", ["pass above", "pass below"])
@pytest.mark.parametrize("seeded", [False, True])
def test_search_ends_at_the_pushout_edge_in_fewer_runs_than_bisection(curve, order, seeded):
    respond, edge = CURVES[curve]
    sign = 1.0 if order == "pass above" else -1.0
    respond, offsets = recorded(respond if order == "pass above" else mirrored(respond))
    seed = sign * (edge + 3.7) if seeded else None
    found = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0, seed=seed), respond)
    assert 0.0 <= sign * found - edge <= constraint.RESOLUTION_PS

    bisection = 2 + halvings(2 * constraint.SEED_PS) if seeded else bisection_runs()
    case = f"search-runs/{curve}/{order.replace(' ', '-')}/{'seeded' if seeded else 'first-bracket'}"
    assert (len(offsets) < bisection) != listed_miss(case), \
        f"{case}: {len(offsets)} runs against {bisection} by bisection; signoff/pending must list it exactly when it misses"


def is_bisection(offsets, passed):
    """True when every offset after the two ends halves the bracket that the earlier ones left."""
    ends = {True: offsets[1], False: offsets[0]} if passed[1] else {True: offsets[0], False: offsets[1]}
    for offset, passing in zip(offsets[2:], passed[2:]):
        if offset != pytest.approx(0.5 * (ends[True] + ends[False]), abs=1e-9):
            return False
        ends[passing] = offset
    return True


def test_failing_end_that_captures_on_time_and_falls_back_is_bisected():
    # C1: between the capture limit and the edge the output switches on time and then falls back
    def respond(offset, vdd):
        if offset <= -7.0:
            return {"delay": None, "kept": False}
        return {"delay": 50.0 + 0.01 * offset, "kept": offset > 13.0}

    respond, offsets = recorded(respond)
    found = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), respond)
    assert 13.0 < found <= 13.0 + constraint.RESOLUTION_PS
    assert is_bisection(offsets, [offset > 13.0 for offset in offsets])


def test_ends_with_delays_under_the_limit_are_bisected():
    # Both ends below the pushout limit give regula falsi no sign change to work on
    def respond(offset, vdd):
        return {"delay": 54.0, "kept": True} if offset > 13.0 else {"delay": 52.0, "kept": False}

    respond, offsets = recorded(respond)
    found = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), respond)
    assert 13.0 < found <= 13.0 + constraint.RESOLUTION_PS
    assert is_bisection(offsets, [offset > 13.0 for offset in offsets])


def test_search_judged_on_a_level_is_bisected():
    def respond(offset, vdd):
        return {"held": offset > 13.0}

    plan = FakePlan()
    plan.passes = staticmethod(lambda figures, settled: figures["held"])
    respond, offsets = recorded(respond)
    found = run(constraint.search(plan, "", POINT, 0.7, 50.0, 1.0), respond)
    assert 13.0 < found <= 13.0 + constraint.RESOLUTION_PS
    assert is_bisection(offsets, [offset > 13.0 for offset in offsets])


@pytest.mark.parametrize("seed", [300.0, -300.0])
def test_seed_far_from_the_edge_widens_then_falls_back_to_the_first_bracket(seed):
    # A seed far above passes at both ends of both its brackets, one far below fails at all four
    respond, offsets = recorded(exponential_edge(21.3))
    found = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0, seed=seed), respond)
    unseeded_respond, unseeded = recorded(exponential_edge(21.3))
    expected = run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), unseeded_respond)
    half = constraint.SEED_PS
    wide = constraint.SEED_WIDENING * half
    assert offsets[:4] == [seed - half, seed + half, seed - wide, seed + wide]
    assert offsets[4:] == unseeded
    assert found == expected


def test_bracket_whose_ends_agree_fails():
    always = lambda offset, vdd: {"delay": 50.0, "kept": True}
    with pytest.raises(SearchError, match="both"):
        run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), always)
    never = lambda offset, vdd: {"delay": None, "kept": False}
    with pytest.raises(SearchError, match="neither"):
        run(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), never)


def test_failed_run_fails_the_search():
    steps = constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0)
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


def test_reference_at_the_supply_of_its_tables_runs_there_only():
    supplies = []

    def settled(offset, vdd):
        supplies.append(vdd)
        return {"delay": 40.0 if vdd == 0.77 else 50.0, "kept": True}

    found, ratio = run(constraint.reference(FakePlan(), "", POINT, 0.77, 0.77), settled)
    assert (found, ratio) == (40.0, 1.0)
    assert set(supplies) == {0.77} and len(supplies) == 2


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
    respond, offsets = recorded(edge_at(-7.0))
    found = run(constraint.counted(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), runs), respond)
    assert found == pytest.approx(13.0, abs=constraint.RESOLUTION_PS)
    assert runs[0] == 2 and set(runs[1:]) == {1}
    assert sum(runs) == len(offsets)


def test_counted_search_passes_a_failure_on():
    runs = []
    never = lambda offset, vdd: {"delay": None, "kept": False}
    with pytest.raises(SearchError, match="neither"):
        run(constraint.counted(constraint.search(FakePlan(), "", POINT, 0.7, 50.0, 1.0), runs), never)
    assert runs == [2]
