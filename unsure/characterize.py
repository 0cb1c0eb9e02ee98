"""Schedules the campaigns that measure a profile's cells at its corners. Each measurement kind in
`unsure/measure/` plans its own points and gathers its own tables; this module picks, from the
profile, which kinds run on which cells, corners and grids, and drives their searches together."""

import pandas

from . import kit
from .liberty.read import LibertyError, read_library
from .measure import capacitance, constraint_tables, delay_tables, pulse_tables
from .measure.constraint_tables import CONSTRAINT_TYPES
from .measure.pulse_tables import PULSE_TYPE
from .measure.tables import RESULT_COLUMNS, OffGrid, PlanError
from .profile import ProfileError
from .spice.pool import add_counts, drive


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

    def search_summary(self):
        return constraint_tables.summary(self.constraint_plans)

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


def _check_header(library, corner):
    """The locked corner must be the one that the shipped header states."""
    if abs(library.nom_voltage - corner.vdd) > 1e-9 or abs(library.nom_temperature - corner.temp) > 1e-9:
        raise LibertyError(f"{library.path.name}: header states {library.nom_voltage} V and {library.nom_temperature} C, "
                           f"the locked corner {corner.name} {corner.vdd} V and {corner.temp} C")
