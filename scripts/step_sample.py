"""Prints the step sample of doc/budget.md: each point at its own maximum step and at a quarter of it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests"))

from test_step import Quartered, delay_jobs, enable_setup_plan, quartered  # noqa: E402

from unsure import kit  # noqa: E402
from unsure.measure import constraint  # noqa: E402
from unsure.measure.constraint import Point  # noqa: E402
from unsure.spice.pool import Search, drive, run_jobs  # noqa: E402

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
WORKERS = 4

# DELAY POINTS
names = ["ICGx2 CLK to GCLK, ff", "DHLx2 D to Q, ff", "DFFHQNx1 CLK to QN, tt"]
for name in names:
    jobs = delay_jobs(name)
    outcomes = run_jobs(jobs + [quartered(job) for job in jobs], WORKERS)
    normal, quarter = {}, {}
    for outcome in outcomes[:len(jobs)]:
        normal.update(outcome.figures)
    for outcome in outcomes[len(jobs):]:
        quarter.update(outcome.figures)
    steps = ", ".join(f"{outcome.job.tmax * 1e12:.3f} ps" for outcome in outcomes[:len(jobs)])
    points = sum(outcome.points for outcome in outcomes[:len(jobs)])
    quarter_points = sum(outcome.points for outcome in outcomes[len(jobs):])
    differences = ", ".join(f"{figure} {normal[figure] - quarter[figure]:+.3f} ps" for figure in FIGURES)
    print(f"{name}: step {steps}, {points} time points ({quarter_points} at a quarter step), {differences}")

# ENABLING SETUP
corner = kit.corner("ff")
plan = enable_setup_plan(corner)
point = Point("setup", "rise", 5.0, 5.0)
deck = plan.deck(point)


def measured(plan):
    settled, ratio = yield from constraint.reference(plan, deck, point, corner.vdd, corner.vdd)
    found = yield from constraint.search(plan, deck, point, corner.vdd, settled, ratio)
    return found, plan.job(deck, point, found, corner.vdd, ratio).tmax


results, _ = drive([Search("ff", constraint.guarded(measured(plan))),
                    Search("ff", constraint.guarded(measured(Quartered(plan))))], WORKERS)
(normal, error), (quarter, quarter_error) = results
if error or quarter_error:
    sys.exit(f"enabling setup failed: {error or quarter_error}")
print(f"ICGx2 ENA setup rise, ff, 5 and 5 ps: step {normal[1] * 1e12:.3f} ps, setup {normal[0]:.3f} ps "
      f"({quarter[0]:.3f} ps at a quarter step)")
