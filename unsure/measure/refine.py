"""Grid refinement: where linear interpolation between shipped grid points would miss."""

import numpy

THRESHOLD = 0.025          # predicted or measured interpolation error at a cell centre
MAX_ADDED = 2              # points added to one axis


def second_difference_error(index, values, axis):
    """Predicted error of linear interpolation at the centre of each interval along `axis`.

    From the second divided difference f'' of neighbouring intervals, the midpoint error is
    h^2/8 |f''|. Each interval takes the larger estimate of its two ends."""
    values = numpy.moveaxis(numpy.asarray(values, dtype=float), axis, 0)
    index = numpy.asarray(index, dtype=float)
    steps = numpy.diff(index)
    count = len(index)
    curvature = numpy.zeros_like(values)
    for i in range(1, count - 1):
        left = (values[i] - values[i - 1]) / steps[i - 1]
        right = (values[i + 1] - values[i]) / steps[i]
        curvature[i] = 2.0 * (right - left) / (steps[i - 1] + steps[i])
    errors = []
    for i in range(count - 1):
        ends = [curvature[k] for k in (i, i + 1) if 0 < k < count - 1]
        bend = numpy.max(numpy.abs(ends), axis=0) if ends else numpy.zeros_like(values[i])
        centre = 0.5 * (values[i] + values[i + 1])
        errors.append(steps[i] ** 2 / 8.0 * bend / numpy.abs(centre))
    return numpy.moveaxis(numpy.array(errors), 0, axis)


def candidates(index_1, index_2, tables):
    """Grid cells (i, j) whose centre is predicted to miss, with the axes that predict it."""
    found = {}
    for values in tables:
        along_1 = second_difference_error(index_1, values, 0)        # (n1-1, n2)
        along_2 = second_difference_error(index_2, values, 1)        # (n1, n2-1)
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                axes = set()
                if max(along_1[i, j], along_1[i, j + 1]) > THRESHOLD:
                    axes.add(1)
                if max(along_2[i, j], along_2[i + 1, j]) > THRESHOLD:
                    axes.add(2)
                if axes:
                    found.setdefault((i, j), set()).update(axes)
    return found


def interpolation_miss(table, x1, x2, measured):
    predicted = table.at(x1, x2)
    return abs(predicted - measured) / abs(measured)


def choose_midpoints(misses, index_1, index_2):
    """New axis points from the centre runs that missed: the worst ones, at most MAX_ADDED an axis.

    `misses` maps (i, j) to (error, axes)."""
    added = {1: {}, 2: {}}
    for (i, j), (error, axes) in misses.items():
        if error <= THRESHOLD:
            continue
        if 1 in axes:
            point = 0.5 * (index_1[i] + index_1[i + 1])
            added[1][point] = max(error, added[1].get(point, 0.0))
        if 2 in axes:
            point = 0.5 * (index_2[j] + index_2[j + 1])
            added[2][point] = max(error, added[2].get(point, 0.0))
    chosen = {}
    for axis, points in added.items():
        worst = sorted(points, key=points.get, reverse=True)[:MAX_ADDED]
        chosen[axis] = sorted(worst)
    return chosen
