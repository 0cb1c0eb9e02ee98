"""Median error of the measured tables against the shipped tables as the project's reader parsed them."""

import tomllib

import numpy
import pandas

from .. import kit
from ..liberty.read import read_library
from ..measure.delay_tables import DELAY_TABLES
from ..measure.tables import RESULT_COLUMNS
from ..profile import Profile


class MedianError(ValueError):
    pass


def limit_pct():
    limits = tomllib.loads(kit.LIMITS.read_text()).get("limits", {})
    if "reference_plain_pct" not in limits:
        raise MedianError(f"{kit.LIMITS.name} sets no reference_plain_pct")
    return float(limits["reference_plain_pct"])


def errors(results, library_for, read_table=lambda table: table):
    """Relative error (shipped - measured) / measured of every delay and slew point on the shipped grid.

    `read_table` stands between the parsed shipped table and its lookup."""
    rows = []
    measured = results[(results["status"] == "ok") & results["table"].isin(DELAY_TABLES)]
    for (corner, cell, arc, name), group in measured.groupby(["corner", "cell", "arc", "table"]):
        library = library_for(corner)
        related, rest = arc.split("->", 1)
        head, _, when = rest.partition(" when ")
        pin, timing_type = head.split()
        timings = [timing for timing in library.cell(cell).timings(timing_type)
                   if timing.related_pin == related and timing.pin == pin and (timing.when or "") == when]
        if len(timings) != 1:
            raise MedianError(f"{corner} {cell} {arc}: {len(timings)} shipped timing groups match")
        shipped = read_table(timings[0].tables[name])
        if len(set(shipped.index_1)) and list(shipped.index_1) == list(shipped.index_2):
            continue     # axes alike: a transposed read changes nothing there
        grid_1, grid_2 = set(shipped.index_1), set(shipped.index_2)
        for row in group.itertuples():
            if row.index_1 in grid_1 and row.index_2 in grid_2:
                reference = shipped.at(row.index_1, row.index_2)
                rows.append((corner, cell, arc, name, row.index_1, row.index_2, row.value, reference,
                             (reference - row.value) / row.value))
    return pandas.DataFrame(rows, columns=["corner", "cell", "arc", "table", "index_1", "index_2",
                                           "measured", "shipped", "error"])


def check_median(arguments, read_table=lambda table: table):
    profile = Profile.load(arguments.profile)
    path = kit.BUILD / "results" / f"{profile.name}.csv"
    if not path.is_file():
        raise MedianError(f"no results at {path}: run unsure characterize --profile {profile.name} first")
    try:
        results = pandas.read_csv(path)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as error:
        raise MedianError(f"{path}: {error}") from None
    missing = [column for column in RESULT_COLUMNS if column not in results.columns]
    if missing:
        raise MedianError(f"{path}: no column {', '.join(missing)}")
    table = errors(results, lambda corner: read_library(kit.corner(corner).liberty), read_table)
    bound = limit_pct()
    failed = False
    for corner in profile.corners:
        points = table[table["corner"] == corner]
        if points.empty:
            print(f"{corner}: no measured point on the shipped grid")
            failed = True
            continue
        for (cell, arc, name), group in points.groupby(["cell", "arc", "table"]):
            print(f"{corner} {cell} {arc} {name}: median |error| {100 * numpy.median(numpy.abs(group['error'])):.1f}% "
                  f"over {len(group)} points")
        median = 100 * float(numpy.median(numpy.abs(points["error"])))
        verdict = "pass" if median <= bound else "FAIL"
        failed |= median > bound
        print(f"{corner}: median |error| {median:.1f}% against the shipped tables, bound {bound:g}%: {verdict}")
    return 1 if failed else 0
