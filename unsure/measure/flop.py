"""Clock-to-output arcs of edge-triggered flops."""

from .. import decks, kit
from ..liberty.read import LibertyError
from ..spice.pool import Job, produces
from .stimulus import Storage, edge_shape, legal_states, pair_states
from .waveform import MeasureError, Unfinished, crossing, transition

STEPS_PER_WINDOW = 200       # maximum step is the expected window over this
STEP_FLOOR = 0.5e-12         # s, least maximum step; set by the quarter-step runs of doc/budget.md
STEPS_PER_TRANSITION = 20    # an output edge keeps at least this many steps
FIRST_EDGE_PS = 10.0
SETUP_ALLOWANCE_PS = 100.0   # least time from a data change to the next active edge, at the kit corners


def window_estimate(timing, transition_value, load):
    """Expected settled delay plus output slew, the larger of the two output edges."""
    tables = timing.tables
    windows = [tables[f"cell_{sense}"].at(transition_value, load) + tables[f"{sense}_transition"].at(transition_value, load)
               for sense in ("rise", "fall") if f"cell_{sense}" in tables and f"{sense}_transition" in tables]
    if not windows:
        raise LibertyError(f"{timing.label} has no delay and transition tables to size the window from")
    return max(windows)


def transition_estimate(timing, transition_value, load):
    """Expected output transition, the faster of the two output edges."""
    tables = timing.tables
    transitions = [tables[f"{sense}_transition"].at(transition_value, load) for sense in ("rise", "fall")
                   if f"{sense}_transition" in tables]
    if not transitions:
        raise LibertyError(f"{timing.label} has no transition table to size the time step from")
    return min(transitions)


def step_rule(window, transition):
    """Maximum time step (s) from the expected window and output transition (s): the window over
    200, never less than the floor and never more than a twentieth of the transition."""
    return min(max(window / STEPS_PER_WINDOW, STEP_FLOOR), transition / STEPS_PER_TRANSITION)


def max_step(timing, transition_value, load, window, time_scale, expected=None):
    """Maximum time step (s) of a run sized for `window` (library time unit). The expected output
    transition is scaled as `window` is scaled from the expected window. Both are the shipped ones
    unless `expected` gives them."""
    if expected is None:
        transition = transition_estimate(timing, transition_value, load) * window / window_estimate(
            timing, transition_value, load)
    else:
        transition = expected.transition * window / expected.window
    return step_rule(window * time_scale, transition * time_scale)


def timeline(clock_full, fast_full, data_full, window):
    """Edge start times (library time unit) of the three active edges and the data changes between them.

    A data change leads the next active edge by at least the setup allowance, because the output
    window of a fast gate (an ICG's CLK to GCLK) can be shorter than the setup of its storage."""
    lead = max(window, SETUP_ALLOWANCE_PS)
    times = {"ta1": FIRST_EDGE_PS}
    times["tn1"] = times["ta1"] + fast_full + window
    times["td1"] = times["tn1"] + fast_full + 0.25 * window
    times["ta2"] = times["td1"] + data_full + lead
    times["tn2"] = times["ta2"] + clock_full + 1.2 * window
    times["td2"] = times["tn2"] + fast_full + 0.25 * window
    times["ta3"] = times["td2"] + data_full + lead
    times["tstop"] = times["ta3"] + clock_full + 1.2 * window
    return times


def side_runs(cell, timing):
    """(toggled pin, levels of the other data inputs) of each run of a clock-to-output group."""
    return pair_states(cell, legal_states(cell, timing))


class ClockToOutput:
    """Plans one run of a rising_edge or falling_edge timing group of a flop and reads its figures.

    The run toggles `data` with the other data inputs held at `side`. A flop with one data input
    needs neither."""

    def __init__(self, library, cell, timing, corner, netlist, data=None, side=None):
        if timing.timing_type not in ("rising_edge", "falling_edge"):
            raise LibertyError(f"{cell.name}: {timing.label} is not a clock-to-output arc")
        self.library, self.cell, self.timing, self.corner = library, cell, timing, corner
        self.storage = Storage(cell)
        if self.storage.clock != timing.related_pin:
            raise LibertyError(f"{cell.name}: {timing.label} is not related to the clock {self.storage.clock}")
        if (timing.timing_type == "rising_edge") != self.storage.active_rising:
            raise LibertyError(f"{cell.name}: {timing.label} disagrees with clocked_on of the ff group")
        inputs = self.storage.data_inputs
        if data is None:
            if len(inputs) != 1:
                raise LibertyError(f"{cell.name}: {timing.label} needs a side state for {inputs}")
            data = inputs[0]
        self.side = dict(side or {})
        if data not in inputs or sorted([data, *self.side]) != inputs:
            raise LibertyError(f"{cell.name}: toggling {data} with {self.side} does not set every data input {inputs}")
        self.data = data
        self.output = timing.pin
        self.netlist = netlist
        self.sizing = timing

        clock_pin = cell.pins[self.storage.clock]
        rising = self.storage.active_rising
        self.active_shape = edge_shape(library, clock_pin, rising)
        self.inactive_shape = edge_shape(library, clock_pin, not rising)
        data_pin = cell.pins[self.data]
        self.data_rise = edge_shape(library, data_pin, True)
        self.data_fall = edge_shape(library, data_pin, False)
        self.fast = float(min(timing.tables["cell_rise"].index_1))

        # Data before the first edge makes the output the opposite of its level after the second.
        self.data_levels = (0, 1, 0)
        levels = [self.storage.output_level(self.output, {**self.side, self.data: level}) for level in self.data_levels]
        if levels[0] == levels[1] or levels[1] == levels[2]:
            raise LibertyError(f"{cell.name}: toggling {self.data} does not toggle {self.output}")
        self.output_after = levels

    def deck(self):
        scale = f"{self.library.time_scale:.6g}"
        clock_edges = [
            ("ta1", "sfast", self.storage.active_rising, self.active_shape),
            ("tn1", "sfast", not self.storage.active_rising, self.inactive_shape),
            ("ta2", "sclk", self.storage.active_rising, self.active_shape),
            ("tn2", "sfast", not self.storage.active_rising, self.inactive_shape),
            ("ta3", "sclk", self.storage.active_rising, self.active_shape),
        ]
        first, second, third = self.data_levels
        data_edges = []
        for start, before, after in (("td1", first, second), ("td2", second, third)):
            if before != after:
                data_edges.append((start, "sfast", bool(after), self.data_rise if after else self.data_fall))
        ports = kit.ports(self.netlist, self.cell.name)
        return decks.render(
            "flop_clock_to_output.sp",
            cell=self.cell.name, clock=self.storage.clock, output=self.output,
            models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            clock_node=self.storage.clock.lower(), data_node=self.data.lower(), output_node=self.output.lower(),
            clock_pwl=decks.pwl(clock_edges, not self.storage.active_rising, time_scale=scale),
            data_pwl=decks.pwl(data_edges, bool(first), time_scale=scale),
            side_sources="\n".join(f"vside_{name.lower()} {name.lower()} 0 {{{level}*vdd}}"
                                   for name, level in sorted(self.side.items())),
            ports=" ".join(ports),
            saved=f"v({self.storage.clock.lower()}) v({self.output.lower()})",
            point_params=self.point_params(),
        )

    @property
    def state(self):
        """Levels of the data inputs at the two measured edges."""
        return " ".join(f"{name}={level}" for name, level in sorted(self.side.items())) + f" {self.data} toggled"

    def expected_window(self, transition_value, load):
        return window_estimate(self.sizing, transition_value, load)

    def point_params(self):
        """Placeholder values of the point's parameters; every run sets them all again."""
        names = sorted(self.job_params(self.fast, 1.0, 100.0))
        return ".param " + " ".join(f"{name}=1" for name in names)

    def job_params(self, transition_value, load, window, expected=None):
        clock_full = self.active_shape[-1][0] * transition_value
        fast_full = self.active_shape[-1][0] * self.fast
        data_full = max(self.data_rise[-1][0], self.data_fall[-1][0]) * self.fast
        times = timeline(clock_full, fast_full, data_full, window)
        scale = self.library.time_scale
        params = {name: round(float(value), 6) for name, value in times.items() if name != "tstop"}
        params.update(sclk=transition_value, sfast=self.fast, cload=load * self.library.cap_scale,
                      tmax=max_step(self.sizing, transition_value, load, window, scale, expected),
                      tstop=times["tstop"] * scale)
        return params

    def job(self, deck, transition_value, load, window, label=None, expected=None):
        params = self.job_params(transition_value, load, window, expected)
        scale = self.library.time_scale
        thresholds = self.library.thresholds
        rising = self.storage.active_rising
        threshold = thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"]
        levels = self.output_after
        arguments = {
            "input": self.storage.clock.lower(), "output": self.output.lower(), "vdd": self.corner.vdd,
            "edges": [{"start": "ta2", "rising": rising, "threshold": threshold, "before": levels[0], "after": levels[1]},
                      {"start": "ta3", "rising": rising, "threshold": threshold, "before": levels[1], "after": levels[2]}],
            "thresholds": thresholds, "derate": self.library.slew_derate, "time_scale": scale,
        }
        return Job(
            corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
            probes=(f"v({self.storage.clock.lower()})", f"v({self.output.lower()})"),
            tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.flop:measure", arguments=arguments,
            inputs=(str(self.netlist), str(self.corner.models)),
            label=dict(label or {}, transition=transition_value, load=load, window=window,
                       **({"state": self.state} if self.side else {})),
        )


def _next_crossing(time, wave, level, rising, after):
    """The first crossing of `level` in the given direction after `after`, or None."""
    try:
        return crossing(time, wave, level, rising, after)
    except MeasureError:
        return None


def _edge_figures(arguments):
    names = []
    for edge in arguments["edges"]:
        sense = "rise" if edge["after"] else "fall"
        names += [f"cell_{sense}", f"{sense}_transition"]
    return names + ["window"]


@produces(named_by=_edge_figures)
def measure(vectors, params, arguments):
    """Delay and transition of each listed output edge, in the library's time unit.

    Each edge names the parameter at which its input edge starts, the input's direction and
    threshold, and the output level before and after it. An output edge must cross between its
    input crossing and the input's next crossing in the other direction. An output edge that has not
    crossed one of its levels when the run ends, or that crosses after the input's next edge, raises
    Unfinished, so that the point can run again with a longer window. Away from the kit corners the
    window is a guess, and an output too slow for it crosses after the next edge."""
    time = vectors["time"]
    source = vectors[f"v({arguments['input']})"]
    output = vectors[f"v({arguments['output']})"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    thresholds = arguments["thresholds"]
    figures = {}
    windows = []
    for edge in arguments["edges"]:
        start = params[edge["start"]] * scale
        expected = vdd if edge["before"] else 0.0
        level = output[time <= start][-1]
        if abs(level - expected) > 0.1 * vdd:
            raise MeasureError(f"output at {level:.3f} V before the edge at {start:.4g} s, not at {expected:.3f} V")
        input_time = crossing(time, source, edge["threshold"] * vdd, edge["rising"], start)
        rising = bool(edge["after"])
        sense = "rise" if rising else "fall"
        output_time = crossing(time, output, thresholds[f"output_threshold_pct_{sense}"] * vdd, rising, start,
                               Unfinished)
        direction = "rising" if edge["rising"] else "falling"
        if output_time < input_time:
            raise MeasureError(f"output {sense} at {output_time:.4g} s crosses before the {direction} input edge "
                               f"at {input_time:.4g} s")
        opposite = thresholds["input_threshold_pct_fall" if edge["rising"] else "input_threshold_pct_rise"]
        # Without a next input edge in the run the input stays at its active level, so no bound applies.
        following = _next_crossing(time, source, opposite * vdd, not edge["rising"], input_time)
        if following is not None and output_time > following:
            raise Unfinished(f"output {sense} at {output_time:.4g} s crosses after the input's next edge at "
                             f"{following:.4g} s, so the window is too short or the {direction} edge did not "
                             f"cause it")
        slew = transition(time, output, thresholds[f"slew_lower_threshold_pct_{sense}"] * vdd,
                          thresholds[f"slew_upper_threshold_pct_{sense}"] * vdd, rising,
                          after=start, derate=arguments["derate"], missing=Unfinished)
        figures[f"cell_{sense}"] = (output_time - input_time) / scale
        figures[f"{sense}_transition"] = slew / scale
        windows.append(figures[f"cell_{sense}"] + figures[f"{sense}_transition"])
    figures["window"] = max(windows)
    return figures


class DataToOutput:
    """Plans the runs of one data edge of a transparent latch's D to Q combinational arc.

    Each edge has a run of its own that starts from the operating point at the opposite level.
    D to Q keeps changing with the time since the previous D edge (DHLx2 at tt: the rise 0.9 ps
    slower as the first edge than 70 ps after a fall), so two edges in one run would each carry
    a different history."""

    def __init__(self, library, cell, timing, corner, netlist, rising=True):
        self.library, self.cell, self.timing, self.corner, self.netlist = library, cell, timing, corner, netlist
        self.sizing = timing
        self.rising = rising
        self.storage = Storage(cell)
        if self.storage.kind != "latch" or timing.timing_type != "combinational" or timing.related_pin not in self.storage.inputs:
            raise LibertyError(f"{cell.name}: {timing.label} is not a latch data-to-output arc")
        self.data, self.output = timing.related_pin, timing.pin
        self.shape = edge_shape(library, cell.pins[self.data], rising)
        self.open_level = 1 if self.storage.active_rising else 0
        self.output_after = [self.storage.output_level(self.output, {self.data: level})
                             for level in ((0, 1) if rising else (1, 0))]
        if self.output_after[0] == self.output_after[1]:
            raise LibertyError(f"{cell.name}: toggling {self.data} does not toggle {self.output}")

    def deck(self):
        scale = f"{self.library.time_scale:.6g}"
        return decks.render(
            "flop_clock_to_output.sp",
            cell=self.cell.name, clock=self.data, output=self.output,
            models=self.corner.models, netlist=self.netlist, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            clock_node=self.storage.clock.lower(), data_node=self.data.lower(), output_node=self.output.lower(),
            clock_pwl=f"0 {{{self.open_level}*vdd}}",
            data_pwl=decks.pwl([("td1", "sdata", self.rising, self.shape)], not self.rising, time_scale=scale),
            side_sources="", ports=" ".join(kit.ports(self.netlist, self.cell.name)),
            saved=f"v({self.data.lower()}) v({self.output.lower()})",
            point_params=".param " + " ".join(f"{name}=1" for name in sorted(self.job_params(1.0, 1.0, 100.0))))

    expected_window = ClockToOutput.expected_window

    def job_params(self, transition_value, load, window, expected=None):
        times = {"td1": FIRST_EDGE_PS + window}
        times["tstop"] = times["td1"] + self.shape[-1][0] * transition_value + 1.2 * window
        scale = self.library.time_scale
        params = {"td1": round(float(times["td1"]), 6)}
        params.update(sdata=transition_value, cload=load * self.library.cap_scale,
                      tmax=max_step(self.sizing, transition_value, load, window, scale, expected),
                      tstop=times["tstop"] * scale)
        return params

    def job(self, deck, transition_value, load, window, label=None, expected=None):
        params = self.job_params(transition_value, load, window, expected)
        thresholds = self.library.thresholds
        sense = "rise" if self.rising else "fall"
        arguments = {
            "input": self.data.lower(), "output": self.output.lower(), "vdd": self.corner.vdd,
            "edges": [{"start": "td1", "rising": self.rising, "threshold": thresholds[f"input_threshold_pct_{sense}"],
                       "before": self.output_after[0], "after": self.output_after[1]}],
            "thresholds": thresholds, "derate": self.library.slew_derate, "time_scale": self.library.time_scale,
        }
        return Job(
            corner=self.corner.name, deck=deck, params=tuple(sorted(params.items())),
            probes=(f"v({self.data.lower()})", f"v({self.output.lower()})"),
            tstop=params["tstop"], tmax=params["tmax"], extract="unsure.measure.flop:measure", arguments=arguments,
            inputs=(str(self.netlist), str(self.corner.models)),
            label=dict(label or {}, transition=transition_value, load=load, window=window, edge=sense),
        )
