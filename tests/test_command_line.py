import importlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from unsure import cli
from unsure.characterize import Characterization
from unsure.profile import Profile, ProfileError
from unsure.spice import ngspice, pool
from unsure.spice.pool import Job, Search, drive, run_jobs

CASES = Path(__file__).parent / "cases"
UNSURE = Path(sys.executable).parent / "unsure"
TINY = CASES / "check_tiny.toml"
COMMANDS = {"characterize": ("unsure.cli", "characterize"), "check": ("unsure.compare.check", "check"),
            "scale": ("unsure.scaling.campaign", "scale"), "inversion": ("unsure.scaling.inversion", "check")}


def rc_job():
    return Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-12), ("tstop", 1e-9)),
               probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract="tests.test_reliability:final_voltage")


def error_lines(text):
    return [line for line in text.splitlines() if line.strip()]


# CELLS
def test_cell_outside_the_profile_is_named_with_the_profile_cells(build, capsys):
    assert cli.main(["characterize", "--profile", str(TINY), "--cells", "DLLx1", "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and "DLLx1" in line and "DFFHQNx1" in line and "check_tiny" in line


def test_characterization_refuses_a_cell_outside_the_profile():
    profile = Profile.load(TINY)
    with pytest.raises(ProfileError, match="DLLx1"):
        Characterization(profile, 1, None, ["DFFHQNx1", "DLLx1"])
    assert Characterization(profile, 1, None, ["DFFHQNx1"]).cells == ["DFFHQNx1"]


# JOBS
@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("count", ["0", "-2"])
def test_jobs_below_one_are_refused_at_parsing(command, count, monkeypatch, capsys):
    module, name = COMMANDS[command]
    monkeypatch.setattr(importlib.import_module(module), name, lambda arguments: pytest.fail("command ran"))
    with pytest.raises(SystemExit) as raised:
        cli.main([command, "--jobs", count])
    assert raised.value.code == 2
    printed = capsys.readouterr().err
    assert "--jobs" in printed and count in printed and "at least 1" in printed


@pytest.mark.parametrize("count", ["0", "-2"])
def test_check_path_refuses_jobs_below_one(count, capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["check-path", "--jobs", count])
    assert raised.value.code == 2
    printed = capsys.readouterr()
    assert "--jobs" in printed.err and "at least 1" in printed.err and "timed path" not in printed.out


@pytest.mark.parametrize("command", COMMANDS)
def test_one_job_is_taken(command, monkeypatch):
    module, name = COMMANDS[command]
    seen = []
    monkeypatch.setattr(importlib.import_module(module), name, lambda arguments: seen.append(arguments.jobs) or 0)
    assert cli.main([command, "--jobs", "1"]) == 0
    assert seen == [1]


@pytest.mark.parametrize("workers", [0, -2])
def test_pool_refuses_fewer_than_one_worker(build, workers):
    with pytest.raises(ValueError, match="at least 1"):
        drive([Search("tt", iter(()))], workers)
    with pytest.raises(ValueError, match="at least 1"):
        run_jobs([rc_job()], workers)
    with pytest.raises(ValueError, match="at least 1"):
        pool.Pool(workers, {"tt": 1})
    assert not (build / "runs").exists()


# PROFILE
def test_profile_syntax_error_names_its_file(tmp_path, capsys):
    profile = tmp_path / "broken.toml"
    profile.write_text('name = "broken"\ncorners = [tt\n')
    with pytest.raises(ProfileError, match="broken.toml"):
        Profile.load(profile)
    assert cli.main(["characterize", "--profile", str(profile), "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and str(profile) in line and "line 2" in line


# WORKER START
def characterize(tmp_path, **environment):
    build = tmp_path / "build"
    env = {**os.environ, "UNSURE_BUILD": str(build), **environment}
    return subprocess.run([str(UNSURE), "characterize", "--profile", str(TINY), "--jobs", "1"], env=env,
                          capture_output=True, text=True, timeout=300)


def test_missing_libngspice_is_named(tmp_path):
    missing = tmp_path / "absent" / "libngspice.so"
    done = characterize(tmp_path, UNSURE_LIBNGSPICE=str(missing))
    assert done.returncode == 2, done.stderr
    line, = error_lines(done.stderr)
    assert line.startswith("unsure: ") and str(missing) in line and "libngspice not found" in line
    assert "Traceback" not in done.stdout


def test_run_folder_that_cannot_be_made_is_named(tmp_path):
    runs = tmp_path / "build" / "runs"
    runs.parent.mkdir()
    runs.write_text("in the way\n")
    done = characterize(tmp_path)
    assert done.returncode == 2, done.stderr
    line, = error_lines(done.stderr)
    assert line.startswith("unsure: ") and str(runs) in line


def test_libngspice_that_is_found_nowhere_is_named(build, monkeypatch, capsys):
    monkeypatch.delenv("UNSURE_LIBNGSPICE", raising=False)
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)
    assert cli.main(["characterize", "--profile", str(TINY), "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and "libngspice not found" in line


# PROFILE CONTENT
def profile_with(tmp_path, corners='["tt"]', name='"DFFHQNx1"', arcs='["rising_edge"]', more=""):
    path = tmp_path / "sample.toml"
    path.write_text(f'name = "sample"\ncorners = {corners}\n\n[[cell]]\nname = {name}\narcs = {arcs}\n' + more)
    return path


def test_profile_without_cells_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('name = "empty"\ncorners = ["tt"]\ncell = []\n')
    with pytest.raises(ProfileError, match=r"empty.toml: no \[\[cell\]\]"):
        Profile.load(path)


@pytest.mark.parametrize("field, value, message", [
    ("corners", '"tt"', "corners"),
    ("corners", '["tt", 3]', "corners"),
    ("corners", '["tt", "tt"]', "tt twice"),
    ("name", "5", "cell name"),
    ("arcs", '"rising_edge"', "arcs of DFFHQNx1"),
    ("arcs", "[1]", "arcs of DFFHQNx1"),
    ("more", '\n[[cell]]\nname = "DFFHQNx1"\narcs = ["falling_edge"]\n', "DFFHQNx1 twice"),
])
def test_garbled_profile_lists_fail_with_the_file(tmp_path, capsys, field, value, message):
    path = profile_with(tmp_path, **{field: value})
    with pytest.raises(ProfileError, match=message):
        Profile.load(path)
    assert cli.main(["characterize", "--profile", str(path), "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and str(path) in line


@pytest.mark.parametrize("arc", ["rising_edg", "falling_edge"])
def test_arc_that_the_cell_does_not_have_fails(build, tmp_path, capsys, arc):
    path = profile_with(tmp_path, arcs=f'["rising_edge", "{arc}"]')
    job = Characterization(Profile.load(path), 1)
    with pytest.raises(ProfileError, match=f"DFFHQNx1 has no {arc} "):
        job.plan()
    assert cli.main(["characterize", "--profile", str(path), "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and arc in line
    assert not (build / "lib").exists()


@pytest.mark.parametrize("option, names", [("--cells", ["DFFHQNx1", "DFFHQNx1"]), ("--corners", ["tt", "tt"])])
def test_name_given_twice_is_refused(build, capsys, option, names):
    assert cli.main(["characterize", "--profile", str(TINY), option, *names, "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and f"{names[0]} twice" in line
    assert not (build / "lib").exists()


# BUILD FOLDER
def test_build_folder_that_is_a_file_is_named_on_one_line(tmp_path, monkeypatch, capsys):
    blocked = tmp_path / "build"
    blocked.write_text("not a folder")
    monkeypatch.setattr(cli.kit, "BUILD", blocked)
    assert cli.main(["characterize", "--profile", str(TINY), "--jobs", "1"]) == 2
    line, = error_lines(capsys.readouterr().err)
    assert line.startswith("unsure: ") and "Not a directory" in line and str(blocked) in line
