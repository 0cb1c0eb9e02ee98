import json
import multiprocessing
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pandas
import pytest

from processes import children, kill_left, started, wait_until_gone
from unsure import cli
from unsure.spice import pool
from unsure.spice.pool import Job, Search, add_counts, drive, produces

CASES = Path(__file__).parent / "cases"
UNSURE = Path(sys.executable).parent / "unsure"
TINY = CASES / "check_tiny.toml"


@produces("final")
def final_voltage(vectors, params, arguments):
    return {"final": float(vectors["v(out)"][-1])}


def rc_job(corner, stop=1e-9):
    return Job(corner=corner, deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-12), ("tstop", stop)),
               probes=("v(out)",), tstop=stop, tmax=1e-12, extract="tests.test_workers:final_voltage")


def single(job):
    outcome, = yield [job]
    return outcome


# DEFAULT COUNT
RESTRICTED = """
import importlib, json, os
os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
from unsure import cli
findings = importlib.import_module("unsure.compare.check")
seen = {}

def record(name):
    def command(arguments):
        seen[name] = arguments.jobs
        return 0
    return command

cli.characterize = record("characterize")
findings.check = record("check")
cli.main(["characterize"])
cli.main(["check"])
print(json.dumps({"seen": seen, "cpu_count": os.cpu_count()}))
"""


def test_jobs_default_is_the_cores_the_process_may_use():
    done = subprocess.run([sys.executable, "-c", RESTRICTED], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    printed = json.loads(done.stdout.strip().splitlines()[-1])
    assert printed["cpu_count"] > 1, "one core: the restricted default can't differ from cpu_count here"
    assert printed["seen"] == {"characterize": 1, "check": 1}


def test_default_workers_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(pool.os, "sched_getaffinity", lambda pid: {2, 5, 7})
    assert pool.default_workers() == 3


# WORKERS STARTED
@pytest.mark.parametrize("counts", [{"tt": 4, "ff": 1, "ss": 1}, {"tt": 1, "ff": 1, "ss": 4}])
def test_shares_never_exceed_the_workers(counts):
    shares = pool._share(3, counts)
    assert sum(shares.values()) == 3 and min(shares.values()) == 1


def test_shares_follow_the_jobs():
    assert pool._share(6, {"tt": 8, "ff": 1, "ss": 1}) == {"tt": 4, "ff": 1, "ss": 1}
    assert pool._share(6, {"tt": 1, "ff": 8, "ss": 1}) == {"tt": 1, "ff": 4, "ss": 1}


def test_workers_started_are_counted_and_stay_within_jobs(build):
    jobs = [rc_job("tt", 1e-9 * (1 + index / 10)) for index in range(4)] + [rc_job("ff"), rc_job("ss")]
    results, counts = drive([Search(job.corner, single(job)) for job in jobs], 3)
    assert all(outcome.failure is None for outcome in results)
    folders = [path for path in (build / "runs").iterdir() if path.is_dir()]
    assert len(folders) == 3
    assert counts["workers"] == 3


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)])
def test_counts_keep_the_most_workers(first, second):
    total = {"workers": first}
    add_counts(total, {"workers": second})
    assert total["workers"] == 3


class Finished:
    """A characterisation that ran three workers and left only the counts to print."""

    def __init__(self, profile, workers, corners=None, cells=None):
        self.corners, self.cells, self.arcs, self.constraints, self.capacitance = [], [], [], [], {}
        self.pulse_tables = []
        self.counts = {"simulated": 2, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [],
                       "garbled": [], "workers": 3}

    def plan(self):
        pass

    measure = refine = plan

    def results(self):
        return pandas.DataFrame()

    def search_summary(self):
        return []

    pulse_summary = search_summary


def test_summary_gives_the_workers_started(build, monkeypatch, capsys):
    monkeypatch.setattr(cli, "Characterization", Finished)
    assert cli.main(["characterize", "--profile", str(TINY), "--jobs", "8"]) == 0
    printed = capsys.readouterr().out
    assert "with 3 workers" in printed and "with 8 workers" not in printed


def test_cut_short_pool_ends_a_child_its_executors_did_not_record(build):
    stray = None
    with pytest.raises(RuntimeError):
        with pool.Pool(1, {"tt": 1}):
            stray = multiprocessing.get_context("fork").Process(target=time.sleep, args=(60.0,))
            stray.start()
            raise RuntimeError("cut short")
    try:
        assert not stray.is_alive() and stray.exitcode == -signal.SIGTERM
    finally:
        if stray.is_alive():
            stray.kill()
            stray.join()


# PARENT GONE
def test_killed_command_ends_its_workers(tmp_path):
    build = tmp_path / "build"
    printed, error = tmp_path / "out.txt", tmp_path / "err.txt"
    with printed.open("w") as out, error.open("w") as err:
        command = subprocess.Popen([str(UNSURE), "characterize", "--profile", str(TINY), "--jobs", "2"],
                                   env={**os.environ, "UNSURE_BUILD": str(build)}, stdout=out, stderr=err)
    workers = {}
    try:
        # A worker has loaded its first deck once deck.sp is in its run folder.
        for _ in range(2400):
            if command.poll() is not None or list(build.glob("runs/tt-*/deck.sp")):
                break
            time.sleep(0.025)
        assert command.poll() is None, error.read_text()
        workers = children(command.pid)
        assert workers

        command.kill()
        command.wait(timeout=60)
        assert wait_until_gone(workers) == []
    finally:
        if command.poll() is None:
            command.kill()
            command.wait()
        kill_left(workers)


# SIGNAL WHILE A WORKER STARTS
# Every forked child spends a second in a fork hook before it runs anything of its own, and the
# command sends itself SIGTERM as soon as its first worker process has been started, so the command
# ends that worker while it starts.
SIGNAL_AT_START = """
import os, signal, sys, time
import multiprocessing.process
from unsure import cli

os.register_at_fork(after_in_child=lambda: time.sleep(1.0))
start = multiprocessing.process.BaseProcess.start

def start_then_signal(process):
    start(process)
    with open(sys.argv[1], "a") as stream:
        stream.write(f"{process.pid}\\n")
    os.kill(os.getpid(), signal.SIGTERM)

multiprocessing.process.BaseProcess.start = start_then_signal
sys.exit(cli.main(sys.argv[2:]))
"""


def test_signal_while_a_worker_starts_ends_command_and_worker(tmp_path):
    build, pids = tmp_path / "build", tmp_path / "pids.txt"
    printed, error = tmp_path / "out.txt", tmp_path / "err.txt"
    with printed.open("w") as out, error.open("w") as err:
        command = subprocess.Popen([sys.executable, "-c", SIGNAL_AT_START, str(pids), "characterize", "--profile",
                                    str(TINY), "--jobs", "2"],
                                   env={**os.environ, "UNSURE_BUILD": str(build)}, stdout=out, stderr=err)
    workers = {}
    try:
        try:
            command.wait(timeout=60)
        except subprocess.TimeoutExpired:
            pytest.fail("the command did not end within 60 s of SIGTERM")
        finally:
            if pids.is_file():
                workers = {int(pid): started(int(pid)) for pid in pids.read_text().split()}
        assert command.returncode == 128 + signal.SIGTERM, error.read_text()
        assert "terminated by SIGTERM" in error.read_text()
        assert workers
        assert wait_until_gone(workers) == []
    finally:
        if command.poll() is None:
            command.kill()
            command.wait()
        kill_left(workers)
