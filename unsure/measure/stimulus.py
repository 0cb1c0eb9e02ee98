"""Input edges from the library's driver waveform, and the behaviour of a cell's storage group."""

import itertools
import re

import numpy
import sympy
from liberty.types import parse_boolean_function

from ..liberty.read import LibertyError


def edge_shape(library, pin, rising):
    """(time per unit of input transition, share of swing) pairs of a pin's driver waveform.

    The deck scales one shape by the transition, which equals the library's own interpolation
    only when every row of the waveform is the same shape. A waveform that is not is refused."""
    name = pin.driver_waveform_rise if rising else pin.driver_waveform_fall
    if name is None and "" not in library.driver_waveforms:
        # No waveform at all: a straight ramp whose threshold-to-threshold time is the transition.
        low = library.thresholds["slew_lower_threshold_pct_rise" if rising else "slew_lower_threshold_pct_fall"]
        high = library.thresholds["slew_upper_threshold_pct_rise" if rising else "slew_upper_threshold_pct_fall"]
        full = 1.0 / ((high - low) * library.slew_derate)
        return [(0.0, 0.0), (full, 1.0)]
    waveform = library.driver_waveform(name)
    rows = waveform.times / waveform.transitions[:, None]
    if not numpy.allclose(rows, rows[0], rtol=1e-6, atol=1e-9):
        raise LibertyError(f"driver waveform {name!r} is not one shape scaled by the transition")
    return list(zip(rows[0], waveform.voltages))


class Storage:
    """What an ff or latch group does at its active edge, for planning the stimulus.

    For a latch the active edge is the opening edge of its enable, and the next state is data_in."""

    def __init__(self, cell):
        groups = [group for group in cell.storage if group.group_name in ("ff", "latch")]
        if len(groups) != 1:
            raise LibertyError(f"{cell.name}: expected one ff or latch group, found {len(groups)}")
        group = groups[0]
        self.kind = group.group_name
        self.state, self.inverse = (str(arg).strip('"') for arg in group.args)
        clock_key, next_key = ("clocked_on", "next_state") if self.kind == "ff" else ("enable", "data_in")
        clocked_on = str(group.get_attribute(clock_key)).strip('"').replace(" ", "")
        if clocked_on.startswith("!") or clocked_on.endswith("'"):
            self.clock, self.active_rising = clocked_on.strip("!'"), False
        else:
            self.clock, self.active_rising = clocked_on, True
        if not re.fullmatch(r"\w+", self.clock):
            raise LibertyError(f"{cell.name}: {clock_key} {clocked_on!r} is not a single pin")
        self.next_state = parse_boolean_function(str(group.get_attribute(next_key)).strip('"'))
        self.inputs = sorted(str(symbol) for symbol in self.next_state.free_symbols)
        self.cell = cell

    def output_level(self, output, inputs):
        """Level of `output` after the active edge with the given input levels."""
        function = self.cell.pins[output].function.replace(" ", "")
        state = bool(self.next_state.subs({sympy.Symbol(name): bool(value) for name, value in inputs.items()}))
        if function == self.state:
            return state
        if function == self.inverse:
            return not state
        raise LibertyError(f"{self.cell.name}: output {output} function {function!r} is neither {self.state} nor {self.inverse}")

    @property
    def data_inputs(self):
        """Inputs of next_state other than the clock, sorted."""
        return [name for name in self.inputs if name != self.clock]

    def stored(self, levels):
        """Level that next_state stores with every data input at the given level."""
        missing = set(self.data_inputs) - set(levels)
        if missing:
            raise LibertyError(f"{self.cell.name}: no level given for {', '.join(sorted(missing))}")
        return bool(self.next_state.subs({sympy.Symbol(name): bool(levels[name]) for name in self.data_inputs}))


# SIDE STATES
def assignments(names):
    """Every assignment of `names` in binary order, the first name the most significant."""
    return [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def holds(cell, when, levels):
    """True when the `when` string of a timing group holds at the given levels. A string that does not
    parse, or that names a pin without a level, is refused."""
    if not when:
        return True
    try:
        expression = parse_boolean_function(when)
    except Exception as error:
        raise LibertyError(f"{cell.name}: when {when!r} does not parse: {error}") from None
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in levels)
    if unknown:
        raise LibertyError(f"{cell.name}: when {when!r} names {', '.join(unknown)}, not a data input")
    value = expression.subs({sympy.Symbol(name): bool(level) for name, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise LibertyError(f"{cell.name}: when {when!r} does not reduce to a level")
    return bool(value)


def legal_states(cell, timing):
    """Side states of a flop's timing group, as dicts.

    A clock-to-output group gets the levels of every data input at the measured edge where its `when`
    holds. A setup or hold group gets the levels of the other data inputs where its `when` holds at
    both levels of the constrained pin and toggling that pin toggles next_state."""
    storage = Storage(cell)
    names = storage.data_inputs
    if timing.timing_type in ("rising_edge", "falling_edge"):
        return [levels for levels in assignments(names) if holds(cell, timing.when, levels)]
    if timing.pin not in names:
        raise LibertyError(f"{cell.name}: {timing.label} does not constrain a data input of next_state")
    states = []
    for side in assignments([name for name in names if name != timing.pin]):
        low, high = {**side, timing.pin: 0}, {**side, timing.pin: 1}
        if holds(cell, timing.when, low) and holds(cell, timing.when, high) and storage.stored(low) != storage.stored(high):
            states.append(side)
    return states


def pair_states(cell, states):
    """Runs of a clock-to-output group as (toggled pin, levels of the other data inputs).

    A run measures two states that differ in one pin and store opposite levels. States are taken in
    order, each paired with the first uncovered state that toggling one pin (in name order) reaches.
    A state with no uncovered partner is paired with a covered one."""
    storage = Storage(cell)
    names = storage.data_inputs
    covered, runs = [], []
    for levels in states:
        if levels in covered:
            continue
        partners = []
        for name in names:
            partner = {**levels, name: 1 - levels[name]}
            if partner in states and storage.stored(partner) != storage.stored(levels):
                partners.append((partner not in covered, name, partner))
        fresh = [item for item in partners if item[0]] or partners
        if not fresh:
            raise LibertyError(f"{cell.name}: side state {levels} has no legal partner that stores the opposite level")
        _, name, partner = fresh[0]
        covered += [levels] + ([partner] if partner not in covered else [])
        runs.append((name, {other: level for other, level in levels.items() if other != name}))
    return runs


def worst_table(cell, label, required, parts):
    """The largest value at each point over `parts`, as (values, failures) keyed by point.

    Each part is (side states it was measured in, values). The parts must cover exactly the
    `required` states."""
    measured = [levels for states, _ in parts for levels in states]
    left = [levels for levels in required if levels not in measured]
    extra = [levels for levels in measured if levels not in required]
    if left or extra:
        problems = ([f"leave {', '.join(map(str, left))} uncovered"] if left else []) + (
            [f"add {', '.join(map(str, extra))}"] if extra else [])
        raise LibertyError(f"{cell.name}: the when tables of {label} {' and '.join(problems)}")
    values, failures = {}, {}
    points = sorted({point for _, table in parts for point in table})
    for point in points:
        found = [table.get(point) for _, table in parts]
        if any(value is None for value in found):
            failures[point] = "a covering table has no value here"
        else:
            values[point] = max(found)
    return values, failures


def derive_constraint(cell, timing, parts):
    """A no-`when` setup or hold table from its `when` tables: parts are (when timing group, values)."""
    if timing.when:
        raise LibertyError(f"{cell.name}: {timing.label} has a when and is measured, not derived")
    for other, _ in parts:
        if (other.pin, other.timing_type) != (timing.pin, timing.timing_type) or not other.when:
            raise LibertyError(f"{cell.name}: {other.label} is not a when table of {timing.label}")
    return worst_table(cell, timing.label, legal_states(cell, timing),
                       [(legal_states(cell, other), values) for other, values in parts])
