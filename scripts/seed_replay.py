"""Prints how near the grid seeds of `constraint.predicted` lie to the measured values of a results
CSV, and the search runs that bisection from their brackets would take, for each seed kind."""

import argparse
import math
import sys

import numpy
import pandas

from unsure.measure import constraint

FIRST_BRACKET_RUNS = 15     # two ends and 13 halvings of a first bracket some 700 ps wide
KINDS = {constraint.SEED_PLANE_PS: "plane", constraint.SEED_LINE_PS: "line", constraint.SEED_PS: "neighbour"}


def bisection_runs(error, half):
    """Runs from the seeded ladder to a bracket of at most the resolution, by halving alone."""
    runs = 0
    while half <= constraint.SEED_WIDEST_PS * (1 + 1e-9):
        runs += 2
        if abs(error) <= half:
            return runs + constraint.halvings(2 * half)
        half *= constraint.SEED_WIDENING
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    results = pandas.read_csv(arguments.results)
    rows = results[(results.corner == arguments.corner) & results.table.isin(["rise_constraint", "fall_constraint"])
                   & ~results.arc.str.contains("min_pulse_width") & (results.status == "ok")]
    if rows.empty:
        print(f"seed_replay: no constraint value at {arguments.corner}", file=sys.stderr)
        return 1
    errors = {kind: [] for kind in KINDS.values()}
    tables = 0
    for _, table in rows.groupby(["cell", "arc", "table", "side_state"], dropna=False):
        tables += 1
        grid = table.pivot_table(index="index_1", columns="index_2", values="value")
        found = {}
        for row, data in enumerate(grid.index):
            for column, clock in enumerate(grid.columns):
                value = grid.loc[data, clock]
                if math.isnan(value):
                    continue
                seed, half = constraint.predicted(found, row, column)
                if seed is not None:
                    errors[KINDS[half]].append((value - seed, half))
                found[(row, column)] = value
    print(f"{tables} tables at {arguments.corner}\n")
    print("| Seed | Points | Within the half width | Median distance | Bisection runs a point |")
    print("| --- | --- | --- | --- | --- |")
    for kind, found in errors.items():
        if not found:
            continue
        distance = numpy.abs([error for error, _ in found])
        half = found[0][1]
        runs = [bisection_runs(error, half) for error, _ in found]
        mean = numpy.mean([FIRST_BRACKET_RUNS if count is None else count for count in runs])
        print(f"| {kind} | {len(found)} | {numpy.mean(distance <= half):.0%} | {numpy.median(distance):.2f} ps | "
              f"{mean:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
