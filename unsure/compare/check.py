"""Use case 1: every measured point of a profile against the shipped table it re-measures."""

import time

import pandas

from .. import files, kit
from ..characterize import Characterization
from ..liberty.read import read_library
from ..measure.delay_tables import DELAY_TABLES
from ..measure.pulse_tables import PULSE_TYPE
from ..measure.tables import cell_name
from ..profile import Profile
from .findings import Compared, FindingsError, summary, write

FOLDER = "findings"
CLASSES = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold",
           PULSE_TYPE: "pulse width"}


class CheckError(ValueError):
    pass


def arc_class(cell, timing):
    if timing.timing_type in CLASSES:
        return CLASSES[timing.timing_type]
    if timing.timing_type in ("rising_edge", "falling_edge"):
        return "clock to output"
    related = cell.pins.get(timing.related_pin)
    if related is None:
        raise CheckError(f"{cell.name}: {timing.label} names no pin {timing.related_pin}")
    return "clock to output" if related.clock else "data to output"


def _kind(timing, table_name):
    if table_name in DELAY_TABLES:
        return "delay" if table_name.startswith("cell_") else "slew"
    return "pulse" if timing.timing_type == PULSE_TYPE else "constraint"


def _compared(corner, library, cell, timing, table_name, measured, states):
    if table_name not in timing.tables:
        raise CheckError(f"{cell.name}/{corner.name} {timing.label}: measured {table_name} has no shipped table")
    return Compared(cell_name(cell), corner.name, timing.label, arc_class(cell, timing), table_name,
                    _kind(timing, table_name), timing.tables[table_name], measured,
                    {key: values for key, values in states.items() if len(values) > 1},
                    library.time_scale / 1e-12)


def gather(job, libraries):
    """(compared tables, problems) of a measured characterisation, with the shipped library of each
    corner by name. A table with a failed point is a problem, never a table compared on fewer points."""
    compared, problems = [], []

    # DELAY AND TRANSITION
    for arc in job.arcs:
        library = libraries[arc.corner.name]
        where = f"{arc.cell.name}/{arc.corner.name} {arc.timing.label}"
        if arc.failures or not arc.complete():
            problems.append(f"{where}: {len(arc.failures)} failed points, "
                            f"{len(arc.index_1) * len(arc.index_2) - len(arc.points)} without a figure")
            continue
        for name in arc.tables:
            measured = {key: figures[name] for key, figures in arc.points.items()}
            # A side state's transition is written with its delay, so the states are compared on delays only.
            states = {} if name not in ("cell_rise", "cell_fall") else {
                key: [figures[name] for figures in runs if figures.get(name) is not None]
                for key, runs in arc.states.items()}
            compared.append(_compared(arc.corner, library, arc.cell, arc.timing, name, measured, states))

    # SETUP AND HOLD
    # A timing group measured in several side states is compared through its derived worst, whose
    # covering tables give the states.
    groups = {}
    for table in job.constraints:
        groups.setdefault((id(table.timing), table.name), []).append(table)
    for tables in groups.values():
        derived = [table for table in tables if table.covering]
        table = derived[0] if derived else tables[0]
        if len(tables) > 1 and not derived:
            problems.append(f"{table.cell.name}/{table.corner.name} {table.timing.label} {table.name}: "
                            f"{len(tables)} measured tables and no derived worst")
            continue
        where = f"{table.cell.name}/{table.corner.name} {table.timing.label} {table.name}"
        if not table.complete():
            problems.append(f"{where}: {len(table.failures)} failed points")
            continue
        states = {key: [other.values[key] for other in table.covering if key in other.values]
                  for key in table.values}
        compared.append(_compared(table.corner, libraries[table.corner.name], table.cell, table.timing, table.name,
                                  dict(table.values), states))

    # PULSE WIDTH
    for table in job.pulse_tables:
        where = f"{table.cell.name}/{table.corner.name} {table.timing.label} {table.name}"
        if not table.complete():
            problems.append(f"{where}: {len(table.failures)} failed points")
            continue
        measured = {(x,): max(table.values[(plan.state, x)] for plan in table.plans) for x in table.index_1}
        states = {(x,): [table.values[(plan.state, x)] for plan in table.plans] for x in table.index_1}
        compared.append(_compared(table.corner, libraries[table.corner.name], table.cell, table.timing, table.name,
                                  measured, states))
    return compared, problems


def check(arguments):
    profile = Profile.load(arguments.profile)
    cells = arguments.cell or profile.cells
    unknown = [name for name in cells if name not in profile.cells]
    if unknown:
        raise CheckError(f"profile {profile.name} holds no cell {', '.join(unknown)}")
    started = time.time()
    job = Characterization(profile, arguments.jobs, arguments.corners, cells)
    job.plan()
    job.measure()
    tables, problems = gather(job, {corner.name: read_library(corner.liberty) for corner in job.corners})

    folder = kit.BUILD / FOLDER
    rows = []
    for corner in job.corners:
        for name in cells:
            if corner.name not in profile.corners_of(name):
                continue
            chosen = [table for table in tables if table.corner == corner.name and table.cell == name]
            if not chosen:
                problems.append(f"{name}/{corner.name}: no table measured")
                continue
            try:
                paths, judged = write(folder, name, corner.name, chosen)
                found = summary(chosen, judged)
            except FindingsError as error:
                problems.append(str(error))
                continue
            rows += found
            counts = pandas.Series([row["verdict"] for row in found]).value_counts()
            print(f"{corner.name} {name}: {len(found)} tables, "
                  + ", ".join(f"{count} {label}" for label, count in sorted(counts.items()))
                  + f"; {', '.join(str(_shown(path)) for path in paths if path.suffix == '.md')}")
        listing = folder / corner.name / "tables.csv"
        listing.parent.mkdir(parents=True, exist_ok=True)
        corner_rows = [row for row in rows if row["corner"] == corner.name]
        if corner_rows:
            with files.replacing(listing) as stream:
                pandas.DataFrame(corner_rows).to_csv(stream, index=False)

    counts = job.counts
    print(f"runs: {counts['simulated']} simulated, {counts['cached']} read from cache, {counts['failed']} failed, "
          f"in {time.time() - started:.0f} s with {counts.get('workers', 0)} workers")
    for line in counts["failures"]:
        print(f"failed run: {line}")
    for line in counts.get("resized", []):
        print(f"run halted or unfinished, its point run again with other sizes: {line}")
    for line in problems:
        print(f"not compared: {line}")
    return 1 if problems or counts["failed"] else 0


def _shown(path):
    return path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path
