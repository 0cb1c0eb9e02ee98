import multiprocessing
from pathlib import Path
from types import SimpleNamespace

import pandas
import pytest

from test_findings import findings_tables
from unsure import cli, files, kit
from unsure.compare import check, findings
from unsure.liberty import write
from unsure.measure.tables import RESULT_COLUMNS
from unsure.scaling import campaign, constraints, inversion

TINY = Path(__file__).parent / "cases" / "check_tiny.toml"
FORK = multiprocessing.get_context("fork")
WRITES = 40


def library_text(mark):
    return f"library ({mark}) {{\n" + f"  comment : \"{mark * 64}\";\n" * 20000 + "}"


def write_library(path, mark, start):
    start.wait()
    for _ in range(WRITES):
        write.write(library_text(mark), path)


def write_csv(path, mark, start):
    start.wait()
    for _ in range(WRITES):
        with files.replacing(path, newline="") as stream:
            stream.write(f"{mark},{mark}\r\n" * 50000)


def two_writers(target, path):
    start = FORK.Barrier(2)
    writers = [FORK.Process(target=target, args=(path, mark, start)) for mark in "ab"]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join(timeout=300)
    return [writer.exitcode for writer in writers]


# TWO WRITERS
def test_two_writers_of_one_library_leave_a_whole_file(tmp_path):
    path = tmp_path / "lib" / "tt" / "unsure_seq_r_tt.lib"
    assert two_writers(write_library, path) == [0, 0]
    assert path.read_text() in (library_text("a") + "\n", library_text("b") + "\n")
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]


def test_two_writers_of_one_csv_leave_a_whole_file(tmp_path):
    path = tmp_path / "tables.csv"
    assert two_writers(write_csv, path) == [0, 0]
    assert path.read_bytes() in (b"a,a\r\n" * 50000, b"b,b\r\n" * 50000)
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]


# CUT SHORT
def test_failed_write_keeps_the_earlier_file_and_no_temporary(tmp_path, monkeypatch):
    path = tmp_path / "fits.csv"
    path.write_text("earlier\n")

    def full(number):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(files.os, "fsync", full)
    with pytest.raises(OSError):
        with files.replacing(path) as stream:
            stream.write("later\n")
    assert path.read_text() == "earlier\n"
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]


def test_binary_stream_is_written_as_given(tmp_path):
    path = tmp_path / "histogram.png"
    with files.replacing(path, binary=True) as stream:
        stream.write(b"\x89PNG\r\n\x00")
    assert path.read_bytes() == b"\x89PNG\r\n\x00"
    assert files.write_text(tmp_path / "note.md", "# note\n").read_text() == "# note\n"


# EVERY WRITER
def full_disk_at(monkeypatch, failing):
    """fsync fails at its call number `failing`, counted from 0, and syncs before it."""
    calls = []

    def sync(number):
        calls.append(number)
        if len(calls) > failing:
            raise OSError(28, "No space left on device")
        return synced(number)

    synced = files.os.fsync
    monkeypatch.setattr(files.os, "fsync", sync)


SCALING_WRITERS = {
    "setup and hold gate": lambda path: constraints.write(path, []),
    "inversion": lambda path: inversion.write(path, []),
    "fits": lambda path: campaign.write_fits(path, [], []),
    "gate": lambda path: campaign.write_gate(path, []),
}


@pytest.mark.parametrize("writer", SCALING_WRITERS)
def test_scaling_csv_cut_short_keeps_the_earlier_file(tmp_path, monkeypatch, writer):
    path = tmp_path / "written.csv"
    path.write_text("earlier\n")
    full_disk_at(monkeypatch, 0)
    with pytest.raises(OSError):
        SCALING_WRITERS[writer](path)
    assert path.read_text() == "earlier\n"
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]


class Measured:
    """A characterisation that ran and left one result row."""

    def __init__(self, profile, workers, corners=None, cells=None):
        self.corners, self.cells, self.arcs, self.constraints, self.capacitance = [], [], [], [], {}
        self.pulse_tables = []
        self.counts = {"simulated": 1, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [],
                       "garbled": [], "workers": 1}

    def plan(self):
        pass

    measure = refine = plan

    def results(self):
        return pandas.DataFrame([["DFFHQNx1_ASAP7_75t_R"] + [""] * (len(RESULT_COLUMNS) - 1)],
                                columns=RESULT_COLUMNS)

    def search_summary(self):
        return []

    pulse_summary = search_summary


def test_results_csv_cut_short_keeps_the_earlier_file(build, monkeypatch, capsys):
    results = build / "results" / "check_tiny.csv"
    results.parent.mkdir(parents=True)
    results.write_text("earlier\n")
    monkeypatch.setattr(cli, "Characterization", Measured)
    full_disk_at(monkeypatch, 0)
    assert cli.main(["characterize", "--profile", str(TINY), "--jobs", "1"]) == 2
    assert "unsure: [Errno 28] No space left on device" in capsys.readouterr().err
    assert results.read_text() == "earlier\n"
    assert [entry.name for entry in results.parent.iterdir()] == [results.name]


@pytest.mark.parametrize("failing", range(5))
def test_findings_cut_short_keep_each_earlier_file(tmp_path, monkeypatch, failing):
    paths, _ = findings.write(tmp_path, "DLLx1", "tt", findings_tables())
    assert len(paths) == 5
    for path in paths:
        path.write_bytes(b"earlier\n")
    full_disk_at(monkeypatch, failing)
    with pytest.raises(OSError):
        findings.write(tmp_path, "DLLx1", "tt", findings_tables())
    assert [path.read_bytes() == b"earlier\n" for path in paths] == [False] * failing + [True] * (5 - failing)
    assert sorted(path.name for path in (tmp_path / "tt").iterdir()) == sorted(path.name for path in paths)


class Checked:
    """A characterisation at tt whose tables the test hands to the listing."""

    def __init__(self, profile, workers, corners=None, cells=None):
        self.corners = [kit.corner("tt")]
        self.counts = {"simulated": 1, "cached": 0, "failed": 0, "failures": [], "workers": 1}

    def plan(self):
        pass

    measure = plan


def test_findings_listing_cut_short_keeps_the_earlier_file(build, monkeypatch, capsys):
    listing = build / "findings" / "tt" / "tables.csv"
    listing.parent.mkdir(parents=True)
    listing.write_text("earlier\n")
    monkeypatch.setattr(check, "Characterization", Checked)
    monkeypatch.setattr(check, "gather", lambda job, libraries: ([SimpleNamespace(corner="tt", cell="DFFHQNx1")], []))
    monkeypatch.setattr(check, "write", lambda folder, cell, corner, chosen: ([], None))
    monkeypatch.setattr(check, "summary", lambda chosen, judged: [{"corner": "tt", "verdict": "no cause"}])
    full_disk_at(monkeypatch, 0)
    assert cli.main(["check", "--profile", str(TINY), "--jobs", "1"]) == 2
    assert "unsure: [Errno 28] No space left on device" in capsys.readouterr().err
    assert listing.read_text() == "earlier\n"
    assert [entry.name for entry in listing.parent.iterdir()] == [listing.name]
