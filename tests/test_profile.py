import pytest

from unsure.characterize import Characterization, Profile, ProfileError


def written(tmp_path, cell_lines):
    path = tmp_path / "sample.toml"
    path.write_text('name = "sample"\ncorners = ["tt"]\nconstraint_grid = "outer"\n\n[[cell]]\n' + cell_lines)
    return path


def test_ci_profile_names_its_constraint_subset():
    profile = Profile.load("ci")
    assert profile.constraint_pins == {"ICGx2": ["ENA"]}
    assert profile.constraint_tables == {"DFFHQNx1": ["rise_constraint"], "DHLx2": ["rise_constraint"]}


@pytest.mark.parametrize("tables", ["[]", '["both"]', '["rise_constraint", "hold"]'])
def test_constraint_tables_that_name_no_edge_fail(tmp_path, tables):
    path = written(tmp_path, f'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising"]\nconstraint_tables = {tables}\n')
    with pytest.raises(ProfileError, match="constraint_tables"):
        Profile.load(path)


def test_constraint_pin_the_cell_lacks_fails(build, tmp_path):
    path = written(tmp_path, 'name = "ICGx2"\narcs = ["combinational", "setup_rising"]\nconstraint_pins = ["EN"]\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    with pytest.raises(ProfileError, match="EN"):
        job.plan_constraints()


def test_constraint_subset_plans_only_the_named_tables(build, tmp_path):
    path = written(tmp_path, 'name = "ICGx2"\narcs = ["combinational", "setup_rising", "hold_rising"]\n'
                             'constraint_pins = ["ENA"]\nconstraint_tables = ["fall_constraint"]\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    job.plan_constraints()
    measured = {(table.timing.pin, table.timing.timing_type, table.name) for table in job.constraint_plans}
    assert measured == {("ENA", "setup_rising", "fall_constraint"), ("ENA", "hold_rising", "fall_constraint")}
    assert [(timing.pin, tables) for _, _, timing, tables in job.derived] == [("ENA", ["fall_constraint"])] * 2
