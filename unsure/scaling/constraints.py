import csv
import time
from dataclasses import dataclass

from .. import files, kit
from ..liberty.read import read_library
from ..measure import constraint, constraint_tables, delay_tables
from ..measure.tables import OffGrid
from ..spice.pool import Search, add_counts, drive
from . import plan as planning
from .forms import FitError, PlanError, fit_point
from .gate import FLOOR_PS, gate

SIZED_AT = 0.70               # V, supply of the shipped tt tables that size every window
TYPES = {"setup_rising": "setup", "hold_rising": "hold"}
TABLE = "rise_constraint"
COLUMNS = ["table", "kind", "data_transition_ps", "clock_transition_ps", "vdd_v", "temp_c", "predicted_ps",
           "direct_ps", "error_ps", "bound_ps", "missed"]


# RUNS
@dataclass
class ConstraintRun:
    kind: str                 # setup or hold
    condition: tuple
    table: object             # ConstraintTable on the one-point grid

    @property
    def key(self):
        return (self.table.index_1[0], self.table.index_2[0])

    @property
    def name(self):
        return (f"{self.kind} {TABLE} {planning.constraint_point_name(self.key)} at "
                f"{planning.condition_name(self.condition)}")

    @property
    def value(self):
        return self.table.values.get(self.key)

    @property
    def failure(self):
        if self.key in self.table.failures:
            return self.table.failures[self.key]
        if self.value is None:
            return "the search returned no value"
        return None


def prepare(plan):
    """The setup and hold rise_constraint tables of the plan's cell at each constraint condition, on
    the one-point grid of the constraint point."""
    if not plan.constraint_point or not plan.constraint_conditions:
        raise PlanError(f"{plan.name}: no constraint point or conditions to run")
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell(kit.full_name(plan.cell))
    netlist = kit.prepare_netlist(plan.cell)
    data, clock = plan.constraint_point
    runs = []
    for condition in plan.constraint_conditions:
        at = kit.Corner("tt", "tt", *condition, shipped=False)
        delays = delay_tables.plan(library, cell, at, netlist, [plan.arc])
        try:
            tables, derived = constraint_tables.plan(library, cell, at, netlist, delays, tuple(TYPES),
                                                     grid=([data], [clock]))
        except OffGrid as error:
            raise PlanError(f"constraint point {planning.constraint_point_name(plan.constraint_point)} is not on "
                            f"the shipped grid of {error.label}") from None
        if derived:
            raise PlanError(f"{cell.name}: setup and hold at {planning.condition_name(condition)} need tables "
                            "derived from several side states, which the scaled constraints do not run")
        for timing_type, kind in TYPES.items():
            found = [table for table in tables if table.name == TABLE and table.timing.timing_type == timing_type]
            if len(found) != 1:
                raise PlanError(f"{cell.name}: {len(found)} {timing_type} {TABLE} tables at "
                                f"{planning.condition_name(condition)}, not one")
            runs.append(ConstraintRun(kind, condition, found[0]))
    return runs


def measure(runs, workers, guess=None, seeds=None):
    """Searches every run's table side by side, sized at SIZED_AT, the first window at a condition
    `guess(condition)` times the window at SIZED_AT. A run with an entry in `seeds`, by (kind,
    condition), starts from that (value in ps, half width at 0.7 V) in place of the scaled shipped
    value. Returns the counts and the wall time."""
    started = time.time()
    searches = []
    for run in runs:
        table = run.table
        grid = [[constraint.Point(table.kind, table.edge, data, clock) for clock in table.index_2]
                for data in table.index_1]
        first = guess(run.condition) if guess else 1.0
        given = (seeds or {}).get((run.kind, run.condition))
        searches.append(Search(table.corner.name, constraint_tables.grid_search(
            table, grid, SIZED_AT, first, {run.key: given} if given else None)))
    _, counts = drive(searches, workers, "constraint conditions")
    return counts, time.time() - started


def summary(runs, counts, wall):
    cost = counts.get("cost", {})
    simulated_cpu = sum(figures[2] for figures in cost.values())
    points = sum(figures[1] for figures in cost.values())
    lines = [f"constraint runs: {counts.get('simulated', 0)} simulated, {counts.get('cached', 0)} read from cache, "
             f"{counts.get('failed', 0)} failed, {counts.get('shared', 0)} shared between searches, "
             f"{len(counts.get('garbled', []))} garbled cache entries run again, in {wall:.0f} s with "
             f"{counts.get('workers', 0)} worker processes started",
             f"constraint CPU: {simulated_cpu / 60:.1f} minutes, {points} accepted time points"]
    lines += [f"constraint {line}" for line in constraint_tables.summary([run.table for run in runs])]
    lines += [f"garbled cache entry, run again: {line}" for line in counts.get("garbled", [])]
    return lines


# FITS
@dataclass
class ConstraintFit:
    kind: str
    point: tuple
    fit: object = None        # PointFit
    failure: str = None

    @property
    def name(self):
        return f"{self.kind} {TABLE} {planning.constraint_point_name(self.point)}"


def fit_tables(plan, vth, k, values):
    """The alpha-power form of setup and hold from values[(kind, condition)] in ps."""
    fits = []
    for kind in TYPES.values():
        entry = ConstraintFit(kind, plan.constraint_point)
        figures = {condition: values[(kind, condition)] for condition in plan.constraint_training
                   if (kind, condition) in values}
        try:
            entry.fit = fit_point(entry.name, "constraint", plan.constraint_training, figures, vth, k)
        except FitError as error:
            entry.failure = str(error).removeprefix(f"{entry.name}: ")
        fits.append(entry)
    return fits


def describe_fit(entry):
    if entry.fit is None:
        return f"constraint fit failed: {entry.name}: {entry.failure}"
    form = entry.fit.alpha_power
    condition, residual = max(entry.fit.residuals.items(), key=lambda item: (abs(item[1]), item[0]))
    return (f"constraint fit {entry.name}: alpha {form.alpha:.3f}, m {form.m:.3f}, Va {form.va:.4f} V, "
            f"c {form.c:+.2f} ps, K {form.K:.4g}, worst training residual {residual:+.3f} ps at "
            f"{planning.condition_name(condition)}")


# GATE
@dataclass(frozen=True)
class Comparison:
    kind: str
    point: tuple
    condition: tuple
    predicted: float          # ps
    direct: float             # ps

    @property
    def name(self):
        return (f"{self.kind} {TABLE} {planning.constraint_point_name(self.point)} at "
                f"{planning.condition_name(self.condition)}")

    @property
    def error(self):
        return self.predicted - self.direct


def compare(plan, fits, values):
    """Each fit against the direct search at every kept-out condition, as (comparisons, failures)."""
    comparisons, failures = [], []
    for entry in fits:
        if entry.fit is None:
            continue
        for condition in plan.constraint_kept_out:
            name = f"{entry.name} at {planning.condition_name(condition)}"
            direct = values.get((entry.kind, condition))
            if direct is None:
                failures.append(f"{name}: no direct search")
                continue
            try:
                predicted = entry.fit.value(*condition)
            except FitError as error:
                failures.append(f"{name}: {error}")
                continue
            comparisons.append(Comparison(entry.kind, entry.point, condition, predicted, float(direct)))
    return comparisons, failures


def judge(comparisons):
    return gate([(comparison.name, comparison.predicted, comparison.direct, "constraint")
                 for comparison in comparisons])


def rows_of(comparisons):
    rows = []
    for comparison in comparisons:
        rows.append(dict(zip(COLUMNS, [TABLE, comparison.kind, *comparison.point, *comparison.condition,
                                       comparison.predicted, comparison.direct, comparison.error, FLOOR_PS,
                                       abs(comparison.error) > FLOOR_PS])))
    return rows


def write(path, rows):
    with files.replacing(path, newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def verdict_lines(plan, values, fits):
    """Gate lines, whether the gate passed, and the rows to write."""
    comparisons, missing = compare(plan, fits, values)
    unmatched = [f"constraint not compared: {line}" for line in missing]
    if not comparisons:
        return ["constraint gate: nothing to compare"] + unmatched, False, []
    verdict = judge(comparisons)
    found = next(comparison for comparison in comparisons if comparison.name == verdict.worst.name)
    lines = [f"constraint gate: {verdict.count} comparisons at {len(plan.constraint_kept_out)} kept-out conditions, "
             f"{verdict.misses} past {FLOOR_PS:g} ps",
             f"constraint worst: {found.name}: predicted {found.predicted:.4g} ps, direct {found.direct:.4g} ps, "
             f"error {found.error:+.3f} ps, bound {verdict.worst.bound:g} ps"]
    return lines + unmatched, verdict.passed and not missing, rows_of(comparisons)


# CAMPAIGN
def kept_out_seeds(plan, fits):
    """The fitted value at each kept-out condition, with the half width of a plane seed, by (kind,
    condition). A condition where a fit gives no value is left to the scaled shipped seed."""
    seeds = {}
    for entry in fits:
        if entry.fit is None:
            continue
        for condition in plan.constraint_kept_out:
            try:
                seeds[(entry.kind, condition)] = (entry.fit.value(*condition), constraint.SEED_PLANE_PS)
            except FitError:
                continue
    return seeds


def run(plan, vth, k, workers, guess=None):
    """Setup and hold of the plan's constraint point at every constraint condition, fitted and gated.
    The training conditions are searched first and fitted, and the kept-out searches then start from
    the fitted value: a seed moves only where the search starts, and a bracket that does not hold
    the pass edge is widened. Returns (lines, passed, rows, fits)."""
    runs = prepare(plan)
    training = [entry for entry in runs if entry.condition in plan.constraint_training]
    kept_out = [entry for entry in runs if entry.condition not in plan.constraint_training]
    counts, wall = measure(training, workers, guess)
    values = {(entry.kind, entry.condition): entry.value for entry in training if entry.failure is None}
    fits = fit_tables(plan, vth, k, values)
    more, more_wall = measure(kept_out, workers, guess, kept_out_seeds(plan, fits))
    add_counts(counts, more)
    lines = summary(runs, counts, wall + more_wall)
    failed = [entry for entry in runs if entry.failure]
    lines += [f"constraint failed point: {entry.name}: {entry.failure}" for entry in failed]
    values = {(entry.kind, entry.condition): entry.value for entry in runs if entry.failure is None}

    lines += [describe_fit(entry) for entry in fits]
    gated, passed, rows = verdict_lines(plan, values, fits)
    lines += gated
    passed = passed and not failed and all(entry.fit is not None for entry in fits)

    folder = kit.BUILD / "scaling" / plan.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "constraints.csv"
    write(path, rows)
    lines.append(f"wrote {path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path}")
    lines.append(f"constraints: {'PASS' if passed else 'FAIL'}")
    return lines, passed, rows, fits
