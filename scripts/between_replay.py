"""Replays the checks between table points on the constraint tables of a library measured on the
whole shipped grid: each table starts from its outer 2 by 2 subgrid, and its own measured values
stand in for the direct runs. Prints the written indices, the points searched and the worst error at
every shipped point, as a share of its bound."""

import argparse
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from unsure.liberty.read import read_library  # noqa: E402
from unsure.measure import between  # noqa: E402
from unsure.measure.between import Group, bound  # noqa: E402

CONSTRAINTS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def replay(table, edges=True):
    """(written indices, points searched, (worst share of bound, point)) of one shipped-grid table,
    checked at cell centres and edge middles, or at centres alone without `edges`."""
    index = [[float(x) for x in table.index_1], [float(x) for x in table.index_2]]
    measured = {(x1, x2): float(table.values[i, j]) for i, x1 in enumerate(index[0]) for j, x2 in enumerate(index[1])}
    outer = [[axis[0], axis[-1]] for axis in index]
    group = Group("replay", index, outer, {"measured": {point: measured[point] for point in itertools.product(*outer)}})
    searched = 4
    while True:
        asked = [point for point in between.check_points(group.written, group.shipped, edges)
                 if point not in group.direct]
        for point in asked:
            group.direct[point] = {"measured": measured[point]}
        searched += len(asked)
        added = group.judge()
        for point in added:
            group.parts["measured"][point] = measured[point]
            searched += point not in group.direct
        if not asked and not added:
            break
    (_, written, _), = group.tables()
    worst = max((abs(float(written.at(*point)) - value) / bound(value), point) for point, value in measured.items())
    return group.written, searched, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--centre-only", action="store_true", help="check cell centres alone")
    arguments = parser.parse_args(argv)
    cell = read_library(arguments.library).cell(arguments.cell)
    for timing in cell.timings():
        if timing.timing_type not in CONSTRAINTS:
            continue
        for name, table in timing.tables.items():
            written, searched, (share, point) = replay(table, edges=not arguments.centre_only)
            axes = " by ".join(f"[{', '.join(f'{x:g}' for x in axis)}]" for axis in written)
            print(f"{timing.pin} {timing.timing_type} {name}: written on {axes} ps, {searched} points searched, "
                  f"worst {share:.2f} of its bound at {point[0]:g}/{point[1]:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
