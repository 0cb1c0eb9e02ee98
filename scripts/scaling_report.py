"""Prints the Markdown report of one `unsure scale` run from the fits.csv and gate.csv that it wrote."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ROLES = ("gated", "refused", "simple", "band")
TEMPERATURES = ("25", "85")
PARAMETERS = (("alpha", "alpha", "{:.3f}"), ("m", "m", "{:.3f}"), ("va_v", "Va at 25 C (V)", "{:.4f}"),
              ("c_ps", "c (ps)", "{:.2f}"), ("b_per_v", "b (1/V)", "{:.2f}"))
KINK = (("boundary_v", "boundary at {} C (V)", "{:.4f}"), ("jump", "jump at {} C", "{:+.1%}"),
        ("slope_ratio", "slope ratio at {} C", "{:.2f}"))
FIT_COLUMNS = ("table", "transition_ps", "load_ff", *(name for name, _, _ in PARAMETERS),
               *(f"{name}_{temperature}c" for temperature in TEMPERATURES
                 for name in ("boundary_v", "jump", "slope_ratio", "crossed")), "failure")
GATE_COLUMNS = ("role", "table", "transition_ps", "load_ff", "vdd_v", "temp_c", "form", "predicted_ps",
                "direct_ps", "error_ps", "error_pct", "bound_ps", "missed")


class ReportError(ValueError):
    pass


# READING
def _rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise ReportError(f"{path}: empty")
        absent = [column for column in columns if column not in reader.fieldnames]
        if absent:
            raise ReportError(f"{path}: no column {', '.join(absent)}")
        rows = list(reader)
    if not rows:
        raise ReportError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise ReportError(f"{path} line {number}: not as many fields as the header")
        if row["table"] not in TABLES:
            raise ReportError(f"{path} line {number}: table {row['table']!r} is none of {', '.join(TABLES)}")
    return rows


def _number(row, column, where):
    try:
        value = float(row[column])
    except ValueError:
        raise ReportError(f"{where}: {column} {row[column]!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {column} is {value}")
    return value


def _flag(row, column, where):
    if row[column] not in ("True", "False"):
        raise ReportError(f"{where}: {column} {row[column]!r} is neither True nor False")
    return row[column] == "True"


def read_fits(path):
    """Fitted points by table as dicts of numbers, and the failed fits by table as lines."""
    fits, failed = {table: [] for table in TABLES}, {table: [] for table in TABLES}
    for number, row in enumerate(_rows(path, FIT_COLUMNS), start=2):
        where = f"{path} line {number}"
        point = (_number(row, "transition_ps", where), _number(row, "load_ff", where))
        if row["failure"]:
            failed[row["table"]].append(f"{row['table']} {point[0]:g} ps {point[1]:g} fF: {row['failure']}")
            continue
        entry = {"point": point}
        for name, _, _ in PARAMETERS:
            # A point without subthreshold training has no b.
            entry[name] = None if name == "b_per_v" and row[name] == "" else _number(row, name, where)
        for temperature in TEMPERATURES:
            for name, _, _ in KINK:
                entry[f"{name}_{temperature}c"] = _number(row, f"{name}_{temperature}c", where)
            entry[f"crossed_{temperature}c"] = _flag(row, f"crossed_{temperature}c", where)
        fits[row["table"]].append(entry)
    for table, entries in fits.items():
        if not entries:
            raise ReportError(f"{path}: no fitted point of {table}")
    return fits, failed


def read_gate(path):
    """Comparisons by role and table."""
    found = {role: {table: [] for table in TABLES} for role in ROLES}
    for number, row in enumerate(_rows(path, GATE_COLUMNS), start=2):
        where = f"{path} line {number}"
        if row["role"] not in ROLES:
            raise ReportError(f"{where}: role {row['role']!r} is none of {', '.join(ROLES)}")
        entry = {name: _number(row, name, where) for name in GATE_COLUMNS
                 if name not in ("role", "table", "form", "missed")}
        entry.update(table=row["table"], form=row["form"], missed=_flag(row, "missed", where))
        entry["name"] = (f"{row['table']} {entry['transition_ps']:g} ps {entry['load_ff']:g} fF at "
                         f"{entry['vdd_v']:g} V {entry['temp_c']:g} C")
        found[row["role"]][row["table"]].append(entry)
    for table in TABLES:
        if not found["gated"][table]:
            raise ReportError(f"{path}: no gated comparison of {table}")
    return found


# WORST
def worst_gated(entries):
    """The entry of largest error over its bound, as the gate judges; ties go to the larger error, then the name."""
    if not entries:
        return None
    return max(entries, key=lambda entry: (abs(entry["error_ps"]) / entry["bound_ps"], abs(entry["error_ps"]),
                                           entry["name"]))


def worst_relative(entries):
    """The entry of largest relative error; ties go to the name."""
    if not entries:
        return None
    return max(entries, key=lambda entry: (abs(entry["error_pct"]), entry["name"]))


# REPORT
def _span(values, style):
    values = [value for value in values if value is not None]
    if not values:
        return "none"
    low, high = min(values), max(values)
    return style.format(low) if low == high else f"{style.format(low)} to {style.format(high)}"


def _where(entry):
    if entry is None:
        return "none"
    return (f"{entry['error_pct']:+.2f}% ({entry['transition_ps']:g} ps {entry['load_ff']:g} fF, "
            f"{entry['vdd_v']:g} V {entry['temp_c']:g} C)")


def _past(entries):
    return f"{sum(entry['missed'] for entry in entries)} of {len(entries)}" if entries else "none"


def report(fits, failed, gate, run):
    command, commit, date = run
    lines = ["| Run | |", "| --- | --- |", f"| Command | `{command}` |", f"| Commit | {commit} |", f"| Date | {date} |",
             ""]

    gated = [entry for table in TABLES for entry in gate["gated"][table]]
    found = worst_gated(gated)
    misses = sum(entry["missed"] for entry in gated)
    lines.append(f"The gate compared {len(gated)} fitted values with their direct runs at the kept-out conditions "
                 f"of the served range, and {misses} lay past their bound. The worst was {found['name']}, "
                 f"{found['error_ps']:+.2f} ps ({found['error_pct']:+.2f}%) against a bound of "
                 f"{found['bound_ps']:.2f} ps.")
    refused = [entry for table in TABLES for entry in gate["refused"][table]]
    if refused:
        found = worst_relative(refused)
        lines.append("")
        lines.append(f"In the refused range the subthreshold form was compared {len(refused)} times, and "
                     f"{sum(entry['missed'] for entry in refused)} lay past the bound. The worst was "
                     f"{found['name']}, {found['error_pct']:+.2f}%.")
    lines.append("")

    lines.append("| | " + " | ".join(TABLES) + " |")
    lines.append("| --- |" + " --- |" * len(TABLES))

    def row(label, cells):
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    row("points fitted", [f"{len(fits[table])} of {len(fits[table]) + len(failed[table])}" for table in TABLES])
    for name, label, style in PARAMETERS:
        row(label, [_span([entry[name] for entry in fits[table]], style) for table in TABLES])
    for temperature in TEMPERATURES:
        for name, label, style in KINK:
            row(label.format(temperature),
                [_span([entry[f"{name}_{temperature}c"] for entry in fits[table]], style) for table in TABLES])
        row(f"forms cross at {temperature} C",
            [f"{sum(entry[f'crossed_{temperature}c'] for entry in fits[table])} of {len(fits[table])}"
             for table in TABLES])
    row("worst gated error", [_where(worst_gated(gate["gated"][table])) for table in TABLES])
    row("gated, past the bound", [_past(gate["gated"][table]) for table in TABLES])
    row("simple model, worst", [_where(worst_relative(gate["simple"][table])) for table in TABLES])
    row("refused range, worst", [_where(worst_relative(gate["refused"][table])) for table in TABLES])
    row("refused range, past the bound", [_past(gate["refused"][table]) for table in TABLES])

    failures = [line for table in TABLES for line in failed[table]]
    if failures:
        lines += ["", "Fits that failed:", ""] + [f"- {line}" for line in failures]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "scaling" / "ci"),
                        help="folder of fits.csv and gate.csv")
    parser.add_argument("--run", nargs=3, required=True, metavar=("COMMAND", "COMMIT", "DATE"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        fits, failed = read_fits(folder / "fits.csv")
        gate = read_gate(folder / "gate.csv")
    except (OSError, ReportError) as error:
        print(f"scaling_report: {error}", file=sys.stderr)
        return 1
    print(report(fits, failed, gate, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
