"""Delay and transition tables of clock-to-output and data-to-output groups: the points of a cell
at a condition on a grid, one run a side state at each point, and the tables gathered from them."""

import itertools
from dataclasses import dataclass, field

import numpy

from ..liberty.tables import Table
from ..spice.pool import Search, together
from . import refine, sizing
from .flop import ClockToOutput, DataToOutput, side_runs
from .gate import GateClockToOutput, gate_side_states, slowest
from .sizing import SizingError
from .tables import arc_name, deck_hash, on_grid, row
from .waveform import MeasureError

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


# RUNS
# An arc runs its points in rings from the largest transition and load down, so that every point
# after the first has a measured neighbour to predict its sizes from. The first point has the
# slowest output edge of the arc, where the transition ceiling lies above the step floor.
def rings(index_1, index_2):
    """The points of a grid in rings: each ring the points one index step further from the largest."""
    last_1, last_2 = len(index_1) - 1, len(index_2) - 1
    found = {}
    for (i, x1), (j, x2) in itertools.product(enumerate(index_1), enumerate(index_2)):
        found.setdefault(max(last_1 - i, last_2 - j), []).append((x1, x2))
    return [found[ring] for ring in sorted(found)]


def searches(arcs):
    """One search an arc, named by the arc so that the searches sized from it can wait for it."""
    return [Search(arc.corner.name, arc_search(arc), name=id(arc)) for arc in arcs]


def point_searches(asked):
    """One search a point, for (arc, transition, load) of arcs whose grids have been measured."""
    return [Search(arc.corner.name, point_search(arc, x1, x2)) for arc, x1, x2 in asked]


def arc_search(arc):
    for ring in rings(arc.index_1, arc.index_2):
        yield from together([point_search(arc, x1, x2, rerun=True) for x1, x2 in ring])


class PointFailed(RuntimeError):
    pass


def point_search(arc, x1, x2, rerun=False):
    """One table point, a run for each side state with the slowest kept. The shipped guess sizes the
    runs where the arc's measured points predict sizes within sizing.BOUND of it, and the prediction
    where they do not. Runs halted on their count or unfinished are run once more (`_again`) before
    the point fails. With `rerun`, a point whose measured window lies outside WINDOW_RANGE of its own
    is run again with the measured window."""
    key = (x1, x2)
    try:
        figures, states = yield from _sized_point(arc, x1, x2, rerun)
    except (PointFailed, MeasureError, SizingError) as error:
        arc.failures[key] = str(error)
        arc.points.pop(key, None)
        arc.states.pop(key, None)
        return
    arc.failures.pop(key, None)
    arc.states[key] = states
    arc.points[key] = figures


def _sized_point(arc, x1, x2, rerun):
    guess = sizing.shipped(arc.plan.sizing, x1, x2)
    prediction = sizing.predicted(arc.points, x1, x2)
    probed = False
    if prediction is not None:
        expected = sizing.bounded(guess, prediction)
    else:
        expected = sizing.unpredicted(guess, arc.plan.library, x1, x2)
        if expected is None:
            expected, probed = (yield from _probe(arc, x1, x2)), True
    window = expected.window

    outcomes = yield _jobs(arc, x1, x2, window, expected)
    failed = [outcome for outcome in outcomes if outcome.failure]
    if failed and all(outcome.halted or outcome.unfinished for outcome in failed):
        again = yield from _again(arc, x1, x2, failed, window, expected, prediction, probed)
        if again is not None:
            for outcome in failed:
                outcome.resized = True
            window, expected = again
            outcomes = yield _jobs(arc, x1, x2, window, expected)
    figures, states = _combined(arc, outcomes)

    if rerun and not WINDOW_RANGE[0] <= figures["window"] / window <= WINDOW_RANGE[1]:
        figures, states = _combined(arc, (yield _jobs(arc, x1, x2, figures["window"], expected)))
    return figures, states


def _again(arc, x1, x2, failed, window, expected, prediction, probed):
    """(window, expected sizes) of the one further run of a point whose runs were halted or
    unfinished, or None where none is left to try. Unfinished runs take BOUND times their window,
    except at the first point of an arc, which takes what a probe run measures, as it does when
    halted. Other halted runs take the prediction where they took the guess's sizes."""
    if prediction is None and not probed:
        found = yield from _probe(arc, x1, x2)
        return found.window, found
    if all(outcome.unfinished for outcome in failed):
        return sizing.BOUND * window, expected
    if prediction is not None and expected != prediction:
        return prediction.window, prediction
    return None


def _probe(arc, x1, x2):
    """Sizes measured by a run whose window follows from the transition and load alone."""
    window = sizing.probe_window(arc.plan.library, x1, x2)
    outcomes = yield _jobs(arc, x1, x2, window, sizing.Expected(window, window))
    failed = [outcome.failure for outcome in outcomes if outcome.failure]
    if failed:
        raise PointFailed(f"probe run with a {window:.4g} window: {'; '.join(failed)}")
    figures, _ = _combined(arc, outcomes)
    return sizing.measured(figures)


def _jobs(arc, x1, x2, window, expected):
    label = {"cell": arc.cell.name, "arc": arc.name}
    return [plan.job(deck, x1, x2, window, label, expected=expected) for plan, deck in zip(arc.plans, arc.decks)]


def _combined(arc, outcomes):
    """The point's figures, the slowest side state of each table with the widest window, and each
    state's own figures."""
    failed = [outcome.failure for outcome in outcomes if outcome.failure]
    if failed:
        raise PointFailed("; ".join(failed))
    states = [outcome.figures for outcome in outcomes]
    figures = slowest(states, arc.tables)
    figures["window"] = max(state["window"] for state in states)
    return figures, states


# REFINEMENT
def refinement_centres(arcs):
    """(arc, cell index, axes, tables, transition, load) at the centre of each grid cell whose tables
    curve enough to be tried."""
    centres = []
    for arc in arcs:
        if not arc.complete():
            continue
        tables = [arc.table(name) for name in arc.tables]
        found = refine.candidates(arc.index_1, arc.index_2, [table.values for table in tables])
        for (i, j), axes in sorted(found.items()):
            x1 = 0.5 * (arc.index_1[i] + arc.index_1[i + 1])
            x2 = 0.5 * (arc.index_2[j] + arc.index_2[j + 1])
            centres.append((arc, (i, j), axes, tables, x1, x2))
    return centres


def centre_misses(centres):
    """Interpolation miss at each measured centre, by arc, as {id(arc): {cell index: (error, axes)}}.
    The centre's figures leave the arc, which keeps only grid points."""
    misses = {}
    for arc, cell_index, axes, tables, x1, x2 in centres:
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
        asked += [(arc, x1, x2) for x1, x2 in itertools.product(arc.index_1, arc.index_2)
                  if (x1, x2) not in arc.points]
    return asked
