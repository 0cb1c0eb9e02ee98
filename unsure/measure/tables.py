"""What the measurement kinds share when they plan points and gather tables: names, the planning
error and the columns of the results table."""

import hashlib

from .. import kit
from ..spice.cache import portable

RESULT_COLUMNS = ("cell", "arc", "table", "corner", "vdd", "temp", "index_1", "index_2", "side_state",
                  "value", "status", "deck_hash")


class PlanError(ValueError):
    """A cell, condition or grid for which a measurement kind cannot plan its points."""


class OffGrid(PlanError):
    """Named points that are not on the shipped grid of a timing group."""

    def __init__(self, cell, label, outside):
        super().__init__(f"{cell}: {outside} are not on the shipped grid of {label}")
        self.cell, self.label, self.outside = cell, label, outside


def on_grid(cell, timing, table, grid):
    """(index_1, index_2) of `table` of `timing`: the shipped indices, or the named `grid`, whose
    every value must lie on them."""
    shipped = timing.tables[table]
    index_1, index_2 = [float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]
    if grid is None:
        return index_1, index_2
    named_1, named_2 = grid
    outside = [x for x in named_1 if x not in index_1] + [x for x in named_2 if x not in index_2]
    if outside:
        raise OffGrid(cell.name, timing.label, outside)
    return list(named_1), list(named_2)


def cell_name(cell):
    """The release's short name of a kit cell."""
    return next(name for name in kit.FIRST_RELEASE if kit.full_name(name) == cell.name)


def arc_name(timing):
    when = f" when {timing.when}" if timing.when else ""
    return f"{timing.related_pin}->{timing.pin} {timing.timing_type}{when}"


def deck_hash(text, build=None):
    """Short hash of a rendered deck, which names the build folder by the cache's token, so that a copied
    or moved build folder or checkout gives the same hash."""
    return hashlib.sha256(portable(text, build or kit.BUILD).encode()).hexdigest()[:16]


def row(cell, arc, table, corner, x1, x2, state, value, status, deck):
    """One row of the results table at a condition, in RESULT_COLUMNS order."""
    return (cell, arc, table, corner.name, corner.vdd, corner.temp, x1, x2, state, value, status, deck)
