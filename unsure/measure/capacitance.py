"""Input pin capacitance as charge over swing, rise and fall, in each storage state."""

import functools

import numpy

from .. import decks
from ..spice.pool import Job, Search, produces
from .flop import STEPS_PER_WINDOW
from .gate import ClockGate
from .sizing import Sizes
from .stimulus import Storage, edge_shape
from .tables import row
from .waveform import charge

SETTLE_WINDOWS = 3.0          # each phase lasts this many expected output windows


class PinCapacitance:
    """Plans the capacitance runs of a flop's clock and data pins."""

    def __init__(self, library, cell, corner, netlist, ports, clock_to_output, window_scale=1.0):
        self.library, self.cell, self.corner, self.netlist, self.ports = library, cell, corner, netlist, ports
        if cell.group.get_attribute("clock_gating_integrated_cell") is not None:
            gate = ClockGate(cell)
            self.clock, self.inputs, self.active_rising = gate.clock, gate.enables, True
        else:
            storage = Storage(cell)
            self.clock, self.active_rising = storage.clock, storage.active_rising
            self.inputs = [name for name in storage.inputs if name != storage.clock]
        template = next(iter(clock_to_output.tables.values()))
        self.transition = float(template.index_1[len(template.index_1) // 2])
        self.fast = float(template.index_1[0])
        self.load = float(template.index_2[0])
        self.window_scale = window_scale
        self.sizes = Sizes(library, clock_to_output, corner)

    @property
    def window(self):
        return self.window_scale * self.sizes.at(self.transition, self.load).window

    def states(self):
        """(pin, state label, levels of the other inputs) for every planned run.

        The clock is measured with each data input high in turn and with all low, and each data
        input with the clock held at each level and the other data inputs low."""
        clock, data = self.clock, self.inputs
        low = {name: 0 for name in data}
        clock_states = [low] + [{**low, name: 1} for name in data]
        plans = [(clock, " ".join(f"{name}={level}" for name, level in levels.items()), levels)
                 for levels in clock_states]
        inactive = 0 if self.active_rising else 1
        for name in data:
            others = {other: 0 for other in data if other != name}
            for level in (inactive, 1 - inactive):
                levels = {clock: level, **others}
                plans.append((name, " ".join(f"{key}={value}" for key, value in levels.items()), levels))
        return plans

    def job(self, pin, state, levels):
        scale = self.library.time_scale
        phase = SETTLE_WINDOWS * self.window
        shape = {True: edge_shape(self.library, self.cell.pins[pin], True),
                 False: edge_shape(self.library, self.cell.pins[pin], False)}
        full = max(shape[True][-1][0], shape[False][-1][0])
        clock = self.clock
        inactive = 0 if self.active_rising else 1
        sources, probes = [], []

        # Measured pin: rise then fall, after the state has been set
        if pin == clock:
            # A first pulse stores the data level; the second pulse is measured.
            first, rise_at = 10.0, 10.0 + 2 * (full * self.transition + phase)
            edges = [(first, inactive == 0), (first + full * self.transition + phase, inactive == 1),
                     (rise_at, inactive == 0), (rise_at + full * self.transition + phase, inactive == 1)]
            measured = edges[2:]
        else:
            level = levels[clock]
            clock_edges = [(10.0, inactive == 0)]
            if level == inactive:
                clock_edges.append((10.0 + full * self.fast + phase, inactive == 1))
            sources.append(self._source(clock, inactive, clock_edges, self.fast))
            rise_at = 10.0 + 2 * (full * self.fast + phase)
            edges = [(rise_at, True), (rise_at + full * self.transition + phase, False)]
            measured = edges
        start_level = inactive if pin == clock else 0
        sources.insert(0, self._source(pin, start_level, edges, self.transition))
        for name, level in levels.items():
            if name != clock or pin == clock:
                sources.append(f"v{name.lower()} {name.lower()} 0 {{{level}*vdd}}")
        tstop = measured[-1][0] + full * self.transition + phase

        ports = " ".join(self.ports)
        deck = decks.render(
            "pin_capacitance.sp", cell=self.cell.name, pin=pin, state=state, models=self.corner.models,
            netlist=self.netlist, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            point_params=".param tmax=1 tstop=1", sources="\n".join(sources), ports=ports,
            measured_source=f"v{pin.lower()}", probes=" ".join(probes))
        tmax = self.window / STEPS_PER_WINDOW * scale
        windows = [(start * scale, (start + full * self.transition + phase) * scale, rising) for start, rising in measured]
        return Job(
            corner=self.corner.name, deck=deck, params=(("tmax", tmax), ("tstop", tstop * scale)),
            probes=(f"i(v{pin.lower()})",), tstop=tstop * scale, tmax=tmax,
            extract="unsure.measure.capacitance:measure",
            arguments={"source": f"v{pin.lower()}", "windows": windows, "vdd": self.corner.vdd,
                       "cap_scale": self.library.cap_scale},
            inputs=(str(self.netlist), str(self.corner.models)),
            label={"pin": pin, "state": state},
        )

    def _source(self, pin, start_level, edges, transition):
        shapes = {True: edge_shape(self.library, self.cell.pins[pin], True),
                  False: edge_shape(self.library, self.cell.pins[pin], False)}
        parts = [f"{start:.6f}" for start, _ in edges]
        pwl = decks.pwl([(part, f"{transition:g}", rising, shapes[rising]) for part, (_, rising) in zip(parts, edges)],
                        bool(start_level), time_scale=f"{self.library.time_scale:.6g}")
        return f"v{pin.lower()} {pin.lower()} 0 pwl({pwl})"


@produces(named_by=lambda arguments: ["rise_capacitance" if rising else "fall_capacitance"
                                       for _, _, rising in arguments["windows"]])
def measure(vectors, params, arguments):
    """Rise and fall capacitance from the charge that the measured source delivers over each edge."""
    time = vectors["time"]
    current = vectors[f"i({arguments['source']})"]
    figures = {}
    for start, end, rising in arguments["windows"]:
        # ngspice counts a source's current positive into its + node from the circuit
        delivered = -charge(time, current, start, end)
        swing = arguments["vdd"] if rising else -arguments["vdd"]
        figures["rise_capacitance" if rising else "fall_capacitance"] = delivered / swing / arguments["cap_scale"]
    return figures


# PLANNING
def searches(library, cell, corner, netlist, ports, clock_to_output, found, window_scale=1.0, arc=None):
    """One search a pin and state of `cell` at the condition `corner`. Each fills
    found[pin][state] with its figures, or with {"failure": reason}. The windows come from the shipped
    tables, times `window_scale` at a condition away from their supply and temperature. The searches
    wait for the search of `arc`, the delay arc of the `clock_to_output` group, whose measured points
    bound the window at a kit corner."""
    measured = PinCapacitance(library, cell, corner, netlist, ports, clock_to_output, window_scale)
    measured.sizes.arc = arc
    return [Search(corner.name, _run(found, pin, state, functools.partial(measured.job, pin, state, levels)),
                   after=measured.sizes.after)
            for pin, state, levels in measured.states()]


def _run(found, pin, state, make_job):
    outcome, = yield [make_job()]
    found.setdefault(pin, {})[state] = outcome.figures if not outcome.failure else {"failure": outcome.failure}


def rows(cell, corner, pins):
    """Result rows of a cell's pin capacitances at a condition, from what `searches` found."""
    found = []
    for pin, states in pins.items():
        for state, figures in states.items():
            if "failure" in figures:
                found.append(row(cell, f"{pin} capacitance", "", corner, numpy.nan, numpy.nan, state, numpy.nan,
                                 f"failed: {figures['failure']}", ""))
                continue
            for name, value in figures.items():
                found.append(row(cell, f"{pin} capacitance", name, corner, numpy.nan, numpy.nan, state, value,
                                 "ok", ""))
    return found
