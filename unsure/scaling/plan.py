import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .forms import (ALPHA_POWER_PARAMETERS, BAND_V, EDGE_CELSIUS, EDGE_V, SUBTHRESHOLD_PARAMETERS, PlanError, feeds,
                    lowest_served, split, threshold_at)

PROFILES = kit.ROOT / "profiles"
TABLES = {"cell_rise": "delay", "rise_transition": "slew", "cell_fall": "delay", "fall_transition": "slew"}
ARCS = ("rising_edge", "falling_edge")
KEYS = {"cell", "arc", "index_1", "index_2", "extra_points", "training", "kept_out", "band",
        "constraint_point", "constraint_training", "constraint_kept_out"}
ROLES = ("training", "kept_out", "band")
CONSTRAINT_ROLES = ("constraint_training", "constraint_kept_out")
TRAINING_ROLES = ("training", "constraint_training")


@dataclass(frozen=True)
class Plan:
    name: str
    cell: str
    arc: str                  # timing type of the clock-to-output group
    points: tuple             # (transition ps, load fF)
    training: tuple           # (supply V, temperature C)
    kept_out: tuple           # compared with the fits, never fitted
    band: tuple               # run and printed only
    constraint_point: tuple = ()              # (data transition ps, clock transition ps)
    constraint_training: tuple = ()
    constraint_kept_out: tuple = ()
    grid: tuple = ()                          # (index_1, index_2) of the written tables

    @property
    def conditions(self):
        return self.training + self.kept_out + self.band

    @property
    def constraint_conditions(self):
        return self.constraint_training + self.constraint_kept_out


def condition_name(condition):
    supply, temperature = condition
    return f"{supply:g} V {temperature:g} C"


def point_name(point):
    transition, load = point
    return f"{transition:g} ps {load:g} fF"


def constraint_point_name(point):
    data, clock = point
    return f"{data:g} ps {clock:g} ps"


# READING
def _number(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlanError(f"{where}: {what} {value!r} is not a number")
    return float(value)


def _numbers(value, what, where):
    if not isinstance(value, list) or not value:
        raise PlanError(f"{where}: {what} must list numbers, not {value!r}")
    return [_number(item, what, where) for item in value]


def _conditions(entries, role, where):
    """(supply, temperature) pairs of one role, from a list of {temp, vdd} tables."""
    if not isinstance(entries, list) or not entries:
        raise PlanError(f"{where}: {role} must list tables of temp and vdd, not {entries!r}")
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"temp", "vdd"}:
            raise PlanError(f"{where}: {role} entry {entry!r} is not a table of temp and vdd")
        temperature = _number(entry["temp"], f"{role} temp", where)
        for supply in _numbers(entry["vdd"], f"{role} vdd", where):
            if supply <= 0:
                raise PlanError(f"{where}: {role} supply {supply:g} V at {temperature:g} C is not positive")
            found.append((supply, temperature))
    return tuple(found)


def load(name):
    """The [scaling] table of a profile, by name in profiles/ or as a .toml path."""
    path = Path(name) if str(name).endswith(".toml") else PROFILES / f"{name}.toml"
    if not path.is_file():
        raise PlanError(f"profile missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from None
    where = f"{path} [scaling]"
    table = data.get("scaling")
    if not isinstance(table, dict):
        raise PlanError(f"{path}: no [scaling] table")
    missing = sorted(KEYS - {"extra_points", "constraint_point", *CONSTRAINT_ROLES} - set(table))
    if missing:
        raise PlanError(f"{where}: lacks {', '.join(missing)}")
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise PlanError(f"{where}: unknown keys {', '.join(unknown)}")

    cell, arc = table["cell"], table["arc"]
    if cell not in kit.FIRST_RELEASE:
        raise PlanError(f"{where}: cell {cell!r} is not among the cells of this release")
    if arc not in ARCS:
        raise PlanError(f"{where}: arc {arc!r} is none of {', '.join(ARCS)}")

    # POINTS
    transitions, loads = _numbers(table["index_1"], "index_1", where), _numbers(table["index_2"], "index_2", where)
    points = [(transition, load) for transition in transitions for load in loads]
    extras = table.get("extra_points", [])
    if not isinstance(extras, list):
        raise PlanError(f"{where}: extra_points must list pairs of a transition and a load, not {extras!r}")
    for extra in extras:
        pair = _numbers(extra, "extra point", where)
        if len(pair) != 2:
            raise PlanError(f"{where}: extra point {extra!r} is not a transition and a load")
        points.append(tuple(pair))
    for point in points:
        if min(point) <= 0:
            raise PlanError(f"{where}: point {point_name(point)} is not positive")
        if points.count(point) > 1:
            raise PlanError(f"{where}: point {point_name(point)} is planned twice")

    # CONDITIONS
    roles = {role: _conditions(table[role], role, where) for role in ROLES}
    listed = [condition for role in ROLES for condition in roles[role]]
    for condition in listed:
        if listed.count(condition) > 1:
            raise PlanError(f"{where}: condition {condition_name(condition)} is planned twice")

    # CONSTRAINTS
    # A plan runs setup and hold where it names their point and conditions, all three keys together.
    named = [key for key in ("constraint_point", *CONSTRAINT_ROLES) if key in table]
    constraint_point, constraints = (), {role: () for role in CONSTRAINT_ROLES}
    if named and len(named) != 1 + len(CONSTRAINT_ROLES):
        missing = sorted({"constraint_point", *CONSTRAINT_ROLES} - set(named))
        raise PlanError(f"{where}: constraint keys {', '.join(named)} without {', '.join(missing)}")
    if named:
        constraint_point = tuple(_numbers(table["constraint_point"], "constraint_point", where))
        if len(constraint_point) != 2 or min(constraint_point) <= 0:
            raise PlanError(f"{where}: constraint_point {table['constraint_point']!r} is not a positive data and "
                            "clock transition")
        constraints = {role: _conditions(table[role], role, where) for role in CONSTRAINT_ROLES}
        listed = [condition for role in CONSTRAINT_ROLES for condition in constraints[role]]
        for condition in listed:
            if listed.count(condition) > 1:
                raise PlanError(f"{where}: constraint condition {condition_name(condition)} is planned twice")

    # NAMED USES
    # The runs at a named use must judge points that no fit has seen, so no form may be trained there.
    by_role = roles | constraints
    for use in kit.corners(kit.USES):
        for role in TRAINING_ROLES:
            for supply, temperature in by_role[role]:
                if abs(supply - use.vdd) <= EDGE_V and abs(temperature - use.temp) <= EDGE_CELSIUS:
                    raise PlanError(f"{where}: {role} holds {condition_name((supply, temperature))}, the condition "
                                    f"of the named use {use.name}")

    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise PlanError(f"{path}: name {name!r} is not a profile name")
    return Plan(name, cell, arc, tuple(points), roles["training"], roles["kept_out"], roles["band"],
                constraint_point, constraints["constraint_training"], constraints["constraint_kept_out"],
                (tuple(sorted(transitions)), tuple(sorted(loads))))


# RANGES
# DFFHQNx1 delays and slews are served from Vth(T) + 0.07 V up only. Its subthreshold form, trained
# at 0.20, 0.25 and 0.275 V at 25 C and 0.15 and 0.20 V at 85 C, missed the gate at 0.225 V in the
# CI run: worst +13.99% at 25 C (fall_transition 80 ps 0.72 fF) and -11.43% at 85 C
# (fall_transition 5 ps 46.08 fF), 77 of 136 comparisons past their bound, against 60 in a run
# without the 0.275 V point. Its training residuals reach 16.2% on the transition tables. The form
# is still fitted and its errors at the refused conditions are printed.
SUBTHRESHOLD_REFUSED = frozenset({"DFFHQNx1"})


def band_edges(temperature, vth, k):
    """Supplies between which neither form serves, at one temperature."""
    low = threshold_at(vth, k, temperature)
    return low, low + BAND_V


def refused(plan, condition, vth, k):
    """Whether a condition lies in the subthreshold range of a cell whose range is refused."""
    return plan.cell in SUBTHRESHOLD_REFUSED and feeds("delay", *condition, vth, k) == "subthreshold"


def check(plan, vth, k):
    """Every training condition feeds one form, each form has enough of them, and no kept-out
    condition lies in the band, where every band condition must lie."""
    forms = {}
    for kind in sorted(set(TABLES.values())):
        upper, lower = split(plan.training, kind, vth, k)
        if len(upper) < ALPHA_POWER_PARAMETERS:
            raise PlanError(f"{kind} plan: {len(upper)} training conditions for the "
                            f"{ALPHA_POWER_PARAMETERS} parameters of the alpha-power form")
        forms[kind] = lower

    for condition in plan.kept_out:
        form = feeds("delay", *condition, vth, k)
        low, high = band_edges(condition[1], vth, k)
        if form is None:
            raise PlanError(f"kept-out condition {condition_name(condition)} lies in the band from {low:.4f} to "
                            f"{high:.4f} V, where neither form serves")
        if form == "subthreshold":
            for kind, lower in forms.items():
                if len(lower) < SUBTHRESHOLD_PARAMETERS:
                    raise PlanError(f"{kind} plan: kept-out condition {condition_name(condition)} needs the "
                                    f"subthreshold form, which has {len(lower)} training conditions for its "
                                    f"{SUBTHRESHOLD_PARAMETERS} parameters")

    for condition in plan.band:
        if feeds("delay", *condition, vth, k) is not None:
            low, high = band_edges(condition[1], vth, k)
            raise PlanError(f"band condition {condition_name(condition)} lies outside the band from {low:.4f} to "
                            f"{high:.4f} V")

    if plan.constraint_point:
        check_constraints(plan, vth, k)


def check_constraints(plan, vth, k):
    """Every constraint condition feeds the alpha-power form, which has enough training conditions."""
    if not plan.constraint_point or not plan.constraint_training or not plan.constraint_kept_out:
        raise PlanError("constraint plan: no constraint point, training or kept-out conditions")
    upper, _ = split(plan.constraint_training, "constraint", vth, k)
    if len(upper) < ALPHA_POWER_PARAMETERS:
        raise PlanError(f"constraint plan: {len(upper)} training conditions for the "
                        f"{ALPHA_POWER_PARAMETERS} parameters of the alpha-power form")
    for condition in plan.constraint_kept_out:
        if feeds("constraint", *condition, vth, k) != "alpha-power":
            lowest = lowest_served("constraint", condition[1], vth, k)
            raise PlanError(f"constraint plan: kept-out condition {condition_name(condition)} lies below "
                            f"{lowest:.4f} V, the lowest supply the constraint form serves")


def clock_to_output(cell, arc):
    """The one timing group of `arc` without `when`, with every table the plan fits."""
    timings = [timing for timing in cell.timings(arc) if not timing.when]
    if len(timings) != 1:
        raise PlanError(f"{cell.name}: {len(timings)} {arc} groups without when, not one")
    timing = timings[0]
    missing = [name for name in TABLES if name not in timing.tables]
    if missing:
        raise PlanError(f"{timing.label} has no {', '.join(missing)}")
    return timing
