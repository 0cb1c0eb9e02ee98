"""Schedules the campaigns that measure a profile's cells at its corners. Each measurement kind in
`unsure/measure/` plans its own points and gathers its own tables; this module picks, from the
profile, which kinds run on which cells, corners and grids, and drives their searches together."""

import dataclasses
import itertools

import pandas

from . import kit
from .liberty.read import LibertyError, read_library
from .measure import between, capacitance, constraint, constraint_tables, delay_tables, pulse_tables
from .measure.constraint_tables import CONSTRAINT_TYPES
from .measure.pulse_tables import PULSE_TYPE
from .measure.tables import RESULT_COLUMNS, OffGrid, PlanError
from .profile import ProfileError
from .spice.pool import Search, add_counts, drive


class Characterization:
    def __init__(self, profile, workers, corners=None, cells=None):
        self.profile = profile
        self.workers = workers
        for kind, names in (("corners", corners or []), ("cells", cells or [])):
            twice = sorted({name for name in names if names.count(name) > 1})
            if twice:
                raise ProfileError(f"the {kind} asked for name {', '.join(twice)} twice")
        self.corners = [kit.corner(name) for name in (corners or profile.corners)]
        self.cells = cells or profile.cells
        outside = [name for name in self.cells if name not in profile.cells]
        if outside:
            raise ProfileError(f"profile {profile.name} holds no cell {', '.join(outside)}, "
                               f"only {', '.join(profile.cells)}")
        self.arcs = []
        self.capacitance = {}                 # (corner, cell) -> {pin: {state: figures}}
        self.constraints = []                 # ConstraintTable, measured and derived
        self.constraint_plans, self.derived = [], []
        self.pulse_tables = []
        self.between = []                     # between.Group of every table measured on part of the shipped grid
        self.failures = []
        self.counts = {"simulated": 0, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [],
                       "resized": []}

    def _cells(self):
        """(corner, library, short name, cell, netlist) of every cell at every corner."""
        for corner in self.corners:
            library = read_library(corner.liberty)
            _check_header(library, corner)
            for name in self.cells:
                if corner.name not in self.profile.corners_of(name):
                    continue
                cell = library.cell(kit.full_name(name))
                self._check_arcs(name, cell, library)
                yield corner, library, name, cell, kit.prepare_netlist(name)

    def _check_arcs(self, name, cell, library):
        """Every timing type that the profile lists for a cell must be one of its timing groups."""
        held = {timing.timing_type for timing in cell.timings()}
        listed = self.profile.arcs[name] + ([PULSE_TYPE] if name in self.profile.pulse_cells else [])
        missing = [timing_type for timing_type in listed if timing_type not in held]
        if missing:
            raise ProfileError(f"{name} has no {', '.join(missing)} timing group in {library.path.name}, "
                               f"only {', '.join(sorted(held))}")

    # PLAN
    def plan(self):
        """The delay arcs of every cell at every corner, on the shipped grid or the profile's subgrid."""
        for corner, library, name, cell, netlist in self._cells():
            grids = [grid for grid in self.profile.delay_points.get(name, []) if corner.name in grid[2]]
            types = [timing_type for timing_type in self.profile.arcs[name] if timing_type not in CONSTRAINT_TYPES]
            try:
                self.arcs += delay_tables.plan(library, cell, corner, netlist, types,
                                               grids[0][:2] if grids else None)
            except OffGrid as error:
                raise ProfileError(f"{name}: delay_points {error.outside} are not on the shipped grid of "
                                   f"{error.label}") from None

    def plan_constraints(self):
        """Setup and hold tables of every constraint timing group named in the profile."""
        plans, derived = [], []
        for corner, library, name, cell, netlist in self._cells():
            delays = [arc for arc in self.arcs if arc.corner is corner and arc.cell.name == cell.name]
            sampled = self.profile.constraint_corners.get(name, {})
            types = [timing_type for timing_type in self.profile.arcs[name] if timing_type in CONSTRAINT_TYPES
                     and corner.name in sampled.get(timing_type, [corner.name])]
            named_1, named_2, named_corners = self.profile.constraint_points.get(name, (None, None, []))
            grid = (named_1, named_2) if corner.name in named_corners else self.profile.constraint_grid
            try:
                tables, groups = constraint_tables.plan(library, cell, corner, netlist, delays, types, grid,
                                                        self.profile.constraint_pins.get(name))
            except OffGrid as error:
                raise ProfileError(f"{error.cell}: constraint_points {error.outside} are not on the shipped grid "
                                   f"of {error.label}") from None
            except PlanError as error:
                raise ProfileError(str(error)) from None
            for table in tables:
                _reaches_ends(name, table, [table.timing.tables[table.name].index_1,
                                            table.timing.tables[table.name].index_2], [table.index_1, table.index_2])
            plans += tables
            derived += groups
        self.constraint_plans, self.derived = plans, derived

    def plan_pulses(self):
        """Pulse width tables of every min_pulse_width group of the cells that name it, at the
        profile's pulse_points or at every transition of the shipped index."""
        tables = []
        for corner, library, name, cell, netlist in self._cells():
            if name not in self.profile.pulse_cells:
                continue
            if corner.name not in self.profile.constraint_corners.get(name, {}).get(PULSE_TYPE, [corner.name]):
                continue
            arcs = [arc for arc in self.arcs if arc.corner is corner and arc.cell.name == cell.name]
            try:
                tables += pulse_tables.plan(library, cell, corner, netlist, self.profile.pulse_points, arcs)
            except OffGrid as error:
                raise ProfileError(f"{name}: pulse_points {error.outside} are not in the index of "
                                   f"{error.label}") from None
        for table in tables:
            _reaches_ends(table.cell.name, table, [table.timing.tables[table.name].index_1], [table.index_1])
        self.pulse_tables = tables

    def _capacitance_searches(self):
        searches = []
        for corner in self.corners:
            library = read_library(corner.liberty)
            for name in self.cells:
                cell = library.cell(kit.full_name(name))
                arcs = [arc for arc in self.arcs if arc.corner is corner and arc.cell.name == cell.name]
                if not arcs:
                    continue
                netlist = arcs[0].plan.netlist
                found = self.capacitance.setdefault((corner.name, cell.name), {})
                searches += capacitance.searches(library, cell, corner, netlist, kit.ports(netlist, cell.name),
                                                 arcs[0].timing, found, arc=arcs[0])
        return searches

    # MEASURE
    def _run(self, asked, description):
        """asked: (arc, transition, load). Stores figures or failures on each arc."""
        _, counts = drive(delay_tables.point_searches(asked), self.workers, description)
        self._add(counts)

    def measure(self):
        """The shipped grid of every delay arc, the pin capacitances and the constraint searches, in one
        campaign so that the long searches and the short runs share the workers. The searches sized
        from a delay arc start when its search has ended."""
        self.plan_constraints()
        searches = constraint_tables.searches(self.constraint_plans, self.profile.constraint_grid != "shipped")
        searches += delay_tables.searches(self.arcs)
        searches += self._capacitance_searches()
        self.plan_pulses()
        searches += pulse_tables.searches(self.pulse_tables)
        _, counts = drive(searches, self.workers, "campaign")
        self._add(counts)
        try:
            derived = constraint_tables.derive(self.constraint_plans, self.derived)
        except PlanError as error:
            raise ProfileError(str(error)) from None
        self.constraints = self.constraint_plans + derived

    def refine(self):
        """Delay grids, then the constraint and pulse-width tables measured on part of the shipped grid."""
        self.refine_delays()
        self.refine_constraints()

    def refine_delays(self):
        """Centres of the grid cells whose tables curve, then the midpoints that their misses choose."""
        centres = delay_tables.refinement_centres(self.arcs)
        if not centres:
            return
        saved = {id(arc): dict(arc.points) for arc in self.arcs}
        self._run([(arc, x1, x2) for arc, _, _, _, x1, x2 in centres], "refinement centres")
        misses = delay_tables.centre_misses(centres)
        for arc in self.arcs:
            arc.points.update(saved[id(arc)])
        asked = delay_tables.refined_requests(self.arcs, misses)
        if asked:
            self._run(asked, "refined grids")

    def refine_constraints(self):
        """Constraint and pulse-width tables measured on part of the shipped grid gain shipped indices
        where a direct run between their points misses 5% or 2 ps, round by round, until every check
        point between written indices holds or the table is on the whole shipped grid."""
        self.between = _groups(self.constraint_plans, self.pulse_tables)
        while True:
            asked = [(group, point) for group in self.between if not group.failed for point in group.unrun()]
            if not asked:
                break
            self._between_runs(asked, "checks between table points", checks=True)
            added = [(group, point) for group in self.between if not group.failed for point in group.judge()]
            if added:
                self._between_runs(added, "points added between table points", checks=False)
        try:
            derived = constraint_tables.derive(self.constraint_plans, self.derived)
        except PlanError as error:
            raise ProfileError(str(error)) from None
        self.constraints = self.constraint_plans + derived

    def _between_runs(self, asked, description, checks):
        """Runs each (group, point) in every part of its group: a check point's values go to the group's
        direct runs, a grid point's to the measured tables, which take the value of a check run at
        the same point without running it again."""
        searches, gathered = [], []
        for group, point in asked:
            for name, table, measured in group.members:
                if not checks and point in group.direct:
                    _store(group, name, table, measured, point, group.direct[point][name], None)
                    continue
                shadow, search = _point_search(table, measured, point)
                searches.append(search)
                gathered.append((group, name, table, measured, point, shadow))
        if searches:
            _, counts = drive(searches, self.workers, description)
            self._add(counts)
        for group, name, table, measured, point, shadow in gathered:
            found = _shadow_value(shadow, measured, point)
            if isinstance(found, str):
                _fail(group, point, f"{'check' if checks else 'added point'} at {point} failed: {found}")
            elif checks:
                group.direct.setdefault(point, {})[name] = found
            else:
                _store(group, name, table, measured, point, found, shadow)

    def between_summary(self):
        """A line a table measured on part of the shipped grid: its indices and its worst check."""
        lines = []
        for group in self.between:
            axes = " by ".join(f"[{', '.join(f'{x:g}' for x in axis)}]" for axis in group.written)
            if group.failed:
                lines.append(f"{group.label}: {group.failed}")
                continue
            worst = group.worst()
            checked = (f"worst check {worst[4]:.2f} ps direct against {worst[3]:.2f} ps between points "
                       f"({worst[2]}) at {', '.join(f'{x:g}' for x in worst[1])} ps, {worst[0]:.2f} of its bound"
                       if worst else "no check point left between its points")
            lines.append(f"{group.label}: written on {axes} ps after {len(group.direct)} checks and "
                         f"{len(group.misses)} misses, {checked}")
        return lines

    def search_summary(self):
        return constraint_tables.summary(self.constraint_plans) + [
            f"between table points: {line}" for line in self.between_summary()]

    def pulse_summary(self):
        return pulse_tables.summary(self.pulse_tables)

    def _add(self, counts):
        add_counts(self.counts, counts)

    # RESULTS
    def results(self):
        rows = []
        for table in self.arcs + self.constraints + self.pulse_tables:
            rows += table.rows()
        for (corner_name, cell_name), pins in self.capacitance.items():
            rows += capacitance.rows(cell_name, kit.corner(corner_name), pins)
        return pandas.DataFrame(rows, columns=RESULT_COLUMNS)


def _reaches_ends(cell, table, shipped, written):
    """A table written on part of the shipped grid must hold its first and last shipped index on each
    axis, because STA extrapolates a table beyond its points and applies a table of one point at
    every transition."""
    for axis, (full, own) in enumerate(zip(shipped, written), start=1):
        full = [float(x) for x in full]
        if not between.spans(own, full):
            raise ProfileError(f"{cell}: {table.timing.label} {table.name} is measured at index_{axis} "
                               f"{', '.join(f'{x:g}' for x in own)}, which must hold the shipped ends "
                               f"{full[0]:g} and {full[-1]:g}")


def _groups(constraint_plans, pulse_plans):
    """A between.Group for each constraint table (its `when` tables and side states together) and each
    pulse-width table measured on part of the shipped grid."""
    found = {}
    for table in constraint_plans:
        shipped = table.timing.tables[table.name]
        full = [[float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]]
        if [table.index_1, table.index_2] == full:
            continue
        key = (table.corner.name, table.cell.name, table.timing.pin, table.timing.timing_type, table.name)
        group = found.get(key)
        if group is None:
            label = f"{table.cell.name}/{table.corner.name} {table.timing.pin} {table.timing.timing_type} {table.name}"
            group = found[key] = between.Group(label, full, [list(table.index_1), list(table.index_2)], {})
        if [table.index_1, table.index_2] != group.written:
            raise PlanError(f"{group.label}: its when tables are measured on different indices")
        state = " ".join(f"{pin}={level}" for pin, level in sorted(table.state.items()))
        name = f"{table.timing.when or 'no when'} {state}".strip()
        group.parts[name] = table.values
        group.members.append((name, table, None))
    for table in pulse_plans:
        full = [float(x) for x in table.timing.tables[table.name].index_1]
        if table.index_1 == full:
            continue
        label = f"{table.cell.name}/{table.corner.name} {table.timing.pin} min_pulse_width {table.name}"
        group = between.Group(label, [full], [list(table.index_1)], {})
        for measured in table.plans:
            name = measured.state or "no state"
            group.parts[name] = {(x,): table.values[(measured.state, x)]
                                 for x in table.index_1 if (measured.state, x) in table.values}
            group.members.append((name, table, measured))
        found[id(table)] = group
    for group in found.values():
        if any(point not in values for values in group.parts.values() for point in itertools.product(*group.written)):
            group.failed = "not checked, a point of its subgrid failed"
    return list(found.values())


def _point_search(table, measured, point):
    """(shadow table, Search) of one point of a constraint table, or of one state of a pulse table, run
    into a shadow copy so that the table's own values stay those of its indices."""
    if measured is None:
        shadow = dataclasses.replace(table, index_1=[point[0]], index_2=[point[1]], settled={}, ratio={},
                                     values={}, failures={}, runs={}, reference_runs=[])
        grid = [[constraint.Point(table.kind, table.edge, point[0], point[1])]]
        return shadow, Search(table.corner.name, constraint_tables.grid_search(shadow, grid))
    shadow = dataclasses.replace(table, plans=[measured], index_1=[point[0]], values={}, failures={}, runs={},
                                 reference_runs=[])
    return shadow, Search(table.corner.name, pulse_tables.state_row(shadow, measured, shadow.decks[0]))


def _shadow_value(shadow, measured, point):
    """The value that a shadow search found, or the reason it failed."""
    key = point if measured is None else (measured.state, point[0])
    if key in shadow.values:
        return shadow.values[key]
    return shadow.failures.get(key, "no value")


def _store(group, name, table, measured, point, value, shadow):
    """A value at a point added to the grid, in its measured table and in the group's part."""
    if measured is None:
        table.values[point] = value
        table.index_1, table.index_2 = (list(axis) for axis in group.written)
        if shadow is not None:
            table.runs[point] = shadow.runs.get(point, 0)
            table.reference_runs += shadow.reference_runs
    else:
        table.values[(measured.state, point[0])] = value
        table.index_1 = list(group.written[0])
        if shadow is not None:
            table.runs[(measured.state, point[0])] = shadow.runs.get((measured.state, point[0]), 0)
            table.reference_runs += shadow.reference_runs
    group.parts[name][point] = value


def _fail(group, point, reason):
    """A check or added point that failed leaves its tables incomplete, so the cell is left out."""
    group.failed = reason
    for name, table, measured in group.members:
        key = point if measured is None else (measured.state, point[0])
        table.failures[key] = reason


def _check_header(library, corner):
    """The locked corner must be the one that the shipped header states."""
    if abs(library.nom_voltage - corner.vdd) > 1e-9 or abs(library.nom_temperature - corner.temp) > 1e-9:
        raise LibertyError(f"{library.path.name}: header states {library.nom_voltage} V and {library.nom_temperature} C, "
                           f"the locked corner {corner.name} {corner.vdd} V and {corner.temp} C")
