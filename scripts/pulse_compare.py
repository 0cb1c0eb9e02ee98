"""Searches a few pulse width points with the deck as it is now and prints them against the values of a
results CSV, as a Markdown table."""

import argparse
import csv
import math
import sys

from unsure import kit
from unsure.measure.tables import arc_name
from unsure.liberty.read import read_library
from unsure.measure import constraint
from unsure.measure.pulse import PulsePoint, PulseWidth
from unsure.spice.pool import Search, drive

AGREEMENT_PS = 2 * constraint.RESOLUTION_PS      # each search writes the passing end of its own bracket

# cell, when, table, state, transition (ps)
POINTS = [
    ("DLLx1", "D", "fall_constraint", {"D": 1}, 5.0),
    ("DLLx1", "D", "fall_constraint", {"D": 1}, 80.0),
    ("DLLx1", "D", "fall_constraint", {"D": 1}, 320.0),
    ("DFFHQNx1", "D", "rise_constraint", {"D": 1}, 5.0),
    ("DFFHQNx1", "D", "rise_constraint", {"D": 1}, 320.0),
    ("DFFLQx4", "!D", "fall_constraint", {"D": 0}, 160.0),
    ("DHLx2", "!D", "rise_constraint", {"D": 0}, 40.0),
]


def earlier(path, corner_name):
    """Values of the CSV by (cell, arc, table, transition, state)."""
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["corner"] == corner_name and "min_pulse_width" in row["arc"] and row["status"] == "ok":
                key = (row["cell"], row["arc"], row["table"], float(row["index_1"]), row["side_state"])
                values[key] = float(row["value"])
    return values


def metered(steps, cost):
    """Passes a search's requests through and adds up its runs and their CPU seconds, each job once."""
    seen, outcomes = set(), None
    while True:
        try:
            jobs = steps.send(outcomes)
        except StopIteration as stop:
            return stop.value
        outcomes = yield jobs
        for outcome in outcomes:
            if outcome.job not in seen:
                seen.add(outcome.job)
                cost["simulated"] += not outcome.cached
                cost["cpu"] += outcome.cpu


def searched(plan, deck, point, vdd, seed, cost):
    """Reference, then the search seeded by `seed`, as one point of `pulse_tables.state_row`."""
    if plan.settles:
        settled, ratio = yield from constraint.counted(
            constraint.reference(plan, deck, point, vdd, vdd), cost["reference"])
    else:
        settled, ratio = None, 1.0
    return (yield from constraint.counted(
        constraint.search(plan, deck, point, vdd, settled, ratio, seed), cost["search"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="results CSV of the run to compare with")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    corner = kit.corner(arguments.corner)
    library = read_library(corner.liberty)
    before = earlier(arguments.results, corner.name)

    # PLANS AND SEARCHES
    rows, searches = [], []
    for name, when, table_name, levels, transition in POINTS:
        cell = library.cell(kit.full_name(name))
        timing = next(timing for timing in cell.timings("min_pulse_width") if timing.when == when)
        plan = PulseWidth(library, cell, corner, kit.prepare_netlist(name), timing, table_name, levels)
        seed = float(timing.tables[table_name].at(transition))
        cost = {"reference": [], "search": [], "simulated": 0, "cpu": 0.0}
        steps = metered(constraint.guarded(searched(plan, plan.deck(), PulsePoint(plan.polarity, transition),
                                                    corner.vdd, seed, cost)), cost)
        searches.append(Search(corner.name, steps))
        key = (cell.name, arc_name(timing), table_name, transition, plan.state)
        label = f"{name} {plan.polarity} pulse, when {when} ({plan.state}), {transition:g} ps"
        rows.append((label, before.get(key), cost))
    results, _ = drive(searches, arguments.workers, "pulse points")

    # TABLE
    print("| Point | With the B source (ps) | Now (ps) | Difference (ps) | Search runs | Reference runs "
          "| CPU now (s) | CPU a run (s) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    problems = []
    for (label, old, cost), (value, error) in zip(rows, results):
        if old is None:
            problems.append(f"{label}: no value in {arguments.results}")
        if error is not None:
            problems.append(f"{label}: {error}")
        difference = value - old if value is not None and old is not None else math.nan
        if abs(difference) > AGREEMENT_PS:
            problems.append(f"{label}: {difference:+.3f} ps, past {AGREEMENT_PS:g} ps")
        per_run = cost["cpu"] / cost["simulated"] if cost["simulated"] else math.nan
        shown = [f"{figure:.3f}" if figure is not None else "none" for figure in (old, value)]
        print(f"| {label} | {shown[0]} | {shown[1]} | {difference:+.3f} | {sum(cost['search'])} "
              f"| {sum(cost['reference'])} | {cost['cpu']:.1f} | {per_run:.2f} |")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
