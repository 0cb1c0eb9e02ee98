"""Input edges from the library's driver waveform, and the behaviour of a cell's storage group."""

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
