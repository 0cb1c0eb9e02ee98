"""Prints the run, cost and failure sections of a full-run report from the log of one
`unsure characterize --profile full` run and the results CSV that it wrote."""

import argparse
import re
import sys
from pathlib import Path

import pandas

RUNS = re.compile(r"runs: (\d+) simulated, (\d+) read from cache, (\d+) failed, (\d+) shared between searches, "
                  r"(\d+) garbled cache entries run again, in (\d+) s with (\d+) workers")
COST = re.compile(r"simulated (\S+) (\S+): (\d+) runs, (\d+) accepted time points, ([\d.]+) CPU minutes")
SEARCH = re.compile(r"(delay|level)-judged (constraint|pulse width) points: (\d+), ([\d.]+) search runs a point "
                    r"on average, (\d+) at worst")
REFERENCES = re.compile(r"(pulse width )?settled-reference runs asked for: (\d+)")
MEASUREMENTS = {"flop:measure": "delay and transition", "capacitance:measure": "capacitance",
                "constraint:measure": "setup and hold", "constraint:measure_latch": "setup and hold (latch)",
                "gate:measure": "delay and transition", "gate:measure_constraint": "setup and hold (clock gate)",
                "pulse:measure": "pulse width"}


class ReportError(ValueError):
    pass


def read_log(path):
    """The figures that `unsure characterize` prints at its end. Every line must be understood."""
    found = {"runs": None, "cost": [], "search": [], "references": {}, "failed": [], "left out": [], "wrote": []}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("wrote "):
            found["wrote"].append(line[6:])
        elif match := RUNS.fullmatch(line):
            found["runs"] = [int(value) for value in match.groups()]
        elif match := COST.fullmatch(line):
            cell, kind, runs, points, minutes = match.groups()
            found["cost"].append((cell, kind, int(runs), int(points), float(minutes)))
        elif match := SEARCH.fullmatch(line):
            judged, what, points, mean, worst = match.groups()
            found["search"].append((what, judged, int(points), float(mean), int(worst)))
        elif match := REFERENCES.fullmatch(line):
            found["references"]["pulse width" if match.group(1) else "constraint"] = int(match.group(2))
        elif line.startswith("failed run: "):
            found["failed"].append(line[12:])
        elif line.startswith("left out: ") or line.startswith("left out as the profile lists: "):
            found["left out"].append(line.split(": ", 1)[1])
        else:
            raise ReportError(f"{path}: line not understood: {line!r}")
    if found["runs"] is None:
        raise ReportError(f"{path}: no runs line, so the run did not end normally")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the run's standard output")
    parser.add_argument("results", help="the results CSV of the run")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        log = read_log(arguments.log)
    except (OSError, ReportError) as error:
        print(f"full_run_report: {error}", file=sys.stderr)
        return 1
    results = pandas.read_csv(arguments.results)
    results = results[results.corner == arguments.corner]
    if results.empty:
        print(f"full_run_report: no result at {arguments.corner} in {arguments.results}", file=sys.stderr)
        return 1

    simulated, cached, failed, shared, garbled, seconds, workers = log["runs"]
    print(f"Runs simulated: {simulated:,}, read from the cache: {cached:,}, failed: {failed}, shared between "
          f"searches: {shared:,}, garbled cache entries: {garbled}. Wall time {seconds:,} s with {workers} workers.\n")

    print("| Cell | Measurement | Runs | Accepted time points | CPU minutes |")
    print("| --- | --- | --- | --- | --- |")
    total = 0.0
    for cell, kind, runs, points, minutes in sorted(log["cost"]):
        print(f"| {cell.split('_')[0]} | {MEASUREMENTS.get(kind, kind)} | {runs:,} | {points:,} | {minutes:.1f} |")
        total += minutes
    print(f"| all | | {sum(entry[2] for entry in log['cost']):,} | "
          f"{sum(entry[3] for entry in log['cost']):,} | {total:.1f} |\n")

    print("| Search | Points | Search runs a point, mean | Worst |")
    print("| --- | --- | --- | --- |")
    for what, judged, points, mean, worst in log["search"]:
        print(f"| {what}, {judged}-judged | {points:,} | {mean:.1f} | {worst} |")
    print()
    print("Settled-reference runs asked for: " + ", ".join(
        f"{count:,} for {what}s" for what, count in sorted(log["references"].items())) + ".\n")

    points = results[results.status == "ok"]
    print(f"Measured values written to the results: {len(points):,} at {arguments.corner}, over "
          f"{points.cell.nunique()} cells.\n")
    failures = results[results.status != "ok"]
    if failures.empty and not log["failed"] and not log["left out"]:
        print("No run failed and no point failed.")
    for _, row in failures.iterrows():
        print(f"- {row.cell} {row.arc} {row.table or ''} at ({row.index_1}, {row.index_2}) {row.side_state}: "
              f"{row.status}")
    for line in log["failed"]:
        print(f"- failed run: {line}")
    for line in log["left out"]:
        print(f"- left out of the library: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
