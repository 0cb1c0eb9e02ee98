import numpy
import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import constraint
from unsure.measure.constraint import Point
from unsure.spice.pool import Search, drive, run_jobs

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
