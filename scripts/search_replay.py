"""Replays the constraint search on the pushout curves of build/pushout.json, from seeds spread over
plus or minus 12 ps of each edge with a fixed seed, and prints the runs it took against bisection."""

import json

import numpy

from unsure import kit
from unsure.measure import constraint
from unsure.measure.constraint import Point, halvings, passes

TRIALS = 300
SPREAD_PS = 12.0


class Curve:
    """Stands in for a plan: a job is its offset, answered from the swept curve."""

    passes = staticmethod(passes)

    def __init__(self, rows, settled):
        kept = [(offset, figures["delay"]) for offset, figures in rows if figures.get("delay") and figures.get("kept")]
        self.offsets, self.delays = map(numpy.array, zip(*kept))
        self.settled = settled

    def job(self, deck, point, offset, vdd, ratio, label=None):
        return offset

    def figures(self, offset):
        if offset < self.offsets[0] - 0.25:
            return {"delay": None, "kept": False}
        return {"delay": float(numpy.interp(offset, self.offsets, self.delays)), "kept": True}


def replay(curve, seed):
    steps = constraint.search(curve, "", Point("setup", "rise", 40.0, 40.0), 0.7, curve.settled, 1.0, seed)
    runs, jobs = 0, next(steps)
    while True:
        runs += len(jobs)
        outcomes = [type("Outcome", (), {"failure": None, "figures": curve.figures(job)}) for job in jobs]
        try:
            jobs = steps.send(outcomes)
        except StopIteration:
            return runs


random = numpy.random.default_rng(1)
for name, data in json.loads((kit.BUILD / "pushout.json").read_text()).items():
    curve = Curve(data["rows"], data["settled"])
    runs = [replay(curve, data["edge"] + random.uniform(-SPREAD_PS, SPREAD_PS)) for _ in range(TRIALS)]
    print(f"{name}: {numpy.mean(runs):.1f} runs on average, {max(runs)} at worst, "
          f"against {2 + halvings(2 * constraint.SEED_PS)} by bisection")
