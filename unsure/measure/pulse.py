"""Minimum pulse width of a clock pin, found by the bracketed search of `constraint` with the width as offset.

The stored level before the pulse is always the opposite of the level that the pulse must store, and
the data and side pins sit at the `when` levels from well before the pulse. Each state that a `when`
allows is a search of its own, and the table takes the largest width at each point. The pass
condition depends on the storage:

- Flop, pulse that starts with the active edge: the output reaches the new level with a delay from
  the pulse's first edge of at most 1.10 times its settled value (a very wide pulse), and keeps it
  to the end of the run, KEPT_WINDOWS windows after the pulse.
- Flop, pulse that ends with the active edge: the clock rests at the active level while the data
  changes, the pulse opens the master, and the active edge at its end must store the new level
  under the same delay rule, measured from that edge.
- Latch: the pulse is the open window. Q reaches the new level within 1.10 times the settled delay
  from the opening edge and keeps it after the latch closes.
- Clock gate, high pulse: the latch holds the enabling level. GCLK rises within 1.10 times the
  settled CLK to GCLK delay, exceeds 90% of the supply before the fall of CLK has reached it (the
  CLK fall crossing plus the settled CLK to GCLK fall delay), stays above 90% from that crossing
  until CLK falls, and ends within 10% of the supply of ground. Judged on a level.
- Clock gate, low pulse with an enabling `when`: the latch holds the blocking level, the enables
  rise while CLK is high, and after the low pulse GCLK must pass the next CLK high as in the
  enabling setup of `GateConstraint`.
- Clock gate, low pulse with a blocking `when`: the latch holds the enabling level, the enable falls
  while CLK is high, and after the low pulse GCLK must stay within 10% of the supply of ground for
  the whole next CLK high. Judged on a level.
"""

import itertools
import math
from dataclasses import dataclass

import numpy
import sympy
from liberty.types import parse_boolean_function

from .. import decks, kit
from ..liberty.read import LibertyError
from ..spice.pool import Job, produces
from .constraint import KEPT_WINDOWS, LEVEL_TOLERANCE, PUSHOUT, RESOLUTION_PS, FlopConstraint, SearchError, passes
from .constraint import measure as measure_storage_edge
from .flop import FIRST_EDGE_PS, SETUP_ALLOWANCE_PS, max_step
from .gate import DISABLED_LEVEL, GATED_LEVEL, ClockGate, measure_constraint
from .sizing import Sizes
from .stimulus import Storage, edge_shape
from .waveform import MeasureError, crossing

LEAST_WIDTH_PS = RESOLUTION_PS     # low end of every bracket
FAR_MARGIN_PS = 400.0              # the first bracket ends this far past the full ramp, times the ratio
POLARITY = {"rise_constraint": "high", "fall_constraint": "low"}
CLOCK_PWL = "$clock_pwl"           # left in the deck text, filled by each job


@dataclass(frozen=True)
class PulsePoint:
    polarity: str                  # high or low
    transition: float              # of both clock edges


class Settled(float):
    """Settled CLK to GCLK rise delay, carrying the settled fall delay for the clock gate's high pulse."""

    def __new__(cls, rise, fall):
        value = super().__new__(cls, rise)
        value.fall = float(fall)
        return value


def when_states(cell, when, names):
    """Every assignment of `names` at which `when` holds. A `when` that does not parse, or that names
    a pin outside `names`, is refused."""
    try:
        expression = parse_boolean_function(when) if when else sympy.true
    except Exception as error:
        raise LibertyError(f"{cell.name}: when {when!r} does not parse: {error}") from None
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in names)
    if unknown:
        raise LibertyError(f"{cell.name}: when {when!r} names {', '.join(unknown)}, not among {', '.join(names)}")
    states = []
    for values in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, values))
        if bool(expression.subs({sympy.Symbol(name): bool(level) for name, level in levels.items()})):
            states.append(levels)
    return states


def _gating(cell):
    return cell.group.get_attribute("clock_gating_integrated_cell") is not None


def pulse_states(cell, timing, table_name):
    """Levels of the data and side pins during the pulse, one search each, that the group's `when` allows.

    A clock gate's high pulse is measured only where the enables let the clock through, and a low
    pulse only where the `when` is wholly enabling or wholly blocking."""
    if timing.timing_type != "min_pulse_width" or table_name not in POLARITY:
        raise LibertyError(f"{cell.name}: {timing.label} {table_name} is not a pulse width table")
    if _gating(cell):
        gate = ClockGate(cell)
        states = when_states(cell, timing.when, gate.enables)
        enabled = [levels for levels in states if gate.enabled(levels)]
        if POLARITY[table_name] == "high":
            states = enabled
        elif enabled and len(enabled) != len(states):
            raise LibertyError(f"{cell.name}: when {timing.when!r} both enables and blocks the clock")
    else:
        storage = Storage(cell)
        states = when_states(cell, timing.when, [name for name in storage.inputs if name != storage.clock])
    if not states:
        raise LibertyError(f"{cell.name}: no state that a {POLARITY[table_name]} pulse can act on "
                           f"satisfies when {timing.when!r}")
    return states


class PulseWidth:
    """Decks and jobs of one pulse width table of the clock pin in one state of the data and side pins."""

    def __init__(self, library, cell, corner, netlist, timing, table_name, levels):
        self.library, self.cell, self.corner, self.netlist = library, cell, corner, netlist
        self.timing, self.table_name = timing, table_name
        if dict(levels) not in pulse_states(cell, timing, table_name):
            raise LibertyError(f"{cell.name}: {levels} is not a state of {timing.label} {table_name}")
        self.levels = dict(levels)
        self.polarity = POLARITY[table_name]
        high = self.polarity == "high"
        if _gating(cell):
            gate = ClockGate(cell)
            self.clock, self.output, self.active_rising = gate.clock, gate.output, True
            self.delay_timing = next((other for other in cell.timings() if other.related_pin == gate.clock
                                      and other.pin == gate.output and other.timing_type == "combinational"
                                      and not other.when), None)
            if high:
                self.mode, self.before = "gate", dict(self.levels)
            elif gate.enabled(self.levels):
                self.mode, self.before = "enable", {name: 0 for name in gate.enables}
            else:
                self.mode = "block"
                self.before = {name: int(name == gate.enables[0]) for name in gate.enables}
        else:
            storage = Storage(cell)
            self.storage, self.mode = storage, storage.kind
            self.clock, self.active_rising = storage.clock, storage.active_rising
            if storage.kind == "latch" and high != storage.active_rising:
                raise LibertyError(f"{cell.name}: a {self.polarity} pulse keeps the latch closed")
            self.delay_timing = next((other for other in cell.timings() if other.related_pin == self.clock
                                      and other.timing_type in ("rising_edge", "falling_edge")), None)
            if self.delay_timing is None:
                raise LibertyError(f"{cell.name}: no clock-to-output arc to size the pulse runs from")
            self.output = self.delay_timing.pin
            stored = storage.output_level(self.output, self.levels)
            flips = [{**self.levels, name: 1 - level} for name, level in self.levels.items()]
            self.before = next((other for other in flips if storage.output_level(self.output, other) != stored), None)
            if self.before is None:
                raise LibertyError(f"{cell.name}: no single pin change in {self.levels} stores the opposite level")
        if self.delay_timing is None:
            raise LibertyError(f"{cell.name}: no CLK to GCLK arc without when to size the pulse runs from")
        if timing.related_pin != self.clock or timing.pin != self.clock:
            raise LibertyError(f"{cell.name}: {timing.label} is not a pulse width of {self.clock}")

        # Where the active edge leads from the resting level to the pulse level the state is loaded by
        # a pulse ahead of the measured one, otherwise by a single edge to the resting level.
        self.loading_pulse = self.active_rising == high
        self.start_level = (not high) if self.loading_pulse else high
        self.measured = "tp1" if self.loading_pulse else "tp2"

        clock_pin = cell.pins[self.clock]
        self.shapes = {True: edge_shape(library, clock_pin, True), False: edge_shape(library, clock_pin, False)}
        self.pin_shapes = {name: {True: edge_shape(library, cell.pins[name], True),
                                  False: edge_shape(library, cell.pins[name], False)} for name in self.levels}
        self.sizes = Sizes(library, self.delay_timing, corner)
        index = self.delay_timing.tables[next(iter(self.delay_timing.tables))]
        self.fast = float(index.index_1[0])
        self.load = float(index.index_2[0])
        thresholds = library.thresholds
        self.threshold = {True: thresholds["input_threshold_pct_rise"], False: thresholds["input_threshold_pct_fall"]}

    least_offset = LEAST_WIDTH_PS

    @property
    def state(self):
        return " ".join(f"{name}={level}" for name, level in sorted(self.levels.items()))

    @property
    def changed(self):
        return sorted(name for name in self.levels if self.levels[name] != self.before[name])

    @property
    def settles(self):
        """A blocking low pulse of a clock gate has no delay to settle."""
        return self.mode != "block"

    def judged_on_level(self, point):
        return self.mode in ("gate", "block")

    def full_ramp(self, transition_value):
        return max(shape[-1][0] for shape in self.shapes.values()) * transition_value

    def first_bracket(self, point, ratio):
        return LEAST_WIDTH_PS, (self.full_ramp(point.transition) + FAR_MARGIN_PS) * ratio

    def settled_figure(self, figures):
        if self.mode != "gate":
            return figures["delay"]
        if figures.get("rise_delay") is None or figures.get("fall_delay") is None:
            raise SearchError("the settled pulse has no CLK to GCLK rise and fall")
        return Settled(figures["rise_delay"], figures["fall_delay"])

    def _edges(self):
        """(start parameter, transition parameter, rising, shape) of the two single-edge waveforms that
        the clock joins, and the level each starts at."""
        high = self.polarity == "high"
        rest = not high
        loading = [("ta1", "sfast", high, self.shapes[high]), ("tn1", "sfast", rest, self.shapes[rest])] \
            if self.loading_pulse else [("ta1", "sfast", rest, self.shapes[rest])]
        first = loading + [("tp1", "sclk", high, self.shapes[high])]
        second = [("tp2", "sclk", rest, self.shapes[rest])]
        if self.mode in ("enable", "block"):
            second.append(("tn2", "sfast", False, self.shapes[False]))
        return (first, self.start_level), (second, high)

    def deck(self):
        scale = f"{self.library.time_scale:.6g}"
        sources = []
        for name in sorted(self.levels):
            before, after = self.before[name], self.levels[name]
            if before == after:
                sources.append(f"v{name.lower()} {name.lower()} 0 {{{after}*vdd}}")
            else:
                edge = [("tdata", "sfast", bool(after), self.pin_shapes[name][bool(after)])]
                sources.append(f"v{name.lower()} {name.lower()} 0 pwl({decks.pwl(edge, bool(before), time_scale=scale)})")
        names = sorted(self.job_params(PulsePoint(self.polarity, self.fast), 10.0, 1.0))
        return decks.render(
            "pulse_width.sp", title=f"{self.cell.name} {self.clock} {self.polarity} pulse with {self.state or 'no data'}",
            models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}",
            point_params=".param " + " ".join(f"{name}=1" for name in names),
            clock_pwl=CLOCK_PWL, clock_node=self.clock.lower(),
            sources="\n".join(sources), ports=" ".join(kit.ports(self.netlist, self.cell.name)), cell=self.cell.name,
            output_node=self.output.lower())

    def window(self, transition_value, ratio):
        return ratio * self.sizes.at(transition_value, self.load).window

    def job_params(self, point, width, ratio, vdd=None):
        """Edge start times (library time unit) for a pulse `width` wide between its 50% crossings."""
        high = self.polarity == "high"
        transition_value = point.transition
        expected = self.sizes.at(transition_value, self.load)
        window = ratio * expected.window
        fast_full = self.full_ramp(self.fast)
        data_full = max(shape[-1][0] for shapes in self.pin_shapes.values() for shape in shapes.values()) \
            * self.fast if self.pin_shapes else 0.0
        times = {"ta1": FIRST_EDGE_PS}
        if self.loading_pulse:
            times["tn1"] = times["ta1"] + fast_full + window
            data_time = times["tn1"] + fast_full + 0.25 * window
        else:
            data_time = times["ta1"] + fast_full + window
        if self.changed:
            times["tdata"] = data_time
        times["tp1"] = data_time + data_full + max(window, SETUP_ALLOWANCE_PS)
        first_cross = FlopConstraint._time_at(self.shapes[high], self.threshold[high]) * transition_value
        second_cross = FlopConstraint._time_at(self.shapes[not high], self.threshold[not high]) * transition_value
        times["tp2"] = times["tp1"] + first_cross + width - second_cross
        end = max(times["tp1"], times["tp2"]) + self.full_ramp(transition_value)
        if self.mode in ("enable", "block"):
            times["tn2"] = end + KEPT_WINDOWS * window
            stop = times["tn2"] + fast_full + 1.2 * window
        else:
            stop = end + KEPT_WINDOWS * window
        scale = self.library.time_scale
        params = {name: round(float(value), 6) for name, value in times.items()}
        params.update(vdd=self.corner.vdd if vdd is None else vdd, cload=self.load * self.library.cap_scale,
                      sclk=transition_value, sfast=self.fast,
                      tmax=max_step(self.delay_timing, transition_value, self.load, window, scale, expected),
                      tstop=stop * scale)
        return params

    def job(self, deck, point, offset, vdd, ratio, label=None):
        """One run with a pulse `offset` wide."""
        if offset <= 0:
            raise SearchError(f"pulse width {offset} is not positive")
        params = self.job_params(point, offset, ratio, vdd)
        if deck.count(CLOCK_PWL) != 1:
            raise SearchError(f"the deck has {deck.count(CLOCK_PWL)} places for the clock PWL, not one")
        deck = deck.replace(CLOCK_PWL, self.clock_pwl(params))
        thresholds = self.library.thresholds
        arguments = {"mode": self.mode, "polarity": self.polarity, "clock": self.clock.lower(),
                     "output": self.output.lower(), "vdd": vdd,
                     "time_scale": self.library.time_scale, "clock_rise": thresholds["input_threshold_pct_rise"],
                     "clock_fall": thresholds["input_threshold_pct_fall"],
                     "output_rise": thresholds["output_threshold_pct_rise"],
                     "output_fall": thresholds["output_threshold_pct_fall"]}
        if self.mode in ("ff", "latch"):
            before = self.storage.output_level(self.output, self.before)
            after = self.storage.output_level(self.output, self.levels)
            arguments.update(measured=self.measured, active_rising=self.active_rising,
                             clock_threshold=self.threshold[self.active_rising], output_before=before,
                             output_after=after, output_threshold=arguments["output_rise" if after else "output_fall"])
        elif self.mode == "enable":
            arguments["enabled"] = True
        return Job(corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
                   probes=(f"v({self.clock.lower()})", f"v({self.output.lower()})"),
                   tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.pulse:measure",
                   arguments=arguments, inputs=(str(self.netlist), str(self.corner.models)),
                   label=dict(label or {}, width=offset, vdd=vdd, state=self.state))

    def clock_pwl(self, params):
        """PWL pairs of the clock for one run, in seconds and volts at the run's supply."""
        (first, first_level), (second, second_level) = self._edges()
        times, levels = joined_wave(edge_wave(first, first_level, params), edge_wave(second, second_level, params),
                                    self.polarity == "high")
        return pwl_pairs(times, levels, self.library.time_scale, params["vdd"])

    @staticmethod
    def passes(figures, settled):
        return pulse_passes(figures, settled)


def pulse_passes(figures, settled):
    """The pass condition of a pulse at one width, from the figures of `measure`."""
    if "held" in figures:
        return bool(figures["held"])
    if "rise_delay" in figures:
        delay, late = figures["rise_delay"], figures.get("late")
        return bool(delay is not None and numpy.isfinite(delay) and figures["kept"] and late is not None
                    and delay <= PUSHOUT * settled and late < getattr(settled, "fall", math.inf))
    return bool(passes(figures, settled))


# CLOCK PWL
def edge_wave(edges, start_level, params):
    """Times (library unit) and shares of swing of the PWL that `edges` draw from `start_level`, with
    the start and transition parameters of `params`. Repeated points are dropped, and a time that
    does not increase is refused."""
    points = [(0.0, 1.0 if start_level else 0.0)]
    for start, transition, rising, shape in edges:
        missing = [name for name in (start, transition) if name not in params]
        if missing:
            raise SearchError(f"no {' or '.join(missing)} among the run parameters of the clock")
        for per_transition, share in shape:
            level = float(share) if rising else 1.0 - float(share)
            points.append((params[start] + params[transition] * float(per_transition), level))
    kept = [points[0]]
    for time, level in points[1:]:
        if (time, level) == kept[-1]:
            continue
        if not (math.isfinite(time) and math.isfinite(level)) or time <= kept[-1][0]:
            raise SearchError(f"clock edge point ({time:.6g}, {level:.6g}) does not follow "
                              f"({kept[-1][0]:.6g}, {kept[-1][1]:.6g})")
        kept.append((time, level))
    times, levels = zip(*kept)
    return numpy.array(times), numpy.array(levels)


def joined_wave(first, second, high):
    """Pointwise min (high pulse) or max (low pulse) of two PWL waveforms, each (times, levels) and
    held at its ends. The breakpoints are those of both and, in each interval where the two change
    order, the time where they cross. Inner points of a flat stretch are dropped."""
    times = numpy.union1d(first[0], second[0])
    difference = numpy.interp(times, *first) - numpy.interp(times, *second)
    change = numpy.flatnonzero(numpy.sign(difference[:-1]) * numpy.sign(difference[1:]) < 0)
    share = difference[change] / (difference[change] - difference[change + 1])
    times = numpy.union1d(times, times[change] + share * (times[change + 1] - times[change]))
    pick = numpy.minimum if high else numpy.maximum
    levels = pick(numpy.interp(times, *first), numpy.interp(times, *second))
    flat = (levels[1:-1] == levels[:-2]) & (levels[1:-1] == levels[2:])
    keep = numpy.concatenate(([True], ~flat, [True])) if times.size > 2 else numpy.ones(times.size, bool)
    return times[keep], levels[keep]


def pwl_pairs(times, levels, time_scale, vdd):
    """PWL text in seconds and volts. Times are printed to 15 digits, and a point whose printed time
    equals the one before is dropped, so that ngspice gets strictly increasing times."""
    pairs, last = [], None
    for time, level in zip(times, levels):
        stamp = f"{time * time_scale:.15g}"
        if stamp != last:
            pairs.append(f"{stamp} {level * vdd:.12g}")
            last = stamp
    return " ".join(pairs)


# MEASURE
RUNT = {"ff": {"delay": None, "kept": False}, "latch": {"delay": None, "kept": False},
        "enable": {"delay": None, "kept": False}, "block": {"held": False},
        "gate": {"rise_delay": None, "late": None, "fall_delay": None, "kept": False}}


def clock_pulse(vectors, params, arguments):
    """Whether the measured clock pulse crosses the delay threshold out and back. A pulse a few time
    steps wide can peak between two time points short of the threshold, and it then clocks nothing."""
    time = vectors["time"]
    clock = vectors[f"v({arguments['clock']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    high = arguments["polarity"] == "high"
    out = arguments["clock_rise" if high else "clock_fall"] * vdd
    back = arguments["clock_fall" if high else "clock_rise"] * vdd
    try:
        first = crossing(time, clock, out, high, params["tp1"] * scale)
        crossing(time, clock, back, not high, first)
    except MeasureError:
        return False
    return True


@produces(named_by=lambda arguments: tuple(RUNT[arguments["mode"]]))
def measure(vectors, params, arguments):
    """Figures of one pulse run, by the mode of the plan. A clock pulse that never crosses the
    threshold fails the width, as a pulse too narrow to clock the cell."""
    mode = arguments["mode"]
    if mode in RUNT and not clock_pulse(vectors, params, arguments):
        return dict(RUNT[mode], runt=True)
    if mode in ("ff", "latch"):
        return measure_storage_edge(vectors, {"ta2": params[arguments["measured"]]}, arguments)
    if mode == "enable":
        return measure_constraint(vectors, {"ta2": params["tp2"], "tn2": params["tn2"]}, arguments)
    if mode == "gate":
        return measure_gate_pulse(vectors, params, arguments)
    if mode == "block":
        return measure_blocked(vectors, params, arguments)
    raise MeasureError(f"unknown pulse mode {mode!r}")


def measure_gate_pulse(vectors, params, arguments):
    """GCLK over a high CLK pulse: the rise delay, how late GCLK passes 90% of the supply after the CLK
    fall crossing (negative when before it), the fall delay, and whether the pulse is kept."""
    time = vectors["time"]
    clock = vectors[f"v({arguments['clock']})"]
    output = vectors[f"v({arguments['output']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    start = params["tp1"] * scale
    if output[time <= start][-1] > DISABLED_LEVEL * vdd:
        raise MeasureError("GCLK is not low before the measured pulse")
    clock_rise = crossing(time, clock, arguments["clock_rise"] * vdd, True, start)
    clock_fall = crossing(time, clock, arguments["clock_fall"] * vdd, False, clock_rise)
    try:
        output_rise = crossing(time, output, arguments["output_rise"] * vdd, True, start)
    except MeasureError:
        return {"rise_delay": None, "late": None, "fall_delay": None, "kept": False}
    figures = {"rise_delay": (output_rise - clock_rise) / scale, "late": None, "fall_delay": None, "kept": False}
    if output_rise >= clock_fall:
        return figures
    try:
        high = crossing(time, output, GATED_LEVEL * vdd, True, output_rise)
    except MeasureError:
        return figures
    try:
        output_fall = crossing(time, output, arguments["output_fall"] * vdd, False, max(high, clock_fall))
        figures["fall_delay"] = (output_fall - clock_fall) / scale
    except MeasureError:
        pass
    stays = numpy.all(output[(time > high) & (time <= clock_fall)] >= GATED_LEVEL * vdd)
    ends_low = output[-1] <= LEVEL_TOLERANCE * vdd
    figures.update(late=(high - clock_fall) / scale, kept=bool(stays and ends_low))
    return figures


def measure_blocked(vectors, params, arguments):
    """Whether GCLK stays within 10% of the supply of ground over the whole CLK high after a low pulse."""
    time = vectors["time"]
    clock = vectors[f"v({arguments['clock']})"]
    output = vectors[f"v({arguments['output']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    clock_rise = crossing(time, clock, arguments["clock_rise"] * vdd, True, params["tp2"] * scale)
    clock_fall = crossing(time, clock, arguments["clock_fall"] * vdd, False, params["tn2"] * scale)
    high = output[(time >= clock_rise) & (time <= clock_fall)]
    if high.size == 0:
        raise MeasureError("no sample while CLK is high after the pulse")
    return {"held": bool(numpy.all(high <= DISABLED_LEVEL * vdd))}
