import shutil
from pathlib import Path

import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import operating_point
from unsure.measure.flop import ClockToOutput, window_estimate
from unsure.spice import cache
from unsure.spice.pool import Job, Search, drive, produces, run_jobs

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"


@produces("final")
def rc_measure(vectors, params, arguments):
    return {"final": float(vectors["v(out)"][-1])}


def clock_to_output(corner_name="tt"):
    corner = kit.corner(corner_name)
    library = read_library(corner.liberty)
    cell = library.cell(CELL)
    timing = cell.timings("rising_edge")[0]
    plan = ClockToOutput(library, cell, timing, corner, kit.prepare_netlist(CELL))
    return plan, timing


# COUNT LIMIT
def test_halted_run_fails_and_is_not_cached(build):
    # The deck steps at 0.1 fs while the job expects 1 ps steps, so the run passes 20 times its count.
    job = Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-16), ("tstop", 1e-9)),
              probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_simulation:rc_measure")
    outcome, = run_jobs([job], 1)
    assert outcome.failure and "halted" in outcome.failure
    assert not list((build / "cache").rglob("*.json"))

    again, = run_jobs([job], 1)
    assert again.failure and not again.cached


def test_failed_run_is_listed_with_its_reason(build):
    job = Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-16), ("tstop", 1e-9)),
              probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_simulation:rc_measure",
              label={"point": "tiny step"})
    def once():
        yield [job]

    _, counts = drive([Search("tt", once())], 1)
    assert counts["failed"] == 1
    failure, = counts["failures"]
    assert "tiny step" in failure and "halted" in failure


def test_run_within_count_is_cached(build):
    job = Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-12), ("tstop", 1e-9)),
              probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_simulation:rc_measure")
    first, = run_jobs([job], 1)
    second, = run_jobs([job], 1)
    assert first.figures["final"] == pytest.approx(0.7, rel=1e-3)
    assert not first.cached and second.cached
    assert second.figures == first.figures


# CACHE KEY
def test_measure_change_misses_cache(tmp_path, monkeypatch):
    package = tmp_path / "unsure"
    for folder in ("measure", "decks", "check"):
        shutil.copytree(Path(cache.PACKAGE) / folder, package / folder)
    monkeypatch.setattr(cache, "PACKAGE", package)
    job = Job(corner="tt", deck="* deck\n.end\n", params=(("vdd", 0.7),), probes=(), tstop=1e-9, tmax=1e-12,
              extract="unsure.measure.flop:measure")
    before = cache.key(job, "ngspice-45", 1000, (), cache.source_digest())

    waveform = package / "measure" / "waveform.py"
    waveform.write_text(waveform.read_text() + "\n# changed\n")
    after = cache.key(job, "ngspice-45", 1000, (), cache.source_digest())
    assert before != after

    assert cache.key(job, "ngspice-45", 2000, (), cache.source_digest()) != after
    assert cache.key(job, "ngspice-46", 1000, (), cache.source_digest()) != after

    # A tree without one of the keyed folders is no checkout to key by.
    shutil.rmtree(package / "check")
    with pytest.raises(FileNotFoundError, match="check: no such folder"):
        cache.source_digest()


# OPERATING POINT
@pytest.mark.parametrize("name", kit.FIRST_RELEASE)
def test_operating_point_tt(build, name):
    corner = kit.corner("tt")
    cell = read_library(corner.liberty).cell(kit.full_name(name))
    inputs = {pin.name: 0 for pin in cell.pins.values() if pin.direction == "input"}
    outputs = [pin.name for pin in cell.pins.values() if pin.direction == "output"]
    job = operating_point.job(name, corner, kit.prepare_netlist(name), inputs, outputs)
    outcome, = run_jobs([job], 1)
    assert outcome.failure is None, outcome.failure
    for value in outcome.figures.values():
        assert min(value, corner.vdd - value) < 0.1 * corner.vdd


def test_operating_point_0p55v(build):
    corner = kit.corner("tt")
    netlist = kit.prepare_netlist(CELL)
    job = operating_point.job(CELL, corner, netlist, {"CLK": 0, "D": 1}, ["QN"], vdd=0.55)
    outcome, = run_jobs([job], 1)
    assert outcome.failure is None, outcome.failure
    assert min(outcome.figures["QN"], 0.55 - outcome.figures["QN"]) < 0.055


def test_clock_to_output_at_0p55v(build):
    # A full transient at 0.55 V and 25 C, where a deck without Gear and KLU stopped on a time step
    plan, timing = clock_to_output()
    job = plan.job(plan.deck().replace(".param vdd=0.7", ".param vdd=0.55"), 40.0, 5.76,
                   2.0 * window_estimate(timing, 40.0, 5.76))
    job = Job(**{**job.__dict__, "arguments": {**job.arguments, "vdd": 0.55}})
    outcome, = run_jobs([job], 1)
    assert outcome.failure is None, outcome.failure
    assert outcome.figures["cell_rise"] > timing.tables["cell_rise"].at(40.0, 5.76)


# TIME STEP
def test_quarter_step_agrees(build):
    plan, timing = clock_to_output()
    deck = plan.deck()
    window = window_estimate(timing, 40.0, 11.52)
    normal = plan.job(deck, 40.0, 11.52, window)
    params = dict(normal.params)
    params["tmax"] /= 4
    quarter = Job(**{**normal.__dict__, "params": tuple(sorted(params.items())), "tmax": params["tmax"]})
    first, second = run_jobs([normal, quarter], 2)
    assert first.failure is None and second.failure is None
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert second.figures[name] == pytest.approx(first.figures[name], rel=0.002), name


# SHARED RUNS
def test_equal_jobs_asked_by_two_searches_run_once(build):
    job = Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-12), ("tstop", 1e-9)),
              probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_simulation:rc_measure")

    def twice():
        first, second = yield [job, job]
        return first.figures == second.figures

    results, counts = drive([Search("tt", twice()), Search("tt", twice())], 2)
    assert results == [True, True]
    assert counts["simulated"] == 1 and counts["shared"] == 3


def test_circuit_without_operating_point_fails_and_is_not_cached(build):
    job = Job(corner="tt", deck=(CASES / "no_operating_point.sp").read_text(), params=(("tmax", 1e-12),),
              probes=("v(a)",), tstop=1e-10, tmax=1e-12, extract="tests.test_simulation:rc_measure")
    outcome, = run_jobs([job], 1)
    assert "no convergence after" in outcome.failure
    assert not list((build / "cache").rglob("*.json"))
