"""Constraint and pulse-width tables measured on part of the shipped grid: direct runs between their
points, and the shipped indices that a miss adds."""

import itertools
from dataclasses import dataclass, field

import numpy

from ..liberty.tables import Table

BOUND_PS = 2.0
BOUND_SHARE = 0.05


class BetweenError(ValueError):
    """A table whose indices cannot be judged between its points."""


def bound(direct):
    """The larger of 2 ps and 5% of the direct value."""
    return max(BOUND_PS, BOUND_SHARE * abs(direct))


def inner(shipped, low, high):
    """The shipped index strictly between `low` and `high` nearest their midpoint, the lower of two
    as near, or None where they are neighbours on the shipped index."""
    inside = [x for x in shipped if low < x < high]
    if not inside:
        return None
    centre = 0.5 * (low + high)
    return min(inside, key=lambda x: (abs(x - centre), x))


def spans(written, shipped):
    """Whether the written index holds the first and last shipped index, so that STA never
    extrapolates the table inside the shipped range."""
    return bool(written) and min(written) == min(shipped) and max(written) == max(shipped)


def check_points(written, shipped, edges=True):
    """The points at which a direct run judges a table between its points, as {point: axes}.

    `written` and `shipped` hold one index list an axis. In each grid cell, an axis whose interval
    holds shipped indices takes its ends and the one of them nearest the interval's centre, and an
    axis whose interval ends on shipped neighbours takes its ends, so a cell is checked at its centre
    and at the middle of each edge. The axes of a point are those on which it lies between written
    indices; the cell's corners are grid points and are not checked. Without `edges` an axis with a
    middle takes the middle alone, so a cell is checked at its centre only, which
    `scripts/between_replay.py` compares and the characterisation never uses."""
    for axis_written, axis_shipped in zip(written, shipped):
        if not spans(axis_written, axis_shipped) or any(x not in axis_shipped for x in axis_written):
            raise BetweenError(f"index {axis_written} does not reach the ends of {axis_shipped} "
                               "or lies off it")
    per_axis = []
    for axis_written, axis_shipped in zip(written, shipped):
        ordered = sorted(axis_written)
        cells = []
        for low, high in zip(ordered, ordered[1:]):
            middle = inner(axis_shipped, low, high)
            if middle is None:
                cells.append([low, high])
            else:
                cells.append([low, middle, high] if edges else [middle])
        per_axis.append(cells or [[ordered[0]]])
    found = {}
    for cell in itertools.product(*per_axis):
        for point in itertools.product(*cell):
            axes = {axis + 1 for axis, x in enumerate(point) if x not in written[axis]}
            if axes:
                found.setdefault(point, set()).update(axes)
    return found


@dataclass
class Group:
    """The tables that one written table stands on, or that share its indices: the `when` tables and
    side states of one constraint (or the states of one pulse width), measured on one subgrid.

    `parts` map a name to the values of one measured table, keyed by point. Each part is judged
    alone, and the worst of the parts where there are several, because that is what the library
    writes for a table without `when` and for the widest pulse."""

    label: str
    shipped: list                       # one shipped index an axis
    written: list                       # the measured indices an axis, grown by the misses
    parts: dict                         # part name -> {point: value}
    direct: dict = field(default_factory=dict)      # point -> {part name: value} of the checks run
    misses: list = field(default_factory=list)      # (point, table, lookup, direct) of every miss seen
    members: list = field(default_factory=list)     # (part name, measured table, pulse state or None)
    failed: str = None                               # why a check or added point could not be measured

    def tables(self):
        """(name, Table on the written indices, values at a point from the direct runs) of each table
        that the group writes or stands on."""
        index = [sorted(axis) for axis in self.written]
        shape = [len(axis) for axis in index]

        def table(values):
            grid = numpy.array([values[point] for point in itertools.product(*index)]).reshape(shape)
            return Table("between", None, [], index[0], index[1] if len(index) > 1 else [], grid)

        found = [(name, table(values), lambda direct, name=name: direct[name]) for name, values in self.parts.items()]
        if len(self.parts) > 1:
            worst = {point: max(values[point] for values in self.parts.values())
                     for point in itertools.product(*index)}
            found.append(("worst", table(worst), lambda direct: max(direct.values())))
        return found

    def unrun(self):
        """Check points of the present indices that have not been run."""
        return [point for point in check_points(self.written, self.shipped) if point not in self.direct]

    def errors(self):
        """(error, point, axes, table, lookup, direct) at each check point that lies between written
        indices, for every table of the group; the axes are those on which it lies between them."""
        tables = self.tables()
        for point, direct in sorted(self.direct.items()):
            axes = [axis for axis, x in enumerate(point) if x not in self.written[axis]]
            if not axes:
                continue
            for name, table, value in tables:
                measured = value(direct)
                lookup = float(table.at(*point))
                yield abs(lookup - measured), point, axes, name, lookup, measured

    def judge(self):
        """Adds to the written indices the coordinates of every check point that a table misses by
        more than the bound, on its axes, and returns the points that this adds to the grid."""
        added = [set() for _ in self.written]
        for error, point, axes, name, lookup, measured in self.errors():
            if error > bound(measured):
                self.misses.append((point, name, lookup, measured))
                for axis in axes:
                    added[axis].add(point[axis])
        before = [list(axis) for axis in self.written]
        self.written = [sorted(set(axis) | extra) for axis, extra in zip(self.written, added)]
        return [point for point in itertools.product(*self.written)
                if any(x not in axis for x, axis in zip(point, before))]

    def worst(self):
        """(error over its bound, point, table, lookup, direct) of the worst check point left between
        written indices, or None."""
        found = [(error / bound(measured), point, name, lookup, measured)
                 for error, point, _, name, lookup, measured in self.errors()]
        return max(found, default=None)
