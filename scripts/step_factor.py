"""Searches a sample of constraint and pulse width points at tt with the maximum step of every run
scaled by one factor, and prints each value and the CPU of each measurement. Run it once for each
factor with an UNSURE_BUILD of its own, so that no run is read from another factor's cache:

    UNSURE_BUILD=/tmp/step-4 python scripts/step_factor.py 4 6
"""

import argparse
import sys
import time

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import constraint, stimulus
from unsure.measure.constraint import Point
from unsure.measure.gate import GateConstraint
from unsure.measure.pulse import PulsePoint, PulseWidth, pulse_states
from unsure.spice.pool import Job, Search, drive

CORNER = "tt"


class Scaled:
    """A plan whose runs take `factor` times its own maximum step."""

    def __init__(self, plan, factor):
        self.plan, self.factor = plan, factor

    def __getattr__(self, name):
        return getattr(self.plan, name)

    def job(self, *arguments, **keywords):
        job = self.plan.job(*arguments, **keywords)
        params = dict(job.params)
        params["tmax"] *= self.factor
        return Job(**{**job.__dict__, "params": tuple(sorted(params.items())), "tmax": params["tmax"]})


def cell_of(name):
    corner = kit.corner(CORNER)
    library = read_library(corner.liberty)
    return corner, library, library.cell(kit.full_name(name))


# PLANS
def flop(name, pin, timing_type):
    corner, library, cell = cell_of(name)
    clock = next(timing for timing in cell.timings() if timing.timing_type in ("rising_edge", "falling_edge"))
    timings = [timing for timing in cell.timings() if timing.timing_type == timing_type and timing.pin == pin]
    timing = ([timing for timing in timings if timing.when] or timings)[0]
    levels = stimulus.legal_states(cell, timing)[0]
    return corner, timing, constraint.FlopConstraint(library, cell, corner, kit.prepare_netlist(name), pin, clock,
                                                     levels, timing_type)


def latch(name, timing_type):
    corner, library, cell = cell_of(name)
    timing = next(timing for timing in cell.timings() if timing.timing_type == timing_type)
    data = next(timing for timing in cell.timings() if timing.timing_type == "combinational" and timing.related_pin == "D")
    return corner, timing, constraint.LatchConstraint(library, cell, corner, kit.prepare_netlist(name), "D", data,
                                                      timing_type)


def gate(timing_type):
    corner, library, cell = cell_of("ICGx2")
    clock = next(timing for timing in cell.timings() if timing.timing_type == "combinational" and not timing.when)
    enable = next(timing for timing in cell.timings()
                  if timing.pin == "ENA" and timing.timing_type == timing_type and timing.when)
    return corner, enable, GateConstraint(library, cell, corner, kit.prepare_netlist("ICGx2"), "ENA", clock,
                                          enable.when)


def pulse(name, table_name):
    corner, library, cell = cell_of(name)
    timing = cell.timings("min_pulse_width")[0]
    levels = pulse_states(cell, timing, table_name)[0]
    return corner, timing, PulseWidth(library, cell, corner, kit.prepare_netlist(name), timing, table_name, levels)


# SEARCHES
def constraint_search(corner, timing, plan, point, table_name):
    deck = plan.deck(point)
    reference = plan.reference_point(point, [5.0, 320.0], [5.0, 320.0])
    same = (reference.kind, reference.edge) == (point.kind, point.edge)
    settled, ratio = yield from constraint.reference(plan, deck if same else plan.deck(reference), reference,
                                                     corner.vdd, corner.vdd)
    seed = float(timing.tables[table_name].at(point.data_slew, point.clock_slew))
    return (yield from constraint.search(plan, deck, point, corner.vdd, settled, ratio, seed))


def pulse_search(corner, timing, table_name, plan, transition):
    deck = plan.deck()
    point = PulsePoint(plan.polarity, transition)
    settled, ratio = None, 1.0
    if plan.settles:
        settled, ratio = yield from constraint.reference(plan, deck, point, corner.vdd, corner.vdd)
    seed = float(timing.tables[table_name].at(transition))
    return (yield from constraint.search(plan, deck, point, corner.vdd, settled, ratio, seed))


def sample(factor):
    """(label, search) of every point of the sample."""
    searches = []
    for data, clock in [(5.0, 5.0), (80.0, 80.0), (320.0, 320.0), (5.0, 320.0), (320.0, 5.0)]:
        corner, timing, plan = flop("SDFHx1", "D", "setup_rising")
        searches.append((f"SDFHx1 D setup rise {data:g}/{clock:g}", corner, constraint_search(
            corner, timing, Scaled(plan, factor), Point("setup", "rise", data, clock), "rise_constraint")))
    for data, clock in [(5.0, 5.0), (320.0, 320.0)]:
        for label, (corner, timing, plan), point, table_name in [
                ("DFFLQx4 D hold fall", flop("DFFLQx4", "D", "hold_falling"), Point("hold", "fall", data, clock),
                 "fall_constraint"),
                ("DLLx1 D setup rise", latch("DLLx1", "setup_rising"), Point("setup", "rise", data, clock),
                 "rise_constraint"),
                ("DLLx1 D hold fall", latch("DLLx1", "hold_rising"), Point("hold", "fall", data, clock),
                 "fall_constraint"),
                ("ICGx2 ENA setup rise", gate("setup_rising"), Point("setup", "rise", data, clock),
                 "rise_constraint")]:
            searches.append((f"{label} {data:g}/{clock:g}", corner,
                             constraint_search(corner, timing, Scaled(plan, factor), point, table_name)))
    for transition in (5.0, 320.0):
        for label, name, table_name in [("DLLx1 pulse low", "DLLx1", "fall_constraint"),
                                        ("DFFHQNx1 pulse high", "DFFHQNx1", "rise_constraint"),
                                        ("ICGx2 pulse high", "ICGx2", "rise_constraint")]:
            corner, timing, plan = pulse(name, table_name)
            searches.append((f"{label} {transition:g}", corner,
                             pulse_search(corner, timing, table_name, Scaled(plan, factor), transition)))
    return searches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("factor", type=float)
    parser.add_argument("workers", type=int)
    arguments = parser.parse_args(argv)
    searches = sample(arguments.factor)
    started = time.time()
    results, counts = drive([Search(corner.name, constraint.guarded(steps)) for _, corner, steps in searches],
                            arguments.workers)
    failed = 0
    for (label, _, _), (value, error) in zip(searches, results):
        print(f"{arguments.factor:g}\t{label}\t{'' if value is None else f'{value:.3f}'}\t{error or ''}")
        failed += value is None
    for kind, (runs, points, cpu) in sorted(counts["cost"].items()):
        print(f"{kind}: {runs} runs, {points} time points, {cpu:.1f} CPU s")
    print(f"wall {time.time() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
