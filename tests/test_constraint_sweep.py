import numpy
import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import constraint
from unsure.measure.constraint import Point
from unsure.spice.pool import Job, Search, drive, run_jobs

from test_step import enable_setup_plan

CELL = "DFFHQNx1_ASAP7_75t_R"
STEP_PS = 0.5
SPAN_PS = 4.0


def plan_at(corner_name="tt"):
    corner = kit.corner(corner_name)
    library = read_library(corner.liberty)
    cell = library.cell(CELL)
    return constraint.FlopConstraint(library, cell, corner, kit.prepare_netlist(CELL), "D",
                                     cell.timings("rising_edge")[0])


@pytest.mark.parametrize("vdd", [0.7, 0.4])
def test_linear_sweep_agrees_with_bisection(build, workers, vdd):
    plan = plan_at()
    point = Point("setup", "rise", 40.0, 40.0)
    deck = plan.deck(point)
    (found, error), = drive([Search("tt", constraint.guarded(constraint.reference(plan, deck, point, vdd)))],
                            workers)[0]
    assert error is None, error
    settled, ratio = found
    (bisected, error), = drive([Search("tt", constraint.guarded(
        constraint.search(plan, deck, point, vdd, settled, ratio)))], workers)[0]
    assert error is None, error

    offsets = numpy.arange(bisected - SPAN_PS, bisected + SPAN_PS + STEP_PS / 2, STEP_PS)
    outcomes = run_jobs([plan.job(deck, point, float(offset), vdd, ratio) for offset in offsets], workers)
    assert all(outcome.failure is None for outcome in outcomes)
    passing = [constraint.passes(outcome.figures, settled) for outcome in outcomes]
    assert passing[-1] and not passing[0], "the sweep does not straddle the pass edge"
    swept = next(offset for offset, passed in zip(offsets, passing) if passed and all(passing[list(offsets).index(offset):]))
    assert abs(swept - bisected) <= 2.0


def test_reference_settles_at_0p30v(build, workers):
    # At 0.30 V the setup of DFFHQNx1 grows past 1 ns, so a reference at a fixed offset would sit in the pushout.
    plan = plan_at()
    point = Point("setup", "rise", 40.0, 40.0)
    (found, error), = drive([Search("tt", constraint.guarded(
        constraint.reference(plan, plan.deck(point), point, 0.30)))], workers)[0]
    assert error is None, error
    settled, ratio = found
    assert ratio > 3.0


def held_long(job, high_ps):
    """The same run with CLK held high for `high_ps` after the measured edge starts."""
    params = dict(job.params)
    params["tn2"] = params["ta2"] + high_ps
    params["tstop"] = (params["tn2"] + 50.0) * 1e-12
    return Job(**{**job.__dict__, "params": tuple(sorted(params.items())), "tstop": params["tstop"]})


def test_clock_gate_blocking_setup_at_ss_agrees_with_a_long_sweep(build, workers):
    # ICGx2 ENA falling 50 ps ahead of CLK at ss leaves its latch to resolve about 80 ps after the
    # clock edge, so a clock pulse of 1.2 windows passed an ENA setup of 47.8 ps where GCLK still rises.
    corner = kit.corner("ss")
    plan = enable_setup_plan(corner)
    point = Point("setup", "fall", 5.0, 5.0)
    reference = plan.reference_point(point, [5.0, 320.0], [5.0, 320.0])

    def searched():
        settled, ratio = yield from constraint.reference(plan, plan.deck(reference), reference, corner.vdd, corner.vdd)
        found = yield from constraint.search(plan, plan.deck(point), point, corner.vdd, settled, ratio)
        return found, ratio

    (result, error), = drive([Search("ss", constraint.guarded(searched()))], workers)[0]
    assert error is None, error
    found, ratio = result

    deck = plan.deck(point)
    offsets = numpy.arange(found - SPAN_PS / 2, found + SPAN_PS / 2 + STEP_PS / 2, STEP_PS)
    outcomes = run_jobs([held_long(plan.job(deck, point, float(offset), corner.vdd, ratio), 1000.0)
                         for offset in offsets], workers)
    assert all(outcome.failure is None for outcome in outcomes)
    passing = [plan.passes(outcome.figures, None) for outcome in outcomes]
    assert passing[-1] and not passing[0], "the sweep does not straddle the pass edge"
    swept = next(offset for index, offset in enumerate(offsets) if all(passing[index:]))
    assert abs(swept - found) <= 2.0
