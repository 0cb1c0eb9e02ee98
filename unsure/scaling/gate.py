import math
from dataclasses import dataclass

from .forms import KINDS

RELATIVE_BOUND = 0.05
FLOOR_PS = 2.0


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    predicted: float          # ps
    direct: float             # ps
    kind: str
    error: float              # predicted - direct, ps
    bound: float              # ps

    @property
    def share(self):
        """|error| over the point's own bound."""
        return abs(self.error) / self.bound

    @property
    def missed(self):
        return abs(self.error) > self.bound


@dataclass(frozen=True)
class Verdict:
    worst: Point
    passed: bool
    count: int
    misses: int


def bound(kind, direct):
    if kind == "constraint":
        return FLOOR_PS
    return max(RELATIVE_BOUND * abs(direct), FLOOR_PS)


def _number(value, what, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise GateError(f"{name}: {what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise GateError(f"{name}: {what} is {number}")
    return number


def gate(held_out):
    """Each scaled figure against its direct run, (name, predicted, direct, kind) in ps."""
    points, names = [], set()
    for entry in held_out:
        try:
            name, predicted, direct, kind = entry
        except (TypeError, ValueError):
            raise GateError(f"entry {entry!r} is not (name, predicted, direct, kind)") from None
        if kind not in KINDS:
            raise GateError(f"{name}: kind {kind!r} is none of {', '.join(KINDS)}")
        if name in names:
            raise GateError(f"{name}: given twice")
        names.add(name)
        predicted = _number(predicted, "predicted", name)
        direct = _number(direct, "direct", name)
        if kind != "constraint" and direct <= 0:
            raise GateError(f"{name}: direct {kind} {direct} ps is not positive")
        points.append(Point(name, predicted, direct, kind, predicted - direct, bound(kind, direct)))
    if not points:
        raise GateError("no point to gate")

    # Ties go to the name, so the worst does not depend on the order given.
    worst = max(points, key=lambda point: (point.share, abs(point.error), point.name))
    misses = sum(point.missed for point in points)
    return Verdict(worst, misses == 0, len(points), misses)
