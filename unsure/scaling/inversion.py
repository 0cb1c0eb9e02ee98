import csv
import dataclasses
import math
import time
from dataclasses import dataclass

import numpy
from scipy.optimize import brentq

from .. import files, kit
from ..liberty.read import read_library
from . import plan as planning
from .campaign import Campaign, fit_tables, planned
from .forms import FitError, PlanError, lowest_served

TABLES = ("cell_rise", "cell_fall")
COLD, HOT = 25.0, 85.0        # C, the difference is HOT minus COLD
TEMPERATURES = (COLD, HOT)
HIGHEST_V = 0.80              # top of the crossing search
GRID_STEP_V = 0.001
OFFSET_V = 0.05               # confirming supplies on each side of the crossing
NONE_SUPPLIES = (0.40, 0.80)  # confirming supplies where the fits never cross
FAIL = "inversion: FAIL"
OPPOSITE = "fitted and direct 85 C minus 25 C of opposite sign"   # printed by the sign comparison only
COLUMNS = ["table", "transition_ps", "load_ff", "crossing_v", "side", "vdd_v", "temp_c", "direct_ps", "fitted_ps",
           "direct_difference_ps", "fitted_difference_ps", "agrees", "failure"]

# PLAN FIGURES
# Runs and fits at 40 ps and 5.76 fF from the architecture, Use case 2, "Fitted forms". The direct
# 85 C minus 25 C difference changes sign between these supplies for both output edges.
PLAN_DIRECT_V = (0.55, 0.60)
PLAN_CROSSINGS = {("DFFHQNx1", "rising_edge", (40.0, 5.76)): {"cell_fall": 0.565, "cell_rise": 0.585}}


class InversionError(ValueError):
    pass


# CROSSING
@dataclass(frozen=True)
class Side:
    supply: float             # V, a confirming supply
    fitted: float = None      # ps, 85 C minus 25 C
    failure: str = None       # why the fits give no difference there


@dataclass(frozen=True)
class Crossing:
    supply: float             # V, None where the fits never cross
    sides: tuple              # Side below and above

    @property
    def supplies(self):
        """Confirming supplies where the fits give a difference."""
        return tuple(side.supply for side in self.sides if side.failure is None)


def difference(fit, supply):
    return fit.value(supply, HOT) - fit.value(supply, COLD)


def search_range(vth, k):
    """Lowest supply the alpha-power form serves at both temperatures, and the top of the search."""
    return max(lowest_served("delay", temperature, vth, k) for temperature in TEMPERATURES), HIGHEST_V


def grid(low, high):
    return numpy.linspace(low, high, math.ceil((high - low) / GRID_STEP_V) + 1)


def crossing(fit, vth, k):
    """Supply where the 25 C and 85 C fits cross, with the fitted difference at a confirming supply
    on each side. A fit crossing more than once raises InversionError."""
    low, high = search_range(vth, k)
    supplies = grid(low, high)
    signs = numpy.sign([difference(fit, supply) for supply in supplies])
    if not numpy.all(numpy.isfinite(signs)):
        raise InversionError(f"fitted difference is not a number between {low:.4f} and {high:.2f} V")

    # A node where the difference is exactly zero belongs to the sign change around it.
    brackets, previous = [], None
    for index, sign in enumerate(signs):
        if sign == 0:
            continue
        if previous is not None and sign != signs[previous]:
            brackets.append((supplies[previous], supplies[index]))
        previous = index
    if len(brackets) > 1:
        raise InversionError(f"fits cross {len(brackets)} times between {low:.4f} and {high:.2f} V, near "
                             + ", ".join(f"{start:.3f}" for start, _ in brackets) + " V")

    if not brackets:
        supply, confirming = None, NONE_SUPPLIES
    else:
        supply = brentq(lambda value: difference(fit, value), *brackets[0], xtol=1e-9)
        # Rounded to 1 mV, so that a refit that moves the crossing a little reads its runs from the cache.
        confirming = (round(supply - OFFSET_V, 3), round(supply + OFFSET_V, 3))
    sides = []
    for value in confirming:
        try:
            sides.append(Side(value, difference(fit, value)))
        except FitError as error:
            sides.append(Side(value, failure=f"no fitted difference: {error}"))
    return Crossing(supply, tuple(sides))


# JUDGEMENT
@dataclass(frozen=True)
class Confirmation:
    supply: float
    fitted: float             # ps, 85 C minus 25 C
    direct: float = None      # ps, 85 C minus 25 C
    failure: str = None

    @property
    def agrees(self):
        return self.failure is None and numpy.sign(self.direct) == numpy.sign(self.fitted)


def judge(name, found, directs):
    """Each confirming supply of `found` against its direct difference (ps, or a failure text),
    as (confirmations, failure lines)."""
    confirmations, failures = [], []
    for side in found.sides:
        supply, fitted = side.supply, side.fitted
        direct, failure = directs.get(supply), None
        if side.failure:
            failure = side.failure
        elif direct is None:
            failure = "no direct run"
        elif isinstance(direct, str):
            failure = direct
        elif not math.isfinite(direct):
            failure = f"direct difference {direct!r} is not a number"
        confirmation = Confirmation(supply, fitted, None if failure else float(direct), failure)
        confirmations.append(confirmation)
        if failure:
            failures.append(f"{FAIL} {name} at {supply:g} V: {failure}")
        elif not confirmation.agrees:
            failures.append(f"{FAIL} {name} at {supply:g} V: {OPPOSITE}, direct {direct:+.3f} ps, fitted "
                            f"{fitted:+.3f} ps")
    return confirmations, failures


def direct_difference(runs, table, supply):
    """Direct 85 C minus 25 C of one table at one supply, or the failure text."""
    figures = []
    for temperature in (HOT, COLD):
        condition = (supply, temperature)
        run = runs.get(condition)
        where = planning.condition_name(condition)
        if run is None:
            return f"no direct run at {where}"
        if run.failure or run.figures is None:
            return f"direct run at {where} failed: {run.failure or 'no figures'}"
        try:
            figures.append(float(run.figures[table]))
        except (KeyError, TypeError, ValueError):
            return f"direct run at {where} has no {table} figure"
    return figures[0] - figures[1]


# RUNS
def clock_to_output(plan):
    """(library, cell, timing) of the plan's clock-to-output group in the shipped tt library."""
    library = read_library(kit.corner("tt").liberty)
    cell = library.cell(kit.full_name(plan.cell))
    return library, cell, planning.clock_to_output(cell, plan.arc)


def centre_point(timing):
    """Middle transition and load of the shipped grid of a delay table."""
    table = timing.tables[TABLES[0]]
    axes = [list(table.index_1), list(table.index_2)]
    if any(len(axis) % 2 == 0 for axis in axes):
        raise PlanError(f"{timing.label}: a shipped grid of {len(axes[0])} by {len(axes[1])} has no centre point")
    return tuple(float(axis[len(axis) // 2]) for axis in axes)


def confirm(plan, point, conditions, vth, k, workers):
    """One run of `point` at each condition, as ({condition: PointRun}, counts): the conditions
    campaign of a plan that holds only those conditions and that point, so the runs are the
    campaign's own, window ladder included."""
    job = Campaign(dataclasses.replace(plan, points=(point,), training=tuple(conditions), kept_out=(), band=()),
                   vth, k, workers)
    job.prepare()
    job.measure()
    return {run.condition: run for run in job.runs}, job.counts


# REPORT
def _kinks(entry):
    return "; ".join(f"{temperature:g} C at {kink.supply:.4f} V, jump {kink.jump:+.1%}, slope ratio "
                     f"{kink.slope_ratio:.2f}{'' if kink.crossed else ', forms do not cross'}"
                     for temperature, kink in sorted(entry.kinks.items()))


def _rows(entry, found, confirmations, runs):
    rows = []
    for side, confirmation in zip(("below", "above"), confirmations):
        for temperature in TEMPERATURES:
            run = runs.get((confirmation.supply, temperature))
            direct = run.figures.get(entry.table) if run is not None and run.figures else None
            served = confirmation.fitted is not None
            rows.append([entry.table, *entry.point, "" if found.supply is None else found.supply, side,
                         confirmation.supply, temperature, "" if direct is None else direct,
                         entry.fit.value(confirmation.supply, temperature) if served else "",
                         "" if confirmation.direct is None else confirmation.direct,
                         confirmation.fitted if served else "", confirmation.agrees, confirmation.failure or ""])
    return rows


def write(path, rows):
    with files.replacing(path, newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def run(plan, vth, k, workers):
    """The crossing of the 25 C and 85 C fits of each delay table at the centre point, confirmed by
    direct runs. Returns the lines to print and whether every arc passed."""
    group = clock_to_output(plan)
    _, cell, timing = group
    point = centre_point(timing)
    if point not in plan.points:
        raise PlanError(f"{plan.name}: the centre point {planning.point_name(point)} of {cell.name} "
                        f"{timing.label} is not among the plan's points, so there is no fit to cross")

    # CAMPAIGN AND FITS
    job = Campaign(plan, vth, k, workers)
    job.prepare()
    job.measure()
    lines = job.summary()
    fits = fit_tables(dataclasses.replace(plan, points=(point,)), vth, k, job.figures())
    entries = [entry for entry in fits if entry.table in TABLES]
    low, high = search_range(vth, k)
    lines.append(f"inversion of {plan.cell} {timing.label} at {planning.point_name(point)}: 85 C minus 25 C fits "
                 f"searched from {low:.4f} to {high:.2f} V")

    # CROSSINGS
    failures, found, unfound = [], {}, {}
    for entry in entries:
        if entry.fit is None:
            unfound[entry.table] = f"fit failed: {entry.failure}"
            continue
        try:
            found[entry.table] = crossing(entry.fit, vth, k)
        except (InversionError, FitError) as error:
            unfound[entry.table] = str(error)

    # CONFIRMING RUNS
    conditions = sorted({(supply, temperature) for each in found.values() for supply in each.supplies
                         for temperature in TEMPERATURES})
    runs = {}
    if conditions:
        started = time.time()
        runs, counts = confirm(plan, point, conditions, vth, k, workers)
        lines.append(f"confirming runs: {counts.get('simulated', 0)} simulated, {counts.get('cached', 0)} read from "
                     f"cache, {counts.get('failed', 0)} failed, in {time.time() - started:.0f} s with "
                     f"{counts.get('workers', 0)} workers")

    # JUDGEMENT
    rows, plan_figures = [], PLAN_CROSSINGS.get((plan.cell, plan.arc, point), {})
    for entry in entries:
        name = f"{plan.cell} {entry.name}"
        if entry.table in unfound:
            failures.append(f"{FAIL} {name}: {unfound[entry.table]}")
            rows.append([entry.table, *entry.point] + [""] * (len(COLUMNS) - 4) + [unfound[entry.table]])
            continue
        each = found[entry.table]
        directs = {supply: direct_difference(runs, entry.table, supply) for supply in each.supplies}
        confirmations, missed = judge(name, each, directs)
        failures += missed
        rows += _rows(entry, each, confirmations, runs)

        where = "none" if each.supply is None else f"{each.supply:.4f} V"
        lines.append(f"{name}: fits cross at {where}, fitted 85 C minus 25 C "
                     + ", ".join(f"{side.fitted:+.3f} ps at {side.supply:g} V" if side.failure is None
                                 else f"none at {side.supply:g} V" for side in each.sides))
        for confirmation in confirmations:
            figure = (f"{confirmation.direct:+.3f} ps" if confirmation.failure is None
                      else f"failed ({confirmation.failure})")
            fitted = "none" if confirmation.fitted is None else f"{confirmation.fitted:+.3f} ps"
            lines.append(f"{name} at {confirmation.supply:g} V: direct 85 C minus 25 C {figure}, fitted {fitted}, "
                         f"{'same sign' if confirmation.agrees else 'not confirmed'}")
        lines.append(f"{name}: kink at the region boundary, {_kinks(entry)}")
        if entry.table in plan_figures:
            lines.append(f"{name}: in the plan, the direct runs change sign between {PLAN_DIRECT_V[0]:.2f} and "
                         f"{PLAN_DIRECT_V[1]:.2f} V and the fits cross at {plan_figures[entry.table]:.3f} V")

    # FILE
    folder = kit.BUILD / "scaling" / plan.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "inversion.csv"
    write(path, rows)
    lines.append(f"wrote {path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path}")
    # Failed points elsewhere in the campaign are printed by its summary and do not fail the inversion.
    return lines + failures, not failures and sorted(found) == sorted(TABLES)


def check(arguments):
    started = time.time()
    found = planned(arguments)
    if found is None:
        return 2
    plan, vth, k = found
    lines, passed = run(plan, vth, k, arguments.jobs)
    for line in lines:
        print(line)
    print(f"inversion check: {'PASS' if passed else 'FAIL'} in {time.time() - started:.0f} s")
    return 0 if passed else 1
