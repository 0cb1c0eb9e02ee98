"""Characterises a profile with the code of this checkout, every run keyed by the measurement source
of an earlier checkout, and compares what it writes with the earlier build folder.

A move of code inside `unsure/measure/` changes the source that the cache key holds, so the runs
before and after the move would share no cache. Keyed by the earlier source, the moved code reads
the earlier code's cache. The script passes only when every run that the moved code asks for is read
from that cache (none simulated, none failed), each written library equals the earlier one line for
line except the comment that names the commit, and the results table holds the same rows but for the
deck hash, which covers the build folder's path.

usage: python scripts/same_runs.py --profile NAME --source EARLIER_CHECKOUT --before BUILD --after BUILD
The earlier build folder is copied to the AFTER folder, which must not exist, and the run writes there.
"""

import argparse
import csv
import os
import shutil
import sys
from pathlib import Path


class Differs(Exception):
    pass


def _library_lines(path):
    """The file's lines, with the comment that names the commit blanked and the numbering kept."""
    return ["" if "Measured by UNSURE" in line else line for line in path.read_text().splitlines()]


def compare_libraries(before, after):
    """Names of the libraries compared; raises Differs at the first difference."""
    found = sorted((before / "lib").glob("*/*.lib"))
    if not found:
        raise Differs(f"{before / 'lib'}: no library to compare")
    for path in found:
        other = after / path.relative_to(before)
        if not other.is_file():
            raise Differs(f"{other}: not written")
        old, new = _library_lines(path), _library_lines(other)
        for number, (first, second) in enumerate(zip(old, new), 1):
            if first != second:
                raise Differs(f"{other.name} line {number}: {second.strip()!r}, before {first.strip()!r}")
        if len(old) != len(new):
            raise Differs(f"{other.name}: {len(new)} lines, before {len(old)}")
    return [path.relative_to(before) for path in found]


def compare_results(before, after, profile):
    """Rows of the results table, as a sorted list, must be equal. The deck hash column is left out:
    it hashes the deck with the build folder's path in it, and the cache hits already show that the
    decks, with that path as a token, are the earlier ones."""
    rows = []
    for folder in (before, after):
        path = folder / "results" / f"{profile}.csv"
        if not path.is_file():
            raise Differs(f"{path}: no results table")
        with open(path, newline="") as stream:
            rows.append(sorted(tuple(row[:-1]) for row in csv.reader(stream)))
    if rows[0] != rows[1]:
        extra = sorted(set(rows[1]) - set(rows[0]))[:3]
        gone = sorted(set(rows[0]) - set(rows[1]))[:3]
        raise Differs(f"results differ: {len(rows[1])} rows, before {len(rows[0])}; new {extra}, gone {gone}")
    return len(rows[0]) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--profile", required=True)
    parser.add_argument("--source", required=True, type=Path, help="the earlier checkout")
    parser.add_argument("--before", required=True, type=Path, help="its build folder, with its cache")
    parser.add_argument("--after", required=True, type=Path, help="a new folder for this checkout's run")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    before, after = arguments.before.resolve(), arguments.after.resolve()
    if not (before / "cache").is_dir():
        print(f"same_runs: {before}: no cache", file=sys.stderr)
        return 2
    if after.exists():
        print(f"same_runs: {after} exists", file=sys.stderr)
        return 2

    # The build folder is resolved when the package is imported, so it is set first.
    os.environ["UNSURE_BUILD"] = str(after)
    from unsure import cli
    from unsure.spice import cache, pool
    try:
        digest = cache.source_digest(package=arguments.source.resolve() / "unsure")
    except FileNotFoundError as error:
        print(f"same_runs: {error}", file=sys.stderr)
        return 2
    cache.IMPORTED_SOURCE = pool.IMPORTED_SOURCE = digest
    shutil.copytree(before, after, ignore=shutil.ignore_patterns("lib", "results", "findings", "scaling", "runs"))

    made = []

    class Recorded(cli.Characterization):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            made.append(self)

    cli.Characterization = Recorded
    status = cli.characterize(argparse.Namespace(profile=arguments.profile, jobs=arguments.jobs,
                                                 corners=None, cells=None))
    counts = made[0].counts
    try:
        if status != 0:
            raise Differs(f"characterize ended with status {status}")
        if counts["simulated"] or counts["failed"] or not counts["cached"]:
            raise Differs(f"{counts['simulated']} runs simulated and {counts['failed']} failed, "
                          f"{counts['cached']} read from the earlier cache")
        libraries = compare_libraries(before, after)
        rows = compare_results(before, after, made[0].profile.name)
    except Differs as error:
        print(f"same_runs: FAIL: {error}")
        return 1
    print(f"same_runs: PASS: {counts['cached']} runs, all read from the cache of {before}; "
          f"{len(libraries)} libraries equal ({', '.join(map(str, libraries))}); {rows} result rows equal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
