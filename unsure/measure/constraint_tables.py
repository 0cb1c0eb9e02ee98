"""Setup and hold tables: the searches of a cell's constraint groups at a condition on a grid, and
the tables gathered from them, with the tables derived as the worst of their `when` tables."""

import itertools
from dataclasses import dataclass, field

import numpy

from ..liberty.read import LibertyError
from ..liberty.tables import Table
from ..spice.pool import Search
from . import constraint, stimulus
from .gate import GateConstraint
from .tables import PlanError, arc_name, cell_name, deck_hash, on_grid, row
from .waveform import MeasureError

CONSTRAINT_TYPES = {"setup_rising": "setup", "hold_rising": "hold", "setup_falling": "setup", "hold_falling": "hold"}
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}


@dataclass
class ConstraintTable:
    corner: object
    cell: object
    timing: object
    name: str                   # rise_constraint or fall_constraint
    kind: str                   # setup or hold
    edge: str                   # rise or fall, of the constrained data pin
    plan: object
    deck: str
    index_1: list               # constrained pin transition
    index_2: list               # related pin transition
    settled: dict = field(default_factory=dict)
    ratio: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    covering: list = field(default_factory=list)       # when tables that a derived table is the worst of
    runs: dict = field(default_factory=dict)           # (x1, x2) -> runs that the point's search asked for
    reference_runs: list = field(default_factory=list)
    state: dict = field(default_factory=dict)          # levels of the other data inputs of a flop

    def complete(self):
        return not self.failures and all((x1, x2) in self.values for x1 in self.index_1 for x2 in self.index_2)

    def table(self):
        shipped = self.timing.tables[self.name]
        values = [[self.values[(x1, x2)] for x2 in self.index_2] for x1 in self.index_1]
        return Table(self.name, shipped.template, shipped.variables, self.index_1, self.index_2, values)

    def rows(self):
        """Result rows: the value at each point in the table's side state, and each failed point."""
        deck = deck_hash(self.deck)
        arc = arc_name(self.timing)
        state = " ".join(f"{name}={level}" for name, level in sorted(self.state.items()))
        found = [row(self.cell.name, arc, self.name, self.corner, x1, x2, state, value, "ok", deck)
                 for (x1, x2), value in sorted(self.values.items())]
        found += [row(self.cell.name, arc, self.name, self.corner, numpy.nan, numpy.nan, str(key), numpy.nan,
                      f"failed: {reason}", deck) for key, reason in sorted(self.failures.items(), key=str)]
        return found


def plan(library, cell, corner, netlist, delays, timing_types, grid="shipped", pins=None):
    """(tables, derived) of the constraint groups of `cell` whose type is in `timing_types`, at the
    condition `corner`. A table is measured on the shipped grid, on its outer 2 by 2 subgrid
    (`grid` "outer"), or on named (index_1, index_2) drawn from the shipped grid. `delays` are the
    cell's delay arcs at the condition: their shipped tables size the windows, and at a kit corner
    their measured points bound those sizes. `pins` limits the constrained pins. `derived` lists the
    groups (corner, cell, timing) that `derive` makes the worst of their `when` tables."""
    tables, derived = [], []

    def tables_of(timing, measured, state=None):
        found = []
        for table_name, edge in EDGES.items():
            if grid == "outer":
                index_1, index_2 = on_grid(cell, timing, table_name, None)
                index_1, index_2 = [index_1[0], index_1[-1]], [index_2[0], index_2[-1]]
            else:
                index_1, index_2 = on_grid(cell, timing, table_name, None if grid == "shipped" else grid)
            kind = CONSTRAINT_TYPES[timing.timing_type]
            deck = measured.deck(constraint.Point(kind, edge, index_1[0], index_2[0]))
            found.append(ConstraintTable(corner, cell, timing, table_name, kind, edge, measured, deck,
                                         index_1, index_2, state=dict(state or {})))
        return found

    for timing in cell.timings():
        if timing.timing_type not in CONSTRAINT_TYPES or timing.timing_type not in timing_types:
            continue
        if pins is not None and timing.pin not in pins:
            continue
        if cell.group.get_attribute("clock_gating_integrated_cell") is not None:
            if not timing.when:
                derived.append((corner, cell, timing))
                continue
            gate_arcs = [arc for arc in delays if not arc.timing.when]
            if not gate_arcs:
                raise PlanError(f"{cell_name(cell)}: clock gate constraints need the CLK to GCLK arc in the profile")
            measured = GateConstraint(library, cell, corner, netlist, timing.pin, gate_arcs[0].timing, timing.when)
            measured.sizes.arc = gate_arcs[0]
        elif any(group.group_name == "latch" for group in cell.storage):
            data_arcs = [arc for arc in delays if arc.timing.timing_type == "combinational"
                         and arc.timing.related_pin == timing.pin]
            if not data_arcs:
                raise PlanError(f"{cell_name(cell)}: latch constraints need the D to Q arc in the profile")
            measured = constraint.LatchConstraint(library, cell, corner, netlist, timing.pin,
                                                  data_arcs[0].timing, timing.timing_type)
            measured.sizes.arc = data_arcs[0]
        else:
            clock_arcs = [arc for arc in delays if arc.timing.timing_type in ("rising_edge", "falling_edge")]
            if not clock_arcs:
                raise PlanError(f"{cell_name(cell)}: constraints need the clock-to-output arc in the profile")
            states = stimulus.legal_states(cell, timing)
            if not states:
                raise PlanError(f"{cell_name(cell)}: {timing.label} has no side state that toggles next_state")
            siblings = [other for other in cell.timings(timing.timing_type) if other.pin == timing.pin and other.when]
            if not timing.when and siblings:
                covered = [levels for other in siblings for levels in stimulus.legal_states(cell, other)]
                left = [levels for levels in states if levels not in covered]
                if left:
                    raise PlanError(f"{cell_name(cell)}: the when tables of {timing.label} leave "
                                    f"{', '.join(map(str, left))} uncovered")
                derived.append((corner, cell, timing))
                continue
            # One search a side state. Where there are several, the table is their worst.
            if len(states) > 1:
                derived.append((corner, cell, timing))
            for levels in states:
                measured = constraint.FlopConstraint(library, cell, corner, netlist, timing.pin,
                                                     clock_arcs[0].timing, levels, timing.timing_type)
                measured.sizes.arc = clock_arcs[0]
                tables += tables_of(timing, measured, levels)
            continue
        tables += tables_of(timing, measured)
    return tables, derived


def searches(tables, per_point=False):
    """One search a table, so that each point can start from the points found before it, or one
    search a point (`per_point`) on a subgrid where no two points are grid neighbours. Each starts
    when the search of the delay arc that sizes it has ended."""
    found = []
    for table in tables:
        grid = [[constraint.Point(table.kind, table.edge, data_slew, clock_slew) for clock_slew in table.index_2]
                for data_slew in table.index_1]
        after = table.plan.sizes.after
        if per_point:
            found += [Search(table.corner.name, grid_search(table, [[point]]), after=after)
                      for row_ in grid for point in row_]
        else:
            found.append(Search(table.corner.name, grid_search(table, grid), after=after))
    return found


def grid_search(table, grid, sized_at=None, ratio_guess=1.0, seeds=None):
    """Searches the points of a grid row by row. A point is seeded from the points found before it
    (`constraint.predicted`), else from `seeds[(data, clock)]`, a value in ps at the table's supply
    with its half width at 0.7 V, or else by the shipped value of the same point times the ratio of
    the settled reference at its supply to that at the shipped tables' supply (1 on a kit corner).

    The windows come from the shipped tables, so the reference is sized at their supply: the table's
    own corner supply, or `sized_at` for a condition away from the kit's corners, where the first
    window at the condition is `ratio_guess` times the window there."""
    shipped = table.timing.tables[table.name]
    supply = table.corner.vdd if sized_at is None else sized_at
    found = {}
    for row_index, points in enumerate(grid):
        for column, point in enumerate(points):
            key = (point.data_slew, point.clock_slew)
            seed, half = constraint.predicted(found, row_index, column)
            if seed is None and seeds and key in seeds:
                seed, half = seeds[key]
            scaled = seed is None
            reference = table.plan.reference_point(point, table.index_1, table.index_2)
            same = (reference.kind, reference.edge) == (table.kind, table.edge)
            runs = []
            try:
                settled, ratio = yield from constraint.counted(constraint.reference(
                    table.plan, table.deck if same else table.plan.deck(reference), reference,
                    table.corner.vdd, supply, ratio_guess), table.reference_runs)
                if scaled:
                    seed = float(shipped.at(point.data_slew, point.clock_slew)) * ratio
                value = yield from constraint.counted(constraint.search(
                    table.plan, table.deck, point, table.corner.vdd, settled, ratio, seed, half), runs)
            except (constraint.SearchError, MeasureError) as error:
                table.failures[key] = str(error)
                continue
            finally:
                table.runs[key] = sum(runs)
            table.values[key] = value
            found[(row_index, column)] = value


def derive(tables, derived):
    """A constraint table without `when` whose sensitizing states are all covered by `when` tables
    is the worst of those tables at each point, and costs no run. A flop's table measured in
    several side states is the worst of them."""
    made = []
    for corner, cell, timing in derived:
        for table_name, edge in EDGES.items():
            covering = [table for table in tables if table.corner is corner and table.cell is cell
                        and table.timing.pin == timing.pin and table.timing.timing_type == timing.timing_type
                        and table.name == table_name]
            gate = cell.group.get_attribute("clock_gating_integrated_cell") is not None
            if not gate:
                covering = ([table for table in covering if table.timing is timing]
                            or [table for table in covering if table.timing.when])
            if not covering:
                raise PlanError(f"{cell.name}: no when table of {timing.label} covers {table_name}")
            first = covering[0]
            table = ConstraintTable(corner, cell, timing, table_name, first.kind, edge, first.plan, first.deck,
                                    first.index_1, first.index_2)
            table.covering = covering
            if not gate:
                try:
                    table.values, table.failures = stimulus.worst_table(
                        cell, f"{timing.label} {table_name}", stimulus.legal_states(cell, timing),
                        [([other.state], other.values) for other in covering])
                except LibertyError as error:
                    raise PlanError(str(error)) from None
                for key in itertools.product(first.index_1, first.index_2):
                    if key not in table.values:
                        table.failures.setdefault(key, "a covering table has no value here")
                made.append(table)
                continue
            for key in itertools.product(first.index_1, first.index_2):
                found = [other.values.get(key) for other in covering]
                if any(value is None for value in found):
                    table.failures[key] = "a covering when table has no value here"
                else:
                    table.values[key] = max(found)
            made.append(table)
    return made


def summary(tables):
    """Runs a measured constraint point, mean and worst, for delay-judged and level-judged searches apart.
    Reference runs are counted as asked for; runs that two searches share are counted in each."""
    judged = {"delay-judged": [], "level-judged": []}
    references = 0
    for table in tables:
        references += sum(table.reference_runs)
        for (x1, x2), runs in table.runs.items():
            point = constraint.Point(table.kind, table.edge, x1, x2)
            judged["level-judged" if table.plan.judged_on_level(point) else "delay-judged"].append(runs)
    lines = []
    for name, runs in judged.items():
        if runs:
            lines.append(f"{name} constraint points: {len(runs)}, {numpy.mean(runs):.1f} search runs a point "
                         f"on average, {max(runs)} at worst")
    lines.append(f"settled-reference runs asked for: {references}")
    return lines
