"""Minimum pulse width tables: the searches of a cell's min_pulse_width groups at a condition on its
clock transitions, and the tables gathered from them as the widest state at each transition."""

from dataclasses import dataclass, field

import numpy

from ..liberty.tables import Table
from ..spice.pool import Search
from . import constraint
from .pulse import PulsePoint, PulseWidth, pulse_states
from .tables import OffGrid, arc_name, deck_hash, row
from .waveform import MeasureError

PULSE_TYPE = "min_pulse_width"
EDGES = ("rise_constraint", "fall_constraint")


@dataclass
class PulseTable:
    """One pulse width table of a min_pulse_width group: a search a state of the data and side pins,
    and the widest of them written at each transition."""

    corner: object
    cell: object
    timing: object
    name: str                   # rise_constraint (high pulse) or fall_constraint (low pulse)
    plans: list                 # PulseWidth, one a state
    index_1: list               # clock transitions measured
    decks: list = field(default_factory=list)
    values: dict = field(default_factory=dict)         # (state, transition) -> width
    failures: dict = field(default_factory=dict)       # (state, transition) -> reason
    runs: dict = field(default_factory=dict)           # (state, transition) -> runs that the search asked for
    reference_runs: list = field(default_factory=list)

    def __post_init__(self):
        self.decks = [plan.deck() for plan in self.plans]

    def complete(self):
        return not self.failures and all((plan.state, x) in self.values for plan in self.plans for x in self.index_1)

    def table(self):
        shipped = self.timing.tables[self.name]
        values = [max(self.values[(plan.state, x)] for plan in self.plans) for x in self.index_1]
        return Table(self.name, shipped.template, shipped.variables, self.index_1, [], values)

    def rows(self):
        """Result rows: the width of each state at each transition, and each failed point."""
        deck = deck_hash("".join(self.decks))
        arc = arc_name(self.timing)
        found = [row(self.cell.name, arc, self.name, self.corner, x1, numpy.nan, state, value, "ok", deck)
                 for (state, x1), value in sorted(self.values.items())]
        found += [row(self.cell.name, arc, self.name, self.corner, x1, numpy.nan, state, numpy.nan,
                      f"failed: {reason}", deck) for (state, x1), reason in sorted(self.failures.items())]
        return found


def plan(library, cell, corner, netlist, points=None, arcs=()):
    """One PulseTable a pulse table of every min_pulse_width group of `cell` at the condition
    `corner`, at the clock transitions `points` or at every transition of the shipped index. Of the
    cell's delay `arcs` at the condition, the one of the group that sizes the runs bounds their sizes."""
    tables = []
    for timing in cell.timings(PULSE_TYPE):
        for table_name in EDGES:
            if table_name not in timing.tables:
                continue
            shipped = [float(x) for x in timing.tables[table_name].index_1]
            chosen = shipped if points is None else points
            outside = [x for x in chosen if x not in shipped]
            if outside:
                raise OffGrid(cell.name, f"{timing.label} {table_name}", outside)
            plans = [PulseWidth(library, cell, corner, netlist, timing, table_name, levels)
                     for levels in pulse_states(cell, timing, table_name)]
            for measured in plans:
                measured.sizes.arc = next((arc for arc in arcs if arc.timing is measured.delay_timing), None)
            tables.append(PulseTable(corner, cell, timing, table_name, plans, list(chosen)))
    return tables


def searches(tables):
    """One search a state of each table, over its transitions, started when the search of the delay
    arc that sizes it has ended."""
    return [Search(table.corner.name, state_row(table, measured, deck), after=measured.sizes.after)
            for table in tables for measured, deck in zip(table.plans, table.decks)]


def state_row(table, measured, deck):
    """Searches one state's points in order of transition. A point is seeded by the point before it
    where that is its neighbour on the shipped index, else by the shipped value of the same point."""
    shipped = table.timing.tables[table.name]
    index = [float(x) for x in shipped.index_1]
    previous = None
    vdd = table.corner.vdd
    for transition in table.index_1:
        key = (measured.state, transition)
        point = PulsePoint(measured.polarity, transition)
        neighbour = index.index(transition) > 0 and index[index.index(transition) - 1] in table.index_1
        seed = previous if previous is not None and neighbour else float(shipped.at(transition))
        runs = []
        try:
            if measured.settles:
                settled, ratio = yield from constraint.counted(
                    constraint.reference(measured, deck, point, vdd, vdd), table.reference_runs)
            else:
                settled, ratio = None, 1.0
            value = yield from constraint.counted(
                constraint.search(measured, deck, point, vdd, settled, ratio, seed), runs)
        except (constraint.SearchError, MeasureError) as error:
            table.failures[key] = str(error)
            previous = None
            continue
        finally:
            table.runs[key] = sum(runs)
        table.values[key] = value
        previous = value


def summary(tables):
    """Runs a measured pulse width point, as the constraint summary counts them."""
    judged = {"delay-judged": [], "level-judged": []}
    references = 0
    for table in tables:
        references += sum(table.reference_runs)
        for measured in table.plans:
            for transition in table.index_1:
                runs = table.runs.get((measured.state, transition))
                if runs is not None:
                    point = PulsePoint(measured.polarity, transition)
                    judged["level-judged" if measured.judged_on_level(point) else "delay-judged"].append(runs)
    lines = []
    for name, runs in judged.items():
        if runs:
            lines.append(f"{name} pulse width points: {len(runs)}, {numpy.mean(runs):.1f} search runs a point "
                         f"on average, {max(runs)} at worst")
    if tables:
        lines.append(f"pulse width settled-reference runs asked for: {references}")
    return lines
