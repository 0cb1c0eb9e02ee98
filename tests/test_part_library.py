from pathlib import Path

import pandas
import pytest

from unsure import cli, kit
from unsure.liberty.read import read_library
from unsure.measure.tables import RESULT_COLUMNS
from unsure.profile import Profile, ProfileError

CASES = Path(__file__).parent / "cases"
PART = CASES / "part_tiny.toml"


class Written:
    """A characterisation of the profile's cells at its corners with nothing measured, so that each
    cell is written with its pins alone."""

    def __init__(self, profile, workers, corners=None, cells=None):
        self.corners = [kit.corner(name) for name in (corners or profile.corners)]
        self.cells = cells or profile.cells
        self.arcs, self.constraints, self.pulse_tables, self.capacitance = [], [], [], {}
        self.counts = {"simulated": 0, "cached": 0, "failed": 0, "shared": 0, "cost": {}, "failures": [],
                       "garbled": [], "workers": 1}

    def plan(self):
        pass

    measure = refine = plan

    def results(self):
        return pandas.DataFrame(columns=RESULT_COLUMNS)

    def search_summary(self):
        return []

    pulse_summary = search_summary


def cells_of(path):
    return sorted(read_library(path).cell_names())


# PROFILE
def test_cell_corners_narrow_the_profile_corners():
    profile = Profile.load(PART)
    assert profile.corners_of("DHLx2") == ["tt"] and profile.corners_of("DFFHQNx1") == ["tt", "ff"]
    assert not profile.everywhere("DHLx2") and profile.everywhere("DFFHQNx1")
    assert profile.delay_points["DHLx2"][0][2] == ["tt"]


@pytest.mark.parametrize("corners, message", [
    ('["ss"]', "corners of DHLx2 must list corners of the profile"),
    ('["tt", "tt"]', "corners of DHLx2 must list corners of the profile once each"),
    ('"tt"', "corners of DHLx2 must list corners of the profile"),
    ("[]", "corners of DHLx2 must list corners of the profile"),
])
def test_garbled_cell_corners_fail(tmp_path, corners, message):
    path = tmp_path / "part.toml"
    path.write_text(PART.read_text().replace('corners = ["tt"]\narcs', f"corners = {corners}\narcs"))
    with pytest.raises(ProfileError, match=message):
        Profile.load(path)


def test_tables_at_a_corner_the_cell_is_not_measured_at_fail(tmp_path):
    path = tmp_path / "part.toml"
    path.write_text(PART.read_text().replace("index_2 = [1.44, 2.88] }", 'index_2 = [1.44, 2.88], corners = ["ff"] }'))
    with pytest.raises(ProfileError, match="DHLx2 names tables at ff, where it is not measured"):
        Profile.load(path)


# LIBRARIES
def test_cells_at_some_corners_go_to_a_part_library(build, monkeypatch, capsys):
    stale = build / "lib" / "ff" / "unsure_seq_r_ff_part.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) { }\n")
    monkeypatch.setattr(cli, "Characterization", Written)
    assert cli.main(["characterize", "--profile", str(PART), "--jobs", "1"]) == 0
    assert cells_of(build / "lib" / "tt" / "unsure_seq_r_tt.lib") == ["DFFHQNx1_ASAP7_75t_R"]
    assert cells_of(build / "lib" / "tt" / "unsure_seq_r_tt_part.lib") == ["DHLx2_ASAP7_75t_R"]
    assert cells_of(build / "lib" / "ff" / "unsure_seq_r_ff.lib") == ["DFFHQNx1_ASAP7_75t_R"]
    assert not stale.exists()
    part = read_library(build / "lib" / "tt" / "unsure_seq_r_tt_part.lib")
    assert part.name == "unsure_seq_r_tt_part"
    printed = capsys.readouterr().out
    assert "wrote" in printed and "unsure_seq_r_tt_part.lib" in printed and "ff_part" not in printed


def test_profile_without_part_cells_writes_no_part_library(build, monkeypatch):
    monkeypatch.setattr(cli, "Characterization", Written)
    assert cli.main(["characterize", "--profile", str(PART), "--cells", "DFFHQNx1", "--jobs", "1"]) == 0
    assert not (build / "lib" / "tt" / "unsure_seq_r_tt_part.lib").exists()
    assert cells_of(build / "lib" / "tt" / "unsure_seq_r_tt.lib") == ["DFFHQNx1_ASAP7_75t_R"]
