"""Runs delay points with the extraction's straps as they are and floored, and prints CPU and figures."""

import argparse
import sys
from pathlib import Path

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure.flop import ClockToOutput, DataToOutput, side_runs
from unsure.spice.pool import Search, _single, drive

POINTS = [("SDFHx1", 320.0, 46.08), ("SDFHx1", 80.0, 11.52), ("DFFHQNx1", 320.0, 46.08),
          ("DFFLQx4", 320.0, 184.32), ("DHLx2", 5.0, 1.44), ("DLLx1", 5.0, 0.72)]


def plan(library, corner, name, netlist):
    cell = library.cell(kit.full_name(name))
    timings = [timing for timing in cell.timings() if timing.timing_type in ("rising_edge", "falling_edge")]
    if name in ("DHLx2", "DLLx1"):
        timing = next(timing for timing in cell.timings() if timing.timing_type == "combinational")
        return DataToOutput(library, cell, timing, corner, netlist, True)
    data, side = side_runs(cell, timings[0])[0]
    return ClockToOutput(library, cell, timings[0], corner, netlist, data, side)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    corner = kit.corner(arguments.corner)
    library = read_library(corner.liberty)
    print("| Run | CPU without, with the floor | Largest change |")
    print("| --- | --- | --- |")
    for name, transition, load in POINTS:
        found = []
        for floor in (None, kit.RESISTOR_FLOOR):
            netlist = kit.prepare_netlist(name, out=kit.BUILD / "netlists" / "floor" / f"{name}_{floor}.sp", floor=floor)
            each = plan(library, corner, name, netlist)
            job = each.job(each.deck(), transition, load, each.expected_window(transition, load))
            outcomes, counts = drive([Search(job.corner, _single(job))], 1, name)
            if outcomes[0].failure:
                raise SystemExit(f"{name}: {outcomes[0].failure}")
            cost = sum(entry[2] for entry in counts["cost"].values())
            found.append((cost, outcomes[0].figures))
        (plain_cost, plain), (floored_cost, floored) = found
        change = max(abs(plain[key] - floored[key]) for key in plain if key != "window")
        print(f"| {name} {transition:g} ps, {load:g} fF | {plain_cost:.1f} s, {floored_cost:.1f} s | {change:.3f} ps |",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
