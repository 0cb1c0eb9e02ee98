import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import constraint
from unsure.measure.constraint import Point
from unsure.measure.flop import (STEP_FLOOR, STEPS_PER_TRANSITION, STEPS_PER_WINDOW, ClockToOutput, DataToOutput,
                                 step_rule, window_estimate)
from unsure.measure.gate import GateClockToOutput, GateConstraint, gate_side_states
from unsure.spice.pool import Job, Search, drive, run_jobs

QUARTER_TOLERANCE = 0.002          # share of the figure, or the absolute bound below, whichever is larger
QUARTER_TOLERANCE_PS = 0.1


# STEP RULE
def test_window_just_below_the_floor_takes_the_floor():
    window = STEP_FLOOR * STEPS_PER_WINDOW * 0.99
    assert step_rule(window, 1e-9) == STEP_FLOOR


def test_window_just_above_the_floor_takes_its_share():
    window = STEP_FLOOR * STEPS_PER_WINDOW * 1.01
    assert step_rule(window, 1e-9) == pytest.approx(window / STEPS_PER_WINDOW)
    assert step_rule(window, 1e-9) > STEP_FLOOR


def test_fast_output_edge_sets_the_ceiling():
    # A long window with a sharp output edge: the edge keeps its steps, below the floor if need be
    transition = 4e-12
    assert step_rule(200e-12, transition) == pytest.approx(transition / STEPS_PER_TRANSITION)
    assert step_rule(200e-12, transition) < STEP_FLOOR
    assert step_rule(200e-12, 1.01 * STEPS_PER_TRANSITION * 1e-12) == pytest.approx(1e-12)


# QUARTER STEP, where the floor binds most
def quartered(job):
    params = dict(job.params)
    params["tmax"] /= 4
    return Job(**{**job.__dict__, "params": tuple(sorted(params.items())), "tmax": params["tmax"]})


class Quartered:
    """A constraint plan whose runs take a quarter of its own maximum step."""

    def __init__(self, plan):
        self.plan = plan

    def __getattr__(self, name):
        return getattr(self.plan, name)

    def job(self, *arguments, **keywords):
        return quartered(self.plan.job(*arguments, **keywords))


def delay_plans(name):
    """The plans whose runs measure the four tables of a delay point, and the timing group."""
    if name == "ICGx2 CLK to GCLK, ff":
        corner = kit.corner("ff")
        library = read_library(corner.liberty)
        cell = library.cell("ICGx2_ASAP7_75t_R")
        timing = next(timing for timing in cell.timings() if timing.timing_type == "combinational" and not timing.when)
        levels, dropped = gate_side_states(cell, timing)[0]
        return [GateClockToOutput(library, cell, timing, corner, kit.prepare_netlist("ICGx2"), levels, dropped)], timing
    if name == "DHLx2 D to Q, ff":
        corner = kit.corner("ff")
        library = read_library(corner.liberty)
        cell = library.cell("DHLx2_ASAP7_75t_R")
        timing = next(timing for timing in cell.timings() if timing.timing_type == "combinational")
        netlist = kit.prepare_netlist("DHLx2")
        return [DataToOutput(library, cell, timing, corner, netlist, rising) for rising in (True, False)], timing
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell("DFFHQNx1_ASAP7_75t_R")
    timing = cell.timings("rising_edge")[0]
    return [ClockToOutput(library, cell, timing, corner, kit.prepare_netlist("DFFHQNx1"))], timing


def enable_setup_plan(corner):
    """The plan of ICGx2 ENA setup with SE held low, at one corner."""
    library = read_library(corner.liberty)
    cell = library.cell("ICGx2_ASAP7_75t_R")
    clock = next(timing for timing in cell.timings() if timing.timing_type == "combinational" and not timing.when)
    enable = next(timing for timing in cell.timings()
                  if timing.pin == "ENA" and timing.timing_type == "setup_rising" and timing.when)
    return GateConstraint(library, cell, corner, kit.prepare_netlist("ICGx2"), "ENA", clock, enable.when)


def delay_jobs(name):
    plans, timing = delay_plans(name)
    return [plan.job(plan.deck(), 5.0, 0.72, window_estimate(timing, 5.0, 0.72)) for plan in plans]


@pytest.mark.parametrize("name", ["ICGx2 CLK to GCLK, ff", "DHLx2 D to Q, ff", "DFFHQNx1 CLK to QN, tt"])
def test_quarter_step_agrees_where_the_floor_binds(build, name):
    jobs = delay_jobs(name)
    outcomes = run_jobs(jobs + [quartered(job) for job in jobs], 2)
    assert all(outcome.failure is None for outcome in outcomes), [outcome.failure for outcome in outcomes]
    normal, quarter = {}, {}
    for outcome in outcomes[:len(jobs)]:
        normal.update(outcome.figures)
    for outcome in outcomes[len(jobs):]:
        quarter.update(outcome.figures)
    for figure in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        bound = max(QUARTER_TOLERANCE * abs(quarter[figure]), QUARTER_TOLERANCE_PS)
        assert abs(normal[figure] - quarter[figure]) <= bound, figure


def test_enabling_setup_holds_its_bracket_at_a_quarter_step(build, workers):
    # The search's last bracket, run again at a quarter of the step, must fail and pass as before,
    # so the constraint at the quarter step lies within the same 0.1 ps.
    corner = kit.corner("ff")
    plan = enable_setup_plan(corner)
    point = Point("setup", "rise", 5.0, 5.0)
    deck = plan.deck(point)

    def measured(plan):
        settled, ratio = yield from constraint.reference(plan, deck, point, corner.vdd, corner.vdd)
        found = yield from constraint.search(plan, deck, point, corner.vdd, settled, ratio)
        return settled, ratio, found

    (result, error), = drive([Search("ff", constraint.guarded(measured(plan)))], workers)[0]
    assert error is None, error
    settled, ratio, found = result

    def verdicts(plan):
        settled, _ = yield from constraint.reference(plan, deck, point, corner.vdd, corner.vdd)
        outcomes = yield [plan.job(deck, point, offset, corner.vdd, ratio)
                          for offset in (found - constraint.RESOLUTION_PS, found)]
        return [plan.passes(outcome.figures, settled) for outcome in outcomes]

    (quarter, error), = drive([Search("ff", constraint.guarded(verdicts(Quartered(plan))))], workers)[0]
    assert error is None, error
    assert quarter == [False, True]
