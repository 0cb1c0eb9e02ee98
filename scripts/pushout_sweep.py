"""Sweeps the pushout of DFFHQNx1 setup and hold at tt (40 ps slews) around each searched edge and
writes build/pushout.json, which scripts/search_replay.py replays."""

import json

import numpy

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import constraint
from unsure.measure.constraint import FlopConstraint, Point
from unsure.spice.pool import Search, drive, run_jobs

WORKERS = 4
STEP_PS = 0.5

corner = kit.corner("tt")
library = read_library(corner.liberty)
cell = library.cell("DFFHQNx1_ASAP7_75t_R")
plan = FlopConstraint(library, cell, corner, kit.prepare_netlist("DFFHQNx1"), "D", cell.timings("rising_edge")[0])
curves = {}
for kind in ("setup", "hold"):
    for edge in ("rise", "fall"):
        point = Point(kind, edge, 40.0, 40.0)
        deck = plan.deck(point)

        def measured():
            settled, ratio = yield from constraint.reference(plan, deck, point, corner.vdd, corner.vdd)
            found = yield from constraint.search(plan, deck, point, corner.vdd, settled, ratio)
            return settled, ratio, found

        (result, error), = drive([Search("tt", constraint.guarded(measured()))], WORKERS)[0]
        if error:
            raise SystemExit(f"{kind} {edge}: {error}")
        settled, ratio, found = result
        offsets = numpy.arange(found - 4.0, found + 40.0, STEP_PS)
        outcomes = run_jobs([plan.job(deck, point, float(offset), corner.vdd, ratio) for offset in offsets], WORKERS)
        curves[f"DFFHQNx1 tt {kind} {edge}"] = {
            "settled": settled, "edge": found,
            "rows": [(float(offset), outcome.figures) for offset, outcome in zip(offsets, outcomes) if not outcome.failure]}
        print(f"{kind} {edge}: settled {settled:.2f} ps, edge {found:.2f} ps")
(kit.BUILD / "pushout.json").write_text(json.dumps(curves, default=float))
