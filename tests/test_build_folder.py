import os
import re
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
UNSURE = Path(sys.executable).parent / "unsure"
TINY = CASES / "check_tiny.toml"


def test_relative_build_folder_is_taken_from_the_starting_directory(tmp_path):
    # The workers change into their run folders, so a build folder left relative would not resolve there.
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    done = subprocess.run([str(UNSURE), "characterize", "--profile", str(TINY), "--jobs", "2"], cwd=elsewhere,
                          env={**os.environ, "UNSURE_BUILD": "build/rel"}, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr

    build = elsewhere / "build" / "rel"
    assert (build / "lib" / "tt" / "unsure_seq_r_tt.lib").is_file()
    assert (build / "results" / "check_tiny.csv").is_file()
    assert list(build.glob("runs/tt-*/deck.sp"))
    assert re.search(r"^runs: [1-9]\d* simulated, 0 read from cache, 0 failed", done.stdout, re.M), done.stdout
