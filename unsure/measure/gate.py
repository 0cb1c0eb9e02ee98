"""Integrated clock gates: CLK to GCLK with its side states, and the setup and hold of ENA and SE."""

import itertools

import numpy
import sympy
from liberty.types import parse_boolean_function

from .. import decks, kit
from ..liberty.read import LibertyError
from ..spice.pool import Job, produces
from .constraint import KEPT_WINDOWS, FlopConstraint, LatchConstraint, Point, constrained_levels
from .flop import FIRST_EDGE_PS, SETUP_ALLOWANCE_PS, max_step, window_estimate
from .sizing import Sizes
from .stimulus import edge_shape
from .waveform import MeasureError, crossing

GATED_LEVEL = 0.9            # share of the supply that an enabled GCLK must reach and keep
DISABLED_LEVEL = 0.1         # share of the supply that a disabled GCLK must stay under


class ClockGate:
    """Pins and behaviour of a latch_posedge_precontrol clock gate: GCLK = CLK & (ENA | SE) latched while CLK is low."""

    def __init__(self, cell):
        kind = cell.group.get_attribute("clock_gating_integrated_cell")
        if str(kind).strip('"') != "latch_posedge_precontrol":
            raise LibertyError(f"{cell.name}: clock gate kind {kind!r} is not planned")
        roles = {}
        for pin in cell.pins.values():
            for role in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"):
                if str(pin.group.get_attribute(role)).strip('"') == "true":
                    roles[role] = pin.name
        missing = {"clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"} - set(roles)
        if missing:
            raise LibertyError(f"{cell.name}: no pin marked {', '.join(sorted(missing))}")
        self.cell = cell
        self.clock = roles["clock_gate_clock_pin"]
        self.enables = [roles["clock_gate_enable_pin"]] + ([roles["clock_gate_test_pin"]] if "clock_gate_test_pin" in roles else [])
        self.output = roles["clock_gate_out_pin"]

    def enabled(self, levels):
        return any(levels[name] for name in self.enables)

    def states(self):
        """Every assignment of the enable pins, as dicts."""
        return [dict(zip(self.enables, values)) for values in itertools.product((0, 1), repeat=len(self.enables))]

    def allows(self, when, levels):
        """True when the Liberty `when` expression holds for the given enable levels."""
        if not when:
            return True
        expression = parse_boolean_function(when)
        return bool(expression.subs({sympy.Symbol(name): bool(value) for name, value in levels.items()}))


def _source(library, cell, pin, start_level, edges, time_scale):
    """A PWL source from (start parameter, transition parameter, rising) edges."""
    shapes = {True: edge_shape(library, cell.pins[pin], True), False: edge_shape(library, cell.pins[pin], False)}
    pwl = decks.pwl([(start, transition, rising, shapes[rising]) for start, transition, rising in edges],
                    bool(start_level), time_scale=time_scale)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({pwl})"


class GateClockToOutput:
    """CLK to GCLK of one side state: enabled at the measured rise, and at the measured fall
    either still enabled or disabled while CLK was high (`dropped`)."""

    def __init__(self, library, cell, timing, corner, netlist, levels, dropped=False):
        self.library, self.cell, self.timing, self.corner, self.netlist = library, cell, timing, corner, netlist
        self.gate = ClockGate(cell)
        if timing.related_pin != self.gate.clock or timing.pin != self.gate.output:
            raise LibertyError(f"{cell.name}: {timing.label} is not CLK to GCLK")
        if not self.gate.enabled(levels):
            raise LibertyError(f"{cell.name}: side state {levels} never lets the clock through")
        self.levels, self.dropped = dict(levels), dropped
        # Every CLK to GCLK group sizes its runs from the one without `when`, so that a side state
        # that two groups ask for is the same job and runs once.
        self.sizing = next((other for other in cell.timings() if other.related_pin == timing.related_pin
                            and other.pin == timing.pin and other.timing_type == "combinational"
                            and not other.when), timing)
        self.clock_rise = edge_shape(library, cell.pins[self.gate.clock], True)
        self.fast = float(min(timing.tables[next(iter(timing.tables))].index_1))

    @property
    def state(self):
        text = " ".join(f"{name}={level}" for name, level in self.levels.items())
        return text + (" then all low" if self.dropped else "")

    def deck(self):
        scale = f"{self.library.time_scale:.6g}"
        clock_edges = [("ta1", "sfast", True), ("tn1", "sfast", False), ("ta2", "sclk", True), ("tn2", "sclk", False)]
        sources = [_source(self.library, self.cell, self.gate.clock, 0, clock_edges, scale)]
        for name, level in self.levels.items():
            edges = [("td1", "sfast", True)] if level else []
            if level and self.dropped:
                edges.append(("td2", "sfast", False))
            sources.append(_source(self.library, self.cell, name, 0, edges, scale) if edges
                           else f"v{name.lower()} {name.lower()} 0 0")
        names = sorted(self.job_params(self.fast, 1.0, 100.0))
        return decks.render(
            "transient.sp", title=f"{self.cell.name} {self.gate.clock} to {self.gate.output} with {self.state}",
            models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}",
            point_params=".param " + " ".join(f"{name}=1" for name in names), sources="\n".join(sources),
            ports=" ".join(kit.ports(self.netlist, self.cell.name)), cell=self.cell.name,
            loads=f"cload {self.gate.output.lower()} 0 {{cload}}",
            saved=f"v({self.gate.clock.lower()}) v({self.gate.output.lower()})")

    def expected_window(self, transition_value, load):
        return window_estimate(self.sizing, transition_value, load)

    def job_params(self, transition_value, load, window, expected=None):
        full = self.clock_rise[-1][0]
        fast_full, clock_full = full * self.fast, full * transition_value
        times = {"ta1": FIRST_EDGE_PS}
        times["tn1"] = times["ta1"] + fast_full + window
        times["td1"] = times["tn1"] + fast_full + 0.25 * window
        times["ta2"] = times["td1"] + fast_full + max(window, SETUP_ALLOWANCE_PS)
        times["td2"] = times["ta2"] + clock_full + 1.2 * window
        times["tn2"] = (times["td2"] + fast_full + max(window, SETUP_ALLOWANCE_PS)) if self.dropped else times["td2"]
        times["tstop"] = times["tn2"] + clock_full + 1.2 * window
        scale = self.library.time_scale
        params = {name: round(float(value), 6) for name, value in times.items() if name != "tstop"}
        params.update(vdd=self.corner.vdd, sclk=transition_value, sfast=self.fast, cload=load * self.library.cap_scale,
                      tmax=max_step(self.sizing, transition_value, load, window, scale, expected),
                      tstop=times["tstop"] * scale)
        return params

    def job(self, deck, transition_value, load, window, label=None, expected=None):
        params = self.job_params(transition_value, load, window, expected)
        thresholds = self.library.thresholds
        arguments = {
            "input": self.gate.clock.lower(), "output": self.gate.output.lower(), "vdd": self.corner.vdd,
            "edges": [{"start": "ta2", "rising": True, "threshold": thresholds["input_threshold_pct_rise"],
                       "before": False, "after": True},
                      {"start": "tn2", "rising": False, "threshold": thresholds["input_threshold_pct_fall"],
                       "before": True, "after": False}],
            "thresholds": thresholds, "derate": self.library.slew_derate, "time_scale": self.library.time_scale,
        }
        return Job(corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
                   probes=(f"v({self.gate.clock.lower()})", f"v({self.gate.output.lower()})"),
                   tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.flop:measure",
                   arguments=arguments, inputs=(str(self.netlist), str(self.corner.models)),
                   label=dict(label or {}, transition=transition_value, load=load, window=window, state=self.state))


def gate_side_states(cell, timing):
    """(levels, dropped) side states that a CLK to GCLK timing group's when allows, one run each.

    A rise needs the gate enabled at the rising edge. A fall is either enabled at the falling
    edge, or disabled while CLK was high (dropped)."""
    gate = ClockGate(cell)
    enabled = [levels for levels in gate.states() if gate.enabled(levels)]
    states = [(levels, False) for levels in enabled if gate.allows(timing.when, levels)]
    low = {name: 0 for name in gate.enables}
    if timing.when and gate.allows(timing.when, low):
        # Only the disabled-at-fall state: enabled by ENA at the rise, dropped while CLK is high.
        states = [({gate.enables[0]: 1, **{name: 0 for name in gate.enables[1:]}}, True)]
    elif not timing.when:
        states.append(({gate.enables[0]: 1, **{name: 0 for name in gate.enables[1:]}}, True))
    return states


def slowest(figures_by_state, names):
    """The slowest side state at one point, table by table: the largest delay and its own transition."""
    chosen = {}
    for sense in ("rise", "fall"):
        delay, transition = f"cell_{sense}", f"{sense}_transition"
        if delay not in names:
            continue
        candidates = [figures for figures in figures_by_state if figures.get(delay) is not None]
        if not candidates:
            raise MeasureError(f"no side state gives {delay}")
        worst = max(candidates, key=lambda figures: figures[delay])
        chosen[delay], chosen[transition] = worst[delay], worst[transition]
    return chosen


class GateConstraint:
    """Setup and hold of one enable pin of a clock gate, with the other enables held low.

    Where the stored level lets the clock through, GCLK must rise within 1.10 times its settled
    CLK to GCLK delay, exceed 90% of the supply and stay there until CLK has fallen. Where it
    blocks the clock, GCLK must stay within 10% of the supply of ground for the whole pulse."""

    def __init__(self, library, cell, corner, netlist, data, delay_timing, when):
        self.library, self.cell, self.corner, self.netlist = library, cell, corner, netlist
        self.gate = ClockGate(cell)
        if data not in self.gate.enables:
            raise LibertyError(f"{cell.name}: {data} is not an enable of the clock gate")
        self.data, self.clock, self.output = data, self.gate.clock, self.gate.output
        self.side = {name: 0 for name in self.gate.enables if name != data}
        for level in (0, 1):
            if not self.gate.allows(when, {**self.side, data: level}):
                raise LibertyError(f"{cell.name}: when {when!r} does not hold with {self.side} and {data}={level}")
        self.delay_timing = delay_timing
        self.sizes = Sizes(library, delay_timing, corner)
        self.rise = edge_shape(library, cell.pins[self.clock], True)
        self.fall = edge_shape(library, cell.pins[self.clock], False)
        self.data_shapes = {True: edge_shape(library, cell.pins[data], True), False: edge_shape(library, cell.pins[data], False)}
        index = next(iter(delay_timing.tables.values()))
        self.fast = float(index.index_1[0])
        self.load = float(index.index_2[0])
        thresholds = library.thresholds
        self.threshold = {"clock": thresholds["input_threshold_pct_rise"],
                          True: thresholds["input_threshold_pct_rise"], False: thresholds["input_threshold_pct_fall"]}

    levels = staticmethod(constrained_levels)

    def deck(self, point):
        old, new, _ = self.levels(point)
        scale = f"{self.library.time_scale:.6g}"
        clock_edges = [("ta1", "sfast", True), ("tn1", "sfast", False), ("ta2", "sclk", True), ("tn2", "sfast", False)]
        sources = [_source(self.library, self.cell, self.clock, 0, clock_edges, scale),
                   _source(self.library, self.cell, self.data, old, [("tdata", "sdata", bool(new))], scale)]
        sources += [f"v{name.lower()} {name.lower()} 0 {{{level}*vdd}}" for name, level in self.side.items()]
        names = ("vdd", "cload", "sclk", "sdata", "sfast", "ta1", "tn1", "ta2", "tn2", "tdata", "tmax", "tstop")
        return decks.render(
            "transient.sp", title=f"{self.cell.name} {self.data} {point.kind} {point.edge} against {self.clock}",
            models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}",
            point_params=".param " + " ".join(f"{name}=1" for name in names), sources="\n".join(sources),
            ports=" ".join(kit.ports(self.netlist, self.cell.name)), cell=self.cell.name,
            loads=f"cload {self.output.lower()} 0 {{cload}}",
            saved=f"v({self.clock.lower()}) v({self.output.lower()})")

    def window(self, clock_slew, ratio):
        return ratio * self.sizes.at(clock_slew, self.load).window

    def job(self, deck, point, offset, vdd, ratio, label=None):
        old, new, acted = self.levels(point)
        expected = self.sizes.at(point.clock_slew, self.load)
        window = ratio * expected.window
        rise_full, fall_full = self.rise[-1][0], self.fall[-1][0]
        data_full = self.data_shapes[bool(new)][-1][0] * point.data_slew
        clock_cross = FlopConstraint._time_at(self.rise, self.threshold["clock"]) * point.clock_slew
        data_cross = FlopConstraint._time_at(self.data_shapes[bool(new)], self.threshold[bool(new)]) * point.data_slew
        lead = offset if point.kind == "setup" else -offset
        times = {"ta1": FIRST_EDGE_PS}
        times["tn1"] = times["ta1"] + rise_full * self.fast + window
        earliest = times["tn1"] + fall_full * self.fast + max(window, SETUP_ALLOWANCE_PS)
        times["ta2"] = earliest + max(lead + data_cross - clock_cross, 0.0)
        reference = times["ta2"] + clock_cross
        times["tdata"] = reference - lead - data_cross
        # CLK stays high as long as a flop's output is watched: a latch caught near its edge can
        # resolve late, and GCLK then rises or collapses long after the clock edge (ss, 80 ps).
        times["tn2"] = (max(times["ta2"] + rise_full * point.clock_slew, times["tdata"] + data_full)
                        + KEPT_WINDOWS * window)
        times["tstop"] = times["tn2"] + fall_full * self.fast + 1.2 * window
        scale = self.library.time_scale
        params = {name: round(float(value), 6) for name, value in times.items() if name != "tstop"}
        params.update(vdd=vdd, cload=self.load * self.library.cap_scale, sclk=point.clock_slew,
                      sdata=point.data_slew, sfast=self.fast,
                      tmax=max_step(self.delay_timing, point.clock_slew, self.load, window, scale, expected),
                      tstop=times["tstop"] * scale)
        thresholds = self.library.thresholds
        arguments = {"clock": self.clock.lower(), "output": self.output.lower(), "vdd": vdd,
                     "enabled": bool(self.gate.enabled({**self.side, self.data: acted})),
                     "clock_rise": thresholds["input_threshold_pct_rise"],
                     "clock_fall": thresholds["input_threshold_pct_fall"],
                     "output_rise": thresholds["output_threshold_pct_rise"], "time_scale": scale}
        return Job(corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
                   probes=(f"v({self.clock.lower()})", f"v({self.output.lower()})"),
                   tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.gate:measure_constraint",
                   arguments=arguments, inputs=(str(self.netlist), str(self.corner.models)),
                   label=dict(label or {}, offset=offset, vdd=vdd))

    passes = staticmethod(LatchConstraint.passes)

    def judged_on_level(self, point):
        """A stored level that blocks the clock is judged on GCLK staying low."""
        _, _, acted = self.levels(point)
        return not self.gate.enabled({**self.side, self.data: acted})

    def reference_point(self, point, table_index_1, table_index_2):
        """The enabling setup with the data far ahead: the settled CLK to GCLK rise."""
        return Point("setup", "rise", max(table_index_1), point.clock_slew)

    @staticmethod
    def reference_key(point):
        return point.clock_slew


@produces(named_by=lambda arguments: ("delay", "kept") if arguments["enabled"] else ("held",))
def measure_constraint(vectors, params, arguments):
    """GCLK over the measured clock pulse: the CLK to GCLK rise and whether GCLK stays above 90% of
    the supply until CLK has fallen, or, where the gate must block, whether GCLK stays low."""
    time = vectors["time"]
    clock = vectors[f"v({arguments['clock']})"]
    output = vectors[f"v({arguments['output']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    start = params["ta2"] * scale
    if output[time <= start][-1] > DISABLED_LEVEL * vdd:
        raise MeasureError("GCLK is not low before the measured clock edge")
    clock_rise = crossing(time, clock, arguments["clock_rise"] * vdd, True, start)
    clock_fall = crossing(time, clock, arguments["clock_fall"] * vdd, False, params["tn2"] * scale)
    if not arguments["enabled"]:
        return {"held": bool(numpy.all(output[time >= start] <= DISABLED_LEVEL * vdd))}
    try:
        output_rise = crossing(time, output, arguments["output_rise"] * vdd, True, start)
        high = crossing(time, output, GATED_LEVEL * vdd, True, output_rise)
    except MeasureError:
        return {"delay": None, "kept": False}
    if high >= clock_fall:
        return {"delay": (output_rise - clock_rise) / scale, "kept": False}
    pulse = output[(time > high) & (time <= clock_fall)]
    return {"delay": (output_rise - clock_rise) / scale, "kept": bool(numpy.all(pulse >= GATED_LEVEL * vdd))}
