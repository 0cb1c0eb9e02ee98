"""Command line: unsure characterize and the project checks."""

import argparse
import math
import signal
import sys
import time

from . import files, kit
from .characterize import Characterization
from .liberty import write
from .liberty.read import LibertyError, read_library
from .profile import Profile, ProfileError
from .spice.ngspice import NgspiceError
from .spice.pool import default_workers, worker_count


class Terminated(BaseException):
    """SIGTERM or SIGINT, raised in the main thread so that every pool ends its workers on the way out."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


def _terminate(number, frame):
    # A second signal must not cut the clean-up of the first short.
    for name in (signal.SIGTERM, signal.SIGINT):
        signal.signal(name, signal.SIG_IGN)
    raise Terminated(number)


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{what} {text!r} is not a finite number")
    return value


def _supply(text):
    value = _finite(text, "supply")
    if value <= 0:
        raise argparse.ArgumentTypeError(f"supply {value:g} V is not positive")
    return value


def _temperature(text):
    value = _finite(text, "temperature")
    if value <= -273.15:
        raise argparse.ArgumentTypeError(f"temperature {value:g} C is at or below absolute zero")
    return value


def constraint_tables(tables, leaves_out):
    """(timing, {table name: Table}) of the constraint and pulse width tables of one cell and corner,
    with the problems and the profile's listed omissions, each a line.

    A flop table measured in several side states is written as the worst of them, the derived table
    that covers them, never as one of its states."""
    covered = {id(other) for table in tables for other in getattr(table, "covering", [])
               if other.timing is table.timing}
    written, problems, listed = {}, [], []
    for table in tables:
        if not table.complete():
            problems.append(f"{table.timing.label} {table.name}: "
                            + "; ".join(f"{key}: {reason}" for key, reason in table.failures.items()))
            continue
        if id(table) in covered:
            continue
        entry = leaves_out(table.timing, table.name)
        if entry:
            listed.append(f"{table.timing.label} {table.name}: {entry['reason']}")
            continue
        by_name = written.setdefault(id(table.timing), (table.timing, {}))[1]
        if table.name in by_name:
            raise ValueError(f"{table.timing.label} {table.name} has two tables to write")
        by_name[table.name] = table.table()
    return list(written.values()), problems, listed


def _cell_group(job, profile, corner, shipped, cell_name):
    """(cell group, problems, omissions that the profile lists) of one measured cell at one corner. A
    cell with any failed part has no group at this corner."""
    cell = shipped.cell(kit.full_name(cell_name))
    problems, pins = [], {}
    for arc in job.arcs:
        if arc.corner is not corner or arc.cell is not cell:
            continue
        if not arc.complete() or arc.failures:
            problems.append(f"{arc.name}: {len(arc.failures)} failed points")
            continue
        tables = {table_name: arc.table(table_name) for table_name in arc.tables}
        pins.setdefault(arc.timing.pin, (None, []))[1].append((arc.timing, tables))
    tables, table_problems, table_listed = constraint_tables(
        [table for table in job.constraints + job.pulse_tables if table.corner is corner and table.cell is cell],
        lambda timing, table_name: profile.leaves_out(cell.name, corner.name, timing, table_name))
    problems += table_problems
    for timing, by_name in tables:
        pins.setdefault(timing.pin, (None, []))[1].append((timing, by_name))
    for pin, states in job.capacitance.get((corner.name, cell.name), {}).items():
        failed = [state for state, figures in states.items() if "failure" in figures]
        if failed:
            problems.append(f"{pin} capacitance: failed in {', '.join(failed)}")
            continue
        figures = {"rise": [entry["rise_capacitance"] for entry in states.values()],
                   "fall": [entry["fall_capacitance"] for entry in states.values()]}
        pins[pin] = (figures, pins.get(pin, (None, []))[1])

    where = f"{cell.name}/{corner.name}"
    listed = [f"{where}: {line}" for line in table_listed]
    if problems:
        return None, [f"{where}: {problem}" for problem in problems], listed
    ordered = {pin: pins[pin] for pin in cell.pins if pin in pins}
    return write.cell_group(cell, kit.lef_area(cell_name), ordered), [], listed


def characterize(arguments):
    profile = Profile.load(arguments.profile)
    job = Characterization(profile, arguments.jobs, arguments.corners, arguments.cells)
    started = time.time()
    job.plan()
    job.measure()
    job.refine()
    results = job.results()

    results_folder = kit.BUILD / "results"
    results_folder.mkdir(parents=True, exist_ok=True)
    with files.replacing(results_folder / f"{profile.name}.csv") as stream:
        results.to_csv(stream, index=False)

    missing, listed = [], []
    for corner in job.corners:
        shipped = read_library(corner.liberty)
        groups = {True: [], False: []}        # measured at every corner of the profile, or at some
        for cell_name in job.cells:
            if corner.name not in profile.corners_of(cell_name):
                continue
            group, problems, cell_listed = _cell_group(job, profile, corner, shipped, cell_name)
            listed += cell_listed
            if problems:
                missing += problems
                continue
            groups[profile.everywhere(cell_name)].append(group)

        # Cells measured at some corners only go to a part library of their own, so that each
        # signoff configuration reads libraries whose cells it judges at all of its corners.
        for everywhere, suffix in ((True, ""), (False, "_part")):
            name = f"unsure_seq_r_{corner.name}{suffix}"
            target = kit.BUILD / "lib" / corner.name / f"{name}.lib"
            if not everywhere and not groups[False]:
                target.unlink(missing_ok=True)
                continue
            held = "" if everywhere else ", the cells it measures at some of its corners only"
            comment = (f"Measured by UNSURE in ngspice from {kit.NETLIST.format(flavour='R')} and "
                       f"{kit.MODELS.format(process=corner.process.upper())}, profile {profile.name}{held}, "
                       f"commit {kit.commit()}")
            library = write.header(name, shipped, comment)
            library.groups += groups[everywhere]
            path = write.write(library, target)
            print(f"wrote {path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path}")

    counts = job.counts
    garbled = counts.get("garbled", [])
    print(f"runs: {counts['simulated']} simulated, {counts['cached']} read from cache, {counts['failed']} failed, "
          f"{counts['shared']} shared between searches, {len(garbled)} garbled cache entries run again, "
          f"in {time.time() - started:.0f} s with {counts.get('workers', 0)} workers")
    for kind, (runs, points, cpu) in sorted(counts["cost"].items()):
        print(f"simulated {kind}: {runs} runs, {points} accepted time points, {cpu / 60:.1f} CPU minutes")
    for line in job.search_summary() + job.pulse_summary():
        print(line)
    for line in garbled:
        print(f"garbled cache entry, run again: {line}")
    for line in counts["failures"]:
        print(f"failed run: {line}")
    for line in counts.get("resized", []):
        print(f"run halted or unfinished, its point run again with other sizes: {line}")
    for line in listed:
        print(f"left out as the profile lists: {line}")
    for line in missing:
        print(f"left out: {line}")
    return 1 if counts["failed"] or missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unsure")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterize", help="measure a profile's cells and write Liberty")
    run.add_argument("--profile", default="default")
    run.add_argument("--corners", nargs="+")
    run.add_argument("--cells", nargs="+")
    run.add_argument("--jobs", type=worker_count, default=default_workers())
    median = commands.add_parser("check-median", help="median error of measured against shipped tables")
    median.add_argument("--profile", default="ci")
    findings = commands.add_parser("check", help="use case 1: each measured table against the shipped one, "
                                   "with its signed errors, histograms and suspected cause")
    findings.add_argument("--profile", default="ci")
    findings.add_argument("--cell", nargs="+")
    findings.add_argument("--corners", nargs="+")
    findings.add_argument("--jobs", type=worker_count, default=default_workers())
    scaling = commands.add_parser("scale", help="use case 2: DFFHQNx1 clock to output over supply and temperature, "
                                  "its fits and their gate at conditions kept out of the fit")
    scaling.add_argument("--profile", default="ci")
    scaling.add_argument("--jobs", type=worker_count, default=default_workers())
    scaling.add_argument("--vdd", type=_supply, help="also write a scaled library at this supply (V), with --temp")
    scaling.add_argument("--temp", type=_temperature, help="and this temperature (C)")
    inversion = commands.add_parser("inversion", help="use case 2: the supply where the 25 C and 85 C fits of "
                                    "DFFHQNx1 clock to output cross, confirmed by direct runs")
    inversion.add_argument("--profile", default="ci")
    inversion.add_argument("--jobs", type=worker_count, default=default_workers())
    commands.add_parser("check-path", help="timed path: OpenSTA with the written library against ngspice",
                        add_help=False)
    commands.add_parser("check-mapping", help="Yosys maps a small design with each written library", add_help=False)
    if argv is None:
        argv = sys.argv[1:]
    previous = {number: signal.signal(number, _terminate) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        return _command(parser, argv)
    except Terminated as terminated:
        print(f"unsure: terminated by {terminated}", file=sys.stderr)
        return 128 + terminated.number
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def _command(parser, argv):
    if argv and argv[0] in ("check-path", "check-mapping"):
        from .check import mapping, timed_path
        return (timed_path if argv[0] == "check-path" else mapping).main(argv[1:])
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterize":
            return characterize(arguments)
        if arguments.command == "check":
            from .compare.check import check
            return check(arguments)
        if arguments.command == "scale":
            if (arguments.vdd is None) != (arguments.temp is None):
                parser.error("--vdd and --temp go together")
            from .scaling.campaign import scale
            return scale(arguments)
        if arguments.command == "inversion":
            from .scaling.inversion import check
            return check(arguments)
        from .compare.median import check_median
        return check_median(arguments)
    except (kit.KitError, LibertyError, ProfileError, NgspiceError, ValueError, OSError) as error:
        print(f"unsure: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
