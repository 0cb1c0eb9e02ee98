"""Run sizes of a delay point: the shipped guess, bounded by what the cell's own runs predict."""

import math
from dataclasses import dataclass

from .flop import STEP_FLOOR, STEPS_PER_TRANSITION, transition_estimate, window_estimate

BOUND = 4.0                  # a guess further than this from the prediction is replaced
DEFAULT_SLOPE = 0.5          # log-log slope along an index where the arc has no measured pair
TRANSITIONS = ("rise_transition", "fall_transition")

# PROBE WINDOW
# Every shipped window of the six cells at tt, ff and ss lies below half of this rule (0.48 at
# most), so a cell twice as slow still finishes inside a probe. A longer window costs no time
# points, because the probe's step is its window over 200.
PROBE_INTRINSIC = 300e-12    # s
PROBE_PER_LOAD = 40e-12 / 1e-15    # s/F


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Expected:
    """Expected window (settled delay plus output transition, the larger edge) and output transition
    (the faster edge) of a delay point, in the library's time unit."""

    window: float
    transition: float

    def __post_init__(self):
        for name in ("window", "transition"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"expected {name} {value!r} is not a positive number")


def shipped(timing, transition_value, load):
    """The guess of the shipped tables."""
    return Expected(window_estimate(timing, transition_value, load), transition_estimate(timing, transition_value, load))


def measured(figures):
    """What a measured point gives for sizing: its window and its faster output transition."""
    if "window" not in figures:
        raise SizingError(f"measured figures {sorted(figures)} hold no window")
    transitions = [figures[name] for name in TRANSITIONS if name in figures]
    if not transitions:
        raise SizingError(f"measured figures {sorted(figures)} hold no output transition")
    return Expected(figures["window"], min(transitions))


def _index(point):
    if len(point) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in point):
        raise SizingError(f"point {point!r} is not a positive transition and load")
    return point


def _distance(point, other):
    return math.hypot(math.log2(point[0] / other[0]), math.log2(point[1] / other[1]))


def _slope(found, nearest, axis, name):
    """Log-log slope of `name` from the nearest point to the measured point next to it along `axis`,
    held between 0 and 1: a window or transition grows with each index and at most in proportion."""
    row = [key for key in found if key != nearest and key[1 - axis] == nearest[1 - axis]]
    if not row:
        return DEFAULT_SLOPE
    other = min(row, key=lambda key: (abs(math.log(key[axis] / nearest[axis])), key))
    slope = math.log(getattr(found[other], name) / getattr(found[nearest], name)) / math.log(other[axis] / nearest[axis])
    return min(max(slope, 0.0), 1.0)


def predicted(points, transition_value, load):
    """The window and transition that an arc's measured points predict at a point, or None where it
    has none: the nearest measured point (by the log of each index), carried to the point along each
    index by the slope that the arc's own points give there."""
    point = _index((transition_value, load))
    found = {_index(key): measured(figures) for key, figures in points.items()}
    if not found:
        return None
    nearest = min(found, key=lambda key: (_distance(point, key), key))
    values = {}
    for name in ("window", "transition"):
        value = getattr(found[nearest], name)
        for axis in (0, 1):
            if point[axis] != nearest[axis]:
                value *= (point[axis] / nearest[axis]) ** _slope(found, nearest, axis, name)
        values[name] = value
    return Expected(**values)


def within(guess, prediction):
    return prediction / BOUND <= guess <= prediction * BOUND


def bounded(guess, prediction):
    """The guess, with its window and its transition each replaced by the prediction's where it lies
    more than BOUND times away from it."""
    if within(guess.window, prediction.window) and within(guess.transition, prediction.transition):
        return guess
    return Expected(guess.window if within(guess.window, prediction.window) else prediction.window,
                    guess.transition if within(guess.transition, prediction.transition) else prediction.transition)


def probe_window(library, transition_value, load):
    """Window of a probe run (library time unit), from the transition and load alone."""
    seconds = PROBE_INTRINSIC + transition_value * library.time_scale + PROBE_PER_LOAD * load * library.cap_scale
    return seconds / library.time_scale


def unpredicted(guess, library, transition_value, load):
    """Sizes of a point that nothing measured predicts: the guess, with its transition held at the
    step floor or above, or None where its window is longer than a probe's, which must run first."""
    if guess.window > probe_window(library, transition_value, load):
        return None
    floor = STEP_FLOOR * STEPS_PER_TRANSITION / library.time_scale
    return guess if guess.transition >= floor else Expected(guess.window, floor)


class Sizes:
    """Expected sizes of the delay points that a constraint, pulse or capacitance plan runs at: the
    shipped guess of `timing`, bounded at a kit corner by the measured points of `arc` once it has
    some. Away from the kit corners the shipped tt tables size the runs as before."""

    def __init__(self, library, timing, corner):
        self.library, self.timing, self.corner = library, timing, corner
        self.arc = None

    @property
    def after(self):
        """The search names that a search sized here waits for: that of its delay arc, if any."""
        return (id(self.arc),) if self.arc is not None else ()

    def at(self, transition_value, load):
        guess = shipped(self.timing, transition_value, load)
        if self.arc is None or not self.corner.shipped:
            return guess
        prediction = predicted(self.arc.points, transition_value, load)
        if prediction is not None:
            return bounded(guess, prediction)
        found = unpredicted(guess, self.library, transition_value, load)
        if found is None:
            window = probe_window(self.library, transition_value, load)
            return Expected(window, window)
        return found
