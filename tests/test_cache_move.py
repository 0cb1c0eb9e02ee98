import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from unsure.spice import cache
from unsure.spice.pool import Job

CASES = Path(__file__).parent / "cases"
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


def test_moved_build_folder_reads_every_point_from_its_cache(tmp_path):
    first, moved = tmp_path / "first", tmp_path / "elsewhere" / "moved"
    simulated, cached, failed = characterize(first)
    assert simulated > 0 and cached == 0 and failed == 0

    # The original is removed, so that nothing can be read from it.
    shutil.copytree(first, moved)
    shutil.rmtree(first)
    assert characterize(moved) == (0, simulated, 0)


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
