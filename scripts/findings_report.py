"""Prints the findings report of one corner from the table listing that `unsure check` wrote
(build/findings/<corner>/tables.csv)."""

import argparse
import sys
from pathlib import Path

import pandas

COLUMNS = ("cell", "corner", "arc", "arc_class", "table", "points", "error_unit", "median_error",
           "median_abs_error", "median_abs_measured", "worst_error", "worst_index_1", "worst_index_2", "verdict")
VERDICTS = ("unit scale", "rise/fall swap", "transposed index", "non-monotone row", "min written as max",
            "swap cannot be seen", "undecided", "no cause")
CELLS = ("DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx2", "DLLx1", "ICGx2")
RELATIVE_LIMIT = 0.10      # median |error| of a delay or transition table
PS_FLOOR = 2.0             # ps, below which a constraint or pulse width table is not listed


class ReportError(ValueError):
    pass


def read(path, corner):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no table listing at {path}: run unsure check first")
    try:
        tables = pandas.read_csv(path)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as error:
        raise ReportError(f"{path}: {error}") from None
    missing = [column for column in COLUMNS if column not in tables.columns]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)}")
    if tables.empty:
        raise ReportError(f"{path}: no table")
    other = sorted(set(tables["corner"]) - {corner})
    if other:
        raise ReportError(f"{path}: tables of {', '.join(other)}, not {corner}")
    unknown = sorted(set(tables["verdict"]) - set(VERDICTS))
    if unknown or tables["verdict"].isna().any():
        raise ReportError(f"{path}: verdicts {unknown or 'missing'} are not the rules' own")
    units = set(tables["error_unit"]) - {"fraction", "ps"}
    if units:
        raise ReportError(f"{path}: error unit {', '.join(sorted(units))}")
    return tables


def listed(row):
    """A delay or transition table past 10% at the median, or a constraint or pulse width table whose median
    error passes both 10% of its median measured value and 2 ps."""
    if row["error_unit"] == "fraction":
        return row["median_abs_error"] > RELATIVE_LIMIT
    return row["median_abs_error"] > max(RELATIVE_LIMIT * row["median_abs_measured"], PS_FLOOR)


def _error(unit, value):
    return f"{100 * value:+.1f}%" if unit == "fraction" else f"{value:+.2f} ps"


def _point(row):
    if pandas.isna(row["worst_index_2"]):
        return f"{row['worst_index_1']:g}"
    return f"{row['worst_index_1']:g}, {row['worst_index_2']:g}"


def report(tables, corner, run):
    lines = [f"# Findings against the shipped tables at {corner}", "",
             f"Run: {run}", "",
             f"Each of the {len(tables)} measured tables is compared point by point with the shipped table of the "
             "same corner. The error is (shipped - measured) / measured for delay and transition and shipped - "
             "measured in ps for setup, hold and pulse width, so a positive error means the shipped value is the "
             "larger. The rules and their thresholds are in `doc/method.md`, \"Findings\".", ""]
    counts = tables["verdict"].value_counts()
    lines += ["| Verdict | Tables |", "| --- | --- |"]
    lines += [f"| {name} | {counts.get(name, 0)} |" for name in VERDICTS]
    lines.append("")

    order = [cell for cell in CELLS if cell in set(tables["cell"])] + \
        sorted(set(tables["cell"]) - set(CELLS))
    for cell in order:
        rows = tables[tables["cell"] == cell]
        flagged = rows[rows.apply(listed, axis=1)]
        lines += [f"## {cell}", ""]
        if flagged.empty:
            lines += ["No table is past 10% at the median (constraints and pulse widths: 10% and 2 ps).", ""]
        else:
            lines += ["Past 10% at the median (constraints and pulse widths: 10% and 2 ps):", "",
                      "| Arc | Table | Median error | Worst error | Worst point | Verdict |",
                      "| --- | --- | --- | --- | --- | --- |"]
            lines += [f"| {row['arc']} | {row['table']} | {_error(row['error_unit'], row['median_error'])} | "
                      f"{_error(row['error_unit'], row['worst_error'])} | {_point(row)} | {row['verdict']} |"
                      for _, row in flagged.iterrows()]
            lines.append("")
        lines += ["Every table:", "", "| Arc | Table | Points | Median error | Verdict |", "| --- | --- | --- | --- | --- |"]
        lines += [f"| {row['arc']} | {row['table']} | {row['points']} | "
                  f"{_error(row['error_unit'], row['median_error'])} | {row['verdict']} |" for _, row in rows.iterrows()]
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="build/findings/<corner>/tables.csv")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the command, commit and date that made the listing")
    arguments = parser.parse_args(argv)
    try:
        tables = read(arguments.listing, arguments.corner)
    except ReportError as error:
        print(f"findings_report: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(tables, arguments.corner, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
