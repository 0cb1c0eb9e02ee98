"""One ngspice session: a worker process, its run folder and its corner."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .ngspice import Ngspice, NgspiceError

POINT_LIMIT = 100_000          # accepted time points, whatever the window
LIMIT_FACTOR = 20              # times the expected count of a run

# Ladder, tried in order when a run does not converge: (options, extra stop time in maximum steps).
# The first rung is ngspice's own default (dynamic gmin stepping, then Gillespie source stepping).
# The second moves the stop time by half a step, because a stop time that falls a hair past the
# last breakpoint makes ngspice shrink the final step below its minimum ("timestep too small" at
# the stop time). The next rungs switch to fixed gmin stepping and to fixed source stepping. The
# fifth goes back to the default stepping with 1000 operating-point iterations in place of 100
# (DFFHQNx1 CLK to QN at 0.55 V and -40 C fails every rung before it). The last adds a 1e12 ohm
# shunt from every node to ground, which the operating point of the DFFHQNx1 hold deck at 0.55 V
# and -40 C needs; at 0.55 V and 25 C it moved a setup delay by 0.0002 ps. An option stays set for
# the rest of the session and ngspice cannot switch the shunt off again, so every rung sets itl1
# and the shunt itself, and the others set a 1e30 ohm shunt, which left the same figures to the
# last printed digit.
LADDER = (
    ("gminsteps=1 srcsteps=1 itl1=100 rshunt=1e30", 0.0),
    ("gminsteps=1 srcsteps=1 itl1=100 rshunt=1e30", 0.5),
    ("gminsteps=20 srcsteps=1 itl1=100 rshunt=1e30", 0.0),
    ("gminsteps=0 srcsteps=20 itl1=100 rshunt=1e30", 0.0),
    ("gminsteps=1 srcsteps=1 itl1=1000 rshunt=1e30", 0.0),
    ("gminsteps=1 srcsteps=1 itl1=1000 rshunt=1e12", 0.0),
)
CONVERGENCE = re.compile(r"gmin stepping failed|source stepping failed|no convergence|timestep too small|singular matrix", re.I)


@dataclass
class RunResult:
    vectors: dict
    points: int
    rung: int


class RunFailed(RuntimeError):
    """A run that produced no usable waveform. `deterministic` failures may be cached, halts never."""

    def __init__(self, reason, deterministic=True, unsettled=False, halted=False):
        super().__init__(reason)
        self.reason = reason
        self.deterministic = deterministic
        self.unsettled = unsettled
        self.halted = halted


def point_limit(tstop, tmax):
    if tstop is None:
        return POINT_LIMIT
    expected = tstop / tmax
    return int(min(LIMIT_FACTOR * expected, POINT_LIMIT))


class Session:
    def __init__(self, osdi, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        os.chdir(self.folder)
        os.environ["OMP_NUM_THREADS"] = "1"
        self.spice = Ngspice()
        self.spice.command("set num_threads=1")
        self.spice.command(f"osdi {osdi}")
        self.deck_key = None
        self.version = "".join(self.spice.command("version -s")).strip()

    def load(self, key, text):
        """Sources a rendered deck once; later points of the same deck only change parameters."""
        if key == self.deck_key:
            return
        path = self.folder / "deck.sp"
        path.write_text(text)
        self.spice.command("remcirc") if self.deck_key else None
        self.spice.command(f"source {path}")
        self.deck_key = key

    def run(self, params, probes, tstop, tmax, limit=None):
        """Sets the point's parameters, runs the deck's transient and returns the probed vectors."""
        limit = limit or point_limit(tstop, tmax)
        last = None
        for rung, (options, extra) in enumerate(LADDER):
            try:
                for name, value in params.items():
                    if name == "tstop" and extra:
                        value = value + extra * tmax
                    self.spice.command(f"alterparam {name}={float(value):.12g}")
                self.spice.command("reset")
                self.spice.command(f"option {options}")
                points, halted, output = self.spice.run(limit)
            except NgspiceError as error:
                self._clear()
                raise RunFailed(str(error)) from None
            if halted:
                self._clear()
                raise RunFailed(f"halted after {points} accepted time points, past the limit of {limit}",
                                deterministic=False, halted=True)
            errors = [line for line in output if re.search(r"error|too small|failed", line, re.I)]
            if errors:
                last = " | ".join(line.strip() for line in errors[:3])
                self._clear()
                if CONVERGENCE.search(last):
                    continue
                raise RunFailed(last)
            scale = ("time",) if tstop is not None else ()
            try:
                vectors = {name: self.spice.vector(name) for name in (*scale, *probes)}
            except NgspiceError as error:
                self._clear()
                raise RunFailed(str(error)) from None
            self._clear()
            if tstop is not None and (vectors["time"].size == 0 or vectors["time"][-1] < tstop * (1 - 1e-9)):
                raise RunFailed(f"run ended at {vectors['time'][-1] if vectors['time'].size else 0:.4g} s "
                                f"before {tstop:.4g} s")
            return RunResult(vectors, points, rung)
        # Not cached: the driver runs it once more in a worker that has run nothing before.
        raise RunFailed(f"no convergence after {len(LADDER)} rungs of the ladder: {last}", deterministic=False,
                        unsettled=True)

    def _clear(self):
        # Drop every plot so that a long campaign does not grow in memory.
        try:
            self.spice.command("destroy all")
        except NgspiceError:
            pass
