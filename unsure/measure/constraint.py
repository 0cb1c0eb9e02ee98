"""Setup and hold by a bracketed search on the output pushout, and the plans of flops and latches."""

import math
from dataclasses import dataclass

import numpy

from .. import decks, kit
from ..liberty.read import LibertyError
from ..spice.pool import Job, produces
from .flop import SETUP_ALLOWANCE_PS, max_step
from .sizing import Sizes
from .stimulus import Storage, edge_shape
from .waveform import MeasureError, crossing

RESOLUTION_PS = 0.1
PUSHOUT = 1.10                 # CLK to output at most this times its settled value
SETTLED_AGREEMENT = 0.01       # reference against a run at twice its offset
MAX_DOUBLINGS = 3
SEED_PS = 16.0                 # half width of a bracket around a seed, at 0.7 V
SEED_WIDENING = 4.0
SEED_WIDEST_PS = SEED_PS * SEED_WIDENING
SEED_PLANE_PS = 0.375          # around the plane through three grid neighbours; 3 halvings reach the resolution
SEED_LINE_PS = 3.0             # around the line through the two points before it in a row or column
INNER = 0.8                    # an interpolated offset must lie in this middle share of the bracket
SHRINK = 0.5                   # an interpolated step must leave at most this share of the bracket
NOMINAL_VDD = 0.7
LEVEL_TOLERANCE = 0.1          # of the supply, for a stored or kept level
KEPT_WINDOWS = 2.5             # a stored level is watched this many windows after the later edge


class SearchError(RuntimeError):
    pass


def halvings(width, resolution=RESOLUTION_PS):
    """Halvings that bring a bracket of `width` to `resolution` or less, fixed before the search."""
    if width <= 0:
        raise SearchError(f"bracket width {width} is not positive")
    return max(0, math.ceil(math.log2(width / resolution)))


def first_bracket(clock_slew, data_slew, ratio):
    return -(clock_slew + data_slew + 200.0) * ratio, (clock_slew + data_slew + 400.0) * ratio


def passes(figures, settled):
    """The pass condition of a flop at one offset: captured, kept, and pushed out by at most 10%."""
    delay = figures.get("delay")
    return delay is not None and numpy.isfinite(delay) and figures["kept"] and delay <= PUSHOUT * settled


def constrained_levels(point):
    """Level before the constrained edge, after it, and the level that the storage must act on:
    the new one for setup, the old one for hold."""
    new = 1 if point.edge == "rise" else 0
    old = 1 - new
    return old, new, (new if point.kind == "setup" else old)


@dataclass
class Point:
    kind: str                   # setup or hold
    edge: str                   # rise or fall: the data edge
    data_slew: float
    clock_slew: float


class FlopConstraint:
    """Decks and jobs for the setup and hold of one flop's data pin at one corner, with the other
    data inputs held at `side`."""

    def __init__(self, library, cell, corner, netlist, data, delay_timing, side=None, timing_type=None):
        self.library, self.cell, self.corner, self.netlist = library, cell, corner, netlist
        self.storage = Storage(cell)
        if data not in self.storage.data_inputs:
            raise LibertyError(f"{cell.name}: {data} is not a data input of the ff group")
        if timing_type is not None and timing_type.endswith("_rising") != self.storage.active_rising:
            raise LibertyError(f"{cell.name}: {timing_type} does not match clocked_on of the ff group")
        self.side = dict(side or {})
        if sorted([data, *self.side]) != self.storage.data_inputs:
            raise LibertyError(f"{cell.name}: {data} with {self.side} does not set every data input "
                               f"{self.storage.data_inputs}")
        if self.storage.stored({**self.side, data: 0}) == self.storage.stored({**self.side, data: 1}):
            raise LibertyError(f"{cell.name}: toggling {data} with {self.side} does not toggle next_state")
        self.data, self.clock = data, self.storage.clock
        self.output = delay_timing.pin
        self.delay_timing = delay_timing
        self.sizes = Sizes(library, delay_timing, corner)
        clock_pin, data_pin = cell.pins[self.clock], cell.pins[data]
        rising = self.storage.active_rising
        self.active_shape = edge_shape(library, clock_pin, rising)
        self.inactive_shape = edge_shape(library, clock_pin, not rising)
        self.data_shapes = {True: edge_shape(library, data_pin, True), False: edge_shape(library, data_pin, False)}
        delay_index = delay_timing.tables["cell_rise"]
        self.fast = float(delay_index.index_1[0])
        self.load = float(delay_index.index_2[0])
        self.threshold = {
            "clock": library.thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"],
            True: library.thresholds["input_threshold_pct_rise"],
            False: library.thresholds["input_threshold_pct_fall"],
        }

    @staticmethod
    def _time_at(shape, share):
        """Time per unit of transition at which an edge shape reaches `share` of the swing."""
        times, shares = zip(*shape)
        return float(numpy.interp(share, shares, times))

    def levels(self, point):
        """Data level at the first edge, before the measured edge, after the constrained edge, and captured."""
        new = 1 if point.edge == "rise" else 0
        old = 1 - new
        if point.kind == "setup":
            return old, old, new, new
        return new, old, new, old

    def deck(self, point):
        first, before, after, captured = self.levels(point)
        rising = self.storage.active_rising
        clock_edges = [("ta1", "sfast", rising, self.active_shape),
                       ("tn1", "sfast", not rising, self.inactive_shape),
                       ("ta2", "sclk", rising, self.active_shape)]
        data_edges = []
        if before != first:
            data_edges.append(("tprep", "sfast", bool(before), self.data_shapes[bool(before)]))
        data_edges.append(("tdata", "sdata", bool(after), self.data_shapes[bool(after)]))
        scale = f"{self.library.time_scale:.6g}"
        names = ("vdd", "cload", "sclk", "sdata", "sfast", "ta1", "tn1", "tprep", "ta2", "tdata", "tmax", "tstop")
        return decks.render(
            "flop_constraint.sp", cell=self.cell.name, data=self.data, kind=point.kind, edge=point.edge,
            clock=self.clock, models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}",
            point_params=".param " + " ".join(f"{name}=1" for name in names),
            clock_node=self.clock.lower(), data_node=self.data.lower(), output_node=self.output.lower(),
            clock_pwl=decks.pwl(clock_edges, not rising, time_scale=scale),
            data_pwl=decks.pwl(data_edges, bool(first), time_scale=scale),
            side_sources="\n".join(f"vside_{name.lower()} {name.lower()} 0 {{{level}*vdd}}"
                                   for name, level in sorted(self.side.items())),
            ports=" ".join(kit.ports(self.netlist, self.cell.name)))

    def window(self, clock_slew, ratio):
        return ratio * self.sizes.at(clock_slew, self.load).window

    def job(self, deck, point, offset, vdd, ratio, label=None):
        """One run with the constrained data edge `offset` before (setup) or after (hold) the clock edge,
        both taken at their delay-threshold crossings."""
        first, before, after, captured = self.levels(point)
        expected = self.sizes.at(point.clock_slew, self.load)
        window = ratio * expected.window
        active_full = self.active_shape[-1][0]
        fast_full = active_full * self.fast
        data_full = max(shape[-1][0] for shape in self.data_shapes.values())
        times = {"ta1": 10.0}
        times["tn1"] = times["ta1"] + fast_full + window
        times["tprep"] = times["tn1"] + fast_full + 0.25 * window
        clock_cross = self._time_at(self.active_shape, self.threshold["clock"]) * point.clock_slew
        data_cross = self._time_at(self.data_shapes[bool(after)], self.threshold[bool(after)]) * point.data_slew
        earliest = times["tprep"] + data_full * self.fast + max(window, SETUP_ALLOWANCE_PS)
        lead = max(offset, 0.0) if point.kind == "setup" else max(-offset, 0.0)
        times["ta2"] = earliest + (lead + data_cross if lead > 0 else 0.0)
        reference = times["ta2"] + clock_cross
        times["tdata"] = reference + (-offset if point.kind == "setup" else offset) - data_cross
        end = max(reference, times["tdata"] + data_full * point.data_slew)
        times["tstop"] = end + active_full * point.clock_slew + KEPT_WINDOWS * window
        scale = self.library.time_scale
        params = {name: round(float(value), 6) for name, value in times.items() if name != "tstop"}
        params.update(vdd=vdd, cload=self.load * self.library.cap_scale, sclk=point.clock_slew,
                      sdata=point.data_slew, sfast=self.fast,
                      tmax=max_step(self.delay_timing, point.clock_slew, self.load, window, scale, expected),
                      tstop=times["tstop"] * scale)
        arguments = {"clock": self.clock.lower(), "output": self.output.lower(), "vdd": vdd,
                     "active_rising": self.storage.active_rising, "clock_threshold": self.threshold["clock"],
                     "output_threshold": self.library.thresholds[
                         "output_threshold_pct_rise" if self._output_after(captured) else "output_threshold_pct_fall"],
                     "output_before": self._output_after(first), "output_after": self._output_after(captured),
                     "time_scale": scale}
        return Job(corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
                   probes=(f"v({self.clock.lower()})", f"v({self.output.lower()})"),
                   tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.constraint:measure",
                   arguments=arguments, inputs=(str(self.netlist), str(self.corner.models)),
                   label=dict(label or {}, offset=offset, vdd=vdd, **({"state": self.state} if self.side else {})))

    @property
    def state(self):
        return " ".join(f"{name}={level}" for name, level in sorted(self.side.items()))

    def _output_after(self, level):
        return self.storage.output_level(self.output, {**self.side, self.data: level})

    passes = staticmethod(passes)

    @staticmethod
    def judged_on_level(point):
        return False

    def reference_point(self, point, table_index_1, table_index_2):
        """The point whose settled delay stands for `point`: same clock transition, load and data edge."""
        return Point(point.kind, point.edge, max(table_index_1), point.clock_slew)

    @staticmethod
    def reference_key(point):
        return point.clock_slew


@produces("delay", "kept")
def measure(vectors, params, arguments):
    """CLK to output delay at the measured edge, or None when the output does not switch, and
    whether the output keeps the captured level from its crossing to the end of the run."""
    time = vectors["time"]
    clock = vectors[f"v({arguments['clock']})"]
    output = vectors[f"v({arguments['output']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    start = params["ta2"] * scale
    before = vdd if arguments["output_before"] else 0.0
    level = output[time <= start][-1]
    if abs(level - before) > LEVEL_TOLERANCE * vdd:
        raise MeasureError(f"output at {level:.3f} V before the measured edge, not at {before:.3f} V")
    clock_time = crossing(time, clock, arguments["clock_threshold"] * vdd, arguments["active_rising"], start)
    rising = bool(arguments["output_after"])
    try:
        output_time = crossing(time, output, arguments["output_threshold"] * vdd, rising, start)
    except MeasureError:
        return {"delay": None, "kept": False}
    target = vdd if rising else 0.0
    after = output[time >= output_time]
    threshold = arguments["output_threshold"] * vdd
    stays = numpy.all(after >= threshold) if rising else numpy.all(after <= threshold)
    final = abs(output[-1] - target) <= LEVEL_TOLERANCE * vdd
    return {"delay": (output_time - clock_time) / scale, "kept": bool(stays and final)}


class LatchConstraint:
    """Setup and hold of a latch's data pin at its closing edge.

    Setup passes when Q reaches the new level, its D to Q delay is at most 1.10 times the settled
    transparent D to Q at the same data transition, and Q keeps the level after closing. Hold passes
    when Q stays within 10% of the supply of the held level."""

    def __init__(self, library, cell, corner, netlist, data, data_timing, timing_type):
        self.library, self.cell, self.corner, self.netlist = library, cell, corner, netlist
        self.storage = Storage(cell)
        if self.storage.kind != "latch" or data not in self.storage.inputs:
            raise LibertyError(f"{cell.name}: {data} is not the data input of a latch")
        closing_rising = not self.storage.active_rising
        if timing_type.endswith("_rising") != closing_rising:
            raise LibertyError(f"{cell.name}: {timing_type} does not match the closing edge of the latch")
        self.data, self.clock = data, self.storage.clock
        self.output = data_timing.pin
        self.data_timing = data_timing
        self.sizes = Sizes(library, data_timing, corner)
        clock_pin, data_pin = cell.pins[self.clock], cell.pins[data]
        self.open_shape = edge_shape(library, clock_pin, self.storage.active_rising)
        self.close_shape = edge_shape(library, clock_pin, closing_rising)
        self.data_shapes = {True: edge_shape(library, data_pin, True), False: edge_shape(library, data_pin, False)}
        index = data_timing.tables["cell_rise"]
        self.fast = float(index.index_1[0])
        self.load = float(index.index_2[0])
        thresholds = library.thresholds
        self.threshold = {
            "clock": thresholds["input_threshold_pct_rise" if closing_rising else "input_threshold_pct_fall"],
            True: thresholds["input_threshold_pct_rise"], False: thresholds["input_threshold_pct_fall"],
        }

    @staticmethod
    def levels(point):
        """Data level while open, after the constrained edge, and the level that Q must end at."""
        return constrained_levels(point)

    def deck(self, point):
        old, new, _ = self.levels(point)
        opening = self.storage.active_rising
        clock_edges = [("ta1", "sfast", opening, self.open_shape), ("tclose", "sclk", not opening, self.close_shape)]
        data_edges = [("tdata", "sdata", bool(new), self.data_shapes[bool(new)])]
        scale = f"{self.library.time_scale:.6g}"
        names = ("vdd", "cload", "sclk", "sdata", "sfast", "ta1", "tclose", "tdata", "tmax", "tstop")
        return decks.render(
            "flop_constraint.sp", cell=self.cell.name, data=self.data, kind=point.kind, edge=point.edge,
            clock=self.clock, models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}",
            point_params=".param " + " ".join(f"{name}=1" for name in names),
            clock_node=self.clock.lower(), data_node=self.data.lower(), output_node=self.output.lower(),
            clock_pwl=decks.pwl(clock_edges, not opening, time_scale=scale),
            data_pwl=decks.pwl(data_edges, bool(old), time_scale=scale), side_sources="",
            ports=" ".join(kit.ports(self.netlist, self.cell.name)))

    def window(self, data_slew, ratio):
        return ratio * self.sizes.at(data_slew, self.load).window

    def job(self, deck, point, offset, vdd, ratio, label=None):
        """One run with the data edge `offset` before (setup) or after (hold) the closing edge."""
        old, new, final = self.levels(point)
        expected = self.sizes.at(point.data_slew, self.load)
        window = ratio * expected.window
        open_full = self.open_shape[-1][0] * self.fast
        close_full = self.close_shape[-1][0] * point.clock_slew
        data_full = self.data_shapes[bool(new)][-1][0] * point.data_slew
        close_cross = FlopConstraint._time_at(self.close_shape, self.threshold["clock"]) * point.clock_slew
        data_cross = FlopConstraint._time_at(self.data_shapes[bool(new)], self.threshold[bool(new)]) * point.data_slew
        lead = offset if point.kind == "setup" else -offset
        times = {"ta1": 10.0}
        earliest = times["ta1"] + open_full + max(window, SETUP_ALLOWANCE_PS)
        times["tclose"] = earliest + max(lead + data_cross - close_cross, 0.0)
        reference = times["tclose"] + close_cross
        times["tdata"] = reference - lead - data_cross
        end = max(times["tclose"] + close_full, times["tdata"] + data_full)
        times["tstop"] = end + KEPT_WINDOWS * window
        scale = self.library.time_scale
        params = {name: round(float(value), 6) for name, value in times.items() if name != "tstop"}
        params.update(vdd=vdd, cload=self.load * self.library.cap_scale, sclk=point.clock_slew,
                      sdata=point.data_slew, sfast=self.fast,
                      tmax=max_step(self.data_timing, point.data_slew, self.load, window, scale, expected),
                      tstop=times["tstop"] * scale)
        held = self.storage.output_level(self.output, {self.data: old})
        arguments = {"clock": self.clock.lower(), "data": self.data.lower(), "output": self.output.lower(),
                     "vdd": vdd, "kind": point.kind, "data_rising": bool(new),
                     "data_threshold": self.threshold[bool(new)], "clock_threshold": self.threshold["clock"],
                     "closing_rising": not self.storage.active_rising,
                     "output_threshold": self.library.thresholds[
                         "output_threshold_pct_rise" if not held else "output_threshold_pct_fall"],
                     "held": held, "time_scale": scale}
        return Job(corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
                   probes=(f"v({self.clock.lower()})", f"v({self.data.lower()})", f"v({self.output.lower()})"),
                   tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.constraint:measure_latch",
                   arguments=arguments, inputs=(str(self.netlist), str(self.corner.models)),
                   label=dict(label or {}, offset=offset, vdd=vdd))

    @staticmethod
    def passes(figures, settled):
        if "held" in figures:
            return figures["held"]
        return passes(figures, settled)

    @staticmethod
    def judged_on_level(point):
        return point.kind == "hold"

    def reference_point(self, point, table_index_1, table_index_2):
        """Transparent D to Q at the point's own data transition, shared only with that transition."""
        return Point("setup", point.edge, point.data_slew, min(table_index_2))

    @staticmethod
    def reference_key(point):
        return point.data_slew


@produces(named_by=lambda arguments: ("held",) if arguments["kind"] == "hold" else ("delay", "kept"))
def measure_latch(vectors, params, arguments):
    """Latch setup: D to Q delay and whether Q keeps the new level. Latch hold: whether Q keeps the held level."""
    time = vectors["time"]
    data = vectors[f"v({arguments['data']})"]
    clock = vectors[f"v({arguments['clock']})"]
    output = vectors[f"v({arguments['output']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    held_level = vdd if arguments["held"] else 0.0
    before = min(params["tdata"], params["tclose"]) * scale
    if abs(output[time <= before][-1] - held_level) > LEVEL_TOLERANCE * vdd:
        raise MeasureError("Q does not follow D to the old level while the latch is open")
    data_time = crossing(time, data, arguments["data_threshold"] * vdd, arguments["data_rising"], params["tdata"] * scale)
    close_time = crossing(time, clock, arguments["clock_threshold"] * vdd, arguments["closing_rising"],
                          params["tclose"] * scale)
    if arguments["kind"] == "hold":
        since = min(data_time, close_time)
        return {"held": bool(numpy.all(numpy.abs(output[time >= since] - held_level) <= LEVEL_TOLERANCE * vdd))}
    rising = not arguments["held"]
    threshold = arguments["output_threshold"] * vdd
    try:
        output_time = crossing(time, output, threshold, rising, params["tdata"] * scale)
    except MeasureError:
        return {"delay": None, "kept": False}
    after = output[time >= output_time]
    stays = numpy.all(after >= threshold) if rising else numpy.all(after <= threshold)
    final = abs(output[-1] - (vdd if rising else 0.0)) <= LEVEL_TOLERANCE * vdd
    return {"delay": (output_time - data_time) / scale, "kept": bool(stays and final)}


# SEARCH
def _delays(outcomes):
    for outcome in outcomes:
        if outcome.failure:
            raise SearchError(outcome.failure)
    return [outcome.figures for outcome in outcomes]


def settle(plan, deck, point, vdd, ratio):
    """Settled CLK to output delay with the data at the far end of the bracket.

    The run at twice that offset must agree within 1%, or the offset doubles, at most three times.
    A plan with a `first_bracket` and a `settled_figure` of its own (a pulse width) sets the far end
    and the settled value."""
    offset = brackets(point, ratio, plan=plan)[-1][1]
    figure = getattr(plan, "settled_figure", None) or (lambda figures: figures["delay"])
    for _ in range(MAX_DOUBLINGS + 1):
        near, far = _delays((yield [plan.job(deck, point, offset, vdd, ratio),
                                    plan.job(deck, point, 2 * offset, vdd, ratio)]))
        if not (plan.passes(near, math.inf) and plan.passes(far, math.inf)):
            raise SearchError(f"the reference at {offset:.1f} ps does not capture the data")
        settled, farther = figure(near), figure(far)
        if abs(settled - farther) <= SETTLED_AGREEMENT * farther:
            return settled, offset
        offset *= 2
    raise SearchError(f"the reference moved by more than {100 * SETTLED_AGREEMENT:g}% after {MAX_DOUBLINGS} doublings")


def reference(plan, deck, point, vdd, sized_at=NOMINAL_VDD, guess=1.0):
    """Settled delay at `vdd` and its ratio to the value at `sized_at`, the supply of the tables that
    size the plan's windows (0.7 V away from the kit corners), for sizing brackets and windows.

    Away from that supply the ratio is not known before the first run, so the window is sized from
    the caller's guess (1 by default) and a ladder of four times that after each run that does not
    settle, and then from the measured ratio, until the measured ratio lies within 25% of the one the
    run was sized for."""
    nominal, _ = yield from settle(plan, deck, point, sized_at, 1.0)
    if abs(vdd - sized_at) < 1e-9:
        return nominal, 1.0
    ratio, reason = max(guess, 1.0), ""
    for _ in range(6):
        try:
            settled, _ = yield from settle(plan, deck, point, vdd, ratio)
        except SearchError as error:
            ratio, reason = ratio * 4.0, str(error)
            continue
        measured = max(settled / nominal, 1.0)
        if ratio / 1.25 <= measured <= 1.25 * ratio:
            return settled, ratio
        ratio, reason = measured, f"measured ratio {measured:.2f} against {ratio:.2f}"
    raise SearchError(f"no settled reference at {vdd} V: {reason}")


def brackets(point, ratio, seed=None, plan=None, half=SEED_PS):
    """Brackets to try in order: around the seed, widened four times at each try up to 64 ps, then
    the first bracket.

    A plan may give its own first bracket and a least offset (a pulse width must stay positive). A
    seeded bracket is then clipped at the least offset, and left out where nothing of it is above."""
    own = getattr(plan, "first_bracket", None)
    first = own(point, ratio) if own else first_bracket(point.clock_slew, point.data_slew, ratio)
    least = getattr(plan, "least_offset", None)
    if half <= 0:
        raise SearchError(f"seed half width {half} is not positive")
    tried = []
    if seed is not None:
        width = half
        while width <= SEED_WIDEST_PS * (1 + 1e-9):
            tried.append((seed - width * ratio, seed + width * ratio))
            width *= SEED_WIDENING
    if least is not None:
        tried = [(max(low, least), high) for low, high in tried if high > least]
    return tried + [first]


def predicted(found, row, column):
    """Seed of a grid point from the values found before it, by (row, column), and the half width of
    its bracket: the plane through the left, upper and upper-left neighbours, else the line through the
    two points before it in its row or column, else one neighbour, else none."""
    left, up, corner = (found.get((row, column - 1)), found.get((row - 1, column)),
                        found.get((row - 1, column - 1)))
    if None not in (left, up, corner):
        return left + up - corner, SEED_PLANE_PS
    farther_left, farther_up = found.get((row, column - 2)), found.get((row - 2, column))
    if left is not None and farther_left is not None:
        return 2 * left - farther_left, SEED_LINE_PS
    if up is not None and farther_up is not None:
        return 2 * up - farther_up, SEED_LINE_PS
    if left is not None:
        return left, SEED_PS
    if up is not None:
        return up, SEED_PS
    return None, SEED_PS


def pushed_out(figures, settled):
    """Delay less the pushout limit, or None where the run is judged on a level or did not keep its level."""
    delay = figures.get("delay")
    if delay is None or not numpy.isfinite(delay) or not figures.get("kept"):
        return None
    return delay - PUSHOUT * settled


def search(plan, deck, point, vdd, settled, ratio, seed=None, half=SEED_PS):
    """The passing end of a bracket at most the resolution wide that straddles the pass edge.

    The next offset comes from regula falsi (Illinois) on the delay less the pushout limit when the
    failing end captured, kept its level and was pushed out past the limit, and the passing end has a
    delay. Otherwise, or when the last interpolated step left more than half the bracket, the bracket
    is halved. Ends are kept by the pass condition alone."""
    def check(offsets):
        figures = _delays((yield [plan.job(deck, point, offset, vdd, ratio) for offset in offsets]))
        return [(offset, item, plan.passes(item, settled)) for offset, item in zip(offsets, figures)]

    for low, high in brackets(point, ratio, seed, plan, half):
        ends = yield from check([low, high])
        if ends[0][2] != ends[1][2]:
            break
    else:
        raise SearchError(f"the bracket {low:.1f} to {high:.1f} ps passes at {'both' if ends[0][2] else 'neither'} end")
    passing, failing = (ends[0], ends[1]) if ends[0][2] else (ends[1], ends[0])
    scaled = {"passing": pushed_out(passing[1], settled), "failing": pushed_out(failing[1], settled)}
    replaced, shrink_from = None, None        # the end that the last interpolated step replaced
    for _ in range(2 * halvings(abs(high - low)) + 2):
        width = abs(passing[0] - failing[0])
        if width <= RESOLUTION_PS:
            return passing[0]
        offset, interpolated = 0.5 * (passing[0] + failing[0]), False
        slow = shrink_from is not None and width > SHRINK * shrink_from
        if not slow and scaled["failing"] is not None and scaled["failing"] > 0 and scaled["passing"] is not None:
            share = scaled["failing"] / (scaled["failing"] - scaled["passing"])
            estimate = failing[0] + share * (passing[0] - failing[0])
            if (1 - INNER) / 2 <= share <= (1 + INNER) / 2:
                offset, interpolated = estimate, True
            elif min(share, 1 - share) * width <= RESOLUTION_PS:
                # An estimate within a resolution of one end would only creep along it, so the run
                # goes half a resolution past the estimate, away from that end, to close the bracket.
                away = (failing[0] - passing[0]) / width if share > 0.5 else (passing[0] - failing[0]) / width
                nudged = estimate + away * RESOLUTION_PS / 2
                if min(passing[0], failing[0]) < nudged < max(passing[0], failing[0]):
                    offset, interpolated = nudged, True
        shrink_from = width if interpolated else None

        (result,) = yield from check([offset])
        side = "passing" if result[2] else "failing"
        other = "failing" if result[2] else "passing"
        if side == "passing":
            passing = result
        else:
            failing = result
        scaled[side] = pushed_out(result[1], settled)

        # Illinois: the end kept through two interpolated steps in a row counts half
        if interpolated and side == replaced and scaled[other] is not None:
            scaled[other] *= 0.5
        replaced = side if interpolated else None
    raise SearchError(f"the bracket did not close to {RESOLUTION_PS} ps within its count of steps")


def counted(steps, runs):
    """Passes a search's requests through and appends the size of each to `runs`."""
    outcomes = None
    while True:
        try:
            jobs = steps.send(outcomes)
        except StopIteration as stop:
            return stop.value
        runs.append(len(jobs))
        outcomes = yield jobs


def guarded(steps):
    """A search that returns its failure instead of raising it."""
    try:
        value = yield from steps
    except (SearchError, MeasureError) as error:
        return None, str(error)
    return value, None
