"""Measures a profile's cells at its corners and writes Liberty."""

import hashlib
import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import pandas

from . import kit
from .liberty.read import LibertyError, read_library
from .liberty.tables import Table
from .measure import constraint, refine, stimulus
from .measure.capacitance import PinCapacitance
from .measure.flop import ClockToOutput, DataToOutput, side_runs
from .measure.gate import GateClockToOutput, GateConstraint, gate_side_states, slowest
from .measure.pulse import PulsePoint, PulseWidth, pulse_states
from .measure.waveform import MeasureError
from .spice.pool import Search, add_counts, drive

PROFILES = kit.ROOT / "profiles"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TYPES = {"setup_rising": "setup", "hold_rising": "hold", "setup_falling": "setup", "hold_falling": "hold"}
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
PULSE_TYPE = "min_pulse_width"
WINDOW_RANGE = (0.5, 1.25)        # measured over expected window outside this is run again
RESULT_COLUMNS = ("cell", "arc", "table", "corner", "vdd", "temp", "index_1", "index_2", "side_state",
                  "value", "status", "deck_hash")


class ProfileError(ValueError):
    pass


@dataclass
class Profile:
    name: str
    cells: list
    corners: list
    arcs: dict
    constraint_grid: str = "shipped"         # shipped, or outer for the 2 by 2 subgrid of the outer indices
    left_out: list = field(default_factory=list)   # measured tables that a check found wrong, kept out of the library
    constraint_corners: dict = field(default_factory=dict)  # cell -> {timing type: corners}, where not all
    pulse_cells: list = field(default_factory=list)     # cells that name min_pulse_width among their arcs
    pulse_points: list = None                           # clock transitions of the pulse tables, or all
    delay_points: dict = field(default_factory=dict)    # cell -> [(index_1, index_2, corners)] sampled from the shipped grid
    constraint_points: dict = field(default_factory=dict)  # cell -> (index_1, index_2, corners), in place of constraint_grid
    constraint_pins: dict = field(default_factory=dict)  # cell -> pins whose setup and hold are measured, where not all

    @classmethod
    def load(cls, name):
        path = Path(name) if str(name).endswith(".toml") else PROFILES / f"{name}.toml"
        if not path.is_file():
            raise ProfileError(f"profile missing: {path}")
        data = tomllib.loads(path.read_text())
        try:
            cells = [entry["name"] for entry in data["cell"]]
            arcs = {entry["name"]: list(entry["arcs"]) for entry in data["cell"]}
            sampled = {entry["name"]: dict(entry["constraint_corners"]) for entry in data["cell"]
                       if "constraint_corners" in entry}
            subgrids = {entry["name"]: entry["delay_points"] for entry in data["cell"] if "delay_points" in entry}
            pins = {entry["name"]: entry["constraint_pins"] for entry in data["cell"] if "constraint_pins" in entry}
            constraint_subgrids = {entry["name"]: dict(entry["constraint_points"]) for entry in data["cell"]
                                   if "constraint_points" in entry}
            corners = list(data["corners"])
        except (KeyError, TypeError) as error:
            raise ProfileError(f"{path}: missing {error}") from None
        unknown = [cell for cell in cells if cell not in kit.FIRST_RELEASE]
        if unknown:
            raise ProfileError(f"{path}: {', '.join(unknown)} not among the cells of this release")
        grid = data.get("constraint_grid", "shipped")
        if grid not in ("shipped", "outer"):
            raise ProfileError(f"{path}: constraint_grid {grid!r} is neither shipped nor outer")
        left_out = []
        for entry in data.get("left_out", []):
            missing = {"cell", "corner", "pin", "timing_type", "table", "reason"} - set(entry)
            if missing:
                raise ProfileError(f"{path}: a left_out entry lacks {', '.join(sorted(missing))}")
            left_out.append(entry)
        for name, by_type in sampled.items():
            for timing_type, listed in by_type.items():
                if timing_type not in (*CONSTRAINT_TYPES, PULSE_TYPE) or timing_type not in arcs[name]:
                    raise ProfileError(f"{path}: constraint_corners of {name} names {timing_type}, "
                                       "which is no constraint or pulse width arc of the cell in this profile")
                if not isinstance(listed, list) or not listed or set(listed) - set(corners):
                    raise ProfileError(f"{path}: constraint_corners of {name} {timing_type} must list corners "
                                       f"of the profile, not {listed!r}")
        # The pulse widths are planned apart from the delay arcs, so they leave the arcs lists here.
        pulse_cells = [name for name in cells if PULSE_TYPE in arcs[name]]
        arcs = {name: [arc for arc in listed if arc != PULSE_TYPE] for name, listed in arcs.items()}
        pulse_points = data.get("pulse_points")
        if pulse_points is not None and (not isinstance(pulse_points, list) or not pulse_points or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in pulse_points)):
            raise ProfileError(f"{path}: pulse_points must list positive transitions, not {pulse_points!r}")
        def subgrid(key, name, axes):
            if not isinstance(axes, dict):
                raise ProfileError(f"{path}: {key} of {name} must be a table of index_1 and index_2, not {axes!r}")
            values = {axis: axes.get(axis) for axis in ("index_1", "index_2")}
            listed = axes.get("corners", corners)
            if set(axes) - {"index_1", "index_2", "corners"} or not all(
                    isinstance(found, list) and found and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                              for value in found) for found in values.values()):
                raise ProfileError(f"{path}: {key} of {name} must list index_1 and index_2 values, not {axes!r}")
            if not isinstance(listed, list) or not listed or set(listed) - set(corners):
                raise ProfileError(f"{path}: {key} of {name} must list corners of the profile, not {listed!r}")
            return (sorted(float(value) for value in values["index_1"]),
                    sorted(float(value) for value in values["index_2"]), list(listed))

        # A cell's delay_points is one subgrid, or a list of them for corners of their own.
        delay_points = {}
        for name, entries in subgrids.items():
            grids = [subgrid("delay_points", name, axes) for axes in (entries if isinstance(entries, list) else [entries])]
            named = [corner for _, _, listed in grids for corner in listed]
            if not grids or len(named) != len(set(named)):
                raise ProfileError(f"{path}: delay_points of {name} name a corner twice or hold no subgrid")
            delay_points[name] = grids
        constraint_points = {name: subgrid("constraint_points", name, axes) for name, axes in constraint_subgrids.items()}
        profile = cls(data.get("name", path.stem), cells, corners, arcs, grid, left_out, sampled)
        profile.pulse_cells = pulse_cells
        profile.delay_points = delay_points
        profile.constraint_points = constraint_points
        for name, listed in pins.items():
            if not isinstance(listed, list) or not listed or not all(isinstance(pin, str) for pin in listed):
                raise ProfileError(f"{path}: constraint_pins of {name} must list pin names, not {listed!r}")
        profile.constraint_pins = {name: list(listed) for name, listed in pins.items()}
        profile.pulse_points = None if pulse_points is None else sorted(float(value) for value in pulse_points)
        return profile

    def leaves_out(self, cell, corner, timing, table):
        """The profile's entry that keeps this measured table out of the written library, or None."""
        for entry in self.left_out:
            if (kit.full_name(entry["cell"]) == cell and entry["corner"] == corner and entry["pin"] == timing.pin
                    and entry["timing_type"] == timing.timing_type and entry["table"] == table):
                return entry
        return None


@dataclass
class Arc:
    """One clock-to-output timing group at one corner, with its measured points."""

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


def cell_name(cell):
    """The release's short name of a kit cell."""
    return next(name for name in kit.FIRST_RELEASE if kit.full_name(name) == cell.name)


def arc_name(timing):
    when = f" when {timing.when}" if timing.when else ""
    return f"{timing.related_pin}->{timing.pin} {timing.timing_type}{when}"


def _deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


class Characterization:
    def __init__(self, profile, workers, corners=None, cells=None):
        self.profile = profile
        self.workers = workers
        self.corners = [kit.corner(name) for name in (corners or profile.corners)]
        self.cells = cells or profile.cells
        self.arcs = []
        self.capacitance = {}                 # (corner, cell) -> {pin: {state: figures}}
        self.constraints = []                 # ConstraintTable, measured and derived
        self.constraint_plans, self.derived = [], []
        self.pulse_tables = []
        self.failures = []
        self.counts = {"simulated": 0, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": []}

    # PLAN
    def plan(self):
        for corner in self.corners:
            library = read_library(corner.liberty)
            _check_header(library, corner)
            for name in self.cells:
                cell = library.cell(kit.full_name(name))
                netlist = kit.prepare_netlist(name)
                for timing in cell.timings():
                    if timing.timing_type not in self.profile.arcs[name] or timing.timing_type in CONSTRAINT_TYPES:
                        continue
                    if cell.group.get_attribute("clock_gating_integrated_cell") is not None:
                        plans = [GateClockToOutput(library, cell, timing, corner, netlist, levels, dropped)
                                 for levels, dropped in gate_side_states(cell, timing)]
                    elif timing.timing_type == "combinational":
                        plans = [DataToOutput(library, cell, timing, corner, netlist, rising) for rising in (True, False)]
                    else:
                        plans = [ClockToOutput(library, cell, timing, corner, netlist, data, side)
                                 for data, side in side_runs(cell, timing)]
                    shipped = next(iter(timing.tables.values()))
                    index_1, index_2 = [float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]
                    grids = [grid for grid in self.profile.delay_points.get(name, []) if corner.name in grid[2]]
                    if grids:
                        named_1, named_2, _ = grids[0]
                        outside = [x for x in named_1 if x not in index_1] + [x for x in named_2 if x not in index_2]
                        if outside:
                            raise ProfileError(f"{name}: delay_points {outside} are not on the shipped grid of "
                                               f"{timing.label}")
                        index_1, index_2 = named_1, named_2
                    self.arcs.append(Arc(corner, cell, timing, plans, index_1, index_2))

    def _run(self, requests, description):
        """requests: (arc, transition, load, window). Stores figures or failures on each arc."""
        searches = [Search(arc.corner.name, self._grid_point(arc, x1, x2, window)) for arc, x1, x2, window in requests]
        _, counts = drive(searches, self.workers, description)
        self._add(counts)

    def _grid_point(self, arc, x1, x2, window):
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

    # MEASURE
    def measure(self):
        """The shipped grid of every delay arc, the pin capacitances and the constraint searches, in one
        campaign so that the long searches and the short runs share the workers."""
        self.plan_constraints()
        searches = self._constraint_searches()
        requests = []
        for arc in self.arcs:
            for x1, x2 in itertools.product(arc.index_1, arc.index_2):
                requests.append((arc, x1, x2, arc.plan.expected_window(x1, x2)))
        searches += [Search(arc.corner.name, self._grid_point(arc, x1, x2, window)) for arc, x1, x2, window in requests]
        searches += self._capacitance_searches()
        self.plan_pulses()
        searches += self._pulse_searches()
        _, counts = drive(searches, self.workers, "campaign")
        self._add(counts)
        self.constraints = self.constraint_plans + self._derive(self.constraint_plans, self.derived)

        # The shipped table only sizes the stimulus; a point whose own window is far from it runs again.
        again = []
        for arc, x1, x2, expected in requests:
            figures = arc.points.get((x1, x2))
            if figures and not WINDOW_RANGE[0] <= figures["window"] / expected <= WINDOW_RANGE[1]:
                again.append((arc, x1, x2, figures["window"]))
        if again:
            self._run(again, "window rerun")

    def refine(self):
        """Refinement centres and the refined grids are sized from the shipped tables, as the grid is,
        so that a side state that two timing groups ask for runs once."""
        centres = []
        for arc in self.arcs:
            if not arc.complete():
                continue
            tables = [arc.table(name) for name in arc.tables]
            found = refine.candidates(arc.index_1, arc.index_2, [table.values for table in tables])
            for (i, j), axes in sorted(found.items()):
                x1 = 0.5 * (arc.index_1[i] + arc.index_1[i + 1])
                x2 = 0.5 * (arc.index_2[j] + arc.index_2[j + 1])
                centres.append((arc, (i, j), axes, tables, x1, x2, arc.plan.expected_window(x1, x2)))
        if not centres:
            return
        jobs = [(arc, x1, x2, window) for arc, _, _, _, x1, x2, window in centres]
        saved = {id(arc): dict(arc.points) for arc in self.arcs}
        self._run(jobs, "refinement centres")
        misses = {}
        for arc, cell_index, axes, tables, x1, x2, _ in centres:
            figures = arc.points.pop((x1, x2), None)
            arc.states.pop((x1, x2), None)
            if figures is None:
                continue
            error = max(refine.interpolation_miss(table, x1, x2, figures[table.name]) for table in tables)
            misses.setdefault(id(arc), {})[cell_index] = (error, axes)
        requests = []
        for arc in self.arcs:
            arc.points.update(saved[id(arc)])
            chosen = refine.choose_midpoints(misses.get(id(arc), {}), arc.index_1, arc.index_2)
            if not chosen[1] and not chosen[2]:
                continue
            arc.index_1 = sorted(arc.index_1 + chosen[1])
            arc.index_2 = sorted(arc.index_2 + chosen[2])
            requests += [(arc, x1, x2, arc.plan.expected_window(x1, x2))
                         for x1, x2 in itertools.product(arc.index_1, arc.index_2) if (x1, x2) not in arc.points]
        if requests:
            self._run(requests, "refined grids")

    def _capacitance_searches(self):
        searches = []
        for corner in self.corners:
            library = read_library(corner.liberty)
            for name in self.cells:
                cell = library.cell(kit.full_name(name))
                arcs = [arc for arc in self.arcs if arc.corner is corner and arc.cell is cell]
                if not arcs:
                    continue
                netlist = arcs[0].plan.netlist
                plan = PinCapacitance(library, cell, corner, netlist, kit.ports(netlist, cell.name), arcs[0].timing)
                for pin, state, levels in plan.states():
                    searches.append(Search(corner.name, self._capacitance(corner, cell, pin, state,
                                                                          plan.job(pin, state, levels))))
        return searches

    def _capacitance(self, corner, cell, pin, state, job):
        outcome, = yield [job]
        entry = self.capacitance.setdefault((corner.name, cell.name), {}).setdefault(pin, {})
        entry[state] = outcome.figures if not outcome.failure else {"failure": outcome.failure}

    def plan_constraints(self):
        """Setup and hold tables of every constraint timing group named in the profile."""
        plans, derived = [], []

        def tables_of(corner, cell, timing, plan, state=None):
            tables = []
            for table_name, edge in EDGES.items():
                shipped = timing.tables[table_name]
                index_1, index_2 = [float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]
                named_1, named_2, named_corners = self.profile.constraint_points.get(cell_name(cell), (None, None, []))
                if corner.name in named_corners:
                    outside = [x for x in named_1 if x not in index_1] + [x for x in named_2 if x not in index_2]
                    if outside:
                        raise ProfileError(f"{cell.name}: constraint_points {outside} are not on the shipped grid of "
                                           f"{timing.label}")
                    index_1, index_2 = named_1, named_2
                elif self.profile.constraint_grid == "outer":
                    index_1, index_2 = [index_1[0], index_1[-1]], [index_2[0], index_2[-1]]
                kind = CONSTRAINT_TYPES[timing.timing_type]
                deck = plan.deck(constraint.Point(kind, edge, index_1[0], index_2[0]))
                tables.append(ConstraintTable(corner, cell, timing, table_name, kind, edge, plan, deck,
                                              index_1, index_2, state=dict(state or {})))
            return tables

        for corner in self.corners:
            library = read_library(corner.liberty)
            for name in self.cells:
                cell = library.cell(kit.full_name(name))
                delays = [arc for arc in self.arcs if arc.corner is corner and arc.cell is cell]
                sampled = self.profile.constraint_corners.get(name, {})
                for timing in cell.timings():
                    if timing.timing_type not in CONSTRAINT_TYPES or timing.timing_type not in self.profile.arcs[name]:
                        continue
                    if corner.name not in sampled.get(timing.timing_type, [corner.name]):
                        continue
                    if timing.pin not in self.profile.constraint_pins.get(name, [timing.pin]):
                        continue
                    netlist = kit.prepare_netlist(name)
                    if cell.group.get_attribute("clock_gating_integrated_cell") is not None:
                        if not timing.when:
                            derived.append((corner, cell, timing))
                            continue
                        gate_arcs = [arc for arc in delays if not arc.timing.when]
                        if not gate_arcs:
                            raise ProfileError(f"{name}: clock gate constraints need the CLK to GCLK arc in the profile")
                        plan = GateConstraint(library, cell, corner, netlist, timing.pin, gate_arcs[0].timing, timing.when)
                    elif any(group.group_name == "latch" for group in cell.storage):
                        data_arcs = [arc for arc in delays if arc.timing.timing_type == "combinational"
                                     and arc.timing.related_pin == timing.pin]
                        if not data_arcs:
                            raise ProfileError(f"{name}: latch constraints need the D to Q arc in the profile")
                        plan = constraint.LatchConstraint(library, cell, corner, netlist, timing.pin,
                                                          data_arcs[0].timing, timing.timing_type)
                    else:
                        clock_arcs = [arc for arc in delays if arc.timing.timing_type in ("rising_edge", "falling_edge")]
                        if not clock_arcs:
                            raise ProfileError(f"{name}: constraints need the clock-to-output arc in the profile")
                        states = stimulus.legal_states(cell, timing)
                        if not states:
                            raise ProfileError(f"{name}: {timing.label} has no side state that toggles next_state")
                        siblings = [other for other in cell.timings(timing.timing_type)
                                    if other.pin == timing.pin and other.when]
                        if not timing.when and siblings:
                            covered = [levels for other in siblings for levels in stimulus.legal_states(cell, other)]
                            left = [levels for levels in states if levels not in covered]
                            if left:
                                raise ProfileError(f"{name}: the when tables of {timing.label} leave "
                                                   f"{', '.join(map(str, left))} uncovered")
                            derived.append((corner, cell, timing))
                            continue
                        # One search a side state. Where there are several, the table is their worst.
                        if len(states) > 1:
                            derived.append((corner, cell, timing))
                        for levels in states:
                            plan = constraint.FlopConstraint(library, cell, corner, netlist, timing.pin,
                                                             clock_arcs[0].timing, levels, timing.timing_type)
                            plans += tables_of(corner, cell, timing, plan, levels)
                        continue
                    plans += tables_of(corner, cell, timing, plan)
        self.constraint_plans, self.derived = plans, derived

    def _constraint_searches(self):
        """One search a table on the shipped grid, so that each point can start from the points found
        before it. One search a point on a subgrid, where no two points are grid neighbours."""
        searches = []
        for table in self.constraint_plans:
            grid = [[constraint.Point(table.kind, table.edge, data_slew, clock_slew) for clock_slew in table.index_2]
                    for data_slew in table.index_1]
            if self.profile.constraint_grid == "shipped":
                searches.append(Search(table.corner.name, self._constraint_grid(table, grid)))
            else:
                searches += [Search(table.corner.name, self._constraint_grid(table, [[point]]))
                             for row in grid for point in row]
        return searches

    def _constraint_grid(self, table, grid):
        """Searches the points of a grid row by row. A point is seeded from the points found before it
        (`constraint.predicted`), or else by the shipped value of the same point, which is at the same
        supply on a kit corner."""
        shipped = table.timing.tables[table.name]
        found = {}
        for row, points in enumerate(grid):
            for column, point in enumerate(points):
                key = (point.data_slew, point.clock_slew)
                seed, half = constraint.predicted(found, row, column)
                if seed is None:
                    seed = float(shipped.at(point.data_slew, point.clock_slew))
                reference = table.plan.reference_point(point, table.index_1, table.index_2)
                same = (reference.kind, reference.edge) == (table.kind, table.edge)
                runs = []
                try:
                    # The plan's windows come from the shipped tables of this corner, at its own supply.
                    settled, ratio = yield from constraint.counted(constraint.reference(
                        table.plan, table.deck if same else table.plan.deck(reference), reference,
                        table.corner.vdd, table.corner.vdd), table.reference_runs)
                    value = yield from constraint.counted(constraint.search(
                        table.plan, table.deck, point, table.corner.vdd, settled, ratio, seed, half), runs)
                except (constraint.SearchError, MeasureError) as error:
                    table.failures[key] = str(error)
                    continue
                finally:
                    table.runs[key] = sum(runs)
                table.values[key] = value
                found[(row, column)] = value

    @staticmethod
    def _derive(plans, derived):
        """A constraint table without `when` whose sensitizing states are all covered by `when` tables
        is the worst of those tables at each point, and costs no run. A flop's table measured in
        several side states is the worst of them."""
        tables = []
        for corner, cell, timing in derived:
            for table_name, edge in EDGES.items():
                covering = [table for table in plans if table.corner is corner and table.cell is cell
                            and table.timing.pin == timing.pin and table.timing.timing_type == timing.timing_type
                            and table.name == table_name]
                gate = cell.group.get_attribute("clock_gating_integrated_cell") is not None
                if not gate:
                    covering = ([table for table in covering if table.timing is timing]
                                or [table for table in covering if table.timing.when])
                if not covering:
                    raise ProfileError(f"{cell.name}: no when table of {timing.label} covers {table_name}")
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
                        raise ProfileError(str(error)) from None
                    for key in itertools.product(first.index_1, first.index_2):
                        if key not in table.values:
                            table.failures.setdefault(key, "a covering table has no value here")
                    tables.append(table)
                    continue
                for key in itertools.product(first.index_1, first.index_2):
                    found = [other.values.get(key) for other in covering]
                    if any(value is None for value in found):
                        table.failures[key] = "a covering when table has no value here"
                    else:
                        table.values[key] = max(found)
                tables.append(table)
        return tables

    def plan_pulses(self):
        """Pulse width tables of every min_pulse_width group of the cells that name it, at the
        profile's pulse_points or at every transition of the shipped index."""
        tables = []
        for corner in self.corners:
            library = read_library(corner.liberty)
            for name in self.cells:
                if name not in self.profile.pulse_cells:
                    continue
                if corner.name not in self.profile.constraint_corners.get(name, {}).get(PULSE_TYPE, [corner.name]):
                    continue
                cell = library.cell(kit.full_name(name))
                netlist = kit.prepare_netlist(name)
                for timing in cell.timings(PULSE_TYPE):
                    for table_name in EDGES:
                        if table_name not in timing.tables:
                            continue
                        shipped = [float(x) for x in timing.tables[table_name].index_1]
                        points = shipped if self.profile.pulse_points is None else self.profile.pulse_points
                        outside = [x for x in points if x not in shipped]
                        if outside:
                            raise ProfileError(f"{name}: pulse_points {outside} are not in the index of "
                                               f"{timing.label} {table_name}")
                        plans = [PulseWidth(library, cell, corner, netlist, timing, table_name, levels)
                                 for levels in pulse_states(cell, timing, table_name)]
                        tables.append(PulseTable(corner, cell, timing, table_name, plans, list(points)))
        self.pulse_tables = tables

    def _pulse_searches(self):
        return [Search(table.corner.name, self._pulse_row(table, plan, deck))
                for table in self.pulse_tables for plan, deck in zip(table.plans, table.decks)]

    def _pulse_row(self, table, plan, deck):
        """Searches one state's points in order of transition. A point is seeded by the point before it
        where that is its neighbour on the shipped index, else by the shipped value of the same point."""
        shipped = table.timing.tables[table.name]
        index = [float(x) for x in shipped.index_1]
        previous = None
        vdd = table.corner.vdd
        for transition in table.index_1:
            key = (plan.state, transition)
            point = PulsePoint(plan.polarity, transition)
            neighbour = index.index(transition) > 0 and index[index.index(transition) - 1] in table.index_1
            seed = previous if previous is not None and neighbour else float(shipped.at(transition))
            runs = []
            try:
                if plan.settles:
                    settled, ratio = yield from constraint.counted(
                        constraint.reference(plan, deck, point, vdd, vdd), table.reference_runs)
                else:
                    settled, ratio = None, 1.0
                value = yield from constraint.counted(
                    constraint.search(plan, deck, point, vdd, settled, ratio, seed), runs)
            except (constraint.SearchError, MeasureError) as error:
                table.failures[key] = str(error)
                previous = None
                continue
            finally:
                table.runs[key] = sum(runs)
            table.values[key] = value
            previous = value

    def pulse_summary(self):
        """Runs a measured pulse width point, as `search_summary` counts them."""
        judged = {"delay-judged": [], "level-judged": []}
        references = 0
        for table in self.pulse_tables:
            references += sum(table.reference_runs)
            for plan in table.plans:
                for transition in table.index_1:
                    runs = table.runs.get((plan.state, transition))
                    if runs is not None:
                        point = PulsePoint(plan.polarity, transition)
                        judged["level-judged" if plan.judged_on_level(point) else "delay-judged"].append(runs)
        lines = []
        for name, runs in judged.items():
            if runs:
                lines.append(f"{name} pulse width points: {len(runs)}, {numpy.mean(runs):.1f} search runs a point "
                             f"on average, {max(runs)} at worst")
        if self.pulse_tables:
            lines.append(f"pulse width settled-reference runs asked for: {references}")
        return lines

    def search_summary(self):
        """Runs a measured constraint point, mean and worst, for delay-judged and level-judged searches apart.
        Reference runs are counted as asked for; runs that two searches share are counted in each."""
        judged = {"delay-judged": [], "level-judged": []}
        references = 0
        for table in self.constraint_plans:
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

    def _add(self, counts):
        add_counts(self.counts, counts)

    # RESULTS
    def results(self):
        rows = []
        for arc in self.arcs:
            deck = _deck_hash("".join(arc.decks))
            for (x1, x2), figures in sorted(arc.points.items()):
                for name in arc.tables:
                    rows.append((arc.cell.name, arc.name, name, arc.corner.name, arc.corner.vdd, arc.corner.temp,
                                 x1, x2, "", figures[name], "ok", deck))
            for (x1, x2), reason in sorted(arc.failures.items()):
                rows.append((arc.cell.name, arc.name, "", arc.corner.name, arc.corner.vdd, arc.corner.temp,
                             x1, x2, "", numpy.nan, f"failed: {reason}", deck))
        for table in self.constraints:
            deck = _deck_hash(table.deck)
            arc = arc_name(table.timing)
            state = " ".join(f"{name}={level}" for name, level in sorted(table.state.items()))
            for (x1, x2), value in sorted(table.values.items()):
                rows.append((table.cell.name, arc, table.name, table.corner.name, table.corner.vdd, table.corner.temp,
                             x1, x2, state, value, "ok", deck))
            for key, reason in sorted(table.failures.items(), key=str):
                rows.append((table.cell.name, arc, table.name, table.corner.name, table.corner.vdd, table.corner.temp,
                             numpy.nan, numpy.nan, str(key), numpy.nan, f"failed: {reason}", deck))
        for table in self.pulse_tables:
            deck = _deck_hash("".join(table.decks))
            arc = arc_name(table.timing)
            for (state, x1), value in sorted(table.values.items()):
                rows.append((table.cell.name, arc, table.name, table.corner.name, table.corner.vdd, table.corner.temp,
                             x1, numpy.nan, state, value, "ok", deck))
            for (state, x1), reason in sorted(table.failures.items()):
                rows.append((table.cell.name, arc, table.name, table.corner.name, table.corner.vdd, table.corner.temp,
                             x1, numpy.nan, state, numpy.nan, f"failed: {reason}", deck))
        for (corner_name, cell_name), pins in self.capacitance.items():
            corner = kit.corner(corner_name)
            for pin, states in pins.items():
                for state, figures in states.items():
                    if "failure" in figures:
                        rows.append((cell_name, f"{pin} capacitance", "", corner_name, corner.vdd, corner.temp,
                                     numpy.nan, numpy.nan, state, numpy.nan, f"failed: {figures['failure']}", ""))
                        continue
                    for name, value in figures.items():
                        rows.append((cell_name, f"{pin} capacitance", name, corner_name, corner.vdd, corner.temp,
                                     numpy.nan, numpy.nan, state, value, "ok", ""))
        return pandas.DataFrame(rows, columns=RESULT_COLUMNS)


def _check_header(library, corner):
    """The locked corner must be the one that the shipped header states."""
    if abs(library.nom_voltage - corner.vdd) > 1e-9 or abs(library.nom_temperature - corner.temp) > 1e-9:
        raise LibertyError(f"{library.path.name}: header states {library.nom_voltage} V and {library.nom_temperature} C, "
                           f"the locked corner {corner.name} {corner.vdd} V and {corner.temp} C")
