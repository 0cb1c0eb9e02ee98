"""Scaled libraries at the named uses and at any asked condition, from the fits of `unsure scale`."""

from dataclasses import dataclass

from .. import kit
from ..liberty.read import read_library
from ..measure import capacitance
from ..spice.pool import drive
from . import plan as planning
from .forms import feeds
from .library import (RefusedError, ScaledError, condition_status, conditions_name, scaled_cell,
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
    """None or "extrapolated", from the delay and slew form, which every table of a scaled library
    comes from. A refused condition raises RefusedError, with the errors measured where that kind
    of refusal lies: `measured` maps "band" and "refused" to a text."""
    measured = measured or {}
    form = feeds("delay", *use.condition, vth, k)
    text = measured.get("band") if form is None else measured.get("refused")
    return condition_status("delay", *use.condition, plan.training, vth, k, text, cell=plan.cell)


def check_uses(plan, chosen, vth, k):
    """Refuses, before any run, a use that the plan cannot serve, as RefusedError."""
    for use in chosen:
        try:
            status_of(plan, use, vth, k)
        except RefusedError as error:
            raise RefusedError(f"{use.name} at {planning.condition_name(use.condition)}: {error}. The errors "
                               f"measured at the plan's band and refused points are printed by a run of "
                               f"unsure scale --profile {plan.name}") from None


def capacitances(plan, uses, window_ratio, workers):
    """Pin capacitances of the plan's cell at each use, run with the tt models there and windows
    `window_ratio(condition)` times the shipped ones, as
    ({use name: {pin: {"rise": [...], "fall": [...]}}}, {use name: failed runs}, counts)."""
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
    figures, failures = {}, {}
    for use in uses:
        pins = {}
        for pin, states in found[use.name].items():
            failed = [f"{pin} capacitance in {state}: {entry['failure']}" for state, entry in states.items()
                      if "failure" in entry]
            if failed:
                failures.setdefault(use.name, []).extend(failed)
                continue
            pins[pin] = {"rise": [entry["rise_capacitance"] for entry in states.values()],
                         "fall": [entry["fall_capacitance"] for entry in states.values()]}
        figures[use.name] = pins
    return figures, failures, counts


def write_uses(plan, uses, fits, figures, vth, k, measured=None, failed_runs=None):
    """One scaled library a use, as (lines, paths, all written). A use that cannot be written fails
    by name, and a use where a run failed is refused with that run named. `measured` maps "band" and
    "refused" to the errors measured there, by temperature. The scaled libraries hold no constraint
    table, because setup and hold are fitted at one point only."""
    corner = kit.corner("tt")
    shipped = read_library(corner.liberty)
    cell = shipped.cell(kit.full_name(plan.cell))
    by_table = {(entry.table, entry.point): entry.fit for entry in fits if entry.fit is not None}
    lines, paths, failed = [], [], False
    for use in uses:
        where = f"{use.name} at {planning.condition_name(use.condition)}"
        runs = (failed_runs or {}).get(use.name, [])
        if runs:
            lines.append(f"scaled library not written: {where}: refused, {len(runs)} runs at the condition failed, "
                         f"first {runs[0]}")
            failed = True
            continue
        try:
            texts = {role: by_temperature.get(use.temperature)
                     for role, by_temperature in (measured or {}).items()}
            status = status_of(plan, use, vth, k, texts)
            group = scaled_cell(cell, kit.lef_area(plan.cell), by_table, plan.grid, *use.condition,
                                figures[use.name], (), plan.arc)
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
