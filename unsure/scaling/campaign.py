import csv
import functools
import math
import sys
import time
from dataclasses import dataclass, field

from .. import files, kit
from ..liberty.read import read_library
from ..measure import delay_tables
from ..measure.delay_tables import WINDOW_RANGE
from ..measure.flop import window_estimate
from ..measure.tables import OffGrid
from ..spice.pool import Search, drive
from . import constraints, uses
from . import plan as planning
from .forms import ROOM_KELVIN, FitError, PlanError, boundary, feeds, fit_point, kelvin, threshold_at
from .gate import bound, gate
from .library import RefusedError
from .thresholds import ThresholdError, extract

NOMINAL = (0.70, 25.0)        # V and C of the shipped tt tables
LADDER = 4.0                  # window factor after an unfinished run
CEILING = 1000.0              # times the 0.70 V window; an unfinished run at or past it fails its point
KINK_TEMPERATURES = (25.0, 85.0)

# WINDOW GUESS
# Delay follows the alpha-power form at the device threshold above Vth(T) + 0.05 V, slowed in
# proportion to absolute temperature, and grows by 30 per volt (at 298.15 K, less when hotter) below
# it. The guess is that times 1.4, because a window short by more than about 1.3 times trips the
# wrong-edge check of the flop measurement (the output crosses after the clock falls) and costs a
# second run at 4 times the window. In the 459 runs of the first CI sample the measured window came
# to 0.53 to 1.11 times this guess.
ALPHA = 1.5
KNEE_V = 0.05
MOBILITY = 1.0
SUBTHRESHOLD_PER_V = 30.0
GUESS_MARGIN = 1.4


def delay_scale(supply, temperature, vth, k):
    """Relative delay at a condition, for ratios between conditions."""
    threshold = threshold_at(vth, k, temperature)
    knee = threshold + KNEE_V
    heat = kelvin(temperature) / ROOM_KELVIN
    if supply < knee:
        return delay_scale(knee, temperature, vth, k) * math.exp(SUBTHRESHOLD_PER_V / heat * (knee - supply))
    return supply / (supply - threshold) ** ALPHA * heat ** MOBILITY


def window_ratio(condition, vth, k):
    """First window at a condition over the shipped 0.70 V window."""
    return GUESS_MARGIN * delay_scale(*condition, vth, k) / delay_scale(*NOMINAL, vth, k)


# ONE POINT
@dataclass
class PointRun:
    condition: tuple
    point: tuple
    guess: float              # ps, first window
    ceiling: float            # ps, CEILING times the 0.70 V window
    window: float = None      # ps, of the run kept
    figures: dict = None
    failure: str = None
    unfinished: int = 0       # runs that ended before the output had finished
    resized: bool = False     # run again with its measured window

    @property
    def name(self):
        return f"{planning.point_name(self.point)} at {planning.condition_name(self.condition)}"


def ladder(run, make_job):
    """Runs one point from its guessed window. An unfinished run is repeated with LADDER times the
    window until a run at or past the ceiling is unfinished too. A finished run whose measured window
    lies outside WINDOW_RANGE of its own is repeated once with the measured window."""
    window = run.guess
    while True:
        outcome, = yield [make_job(window)]
        if outcome.unfinished:
            run.unfinished += 1
            if window >= run.ceiling:
                run.failure = (f"unfinished at a {window:.6g} ps window, {window / run.ceiling * CEILING:.4g} "
                               f"times the 0.70 V window: {outcome.failure}")
                return run
            window *= LADDER
            continue
        if outcome.failure:
            run.failure = outcome.failure
            return run
        measured = outcome.figures["window"]
        if not run.resized and not WINDOW_RANGE[0] <= measured / window <= WINDOW_RANGE[1]:
            run.resized = True
            window = measured
            continue
        run.window, run.figures = window, outcome.figures
        return run


class Campaign:
    """The plan's clock-to-output runs at every condition: tt models at the condition's own supply and
    temperature, sized from the shipped tt tables."""

    def __init__(self, plan, vth, k, workers):
        self.plan, self.vth, self.k, self.workers = plan, vth, k, workers
        self.runs, self.jobs, self.counts, self.wall = [], [], {}, 0.0

    def prepare(self):
        corner = kit.corner("tt")
        library = read_library(corner.liberty)
        cell = library.cell(kit.full_name(self.plan.cell))
        timing = planning.clock_to_output(cell, self.plan.arc)
        grid = (sorted({point[0] for point in self.plan.points}), sorted({point[1] for point in self.plan.points}))
        netlist = kit.prepare_netlist(self.plan.cell)
        for condition in self.plan.conditions:
            supply, temperature = condition
            at = kit.Corner("tt", "tt", supply, temperature, shipped=False)
            try:
                arcs = delay_tables.plan(library, cell, at, netlist, [self.plan.arc], grid)
            except OffGrid as error:
                outside = [planning.point_name(point) for point in self.plan.points
                           if point[0] in error.outside or point[1] in error.outside]
                raise PlanError(f"points {', '.join(outside)} are not on the shipped grid of {timing.label}") from None
            arc, = [arc for arc in arcs if arc.timing is timing]
            if len(arc.plans) != 1:
                raise PlanError(f"{timing.label} is measured in {len(arc.plans)} side states, not one")
            measured, deck = arc.plan, arc.decks[0]
            ratio = window_ratio(condition, self.vth, self.k)
            for point in self.plan.points:
                nominal = window_estimate(timing, *point)
                self.runs.append(PointRun(condition, point, nominal * ratio, nominal * CEILING))
                label = {"cell": cell.name, "condition": planning.condition_name(condition)}
                self.jobs.append(functools.partial(measured.job, deck, *point, label=label))

    def measure(self):
        started = time.time()
        searches = [Search("tt", ladder(run, make_job)) for run, make_job in zip(self.runs, self.jobs)]
        _, self.counts = drive(searches, self.workers, "conditions")
        self.wall = time.time() - started

    def figures(self):
        return {(run.condition, run.point): run.figures for run in self.runs if run.figures is not None}

    def summary(self):
        """Run counts, each run in exactly one of them, as lines."""
        counts = self.counts
        unfinished = sum(run.unfinished for run in self.runs)
        given_up = sum(1 for run in self.runs if run.failure and run.failure.startswith("unfinished"))
        again = unfinished - given_up
        resized = sum(run.resized for run in self.runs)
        lines = [f"runs: {counts.get('simulated', 0)} simulated, {counts.get('cached', 0)} read from cache, "
                 f"{counts.get('failed', 0) - again} failed, {again} unfinished and run again with {LADDER:g} times "
                 f"the window, {resized} points run again with their measured window, "
                 f"{len(counts.get('garbled', []))} garbled cache entries run again, "
                 f"in {self.wall:.0f} s with {counts.get('workers', 0)} workers"]
        for kind, (runs, points, cpu) in sorted(counts.get("cost", {}).items()):
            lines.append(f"simulated {kind}: {runs} runs, {points} accepted time points, {cpu / 60:.1f} CPU minutes")
        lines += [f"garbled cache entry, run again: {line}" for line in counts.get("garbled", [])]
        lines += [f"failed point: {run.name}: {run.failure}" for run in self.runs if run.failure]
        return lines


# FITS
@dataclass
class TableFit:
    table: str
    point: tuple
    fit: object = None                       # PointFit
    kinks: dict = field(default_factory=dict)   # temperature -> Kink
    failure: str = None

    @property
    def kind(self):
        return planning.TABLES[self.table]

    @property
    def name(self):
        return f"{self.table} {planning.point_name(self.point)}"


def fit_tables(plan, vth, k, figures):
    """Every form of each point and table from the training runs, with its kinks."""
    fits = []
    for point in plan.points:
        for table, kind in planning.TABLES.items():
            entry = TableFit(table, point)
            values = {condition: figures[(condition, point)][table] for condition in plan.training
                      if (condition, point) in figures}
            try:
                entry.fit = fit_point(entry.name, kind, plan.training, values, vth, k)
                entry.kinks = {temperature: boundary(entry.fit, temperature) for temperature in KINK_TEMPERATURES}
            except FitError as error:
                entry.fit, entry.failure = None, str(error).removeprefix(f"{entry.name}: ")
            fits.append(entry)
    return fits


@dataclass(frozen=True)
class Comparison:
    table: str
    point: tuple
    condition: tuple
    form: str
    predicted: float          # ps
    direct: float             # ps
    kind: str

    @property
    def name(self):
        return f"{self.table} {planning.point_name(self.point)} at {planning.condition_name(self.condition)}"

    @property
    def error(self):
        return self.predicted - self.direct

    @property
    def relative(self):
        return self.predicted / self.direct - 1.0


def compare(plan, fits, figures, conditions, model="fitted"):
    """Each fitted table against the direct runs at `conditions`, as (comparisons, failures).

    The fitted model is the form that serves each condition. The simple model is compared only where
    the alpha-power form serves. Both forms are compared at every condition they are defined at."""
    comparisons, failures = [], []
    for entry in fits:
        if entry.fit is None:
            continue
        for condition in conditions:
            served = feeds(entry.kind, *condition, entry.fit.vth, entry.fit.k)
            if model == "simple" and served != "alpha-power":
                continue
            name = f"{entry.name} at {planning.condition_name(condition)}"
            direct = figures.get((condition, entry.point))
            if direct is None:
                failures.append(f"{name}: no direct run")
                continue
            if model == "fitted":
                forms = [(served, entry.fit.value)]
            elif model == "simple":
                forms = [("simple", entry.fit.simple.value)]
            else:
                forms = [("alpha-power", entry.fit.alpha_power.value)]
                if entry.fit.subthreshold is not None:
                    forms.append(("subthreshold", entry.fit.subthreshold.value))
            for form, value in forms:
                try:
                    predicted = value(*condition)
                except FitError as error:
                    if model == "both":
                        continue
                    failures.append(f"{name}: {error}")
                    continue
                comparisons.append(Comparison(entry.table, entry.point, condition, form, predicted,
                                              float(direct[entry.table]), entry.kind))
    return comparisons, failures


def worst(comparisons):
    """The comparison of largest relative error; ties go to the name."""
    if not comparisons:
        return None
    return max(comparisons, key=lambda comparison: (abs(comparison.relative), comparison.name))


def worst_residual(residuals):
    """(condition, residual) of the largest training residual; ties go to the condition."""
    return max(residuals.items(), key=lambda item: (abs(item[1]), item[0]))


# REPORT
def _gated(comparisons):
    return gate([(comparison.name, comparison.predicted, comparison.direct, comparison.kind)
                 for comparison in comparisons])


def _describe(comparison):
    return (f"{comparison.name}: predicted {comparison.predicted:.4g} ps, direct {comparison.direct:.4g} ps, "
            f"error {comparison.error:+.4g} ps ({comparison.relative:+.2%})")


def write_fits(path, fits, comparisons):
    by_table = {}
    for comparison in comparisons:
        by_table.setdefault((comparison.table, comparison.point), []).append(comparison)
    kink_columns = [f"{name}_{temperature:g}c" for temperature in KINK_TEMPERATURES
                    for name in ("boundary_v", "jump", "slope_ratio", "crossed")]
    header = ["table", "kind", "transition_ps", "load_ff", "alpha", "m", "va_v", "c_ps", "K", "simple_on_bound", "A",
              "b_per_v",
              *kink_columns, "worst_training_pct", "worst_training_condition", "worst_error_ps", "worst_error_pct",
              "worst_condition", "failure"]
    with files.replacing(path, newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for entry in fits:
            row = [entry.table, entry.kind, *entry.point]
            if entry.fit is None:
                writer.writerow(row + [""] * (len(header) - len(row) - 1) + [entry.failure])
                continue
            upper, lower = entry.fit.alpha_power, entry.fit.subthreshold
            row += [upper.alpha, upper.m, upper.va, upper.c, upper.K, "; ".join(entry.fit.simple.on_bound)]
            row += [lower.A, lower.b] if lower is not None else ["", ""]
            for temperature in KINK_TEMPERATURES:
                kink = entry.kinks[temperature]
                row += [kink.supply, kink.jump, kink.slope_ratio, kink.crossed]
            condition, residual = worst_residual(entry.fit.residuals)
            row += [100 * residual, planning.condition_name(condition)]
            own = by_table.get((entry.table, entry.point), [])
            if own:
                found = next(comparison for comparison in own if comparison.name == _gated(own).worst.name)
                row += [found.error, 100 * found.relative, planning.condition_name(found.condition)]
            else:
                row += ["", "", ""]
            writer.writerow(row + [""])


ROLES = ("gated", "refused", "simple", "band")


def write_gate(path, groups):
    """Every comparison with its role, from (role, comparisons) pairs. Only the gated rows are judged;
    the others carry their bound and miss for reading."""
    with files.replacing(path, newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["role", "table", "kind", "transition_ps", "load_ff", "vdd_v", "temp_c", "form",
                         "predicted_ps", "direct_ps", "error_ps", "error_pct", "bound_ps", "missed"])
        for role, comparisons in groups:
            if role not in ROLES:
                raise ValueError(f"role {role!r} is none of {', '.join(ROLES)}")
            for comparison in comparisons:
                limit = bound(comparison.kind, comparison.direct)
                writer.writerow([role, comparison.table, comparison.kind, *comparison.point, *comparison.condition,
                                 comparison.form, comparison.predicted, comparison.direct, comparison.error,
                                 100 * comparison.relative, limit, abs(comparison.error) > limit])


def delay_gate(plan, comparisons, served):
    """Lines of the delay and slew gate at the served kept-out conditions, and whether it passed.

    The gate passes only when every table of every point was compared at every served condition
    and none missed its bound, so a failed run or fit at a kept-out condition fails it."""
    expected = {(table, point, condition) for table in planning.TABLES for point in plan.points
                for condition in served}
    compared = {(comparison.table, comparison.point, comparison.condition) for comparison in comparisons}
    lacking = expected - compared
    conditions = sorted({condition for _, _, condition in compared})
    points = sorted({point for _, point, _ in compared})
    lines = [f"gate: compared at {len(conditions)} of {len(served)} kept-out conditions in the served range ("
             + (", ".join(planning.condition_name(condition) for condition in conditions) or "none")
             + f") and {len(points)} of {len(plan.points)} points"]
    passed = False
    if comparisons:
        verdict = _gated(comparisons)
        found = next(comparison for comparison in comparisons if comparison.name == verdict.worst.name)
        passed = verdict.passed and not lacking
        lines.append(f"gate: {verdict.count} of {len(expected)} comparisons at {len(served)} kept-out conditions "
                     f"in the served range, {verdict.misses} past their bound")
        lines.append(f"worst: {_describe(found)}, bound {verdict.worst.bound:.4g} ps, {found.form} form")
        missed = {}
        for comparison in comparisons:
            if abs(comparison.error) > bound(comparison.kind, comparison.direct):
                name = f"{planning.condition_name(comparison.condition)} {comparison.form}"
                missed[name] = missed.get(name, 0) + 1
        if missed:
            lines.append("past their bound: " + ", ".join(f"{name} {count}" for name, count in sorted(missed.items())))
    else:
        lines.append(f"gate: nothing compared of {len(expected)} comparisons")
    if lacking:
        by_condition = {}
        for _, _, condition in lacking:
            by_condition[condition] = by_condition.get(condition, 0) + 1
        lines.append("gate: FAIL, not compared: " + ", ".join(
            f"{planning.condition_name(condition)} ({count} of {len(planning.TABLES) * len(plan.points)} tables)"
            for condition, count in sorted(by_condition.items())))
    return lines, passed


def _past(comparisons):
    return sum(abs(comparison.error) > bound(comparison.kind, comparison.direct) for comparison in comparisons)


def planned(arguments):
    """(plan, vth, k) of a command's profile, checked against the device thresholds, or None after
    printing why the thresholds could not be extracted."""
    plan = planning.load(arguments.profile)
    try:
        thresholds = extract(arguments.jobs)
    except ThresholdError as error:
        print(f"unsure: device thresholds: {error}", file=sys.stderr)
        return None
    vth, k = thresholds.vth, thresholds.k
    print(f"device thresholds: Vth {vth:.4f} V at 25 C, k {k * 1e3:.3f} mV/K")
    planning.check(plan, vth, k)
    return plan, vth, k


def scale(arguments):
    started = time.time()
    found = planned(arguments)
    if found is None:
        return 2
    plan, vth, k = found

    # A use that the plan cannot serve is refused before the campaign.
    chosen = uses.named_uses() + ([uses.asked_use(arguments.vdd, arguments.temp)] if arguments.vdd is not None else [])
    try:
        uses.check_uses(plan, chosen, vth, k)
    except RefusedError as error:
        print(f"unsure: {error}", file=sys.stderr)
        return 2

    job = Campaign(plan, vth, k, arguments.jobs)
    job.prepare()
    job.measure()
    figures = job.figures()
    for line in job.summary():
        print(line)

    # FITS AND GATE
    fits = fit_tables(plan, vth, k, figures)
    failures = [f"fit failed: {entry.name}: {entry.failure}" for entry in fits if entry.failure]
    served = [condition for condition in plan.kept_out if not planning.refused(plan, condition, vth, k)]
    refused = [condition for condition in plan.kept_out if planning.refused(plan, condition, vth, k)]
    comparisons, missing = compare(plan, fits, figures, served)
    failures += [f"not compared: {line}" for line in missing]
    fitted = sum(entry.fit is not None for entry in fits)
    print(f"fits: {fitted} of {len(fits)} point tables at {len(plan.training)} training conditions")
    gated, passed = delay_gate(plan, comparisons, served)
    for line in gated:
        print(line)

    # REFUSED RANGE
    measured_at = {"refused": {}, "band": {}}  # by temperature, the measured errors there
    rejected = []
    for condition in refused:
        low, high = planning.band_edges(condition[1], vth, k)
        own, missing = compare(plan, fits, figures, [condition])
        failures += [f"refused point not compared: {line}" for line in missing]
        rejected += own
        found = worst(own)
        measured = (f"subthreshold worst {found.relative:+.2%} ({found.table} {planning.point_name(found.point)}), "
                    f"{_past(own)} of {len(own)} tables past their bound" if found else "compared at no table")
        measured_at["refused"].setdefault(condition[1], []).append(f"{planning.condition_name(condition)} {measured}")
        print(f"refused range below {high:.4f} V at {condition[1]:g} C (subthreshold form up to {low:.4f} V), "
              f"not gated: {planning.condition_name(condition)} {measured}")

    # NOT GATED
    simple, _ = compare(plan, fits, figures, served, model="simple")
    found = worst(simple)
    if found:
        print(f"simple model (Va at Vth, c = 0), not gated: worst error {found.relative:+.2%} over {len(simple)} "
              f"comparisons, {_describe(found)}")
    bounded = [entry for entry in fits if entry.fit is not None and entry.fit.simple.on_bound]
    print(f"simple model fits on a bound, not gated: {len(bounded)} of {fitted}"
          + "".join(f"; {entry.name} ({', '.join(entry.fit.simple.on_bound)})" for entry in bounded))
    banded = []
    for condition in plan.band:
        low, high = planning.band_edges(condition[1], vth, k)
        both, missing = compare(plan, fits, figures, [condition], model="both")
        failures += [f"band point not compared: {line}" for line in missing]
        banded += both
        parts = []
        for form in ("alpha-power", "subthreshold"):
            own = [comparison for comparison in both if comparison.form == form]
            found = worst(own)
            parts.append(f"{form} worst {found.relative:+.2%} ({found.table} {planning.point_name(found.point)}, "
                         f"defined at {len(own)} of {fitted} tables)" if found else f"{form} defined at no table")
        measured_at["band"].setdefault(condition[1], []).append(f"{planning.condition_name(condition)} "
                                                                + ", ".join(parts))
        print(f"band point {planning.condition_name(condition)}, band {low:.4f} to {high:.4f} V, not gated: "
              + ", ".join(parts))

    # FILES
    folder = kit.BUILD / "scaling" / plan.name
    folder.mkdir(parents=True, exist_ok=True)
    write_fits(folder / "fits.csv", fits, comparisons)
    write_gate(folder / "gate.csv", [("gated", comparisons), ("refused", rejected), ("simple", simple),
                                     ("band", banded)])
    for name in ("fits.csv", "gate.csv"):
        path = folder / name
        print(f"wrote {path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path}")

    # CONSTRAINTS
    constraints_passed = True
    if plan.constraint_point:
        # A settled reference at a condition is first sized by the delay ratio that the window guess
        # expects against 0.70 V at the same temperature.
        def guess(condition):
            return delay_scale(*condition, vth, k) / delay_scale(constraints.SIZED_AT, condition[1], vth, k)

        lines, constraints_passed, _, _ = constraints.run(plan, vth, k, arguments.jobs, guess)
        for line in lines:
            print(line)
    else:
        print(f"constraints: the plan {plan.name} names no constraint point, so setup and hold are not run")

    # SCALED LIBRARIES
    # A library is written only from fits whose gate passed.
    written = True
    if not (passed and constraints_passed):
        print("scaled libraries not written: a gate above missed")
        written = False
    else:
        figures, missing, counts = uses.capacitances(plan, chosen, lambda condition: window_ratio(condition, vth, k),
                                                     arguments.jobs)
        print(f"use capacitance runs: {counts.get('simulated', 0)} simulated, {counts.get('cached', 0)} read from "
              f"cache, {counts.get('failed', 0)} failed")
        failures += [f"use capacitance failed: {name} {line}" for name, lines in missing.items() for line in lines]
        measured = {role: {temperature: "; ".join(texts) for temperature, texts in by_temperature.items()}
                    for role, by_temperature in measured_at.items()}
        lines, _, written = uses.write_uses(plan, chosen, fits, figures, vth, k, measured, missing)
        for line in lines:
            print(line)

    for line in failures:
        print(line)
    failed = (any(run.failure for run in job.runs) or failures or not passed or not constraints_passed
              or not written)
    print(f"scale: {'FAIL' if failed else 'PASS'} in {time.time() - started:.0f} s")
    return 1 if failed else 0
