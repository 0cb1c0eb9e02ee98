"""Runs jobs on a pool of ngspice workers, each bound to one corner for its life."""

import importlib
import os
import signal
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field

from tqdm import tqdm

from .. import kit
from .cache import IMPORTED_SOURCE, Cache, Garbled, key
from .session import RunFailed, Session, point_limit


@dataclass(frozen=True)
class Job:
    corner: str
    deck: str                   # rendered deck text, shared by the points of a table except pulse widths
    params: tuple               # (name, value) pairs set by alterparam for this point
    probes: tuple
    tstop: float
    tmax: float
    extract: str                # module:function that turns the vectors into figures
    arguments: dict = field(default_factory=dict, hash=False)
    inputs: tuple = ()          # files whose content decides the result (netlist, models)
    label: dict = field(default_factory=dict, hash=False, compare=False)


@dataclass
class Outcome:
    job: Job
    figures: dict = None
    failure: str = None
    cached: bool = False
    points: int = 0
    unsettled: bool = False       # no convergence after the whole ladder
    cpu: float = 0.0              # CPU seconds of the worker for this run
    garbled: str = None           # cache entry that could not be used, and why


_session = None
_source = None


def _start(corner_name, folder, source):
    global _session, _source

    # A forked worker inherits the command's handlers. SIGINT is left to the command, which then ends
    # its workers, and SIGTERM stops a worker at once, even inside ngspice.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    _session = Session(kit.kit_path(kit.OSDI), os.path.join(folder, f"{corner_name}-{os.getpid()}"))
    _source = source


def _extractor(name):
    module, function = name.split(":")
    return getattr(importlib.import_module(module), function)


def _work(job, cache_folder):
    limit = point_limit(job.tstop, job.tmax)
    digest = key(job, _session.version, limit, job.inputs, _source)
    cache = Cache(cache_folder)
    try:
        hit = cache.get(digest)
    except Garbled as garbled:
        cache.discard(digest)
        outcome = _simulate(job, cache, digest, limit)
        outcome.garbled = str(garbled)
        return outcome
    if hit is not None:
        return Outcome(job, hit.get("figures"), hit.get("failure"), cached=True)
    return _simulate(job, cache, digest, limit)


def _simulate(job, cache, digest, limit):
    started = time.process_time()
    _session.load(hash(job.deck), job.deck)
    try:
        result = _session.run(dict(job.params), job.probes, job.tstop, job.tmax, limit)
        figures = _extractor(job.extract)(result.vectors, dict(job.params), job.arguments)
    except RunFailed as failure:
        if failure.deterministic:
            cache.put(digest, {"failure": failure.reason})
        return Outcome(job, failure=failure.reason, unsettled=failure.unsettled,
                       cpu=time.process_time() - started)
    except ValueError as error:
        # A missing crossing or a garbled waveform is deterministic for this deck and point.
        cache.put(digest, {"failure": str(error)})
        return Outcome(job, failure=str(error), points=result.points, cpu=time.process_time() - started)
    cache.put(digest, {"figures": figures})
    return Outcome(job, figures, points=result.points, cpu=time.process_time() - started)


class Pool:
    """Executors bound to one corner each, sharing `workers` processes in proportion to `counts`."""

    def __init__(self, workers, counts):
        shares = _share(workers, counts)
        run_folder = str(kit.BUILD / "runs")
        self.cache_folder = str(kit.BUILD / "cache")
        source = IMPORTED_SOURCE
        self.run_folder, self.source, self.extra = run_folder, source, []
        self.executors = {name: ProcessPoolExecutor(max_workers=shares[name], initializer=_start,
                                                    initargs=(name, run_folder, source)) for name in counts}

    def submit(self, job):
        return self.executors[job.corner].submit(_work, job, self.cache_folder)

    def submit_alone(self, job):
        """Runs a job in a new worker process that has run nothing before."""
        executor = ProcessPoolExecutor(max_workers=1, initializer=_start,
                                       initargs=(job.corner, self.run_folder, self.source))
        self.extra.append(executor)
        return executor.submit(_work, job, self.cache_folder)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        executors = [*self.executors.values(), *self.extra]
        if kind is None:
            for executor in executors:
                executor.shutdown(cancel_futures=True)
            return

        # Cut short by a signal or an error, so the workers are ended now instead of finishing their runs,
        # and the temporary file of any entry that a worker was writing is removed. The executor's own
        # process table is read because Python 3.11 has no public call that ends its workers.
        workers = [process for executor in executors for process in (executor._processes or {}).values()]
        for process in workers:
            process.terminate()
        for executor in executors:
            executor.shutdown(cancel_futures=True)
        for process in workers:
            process.join()
        Cache(self.cache_folder).remove_partial([process.pid for process in workers])


class Search:
    """A generator of run requests bound to one corner, for `drive`."""

    def __init__(self, corner, steps):
        self.corner = corner
        self.steps = steps


def _single(job):
    outcome, = yield [job]
    return outcome


def run_jobs(jobs, workers, description="runs"):
    """Runs every job and returns the outcomes in job order. Equal jobs run once."""
    results, _ = drive([Search(job.corner, _single(job)) for job in jobs], workers, description)
    return results


def drive(searches, workers, description="searches"):
    """Runs generator searches side by side. Each yields a list of jobs and is sent their outcomes;
    its return value is its result. Returns the results in order and the outcome counts, with the
    simulated runs, accepted time points and CPU seconds of each cell and measurement under "cost",
    the failed runs under "failures" and the unusable cache entries, each run again, under "garbled".

    A job that another search has already asked for is not run again: its outcome is shared. A run
    that failed to converge after the whole ladder is run once more in a worker of its own, so that
    no such failure is recorded from a session that had run other decks before."""
    results = [None] * len(searches)
    counts = {"simulated": 0, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [], "garbled": []}
    if not searches:
        return results, counts
    corners = {}
    for search in searches:
        corners[search.corner] = corners.get(search.corner, 0) + 1
    if len(corners) > workers:
        for name in sorted(corners):
            indices = [index for index, search in enumerate(searches) if search.corner == name]
            partial, partial_counts = drive([searches[i] for i in indices], workers, f"{description} {name}")
            for index, result in zip(indices, partial):
                results[index] = result
            add_counts(counts, partial_counts)
        return results, counts

    with Pool(workers, corners) as pool, tqdm(total=len(searches), desc=description, unit="point",
                                              disable=None) as bar:
        known = {}                    # job -> outcome
        asked = {}                    # job -> [(search index, slot)]
        running = {}                  # future -> job
        retried = set()
        gathered = {}                 # search index -> list of outcomes

        def deliver(index, slot, outcome):
            gathered[index][slot] = outcome
            if all(item is not None for item in gathered[index]):
                advance(index, gathered.pop(index))

        def advance(index, outcomes):
            try:
                jobs = searches[index].steps.send(outcomes)
            except StopIteration as stop:
                results[index] = stop.value
                bar.update()
                return
            if not jobs:
                advance(index, [])
                return
            gathered[index] = [None] * len(jobs)
            for slot, job in enumerate(jobs):
                if job in known:
                    counts["shared"] += 1
                    deliver(index, slot, known[job])
                elif job in asked:
                    counts["shared"] += 1
                    asked[job].append((index, slot))
                else:
                    asked[job] = [(index, slot)]
                    running[pool.submit(job)] = job

        for index in range(len(searches)):
            advance(index, None)
        while running:
            finished, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                outcome = future.result()
                if outcome.garbled:
                    counts["garbled"].append(outcome.garbled)
                if outcome.unsettled and job not in retried:
                    retried.add(job)
                    running[pool.submit_alone(job)] = job
                    continue
                counts["failed" if outcome.failure else "cached" if outcome.cached else "simulated"] += 1
                if outcome.failure:
                    counts["failures"].append(f"{job.corner} {job.deck.splitlines()[0].lstrip('* ')} "
                                              f"{dict(sorted(job.label.items()))}: {outcome.failure}")
                if not outcome.cached:
                    title = job.deck.lstrip("* ").split(maxsplit=1)
                    kind = f"{title[0] if title else ''} {job.extract.rpartition('.')[2]}".strip()
                    cost = counts["cost"].setdefault(kind, [0, 0, 0.0])
                    cost[0] += 1
                    cost[1] += outcome.points
                    cost[2] += outcome.cpu
                known[job] = outcome
                for index, slot in asked.pop(job):
                    deliver(index, slot, outcome)
    return results, counts


def add_counts(total, counts):
    """Adds the outcome counts of one `drive` to a running total."""
    for kind, value in counts.items():
        if kind == "cost":
            for extract, figures in value.items():
                entry = total.setdefault("cost", {}).setdefault(extract, [0, 0, 0.0])
                for index, figure in enumerate(figures):
                    entry[index] += figure
        elif isinstance(value, list):
            total.setdefault(kind, []).extend(value)
        else:
            total[kind] = total.get(kind, 0) + value


def _share(workers, counts):
    """Splits the workers among corners in proportion to their jobs, at least one each."""
    total = sum(counts.values())
    shares = {name: max(1, workers * count // total) for name, count in counts.items()}
    spare = workers - sum(shares.values())
    for name in sorted(counts, key=counts.get, reverse=True)[:max(spare, 0)]:
        shares[name] += 1
    return shares
