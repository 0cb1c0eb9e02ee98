"""Scaled libraries at the named uses and at any asked condition, from the fits of `unsure scale`."""

from dataclasses import dataclass

from .. import kit
from ..liberty.read import read_library
from ..liberty.tables import Table
from ..measure import capacitance
from ..spice.pool import drive
from . import plan as planning
from .library import (EXTRAPOLATED, RefusedError, ScaledError, condition_status, conditions_name, scaled_cell,
                      write_scaled)


@dataclass(frozen=True)
class Use:
    corner: str               # a named use, or tt_ and the operating conditions' name
    supply: float
    temperature: float

    @property
    def name(self):
        return f"unsure_seq_r_{self.corner}"

    @property
    def condition(self):
        return (self.supply, self.temperature)


def named_uses():
    return [Use(corner.name, corner.vdd, corner.temp) for corner in kit.corners(kit.USES)]


def asked_use(supply, temperature):
    return Use(f"tt_{conditions_name(supply, temperature).lower()}", supply, temperature)


def status_of(plan, use, vth, k, measured=None):
    """None or "extrapolated", from the delay and slew form and, where the plan has them, the
    constraint form. A refused condition raises RefusedError, with `measured` in its message."""
    marks = [condition_status("delay", *use.condition, plan.training, vth, k, measured, cell=plan.cell)]
    if plan.constraint_training:
        marks.append(condition_status("constraint", *use.condition, plan.constraint_training, vth, k, measured))
    return EXTRAPOLATED if EXTRAPOLATED in marks else None


def capacitances(plan, uses, window_ratio, workers):
    """Pin capacitances of the plan's cell at each use, run with the tt models there and windows
    `window_ratio(condition)` times the shipped ones, as
    ({use name: {pin: {"rise": [...], "fall": [...]}}}, failures, counts)."""
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell(kit.full_name(plan.cell))
    timing, = [timing for timing in cell.timings(plan.arc) if not timing.when]
    netlist = kit.prepare_netlist(plan.cell)
    found, searches = {}, []
    for use in uses:
        at = kit.Corner("tt", "tt", use.supply, use.temperature, shipped=False)
        found[use.name] = {}
        searches += capacitance.searches(library, cell, at, netlist, kit.ports(netlist, cell.name), timing,
                                         found[use.name], window_ratio(use.condition))
    _, counts = drive(searches, workers, "use capacitances")
    figures, failures = {}, []
    for use in uses:
        pins = {}
        for pin, states in found[use.name].items():
            failed = [f"{use.name} {pin} {state}: {entry['failure']}" for state, entry in states.items()
                      if "failure" in entry]
            if failed:
                failures += failed
                continue
            pins[pin] = {"rise": [entry["rise_capacitance"] for entry in states.values()],
                         "fall": [entry["fall_capacitance"] for entry in states.values()]}
        figures[use.name] = pins
    return figures, failures, counts


def constraint_groups(cell, fits, supply, temperature):
    """(timing, {rise_constraint: Table}) of each fitted setup and hold group, on its one point."""
    groups = []
    for entry in fits:
        timing_type = {"setup": "setup_rising", "hold": "hold_rising"}[entry.kind]
        timings = [timing for timing in cell.timings(timing_type) if not timing.when]
        if len(timings) != 1:
            raise ScaledError(f"{cell.name}: {len(timings)} {timing_type} groups without when, not one")
        shipped = timings[0].tables["rise_constraint"]
        data, clock = entry.point
        value = float(entry.fit.value(supply, temperature))
        table = Table("rise_constraint", shipped.template, shipped.variables, [data], [clock], [[value]])
        groups.append((timings[0], {"rise_constraint": table}))
    return groups


def write_uses(plan, uses, fits, constraint_fits, figures, vth, k, measured=None):
    """One scaled library a use, as (lines, paths, all written). A use that cannot be written fails
    by name. `measured` gives, by temperature, the errors measured where a condition is refused."""
    corner = kit.corner("tt")
    shipped = read_library(corner.liberty)
    cell = shipped.cell(kit.full_name(plan.cell))
    by_table = {(entry.table, entry.point): entry.fit for entry in fits if entry.fit is not None}
    lines, paths, failed = [], [], False
    for use in uses:
        where = f"{use.name} at {planning.condition_name(use.condition)}"
        try:
            status = status_of(plan, use, vth, k, (measured or {}).get(use.temperature))
            constraints = constraint_groups(cell, constraint_fits, *use.condition)
            group = scaled_cell(cell, kit.lef_area(plan.cell), by_table, plan.grid, *use.condition,
                                figures[use.name], constraints, plan.arc)
            path = write_scaled(kit.BUILD / "lib" / use.corner / f"{use.name}.lib", use.name, shipped,
                                *use.condition, [group], status, f"profile {plan.name}, commit {kit.commit()}")
        except (RefusedError, ScaledError) as error:
            lines.append(f"scaled library not written: {where}: {error}")
            failed = True
            continue
        paths.append(path)
        shown = path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path
        lines.append(f"wrote {shown} ({where}{', ' + status if status else ''})")
    return lines, paths, not failed
