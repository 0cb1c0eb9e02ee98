import pytest

from unsure.characterize import Characterization, Profile, ProfileError


def written(tmp_path, cell_lines, corners='["tt", "ff"]'):
    path = tmp_path / "sample.toml"
    path.write_text(f'name = "sample"\ncorners = {corners}\nconstraint_grid = "outer"\n\n[[cell]]\n' + cell_lines)
    return path


def test_ci_profile_measures_setup_and_hold_of_the_flop_where_they_bind():
    profile = Profile.load("ci")
    constrained = {name for name, arcs in profile.arcs.items() if {"setup_rising", "hold_rising"} & set(arcs)}
    assert constrained == {"DFFHQNx1"}
    assert profile.constraint_corners == {"DFFHQNx1": {"setup_rising": ["tt", "ss"], "hold_rising": ["tt", "ff"]}}
    assert not profile.left_out


@pytest.mark.parametrize("listed", ['{setup_rising = ["ss"]}', '{setup_rising = []}', '{setup_rising = "tt"}',
                                    '{hold_rising = ["tt"]}', '{rising_edge = ["tt"]}'])
def test_constraint_corners_outside_the_profile_fail(tmp_path, listed):
    path = written(tmp_path, f'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising"]\nconstraint_corners = {listed}\n')
    with pytest.raises(ProfileError, match="constraint_corners"):
        Profile.load(path)


def test_constraint_corners_plan_each_table_at_its_own_corners(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising", "hold_rising"]\n'
                             'constraint_corners = {setup_rising = ["ff"]}\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    job.plan_constraints()
    planned = sorted((table.corner.name, table.timing.timing_type, table.name) for table in job.constraint_plans)
    assert planned == [("ff", "hold_rising", "fall_constraint"), ("ff", "hold_rising", "rise_constraint"),
                       ("ff", "setup_rising", "fall_constraint"), ("ff", "setup_rising", "rise_constraint"),
                       ("tt", "hold_rising", "fall_constraint"), ("tt", "hold_rising", "rise_constraint")]
