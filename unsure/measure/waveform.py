"""Threshold crossings, delays and transitions on sampled waveforms."""

import numpy


class MeasureError(ValueError):
    pass


class Unfinished(MeasureError):
    """The run ended before the waveform crossed its level."""


def crossing(time, values, level, rising, after=0.0, missing=MeasureError):
    """First time after `after` at which the waveform passes `level` in the given direction. Where it
    never does, `missing` is raised."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform is empty or its time and value lengths differ")
    if not (numpy.all(numpy.isfinite(values)) and numpy.all(numpy.isfinite(time))):
        raise MeasureError("waveform holds a non-number")
    start = max(int(numpy.searchsorted(time, after, side="left")), 1)
    before, now = values[start - 1:-1], values[start:]
    if rising:
        hits = numpy.nonzero((before < level) & (now >= level))[0]
    else:
        hits = numpy.nonzero((before > level) & (now <= level))[0]
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise missing(f"no {edge} crossing of {level:.4g} after {after:.4g}")
    index = start + hits[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def transition(time, values, low, high, rising, after=0.0, derate=1.0, missing=MeasureError):
    """Time between the lower and upper slew thresholds of one edge, times the library's slew derate."""
    if rising:
        start = crossing(time, values, low, True, after, missing)
        end = crossing(time, values, high, True, start, missing)
    else:
        start = crossing(time, values, high, False, after, missing)
        end = crossing(time, values, low, False, start, missing)
    return (end - start) * derate


def settled(time, values, level, since, tolerance):
    """True when the waveform stays within `tolerance` of `level` from `since` to its end."""
    time = numpy.asarray(time, dtype=float)
    tail = numpy.asarray(values, dtype=float)[time >= since]
    return tail.size > 0 and bool(numpy.all(numpy.abs(tail - level) <= tolerance))


def charge(time, current, start, end):
    """Integral of a branch current from start to end, by the trapezoidal rule on the samples."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not numpy.all(numpy.isfinite(current)):
        raise MeasureError("current waveform is empty, garbled or of another length than its time")
    # The last sample lands on the stop time only to rounding, so a window may end a hair past it.
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} lies outside the run")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    edges_time = numpy.concatenate(([start], time[inside], [end]))
    edges_current = numpy.concatenate(([numpy.interp(start, time, current)], current[inside],
                                       [numpy.interp(end, time, current)]))
    return float(numpy.trapezoid(edges_current, edges_time))
