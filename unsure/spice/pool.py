"""Runs jobs on a pool of ngspice workers, each bound to one corner for its life."""

import argparse
import ctypes
import importlib
import multiprocessing
import os
import signal
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field

from tqdm import tqdm

from .. import kit
from ..measure.waveform import Unfinished
from .cache import IMPORTED_SOURCE, Cache, Garbled, key
from .ngspice import NgspiceError
from .session import RunFailed, Session, point_limit


class WorkerStartError(NgspiceError):
    """A worker without its ngspice session: libngspice, the OSDI model or the run folder failed."""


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
    unfinished: bool = False      # the run ended before the output edge had finished; never cached
    halted: bool = False          # past its count of time points; never cached
    resized: bool = False         # set by a search that runs its point again with other sizes


_session = None
_source = None
_start_failure = None

# Workers are forked from the command's main thread, so that they inherit its state and so that
# their parent-death signal follows that thread, which lives as long as the command.
FORK = multiprocessing.get_context("fork")
PR_SET_PDEATHSIG = 1
STOPS = {signal.SIGTERM, signal.SIGINT}


def counted(workers):
    """The worker count, which must be a whole number of at least 1."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"the worker count must be at least 1, not {workers!r}")
    return workers


def worker_count(text):
    """--jobs of a command line, refused at parsing below 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"the worker count must be at least 1, not {value}")
    return value


def default_workers():
    """One worker for each core that this process may run on, which a CPU set can make fewer than the machine has."""
    return len(os.sched_getaffinity(0))


def _end_with_parent(parent):
    # A worker whose command was killed would otherwise finish its point and wait for the next one
    # for ever, holding its libngspice. The parent is checked after the call because it may have
    # ended before the call took effect.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def _start(corner_name, folder, source, parent):
    global _session, _source, _start_failure
    _end_with_parent(parent)

    # A forked worker inherits the command's handlers. SIGINT is left to the command, which then ends
    # its workers, and SIGTERM stops a worker at once, even inside ngspice. Both were blocked from the
    # fork until here, and a SIGTERM that arrived meanwhile ends the worker now.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOPS)

    # An initialiser that raises breaks the whole executor and its cause never reaches the parent, so
    # the cause is kept here and raised by the first job instead.
    try:
        _session = Session(kit.kit_path(kit.OSDI), os.path.join(folder, f"{corner_name}-{os.getpid()}"))
    except (NgspiceError, OSError, kit.KitError) as error:
        _start_failure = f"a {corner_name} worker could not start: {error}"
    _source = source


def _extractor(name):
    module, function = name.split(":")
    return getattr(importlib.import_module(module), function)


# FIGURES
def produces(*names, named_by=None):
    """Marks an extractor with the figures that each of its results holds: `names`, or those that
    `named_by` gives for a job's arguments. A cache entry without one of them is garbled."""
    def mark(extract):
        extract.figures = named_by or (lambda arguments: names)
        return extract
    return mark


def lacking(job, figures):
    """The figures that the job's extractor gives and `figures` lacks, in the extractor's order."""
    named = getattr(_extractor(job.extract), "figures", None)
    if named is None:
        raise TypeError(f"{job.extract} names no figures, so its cache entries cannot be checked")
    return [name for name in dict.fromkeys(named(job.arguments)) if name not in figures]


def _lacks(job):
    def reason(figures):
        missing = lacking(job, figures)
        return f"lacks {', '.join(missing)} of {job.extract}" if missing else None
    return reason


def _work(job, cache_folder, build):
    if _start_failure:
        raise WorkerStartError(_start_failure)
    limit = point_limit(job.tstop, job.tmax)
    digest = key(job, _session.version, limit, job.inputs, _source, build)
    cache = Cache(cache_folder)
    try:
        hit = cache.get(digest, _lacks(job))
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
        return Outcome(job, failure=failure.reason, unsettled=failure.unsettled, halted=failure.halted,
                       cpu=time.process_time() - started)
    except Unfinished as error:
        # Not cached, because the same point finishes in a longer window.
        return Outcome(job, failure=str(error), points=result.points, unfinished=True,
                       cpu=time.process_time() - started)
    except ValueError as error:
        # A missing crossing or a garbled waveform is deterministic for this deck and point.
        cache.put(digest, {"failure": str(error)})
        return Outcome(job, failure=str(error), points=result.points, cpu=time.process_time() - started)

    # An extractor that gives less than it names would leave an entry that reads as garbled every time.
    missing = lacking(job, figures)
    if missing:
        return Outcome(job, failure=f"{job.extract} gave no {', '.join(missing)}", points=result.points,
                       cpu=time.process_time() - started)
    cache.put(digest, {"figures": figures})
    return Outcome(job, figures, points=result.points, cpu=time.process_time() - started)


class Pool:
    """Executors bound to one corner each, sharing `workers` processes in proportion to `counts`."""

    def __init__(self, workers, counts):
        shares = _share(counted(workers), counts)
        self.build = str(kit.BUILD)
        self.run_folder = str(kit.BUILD / "runs")
        self.cache_folder = str(kit.BUILD / "cache")
        self.source, self.extra, self.started = IMPORTED_SOURCE, [], 0
        self.earlier = set(multiprocessing.active_children())
        self.executors = {name: self._executor(shares[name], name) for name in counts}

    def _executor(self, workers, corner_name):
        return ProcessPoolExecutor(max_workers=workers, mp_context=FORK, initializer=_start,
                                   initargs=(corner_name, self.run_folder, self.source, os.getpid()))

    def submit(self, job):
        return self._submit(self.executors[job.corner], job)

    def submit_alone(self, job):
        """Runs a job in a new worker process that has run nothing before."""
        executor = self._executor(1, job.corner)
        self.extra.append(executor)
        return self._submit(executor, job)

    def _submit(self, executor, job):
        # The executor forks its workers here, and they are forked with SIGTERM and SIGINT blocked.
        # Until it has set its own handlers, a worker would otherwise run the command's handler, which
        # ignores every later signal, and a worker whose exception was swallowed in Python's fork hooks
        # would never end.
        previous = signal.pthread_sigmask(signal.SIG_BLOCK, STOPS)
        try:
            return executor.submit(_work, job, self.cache_folder, self.build)
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, previous)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        # The executor's own process table is read because Python 3.11 has no public call that lists
        # or ends its workers.
        executors = [*self.executors.values(), *self.extra]
        workers = {pid: process for executor in executors for pid, process in (executor._processes or {}).items()}
        self.started = len(workers)
        if kind is None:
            for executor in executors:
                executor.shutdown(cancel_futures=True)
            return

        # Cut short by a signal or an error, so the workers are ended now instead of finishing their runs,
        # and the temporary file of any entry that a worker was writing is removed. A signal that lands
        # while a worker is being started can leave it out of the executor's table, so every child started
        # since the pool was made is ended too. One that was not even entered as a child ends with the
        # command through its parent-death signal.
        for process in set(multiprocessing.active_children()) - self.earlier:
            workers.setdefault(process.pid, process)
        workers = list(workers.values())
        for process in workers:
            process.terminate()
        for executor in executors:
            executor.shutdown(cancel_futures=True)
        for process in workers:
            process.join()
        Cache(self.cache_folder).remove_partial([process.pid for process in workers])


class Search:
    """A generator of run requests bound to one corner, for `drive`. It starts once every search of
    the same drive that is named in `after` has ended."""

    def __init__(self, corner, steps, name=None, after=()):
        self.corner = corner
        self.steps = steps
        self.name = name
        self.after = tuple(after)


def _single(job):
    outcome, = yield [job]
    return outcome


def together(steps):
    """Runs several search generators as one: each request holds the jobs that all of them ask for at
    that step, and the results come back in order."""
    steps = list(steps)
    results = [None] * len(steps)
    asking = {}

    def advance(index, outcomes):
        try:
            jobs = steps[index].send(outcomes)
            while not jobs:
                jobs = steps[index].send([])
        except StopIteration as stop:
            results[index] = stop.value
            return
        asking[index] = jobs

    for index in range(len(steps)):
        advance(index, None)
    while asking:
        current = [(index, asking.pop(index)) for index in sorted(asking)]
        outcomes = yield [job for _, jobs in current for job in jobs]
        start = 0
        for index, jobs in current:
            advance(index, outcomes[start:start + len(jobs)])
            start += len(jobs)
    return results


def run_jobs(jobs, workers, description="runs"):
    """Runs every job and returns the outcomes in job order. Equal jobs run once.

    Every cache entry that could not be used is printed here, because the caller keeps only the outcomes."""
    results, counts = drive([Search(job.corner, _single(job)) for job in jobs], workers, description)
    for line in counts["garbled"]:
        print(f"garbled cache entry, run again: {line}")
    return results


def drive(searches, workers, description="searches"):
    """Runs generator searches side by side. Each yields a list of jobs and is sent their outcomes;
    its return value is its result. Returns the results in order and the outcome counts, with the
    simulated runs, accepted time points and CPU seconds of each cell and measurement under "cost",
    the failed runs under "failures", the failed runs whose point a search ran again with other sizes
    under "resized" (not counted as failed), the unusable cache entries, each run again, under
    "garbled" and the most worker processes started at once under "workers".

    A job that another search has already asked for is not run again: its outcome is shared. A run
    that failed to converge after the whole ladder is run once more in a worker of its own, so that
    no such failure is recorded from a session that had run other decks before."""
    counted(workers)
    results = [None] * len(searches)
    counts = {"simulated": 0, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [], "resized": [],
              "garbled": [], "workers": 0}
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
        lines = {}                    # failed job -> its line
        names = {}                    # search name -> searches of that name not ended
        for search in searches:
            if search.name is not None:
                names[search.name] = names.get(search.name, 0) + 1
        waiting = {}                  # search index -> names it waits for
        for index, search in enumerate(searches):
            after = [name for name in search.after if name in names]
            if after:
                waiting[index] = after

        def deliver(index, slot, outcome):
            gathered[index][slot] = outcome
            if all(item is not None for item in gathered[index]):
                advance(index, gathered.pop(index))

        def ended(name):
            if name is None:
                return
            names[name] -= 1
            ready = [index for index, after in waiting.items() if not any(names[other] for other in after)]
            for index in ready:
                del waiting[index]
            for index in ready:
                advance(index, None)

        def advance(index, outcomes):
            try:
                jobs = searches[index].steps.send(outcomes)
            except StopIteration as stop:
                results[index] = stop.value
                bar.update()
                ended(searches[index].name)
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

        for index in [index for index in range(len(searches)) if index not in waiting]:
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
                    lines[job] = (f"{job.corner} {job.deck.splitlines()[0].lstrip('* ')} "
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
        if waiting:
            raise RuntimeError(f"{len(waiting)} searches wait for searches that never end")
    for job, line in lines.items():
        if known[job].resized:
            counts["failed"] -= 1
            counts["resized"].append(line)
        else:
            counts["failures"].append(line)
    counts["workers"] = pool.started
    return results, counts


def add_counts(total, counts):
    """Adds the outcome counts of one `drive` to a running total."""
    for kind, value in counts.items():
        if kind == "cost":
            for extract, figures in value.items():
                entry = total.setdefault("cost", {}).setdefault(extract, [0, 0, 0.0])
                for index, figure in enumerate(figures):
                    entry[index] += figure
        elif kind == "workers":
            total[kind] = max(total.get(kind, 0), value)
        elif isinstance(value, list):
            total.setdefault(kind, []).extend(value)
        else:
            total[kind] = total.get(kind, 0) + value


def _share(workers, counts):
    """Splits the workers among corners in proportion to their jobs, one each first, and no more than
    `workers` in all. `drive` never asks for more corners than workers."""
    total = sum(counts.values())
    spare = workers - len(counts)
    shares = {name: 1 + spare * count // total for name, count in counts.items()}
    left = workers - sum(shares.values())
    for name in sorted(counts, key=counts.get, reverse=True)[:left]:
        shares[name] += 1
    return shares
