"""Liberty lookup tables and their interpolation."""

from dataclasses import dataclass, field

import numpy


class TableError(ValueError):
    pass


@dataclass
class Table:
    """A one- or two-dimensional lookup table with its axes named by the template variables."""

    name: str                       # cell_rise, rise_constraint, ...
    template: str
    variables: tuple                # (variable_1, variable_2) or (variable_1,)
    index_1: numpy.ndarray
    index_2: numpy.ndarray = field(default_factory=lambda: numpy.array([]))
    values: numpy.ndarray = field(default_factory=lambda: numpy.array([]))

    def __post_init__(self):
        self.index_1 = numpy.asarray(self.index_1, dtype=float)
        self.index_2 = numpy.asarray(self.index_2, dtype=float)
        self.values = numpy.atleast_1d(numpy.asarray(self.values, dtype=float))
        shape = (len(self.index_1), len(self.index_2)) if len(self.index_2) else (len(self.index_1),)
        flat = self.values.ndim == 1 or (self.values.ndim == 2 and self.values.shape[0] == 1 and len(shape) == 1)
        if flat and self.values.shape != shape and self.values.size == int(numpy.prod(shape)):
            self.values = self.values.reshape(shape)
        if self.values.shape != shape:
            raise TableError(f"{self.name}: values {self.values.shape} do not fit the index {shape}")
        for axis, index in enumerate((self.index_1, self.index_2)):
            if len(index) and numpy.any(numpy.diff(index) <= 0):
                raise TableError(f"{self.name}: index_{axis + 1} is not strictly increasing")
        if not numpy.all(numpy.isfinite(self.values)):
            raise TableError(f"{self.name}: values hold a non-number")

    @property
    def two_dimensional(self):
        return len(self.index_2) > 0

    def at(self, x1, x2=None):
        """Linear in each axis, as STA reads the table; beyond the ends the end interval is extended."""
        row = _weights(self.index_1, x1)
        if not self.two_dimensional:
            return sum(weight * self.values[i] for i, weight in row)
        column = _weights(self.index_2, x2)
        return sum(w1 * w2 * self.values[i, j] for i, w1 in row for j, w2 in column)

    def transposed(self):
        """The table read with its axes swapped; only for square tables."""
        if self.values.shape[0] != self.values.shape[1]:
            raise TableError(f"{self.name}: a transpose needs a square table")
        return Table(self.name, self.template, self.variables[::-1], self.index_2, self.index_1, self.values.T)


def _weights(index, x):
    if len(index) == 1:
        return [(0, 1.0)]
    upper = int(numpy.clip(numpy.searchsorted(index, x, side="right"), 1, len(index) - 1))
    lower = upper - 1
    share = (x - index[lower]) / (index[upper] - index[lower])
    return [(lower, 1.0 - share), (upper, share)]
