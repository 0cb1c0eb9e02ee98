"""Replays the run sizing of the delay arcs on the shipped tables, with each point's shipped values
standing in for its measured ones, and prints how far the shipped guess lies from the prediction.

For every delay arc of a profile at each of its corners, the points are taken in the rings of
`delay_tables.rings`, and each point after the first gets the prediction of `sizing.predicted` from
the points before it. The script prints the worst ratio of shipped to predicted window and
transition (a guess stands within sizing.BOUND), the least shipped output transition at the first
point of an arc, and the greatest shipped window over the probe window at any grid point.

usage: python scripts/sizing_replay.py [PROFILE ...]        (default: ci full)
"""

import sys

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import delay_tables, sizing
from unsure.measure.constraint_tables import CONSTRAINT_TYPES
from unsure.measure.pulse_tables import PULSE_TYPE
from unsure.profile import Profile


def arcs(profile):
    """(corner, library, timing, index_1, index_2) of every delay arc of the profile."""
    for corner_name in profile.corners:
        library = read_library(kit.corner(corner_name).liberty)
        for name in profile.cells:
            cell = library.cell(kit.full_name(name))
            grids = [grid for grid in profile.delay_points.get(name, []) if corner_name in grid[2]]
            for timing in cell.timings():
                if timing.timing_type not in profile.arcs[name] or timing.timing_type in CONSTRAINT_TYPES \
                        or timing.timing_type == PULSE_TYPE:
                    continue
                shipped = timing.tables[next(iter(timing.tables))]
                if grids:
                    index_1, index_2 = grids[0][0], grids[0][1]
                else:
                    index_1, index_2 = [float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]
                yield corner_name, library, timing, name, index_1, index_2


def figures(timing, point):
    found = {name: timing.tables[name].at(*point) for name in sizing.TRANSITIONS if name in timing.tables}
    return {"window": sizing.shipped(timing, *point).window, **found}


def replay(profile):
    """Worst shipped over predicted ratio (either way) of window and transition, each with its place,
    and the least shipped transition at a first point, with its place."""
    worst = {"window": (1.0, None), "transition": (1.0, None)}
    first = (float("inf"), None)
    for corner_name, _, timing, name, index_1, index_2 in arcs(profile):
        points = {}
        for ring in delay_tables.rings(index_1, index_2):
            for point in ring:
                place = f"{name} {corner_name} {timing.label} at {point}"
                guess = sizing.shipped(timing, *point)
                prediction = sizing.predicted(points, *point)
                if prediction is None:
                    first = min(first, (guess.transition, place), key=lambda item: item[0])
                    continue
                for quantity in worst:
                    ratio = getattr(guess, quantity) / getattr(prediction, quantity)
                    ratio = max(ratio, 1 / ratio)
                    if ratio > worst[quantity][0]:
                        worst[quantity] = (ratio, place)
            for point in ring:
                points[point] = figures(timing, point)
    return worst, first


def probe_share():
    """Greatest shipped window over the probe window at any grid point of the release's delay arcs."""
    found = (0.0, None)
    for corner_name in ("tt", "ff", "ss"):
        library = read_library(kit.corner(corner_name).liberty)
        for name in kit.FIRST_RELEASE:
            for timing in library.cell(kit.full_name(name)).timings():
                if "cell_rise" not in timing.tables and "cell_fall" not in timing.tables:
                    continue
                shipped = timing.tables[next(iter(timing.tables))]
                for x1 in shipped.index_1:
                    for x2 in shipped.index_2:
                        share = sizing.shipped(timing, x1, x2).window / sizing.probe_window(library, x1, x2)
                        if share > found[0]:
                            found = (share, f"{name} {corner_name} {timing.label} at ({x1}, {x2})")
    return found


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or ["ci", "full"]
    for name in names:
        worst, first = replay(Profile.load(name))
        for quantity, (ratio, place) in worst.items():
            print(f"{name}: worst shipped {quantity} against its prediction {ratio:.3f} times, {place}")
        print(f"{name}: least shipped transition at a first point {first[0]:.1f}, {first[1]}")
    share, place = probe_share()
    print(f"greatest shipped window over the probe window {share:.3f}, {place}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
