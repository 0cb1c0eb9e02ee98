import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure.flop import ClockToOutput, side_runs
from unsure.spice.pool import run_jobs

AGREEMENT_PS = 0.05


def test_floored_straps_keep_the_figures(build, workers):
    # Second simulation of the floor: the kit's own straps and the floored ones give the same edges.
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell("SDFHx1_ASAP7_75t_R")
    timing = cell.timings("rising_edge")[0]
    data, side = side_runs(cell, timing)[0]
    jobs = []
    for floor in (kit.RESISTOR_FLOOR, None):
        netlist = kit.prepare_netlist("SDFHx1", out=build / f"sdfh_{floor}.sp", floor=floor)
        plan = ClockToOutput(library, cell, timing, corner, netlist, data, side)
        jobs.append(plan.job(plan.deck(), 5.0, 0.72, plan.expected_window(5.0, 0.72)))
    floored, plain = run_jobs(jobs, workers)
    assert floored.failure is None and plain.failure is None
    for figure in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert floored.figures[figure] == pytest.approx(plain.figures[figure], abs=AGREEMENT_PS), figure
