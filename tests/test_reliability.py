import dataclasses
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pandas
import pytest

from processes import alive, children, kill_left
from unsure import cli, files, kit
from unsure.liberty.read import read_library
from unsure.measure.constraint import FlopConstraint, Point
from unsure.measure.flop import ClockToOutput
from unsure.spice import cache, pool
from unsure.spice.pool import Job, Search, drive, produces

CASES = Path(__file__).parent / "cases"
UNSURE = Path(sys.executable).parent / "unsure"


@produces("final")
def final_voltage(vectors, params, arguments):
    return {"final": float(vectors["v(out)"][-1])}


def rc_job():
    return Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-12), ("tstop", 1e-9)),
               probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_reliability:final_voltage")


def run_once(job):
    def once():
        outcome, = yield [job]
        return outcome

    (outcome,), counts = drive([Search(job.corner, once())], 1)
    return outcome, counts


# GARBLED ENTRIES
GARBLED = {
    "truncated": lambda text: text[:len(text) // 2],
    "empty": lambda text: "",
    "figures as list": lambda text: json.dumps({"figures": list(json.loads(text)["figures"].values())}),
    "failure as number": lambda text: json.dumps({"failure": 3}),
    "figures and failure": lambda text: json.dumps({**json.loads(text), "failure": "halted"}),
    "list": lambda text: json.dumps([json.loads(text)]),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_entry_runs_again_and_is_named(build, kind):
    first, counts = run_once(rc_job())
    assert not first.cached and counts["garbled"] == []
    entry, = (build / "cache").rglob("*.json")
    entry.write_text(GARBLED[kind](entry.read_text()))

    again, counts = run_once(rc_job())
    assert not again.cached and again.failure is None
    assert again.figures == first.figures
    assert counts["simulated"] == 1 and counts["failed"] == 0
    named, = counts["garbled"]
    assert str(entry) in named
    assert json.loads(entry.read_text()) == {"figures": first.figures}

    third, counts = run_once(rc_job())
    assert third.cached and counts["garbled"] == []


def test_garbled_entry_raises_with_its_path(tmp_path):
    store = cache.Cache(tmp_path)
    digest = "ab" * 32
    store.put(digest, {"figures": {"final": 0.7}})
    assert store.get(digest) == {"figures": {"final": 0.7}}
    path = tmp_path / "ab" / f"{digest}.json"
    path.write_text('{"figures": {"final": 0.')
    with pytest.raises(cache.Garbled) as raised:
        store.get(digest)
    assert raised.value.path == path and str(path) in str(raised.value)


def test_missing_cache_folder_is_a_miss(build):
    assert cache.Cache(build / "absent").get("ab" * 32) is None
    outcome, counts = run_once(rc_job())
    assert not outcome.cached and outcome.failure is None
    assert counts["simulated"] == 1 and counts["garbled"] == []


def test_failed_write_leaves_no_entry(tmp_path, monkeypatch):
    def full(number):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(files.os, "fsync", full)
    with pytest.raises(OSError):
        cache.Cache(tmp_path).put("ab" * 32, {"figures": {"final": 0.7}})
    assert not list(tmp_path.rglob("*.tmp")) and not list(tmp_path.rglob("*.json"))


def test_partial_entries_of_ended_workers_are_removed(tmp_path):
    folder = tmp_path / "ab"
    folder.mkdir()
    ours, other = folder / f".{'ab' * 32}.json.123.tmp", folder / f".{'ab' * 32}.json.1234.tmp"
    ours.write_text("{")
    other.write_text("{")
    cache.Cache(tmp_path).remove_partial([123])
    assert not ours.exists() and other.exists()
    cache.Cache(tmp_path / "absent").remove_partial([123])


def test_check_path_names_a_garbled_entry(build, capsys):
    command = ["check-path", "--corner", "tt", "--library", str(CASES / "path_cells.lib")]
    cli.main(command)
    assert "ngspice: 1 run, simulated, 0 failed" in capsys.readouterr().out
    entry, = (build / "cache").rglob("*.json")
    entry.write_text(GARBLED["truncated"](entry.read_text()))

    cli.main(command)
    printed = capsys.readouterr().out
    assert "ngspice: 1 run, simulated, 0 failed" in printed
    named = [line for line in printed.splitlines() if line.startswith("garbled cache entry, run again: ")]
    assert len(named) == 1 and str(entry) in named[0]


# SUMMARY
class Finished:
    """A characterisation that ran and left only the counts to print."""

    def __init__(self, profile, workers, corners=None, cells=None):
        self.corners, self.cells, self.arcs, self.constraints, self.capacitance = [], [], [], [], {}
        self.pulse_tables = []
        self.counts = {"simulated": 2, "cached": 5, "failed": 0, "shared": 0, "cost": {}, "failures": [],
                       "garbled": ["build/cache/ab/first.json: does not parse", "build/cache/cd/second.json: holds list"]}

    def plan(self):
        pass

    measure = refine = plan

    def results(self):
        return pandas.DataFrame()

    def search_summary(self):
        return []

    pulse_summary = search_summary


def test_summary_names_garbled_entries_and_passes(build, tmp_path, monkeypatch, capsys):
    profile = tmp_path / "tiny.toml"
    profile.write_text('name = "tiny"\ncorners = ["tt"]\n\n[[cell]]\nname = "DFFHQNx1"\narcs = ["rising_edge"]\n')
    monkeypatch.setattr(cli, "Characterization", Finished)
    before = signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM)

    assert cli.main(["characterize", "--profile", str(profile), "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    assert "2 garbled cache entries run again" in printed
    assert "garbled cache entry, run again: build/cache/ab/first.json: does not parse" in printed
    assert "garbled cache entry, run again: build/cache/cd/second.json: holds list" in printed
    assert (signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM)) == before


# TERMINATION
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_terminated_run_ends_its_workers(tmp_path, number):
    profile = tmp_path / "tiny.toml"
    profile.write_text('name = "tiny"\ncorners = ["tt"]\n\n[[cell]]\nname = "DFFHQNx1"\narcs = ["rising_edge"]\n')
    build = tmp_path / "build"

    # Output goes to files because a worker left alive would hold a pipe open after the command ends.
    printed, error = tmp_path / "out.txt", tmp_path / "err.txt"
    with printed.open("w") as out, error.open("w") as err:
        command = subprocess.Popen([str(UNSURE), "characterize", "--profile", str(profile), "--jobs", "2"],
                                   env={**os.environ, "UNSURE_BUILD": str(build)}, stdout=out, stderr=err)
    workers = {}
    try:
        # A worker has loaded its first deck once deck.sp is in its run folder.
        for _ in range(2400):
            if command.poll() is not None or list(build.glob("runs/tt-*/deck.sp")):
                break
            time.sleep(0.025)
        assert command.poll() is None, error.read_text()
        assert list(build.glob("runs/tt-*/deck.sp"))
        workers = children(command.pid)
        assert workers

        command.send_signal(number)
        command.wait(timeout=120)
        assert not alive(workers)
        assert command.returncode == 128 + number, error.read_text()
        assert f"terminated by {number.name}" in error.read_text()
        assert not list((build / "cache").rglob("*.tmp"))
        store = cache.Cache(build / "cache")
        for entry in (build / "cache").rglob("*.json"):
            store.get(entry.stem)
    finally:
        if command.poll() is None:
            command.kill()
            command.wait()
        kill_left(workers)


# ENTRIES WITHOUT THEIR FIGURES
def delay_job():
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell("DFFHQNx1_ASAP7_75t_R")
    timing = cell.timings("rising_edge")[0]
    plan = ClockToOutput(library, cell, timing, corner, kit.prepare_netlist("DFFHQNx1"))
    return plan.job(plan.deck(), 5.0, 0.72, plan.expected_window(5.0, 0.72))


def setup_job():
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell("DFFHQNx1_ASAP7_75t_R")
    plan = FlopConstraint(library, cell, corner, kit.prepare_netlist("DFFHQNx1"), "D", cell.timings("rising_edge")[0])
    point = Point("setup", "rise", 5.0, 5.0)
    return plan.job(plan.deck(point), point, 20.0, corner.vdd, 1.0)


@pytest.mark.parametrize("make, dropped", [(delay_job, "rise_transition"), (delay_job, "window"),
                                           (setup_job, "kept"), (setup_job, "delay")])
def test_entry_without_a_figure_of_its_measurement_runs_again(build, make, dropped):
    first, counts = run_once(make())
    assert first.failure is None and not first.cached and dropped in first.figures
    entry, = (build / "cache").rglob("*.json")
    figures = dict(first.figures)
    del figures[dropped]
    entry.write_text(json.dumps({"figures": figures}))

    again, counts = run_once(make())
    assert not again.cached and again.failure is None and again.figures == first.figures
    named, = counts["garbled"]
    assert str(entry) in named and dropped in named
    assert json.loads(entry.read_text()) == {"figures": first.figures}


def test_empty_figures_of_a_setup_run_are_garbled(build):
    first, _ = run_once(setup_job())
    entry, = (build / "cache").rglob("*.json")
    entry.write_text('{"figures": {}}')
    again, counts = run_once(setup_job())
    assert not again.cached and again.figures == first.figures
    named, = counts["garbled"]
    assert "delay" in named and "kept" in named


def test_entry_with_its_figures_and_more_is_read(build):
    first, _ = run_once(rc_job())
    entry, = (build / "cache").rglob("*.json")
    entry.write_text(json.dumps({"figures": {**first.figures, "extra": 1.0}}))
    again, counts = run_once(rc_job())
    assert again.cached and counts["garbled"] == [] and again.figures["final"] == first.figures["final"]


@pytest.mark.parametrize("extract, arguments, figures", [
    ("unsure.measure.constraint:measure_latch", {"kind": "hold"}, ["held"]),
    ("unsure.measure.constraint:measure_latch", {"kind": "setup"}, ["delay", "kept"]),
    ("unsure.measure.gate:measure_constraint", {"enabled": False}, ["held"]),
    ("unsure.measure.gate:measure_constraint", {"enabled": True}, ["delay", "kept"]),
    ("unsure.measure.pulse:measure", {"mode": "gate"}, ["rise_delay", "late", "fall_delay", "kept"]),
    ("unsure.measure.pulse:measure", {"mode": "block"}, ["held"]),
    ("unsure.measure.pulse:measure", {"mode": "ff"}, ["delay", "kept"]),
    ("unsure.measure.capacitance:measure", {"windows": [(0, 1, True), (1, 2, False)]},
     ["rise_capacitance", "fall_capacitance"]),
    ("unsure.measure.operating_point:measure", {"outputs": ["QN", "Q"]}, ["QN", "Q"]),
    ("unsure.measure.device:sweep", {}, ["gate", "current"]),
    ("unsure.measure.device:operating_point", {}, ["current"]),
    ("unsure.check.timed_path:measure", {}, ["rise", "fall"]),
])
def test_each_measurement_names_its_figures(extract, arguments, figures):
    job = Job(corner="tt", deck="", params=(), probes=(), tstop=None, tmax=None, extract=extract, arguments=arguments)
    assert pool.lacking(job, {}) == figures
    assert pool.lacking(job, dict.fromkeys(figures, None)) == []


def undeclared(vectors, params, arguments):
    return {"final": 0.7}


def test_extractor_that_names_no_figures_fails():
    job = Job(corner="tt", deck="", params=(), probes=(), tstop=None, tmax=None,
              extract="tests.test_reliability:undeclared")
    with pytest.raises(TypeError, match="undeclared"):
        pool.lacking(job, {"final": 0.7})


@produces("final", "peak")
def short_of_a_figure(vectors, params, arguments):
    return {"final": float(vectors["v(out)"][-1])}


def test_run_whose_extractor_gives_fewer_figures_than_it_names_fails_uncached(build):
    outcome, counts = run_once(dataclasses.replace(rc_job(), extract="tests.test_reliability:short_of_a_figure"))
    assert outcome.failure and "peak" in outcome.failure and counts["failed"] == 1
    assert not list((build / "cache").rglob("*.json"))


def test_partial_entry_of_a_cache_write_ends_in_the_writer_pid(tmp_path, monkeypatch):
    seen = []
    original = files.os.fsync

    def kept(number):
        seen.extend(path.name for path in tmp_path.rglob("*.tmp"))
        return original(number)

    monkeypatch.setattr(files.os, "fsync", kept)
    cache.Cache(tmp_path).put("ab" * 32, {"figures": {"final": 0.7}})
    assert len(seen) == 1 and seen[0].endswith(f".{os.getpid()}.tmp")
