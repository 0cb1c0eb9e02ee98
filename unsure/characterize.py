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
from .measure import constraint, refine
from .measure.capacitance import PinCapacitance
from .measure.flop import ClockToOutput, window_estimate
from .spice.pool import drive, run_jobs

PROFILES = kit.ROOT / "profiles"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TYPES = {"setup_rising": "setup", "hold_rising": "hold", "setup_falling": "setup", "hold_falling": "hold"}
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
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

    @classmethod
    def load(cls, name):
        path = Path(name) if str(name).endswith(".toml") else PROFILES / f"{name}.toml"
        if not path.is_file():
            raise ProfileError(f"profile missing: {path}")
        data = tomllib.loads(path.read_text())
        try:
            cells = [entry["name"] for entry in data["cell"]]
            arcs = {entry["name"]: list(entry["arcs"]) for entry in data["cell"]}
            corners = list(data["corners"])
        except (KeyError, TypeError) as error:
            raise ProfileError(f"{path}: missing {error}") from None
        unknown = [cell for cell in cells if cell not in kit.FIRST_RELEASE]
        if unknown:
            raise ProfileError(f"{path}: {', '.join(unknown)} not among the cells of this release")
        grid = data.get("constraint_grid", "shipped")
        if grid not in ("shipped", "outer"):
            raise ProfileError(f"{path}: constraint_grid {grid!r} is neither shipped nor outer")
        return cls(data.get("name", path.stem), cells, corners, arcs, grid)


@dataclass
class Arc:
    """One clock-to-output timing group at one corner, with its measured points."""

    corner: object
    cell: object
    timing: object
    plan: object
    deck: str
    index_1: list
    index_2: list
    points: dict = field(default_factory=dict)        # (transition, load) -> figures
    failures: dict = field(default_factory=dict)      # (transition, load) -> reason

    @property
    def name(self):
        return f"{self.timing.related_pin}->{self.timing.pin} {self.timing.timing_type}"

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

    def complete(self):
        return not self.failures and all((x1, x2) in self.values for x1 in self.index_1 for x2 in self.index_2)

    def table(self):
        shipped = self.timing.tables[self.name]
        values = [[self.values[(x1, x2)] for x2 in self.index_2] for x1 in self.index_1]
        return Table(self.name, shipped.template, shipped.variables, self.index_1, self.index_2, values)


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
        self.constraints = []                 # ConstraintTable
        self.failures = []
        self.counts = {"simulated": 0, "cached": 0, "failed": 0}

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
                    plan = ClockToOutput(library, cell, timing, corner, netlist)
                    shipped = timing.tables["cell_rise"]
                    self.arcs.append(Arc(corner, cell, timing, plan, plan.deck(),
                                         [float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]))

    def _run(self, requests, description):
        """requests: (arc, transition, load, window). Stores figures or failures on each arc."""
        jobs = [arc.plan.job(arc.deck, x1, x2, window, {"cell": arc.cell.name, "arc": arc.name})
                for arc, x1, x2, window in requests]
        outcomes = run_jobs(jobs, self.workers, description)
        for (arc, x1, x2, _), outcome in zip(requests, outcomes):
            self._count(outcome)
            if outcome.failure:
                arc.failures[(x1, x2)] = outcome.failure
                arc.points.pop((x1, x2), None)
            else:
                arc.failures.pop((x1, x2), None)
                arc.points[(x1, x2)] = outcome.figures
        return outcomes

    def _count(self, outcome):
        self.counts["failed" if outcome.failure else "cached" if outcome.cached else "simulated"] += 1

    # MEASURE
    def measure_grid(self):
        requests = []
        for arc in self.arcs:
            for x1, x2 in itertools.product(arc.index_1, arc.index_2):
                requests.append((arc, x1, x2, window_estimate(arc.timing, x1, x2)))
        self._run(requests, "delay grid")

        # The shipped table only sizes the stimulus; a point whose own window is far from it runs again.
        again = []
        for arc, x1, x2, expected in requests:
            figures = arc.points.get((x1, x2))
            if figures and not WINDOW_RANGE[0] <= figures["window"] / expected <= WINDOW_RANGE[1]:
                again.append((arc, x1, x2, figures["window"]))
        if again:
            self._run(again, "window rerun")

    def refine(self):
        centres = []
        for arc in self.arcs:
            if not arc.complete():
                continue
            tables = [arc.table(name) for name in DELAY_TABLES]
            found = refine.candidates(arc.index_1, arc.index_2, [table.values for table in tables])
            window = arc.table("cell_rise")      # only for sizing, replaced below
            windows = Table("window", window.template, window.variables, arc.index_1, arc.index_2,
                            [[arc.points[(x1, x2)]["window"] for x2 in arc.index_2] for x1 in arc.index_1])
            for (i, j), axes in sorted(found.items()):
                x1 = 0.5 * (arc.index_1[i] + arc.index_1[i + 1])
                x2 = 0.5 * (arc.index_2[j] + arc.index_2[j + 1])
                centres.append((arc, (i, j), axes, tables, x1, x2, windows.at(x1, x2)))
        if not centres:
            return
        jobs = [(arc, x1, x2, window) for arc, _, _, _, x1, x2, window in centres]
        saved = {id(arc): dict(arc.points) for arc in self.arcs}
        self._run(jobs, "refinement centres")
        misses = {}
        for arc, cell_index, axes, tables, x1, x2, _ in centres:
            figures = arc.points.pop((x1, x2), None)
            if figures is None:
                continue
            error = max(refine.interpolation_miss(table, x1, x2, figures[table.name]) for table in tables)
            misses.setdefault(id(arc), {})[cell_index] = (error, axes)
        for arc in self.arcs:
            arc.points.update(saved[id(arc)])
            chosen = refine.choose_midpoints(misses.get(id(arc), {}), arc.index_1, arc.index_2)
            if not chosen[1] and not chosen[2]:
                continue
            windows = Table("window", "", (), arc.index_1, arc.index_2,
                            [[arc.points[(x1, x2)]["window"] for x2 in arc.index_2] for x1 in arc.index_1])
            arc.index_1 = sorted(arc.index_1 + chosen[1])
            arc.index_2 = sorted(arc.index_2 + chosen[2])
            requests = [(arc, x1, x2, windows.at(x1, x2)) for x1, x2 in itertools.product(arc.index_1, arc.index_2)
                        if (x1, x2) not in arc.points]
            self._run(requests, f"refined grid {arc.corner.name}")

    def measure_capacitance(self):
        plans, jobs = [], []
        for corner in self.corners:
            library = read_library(corner.liberty)
            for name in self.cells:
                cell = library.cell(kit.full_name(name))
                arcs = [arc for arc in self.arcs if arc.corner is corner and arc.cell is cell]
                if not arcs:
                    continue
                plan = PinCapacitance(library, cell, corner, arcs[0].plan.netlist, kit.ports(arcs[0].plan.netlist, cell.name), arcs[0].timing)
                for pin, state, levels in plan.states():
                    plans.append((corner, cell, pin, state))
                    jobs.append(plan.job(pin, state, levels))
        outcomes = run_jobs(jobs, self.workers, "pin capacitance")
        for (corner, cell, pin, state), outcome in zip(plans, outcomes):
            self._count(outcome)
            entry = self.capacitance.setdefault((corner.name, cell.name), {}).setdefault(pin, {})
            entry[state] = outcome.figures if not outcome.failure else {"failure": outcome.failure}

    def measure_constraints(self):
        """Setup and hold of every constraint timing group named in the profile, by bisection."""
        plans = []
        for corner in self.corners:
            library = read_library(corner.liberty)
            for name in self.cells:
                cell = library.cell(kit.full_name(name))
                delays = [arc for arc in self.arcs if arc.corner is corner and arc.cell is cell]
                for timing in cell.timings():
                    if timing.timing_type not in CONSTRAINT_TYPES or timing.timing_type not in self.profile.arcs[name]:
                        continue
                    if not delays:
                        raise ProfileError(f"{name}: constraints need the clock-to-output arc in the profile")
                    plan = constraint.FlopConstraint(library, cell, corner, delays[0].plan.netlist, timing.pin,
                                                     delays[0].timing)
                    for table_name, edge in EDGES.items():
                        shipped = timing.tables[table_name]
                        index_1, index_2 = [float(x) for x in shipped.index_1], [float(x) for x in shipped.index_2]
                        if self.profile.constraint_grid == "outer":
                            index_1, index_2 = [index_1[0], index_1[-1]], [index_2[0], index_2[-1]]
                        kind = CONSTRAINT_TYPES[timing.timing_type]
                        deck = plan.deck(constraint.Point(kind, edge, index_1[0], index_2[0]))
                        plans.append(ConstraintTable(corner, cell, timing, table_name, kind, edge, plan, deck,
                                                     index_1, index_2))
        if not plans:
            return

        # Settled references, shared by the points with the same clock slew, load and data edge
        keys = sorted({(id(table), clock_slew) for table in plans for clock_slew in table.index_2})
        by_id = {id(table): table for table in plans}
        searches = []
        for table_id, clock_slew in keys:
            table = by_id[table_id]
            point = constraint.Point(table.kind, table.edge, max(table.index_1), clock_slew)
            searches.append(constraint.Search(table.corner.name, constraint.guarded(
                constraint.reference(table.plan, table.deck, point, table.corner.vdd))))
        references, counts = drive(searches, self.workers, "settled references")
        self._add(counts)
        for (table_id, clock_slew), (value, error) in zip(keys, references):
            table = by_id[table_id]
            if error:
                table.failures[("reference", clock_slew)] = error
            else:
                table.settled[clock_slew], table.ratio[clock_slew] = value

        # Bisection, one search a row, each point seeded from the one before it
        rows, searches = [], []
        for table in plans:
            if table.failures:
                continue
            for data_slew in table.index_1:
                points = [constraint.Point(table.kind, table.edge, data_slew, clock_slew) for clock_slew in table.index_2]
                rows.append(table)
                searches.append(constraint.Search(table.corner.name, constraint.row(
                    table.plan, table.deck, points, table.corner.vdd, table.settled, table.ratio)))
        results, counts = drive(searches, self.workers, "constraint searches")
        self._add(counts)
        for table, found in zip(rows, results):
            for point, value, error in found:
                key = (point.data_slew, point.clock_slew)
                if error:
                    table.failures[key] = error
                else:
                    table.values[key] = value
        self.constraints = plans

    def _add(self, counts):
        for key, value in counts.items():
            self.counts[key] += value

    # RESULTS
    def results(self):
        rows = []
        for arc in self.arcs:
            deck = _deck_hash(arc.deck)
            for (x1, x2), figures in sorted(arc.points.items()):
                for name in DELAY_TABLES:
                    rows.append((arc.cell.name, arc.name, name, arc.corner.name, arc.corner.vdd, arc.corner.temp,
                                 x1, x2, "", figures[name], "ok", deck))
            for (x1, x2), reason in sorted(arc.failures.items()):
                rows.append((arc.cell.name, arc.name, "", arc.corner.name, arc.corner.vdd, arc.corner.temp,
                             x1, x2, "", numpy.nan, f"failed: {reason}", deck))
        for table in self.constraints:
            deck = _deck_hash(table.deck)
            arc = f"{table.timing.related_pin}->{table.timing.pin} {table.timing.timing_type}"
            for (x1, x2), value in sorted(table.values.items()):
                rows.append((table.cell.name, arc, table.name, table.corner.name, table.corner.vdd, table.corner.temp,
                             x1, x2, "", value, "ok", deck))
            for key, reason in sorted(table.failures.items(), key=str):
                rows.append((table.cell.name, arc, table.name, table.corner.name, table.corner.vdd, table.corner.temp,
                             numpy.nan, numpy.nan, str(key), numpy.nan, f"failed: {reason}", deck))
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
