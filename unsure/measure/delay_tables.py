"""Delay and transition tables of clock-to-output and data-to-output groups: the points of a cell
at a condition on a grid, one run a side state at each point, and the tables gathered from them."""

import itertools
from dataclasses import dataclass, field

import numpy

from ..liberty.tables import Table
from ..spice.pool import Search
from . import refine
from .flop import ClockToOutput, DataToOutput, side_runs
from .gate import GateClockToOutput, gate_side_states, slowest
from .tables import arc_name, deck_hash, on_grid, row

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WINDOW_RANGE = (0.5, 1.25)        # measured over expected window outside this is run again


@dataclass
class Arc:
    """One clock-to-output or data-to-output timing group at one condition, with its measured points."""

    corner: object
    cell: object
    timing: object
    plans: list                                       # one plan a side state; the slowest is written
    index_1: list
    index_2: list
    points: dict = field(default_factory=dict)        # (transition, load) -> figures
    failures: dict = field(default_factory=dict)      # (transition, load) -> reason
    states: dict = field(default_factory=dict)        # (transition, load) -> figures of each side state's run

    def __post_init__(self):
        self.decks = [plan.deck() for plan in self.plans]

    @property
    def plan(self):
        return self.plans[0]

    @property
    def name(self):
        return arc_name(self.timing)

    @property
    def tables(self):
        return [name for name in DELAY_TABLES if name in self.timing.tables]

    def table(self, name):
        values = [[self.points[(x1, x2)][name] for x2 in self.index_2] for x1 in self.index_1]
        shipped = self.timing.tables[name]
        return Table(name, shipped.template, shipped.variables, self.index_1, self.index_2, values)

    def complete(self):
        return all((x1, x2) in self.points for x1 in self.index_1 for x2 in self.index_2)

    def rows(self):
        """Result rows: each table's figure at each measured point, and each failed point."""
        deck = deck_hash("".join(self.decks))
        found = []
        for (x1, x2), figures in sorted(self.points.items()):
            for name in self.tables:
                found.append(row(self.cell.name, self.name, name, self.corner, x1, x2, "", figures[name], "ok", deck))
        for (x1, x2), reason in sorted(self.failures.items()):
            found.append(row(self.cell.name, self.name, "", self.corner, x1, x2, "", numpy.nan,
                             f"failed: {reason}", deck))
        return found


def side_plans(library, cell, timing, corner, netlist):
    """One measurement plan a side state of a timing group: every enable state of a clock gate, both
    data edges of a latch's transparent path, and the legal side states of a flop."""
    if cell.group.get_attribute("clock_gating_integrated_cell") is not None:
        return [GateClockToOutput(library, cell, timing, corner, netlist, levels, dropped)
                for levels, dropped in gate_side_states(cell, timing)]
    if timing.timing_type == "combinational":
        return [DataToOutput(library, cell, timing, corner, netlist, rising) for rising in (True, False)]
    return [ClockToOutput(library, cell, timing, corner, netlist, data, side) for data, side in side_runs(cell, timing)]


def plan(library, cell, corner, netlist, timing_types, grid=None):
    """One Arc a timing group of `cell` whose type is in `timing_types`, at the condition `corner`, on
    the shipped grid or on `grid` ((index_1, index_2) drawn from it)."""
    arcs = []
    for timing in cell.timings():
        if timing.timing_type not in timing_types:
            continue
        plans = side_plans(library, cell, timing, corner, netlist)
        index_1, index_2 = on_grid(cell, timing, next(iter(timing.tables)), grid)
        arcs.append(Arc(corner, cell, timing, plans, index_1, index_2))
    return arcs


def requests(arcs):
    """(arc, transition, load, window) of every grid point, sized by the shipped tables."""
    return [(arc, x1, x2, arc.plan.expected_window(x1, x2))
            for arc in arcs for x1, x2 in itertools.product(arc.index_1, arc.index_2)]


def searches(asked):
    return [Search(arc.corner.name, grid_point(arc, x1, x2, window)) for arc, x1, x2, window in asked]


def grid_point(arc, x1, x2, window):
    """One table point: a run for each side state, the slowest of them kept."""
    outcomes = yield [plan.job(deck, x1, x2, window, {"cell": arc.cell.name, "arc": arc.name})
                      for plan, deck in zip(arc.plans, arc.decks)]
    failed = [outcome.failure for outcome in outcomes if outcome.failure]
    if failed:
        arc.failures[(x1, x2)] = "; ".join(failed)
        arc.points.pop((x1, x2), None)
        arc.states.pop((x1, x2), None)
        return
    arc.failures.pop((x1, x2), None)
    arc.states[(x1, x2)] = [outcome.figures for outcome in outcomes]
    figures = slowest([outcome.figures for outcome in outcomes], arc.tables)
    figures["window"] = max(outcome.figures["window"] for outcome in outcomes)
    arc.points[(x1, x2)] = figures


def reruns(asked):
    """The asked points whose measured window lies outside WINDOW_RANGE of the shipped-table guess,
    with the measured window. The shipped table only sizes the stimulus."""
    again = []
    for arc, x1, x2, expected in asked:
        figures = arc.points.get((x1, x2))
        if figures and not WINDOW_RANGE[0] <= figures["window"] / expected <= WINDOW_RANGE[1]:
            again.append((arc, x1, x2, figures["window"]))
    return again


# REFINEMENT
# Refinement centres and the refined grids are sized from the shipped tables, as the grid is, so
# that a side state that two timing groups ask for runs once.
def refinement_centres(arcs):
    """(arc, cell index, axes, tables, transition, load, window) at the centre of each grid cell whose
    tables curve enough to be tried."""
    centres = []
    for arc in arcs:
        if not arc.complete():
            continue
        tables = [arc.table(name) for name in arc.tables]
        found = refine.candidates(arc.index_1, arc.index_2, [table.values for table in tables])
        for (i, j), axes in sorted(found.items()):
            x1 = 0.5 * (arc.index_1[i] + arc.index_1[i + 1])
            x2 = 0.5 * (arc.index_2[j] + arc.index_2[j + 1])
            centres.append((arc, (i, j), axes, tables, x1, x2, arc.plan.expected_window(x1, x2)))
    return centres


def centre_misses(centres):
    """Interpolation miss at each measured centre, by arc, as {id(arc): {cell index: (error, axes)}}.
    The centre's figures leave the arc, which keeps only grid points."""
    misses = {}
    for arc, cell_index, axes, tables, x1, x2, _ in centres:
        figures = arc.points.pop((x1, x2), None)
        arc.states.pop((x1, x2), None)
        if figures is None:
            continue
        error = max(refine.interpolation_miss(table, x1, x2, figures[table.name]) for table in tables)
        misses.setdefault(id(arc), {})[cell_index] = (error, axes)
    return misses


def refined_requests(arcs, misses):
    """Grows each arc's grid by the chosen midpoints and asks for the points it lacks."""
    asked = []
    for arc in arcs:
        chosen = refine.choose_midpoints(misses.get(id(arc), {}), arc.index_1, arc.index_2)
        if not chosen[1] and not chosen[2]:
            continue
        arc.index_1 = sorted(arc.index_1 + chosen[1])
        arc.index_2 = sorted(arc.index_2 + chosen[2])
        asked += [(arc, x1, x2, arc.plan.expected_window(x1, x2))
                  for x1, x2 in itertools.product(arc.index_1, arc.index_2) if (x1, x2) not in arc.points]
    return asked
