import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from unsure import kit
from unsure.characterize import Characterization
from unsure.measure.tables import deck_hash
from unsure.profile import Profile
from unsure.spice import cache
from unsure.spice.pool import Job

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SAME_RUNS = ROOT / "scripts" / "same_runs.py"
UNSURE = Path(sys.executable).parent / "unsure"
TINY = CASES / "check_tiny.toml"
RUNS = re.compile(r"^runs: (\d+) simulated, (\d+) read from cache, (\d+) failed", re.M)


def characterize(build):
    done = subprocess.run([str(UNSURE), "characterize", "--profile", str(TINY), "--jobs", "2"],
                          env={**os.environ, "UNSURE_BUILD": str(build)}, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = RUNS.search(done.stdout)
    assert counts, done.stdout
    return tuple(int(count) for count in counts.groups())


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """(build folder, counts) of the tiny profile, simulated once for this module's tests."""
    build = tmp_path_factory.mktemp("tiny") / "build"
    return build, characterize(build)


def test_moved_build_folder_reads_every_point_from_its_cache(tiny, tmp_path):
    first, moved = tmp_path / "first", tmp_path / "elsewhere" / "moved"
    shutil.copytree(tiny[0], first)
    simulated, cached, failed = tiny[1]
    assert simulated > 0 and cached == 0 and failed == 0

    # The original is removed, so that nothing can be read from it.
    shutil.copytree(first, moved)
    shutil.rmtree(first)
    assert characterize(moved) == (0, simulated, 0)


# SAME RUNS (scripts/same_runs.py)
def same_runs(before, after, source=ROOT):
    return subprocess.run([sys.executable, str(SAME_RUNS), "--profile", str(TINY), "--source", str(source),
                           "--before", str(before), "--after", str(after), "--jobs", "2"],
                          capture_output=True, text=True, timeout=600)


def test_same_code_reads_every_run_and_writes_the_same_library(tiny, tmp_path):
    done = same_runs(tiny[0], tmp_path / "after")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "same_runs: PASS" in done.stdout
    assert " 0 simulated" in done.stdout


def test_changed_library_value_fails(tiny, tmp_path):
    changed = tmp_path / "before"
    shutil.copytree(tiny[0], changed)
    library, = (changed / "lib").glob("*/*.lib")
    lines = library.read_text().splitlines()
    # The first row of the first values group, with its first digit changed.
    number = next(index for index, line in enumerate(lines) if "values" in line) + 1
    digit = next(character for character in lines[number] if character.isdigit())
    lines[number] = lines[number].replace(digit, str((int(digit) + 1) % 10), 1)
    library.write_text("\n".join(lines) + "\n")
    done = same_runs(changed, tmp_path / "after")
    assert done.returncode == 1
    assert f"line {number + 1}:" in done.stdout


def test_run_missing_from_the_cache_fails(tiny, tmp_path):
    short = tmp_path / "before"
    shutil.copytree(tiny[0], short)
    next((short / "cache").rglob("*.json")).unlink()
    done = same_runs(short, tmp_path / "after")
    assert done.returncode == 1
    assert "same_runs: FAIL: 1 runs simulated" in done.stdout


def test_missing_earlier_checkout_fails(tiny, tmp_path):
    done = same_runs(tiny[0], tmp_path / "after", source=tmp_path / "nowhere")
    assert done.returncode == 2
    assert "no such folder" in done.stderr


# KEY
def job(deck):
    return Job(corner="tt", deck=deck, params=(("tstop", 1e-9),), probes=("v(out)",), tstop=1e-9, tmax=1e-12,
               extract="tests.test_reliability:final_voltage")


def key(deck, build):
    return cache.key(job(deck), "ngspice-45", 1000, (), "source", build=build)


def test_key_holds_no_build_folder(tmp_path):
    deck = "* rc\n.include {}/netlists/R/rc.sp\n.end\n"
    assert key(deck.format("/one/build"), Path("/one/build")) == key(deck.format("/two/b"), Path("/two/b"))
    assert key(deck.format("/one/build"), Path("/one/build")) != key(deck.format("/two/b") + "* more\n", Path("/two/b"))


def test_key_keeps_a_path_that_only_starts_like_the_build_folder():
    # /one/build2 is not inside /one/build, so it stays in the key.
    deck = "* rc\n.include {}/netlists/R/rc.sp\n.end\n"
    assert key(deck.format("/one/build2"), Path("/one/build")) != key(deck.format("/two/b2"), Path("/two/b"))
    assert key(deck.format("/one/build"), Path("/one/build")) != key(deck.format("/one/build2"), Path("/one/build"))


# RESULTS TABLE
def planned_results(build, monkeypatch):
    """Result rows of one planned point of each table of the deck hash profile, with the build folder `build`."""
    monkeypatch.setattr(kit, "BUILD", build)
    job = Characterization(Profile.load(CASES / "deck_hash_tiny.toml"), 1)
    job.plan()
    job.plan_constraints()
    job.plan_pulses()
    for arc in job.arcs:
        arc.points[(arc.index_1[0], arc.index_2[0])] = {name: 1.0 for name in arc.tables}
    for table in job.constraint_plans:
        table.values[(table.index_1[0], table.index_2[0])] = 1.0
    for table in job.pulse_tables:
        table.values[(table.plans[0].state, table.index_1[0])] = 1.0
    job.constraints = job.constraint_plans
    decks = [deck for arc in job.arcs for deck in arc.decks] + [table.deck for table in job.constraint_plans]
    decks += [deck for table in job.pulse_tables for deck in table.decks]
    return job.results(), decks


def test_deck_hash_holds_no_build_folder_or_checkout(tmp_path, monkeypatch):
    first, first_decks = planned_results(tmp_path / "one" / "build", monkeypatch)
    second, second_decks = planned_results(tmp_path / "elsewhere" / "b", monkeypatch)
    timing_types = {arc.split()[1] for arc in first["arc"]}
    assert timing_types == {"falling_edge", "setup_falling", "hold_falling", "min_pulse_width"}
    assert all(str(tmp_path / "one" / "build") in deck for deck in first_decks)
    assert not any(str(kit.ROOT) in deck for deck in first_decks + second_decks)
    assert first["deck_hash"].tolist() == second["deck_hash"].tolist()
    assert first["deck_hash"].str.len().eq(16).all()


def test_deck_hash_follows_the_deck():
    deck = "* rc\n.include {}/netlists/R/rc.sp\n.end\n"
    assert deck_hash(deck.format("/one/build"), Path("/one/build")) == deck_hash(deck.format("/two/b"), Path("/two/b"))
    assert deck_hash(deck.format("/one/build"), Path("/one/build")) != deck_hash(deck.format("/one/build2"),
                                                                                Path("/one/build"))
    assert deck_hash(deck.format("/one/build"), Path("/one/build")) != deck_hash(
        deck.format("/one/build") + "* more\n", Path("/one/build"))
