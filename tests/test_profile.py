import pytest

from unsure import kit
from unsure.characterize import Characterization
from unsure.profile import Profile, ProfileError
from unsure.scaling import plan as planning
from unsure.scaling.forms import PlanError


def written(tmp_path, cell_lines, corners='["tt", "ff"]'):
    path = tmp_path / "sample.toml"
    path.write_text(f'name = "sample"\ncorners = {corners}\nconstraint_grid = "outer"\n\n[[cell]]\n' + cell_lines)
    return path


def test_ci_profile_samples_by_name():
    profile = Profile.load("ci")
    constrained = {name for name, arcs in profile.arcs.items()
                   if {"setup_rising", "hold_rising", "setup_falling", "hold_falling"} & set(arcs)}
    assert constrained == {"DFFHQNx1"}
    assert profile.constraint_grid == "outer"
    assert profile.constraint_corners["DFFHQNx1"] == {"setup_rising": ["tt"]}
    assert profile.constraint_pins == {} and profile.constraint_points == {}
    assert profile.pulse_cells == []
    # the timed path's cells keep every shipped transition at tt
    for name in ("DFFHQNx1", "DHLx2", "ICGx2"):
        at_tt = [grid for grid in profile.delay_points[name] if "tt" in grid[2]]
        assert len(at_tt) == 1 and at_tt[0][0] == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert set(profile.cells) == {"DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx2", "ICGx2"}
    assert not profile.left_out


def test_constraint_points_plan_the_named_points(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising"]\n'
                             'constraint_points = {index_1 = [5.0, 40.0, 320.0], index_2 = [5.0, 320.0], corners = ["ff"]}\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    job.plan_constraints()
    grids = {(table.corner.name, tuple(table.index_1), tuple(table.index_2)) for table in job.constraint_plans}
    assert grids == {("ff", (5.0, 40.0, 320.0), (5.0, 320.0)), ("tt", (5.0, 320.0), (5.0, 320.0))}


@pytest.mark.parametrize("listed", ['{index_1 = [320.0], index_2 = [5.0, 320.0]}',
                                    '{index_1 = [5.0, 320.0], index_2 = [5.0, 160.0]}'])
def test_constraint_points_short_of_the_shipped_ends_are_refused(build, tmp_path, listed):
    # STA applies a table beyond its last points, so a written table must reach the shipped ends
    path = written(tmp_path, f'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising"]\nconstraint_points = {listed}\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    with pytest.raises(ProfileError, match="must hold the shipped ends 5 and 320"):
        job.plan_constraints()


@pytest.mark.parametrize("listed", ['{index_1 = [5.0], index_2 = [5.0], corners = ["ss"]}',
                                    '{index_1 = [5.0], index_2 = [5.0], corners = []}',
                                    '{index_1 = [5.0], index_2 = [5.0], points = 1}'])
def test_garbled_constraint_points_fail(tmp_path, listed):
    path = written(tmp_path, f'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising"]\nconstraint_points = {listed}\n')
    with pytest.raises(ProfileError, match="constraint_points"):
        Profile.load(path)


def test_constraint_point_off_the_shipped_grid_fails(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge", "setup_rising"]\n'
                             'constraint_points = {index_1 = [6.0], index_2 = [5.0]}\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    with pytest.raises(ProfileError, match=r"constraint_points \[6.0\]"):
        job.plan_constraints()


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


def test_delay_points_plan_the_named_subgrid(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge"]\n'
                             'delay_points = {index_1 = [320.0, 5.0], index_2 = [0.72, 46.08]}\n', corners='["tt"]')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    assert [(arc.index_1, arc.index_2) for arc in job.arcs] == [([5.0, 320.0], [0.72, 46.08])]


def test_delay_points_take_a_subgrid_a_corner(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge"]\n'
                             'delay_points = [{index_1 = [5.0, 320.0], index_2 = [0.72, 46.08], corners = ["ff"]},\n'
                             '                {index_1 = [5.0, 20.0, 320.0], index_2 = [0.72, 46.08], corners = ["tt"]}]\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    assert {arc.corner.name: len(arc.index_1) * len(arc.index_2) for arc in job.arcs} == {"tt": 6, "ff": 4}


def test_delay_points_apply_at_their_own_corners(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge"]\n'
                             'delay_points = {index_1 = [5.0, 320.0], index_2 = [0.72, 46.08], corners = ["ff"]}\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    assert {arc.corner.name: len(arc.index_1) * len(arc.index_2) for arc in job.arcs} == {"tt": 49, "ff": 4}


def test_delay_point_off_the_shipped_grid_fails(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge"]\n'
                             'delay_points = {index_1 = [5.0, 321.0], index_2 = [0.72, 46.08]}\n', corners='["tt"]')
    job = Characterization(Profile.load(path), 1)
    with pytest.raises(ProfileError, match=r"delay_points \[321.0\]"):
        job.plan()


@pytest.mark.parametrize("listed", ['{index_1 = [5.0]}', '{index_1 = [5.0], index_2 = []}',
                                    '{index_1 = [5.0], index_2 = ["x"]}', '[5.0, 320.0]', '[]',
                                    '[{index_1 = [5.0], index_2 = [0.72]}, {index_1 = [5.0], index_2 = [0.72], corners = ["tt"]}]'])
def test_garbled_delay_points_fail(tmp_path, listed):
    path = written(tmp_path, f'name = "DFFHQNx1"\narcs = ["rising_edge"]\ndelay_points = {listed}\n')
    with pytest.raises(ProfileError, match="delay_points"):
        Profile.load(path)


def test_constraint_pins_plan_only_the_named_pins(build, tmp_path):
    path = written(tmp_path, 'name = "SDFHx1"\narcs = ["rising_edge", "setup_rising"]\nconstraint_pins = ["SE"]\n',
                   corners='["tt"]')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    job.plan_constraints()
    assert {table.timing.pin for table in job.constraint_plans} == {"SE"}
    assert {(timing.pin, timing.when) for _, _, timing in job.derived} == {("SE", None)}


@pytest.mark.parametrize("listed", ['"SE"', '[]', '[1]'])
def test_garbled_constraint_pins_fail(tmp_path, listed):
    path = written(tmp_path, f'name = "SDFHx1"\narcs = ["rising_edge", "setup_rising"]\nconstraint_pins = {listed}\n')
    with pytest.raises(ProfileError, match="constraint_pins"):
        Profile.load(path)


def test_pulse_widths_are_planned_at_their_own_corners(build, tmp_path):
    path = written(tmp_path, 'name = "DFFHQNx1"\narcs = ["rising_edge", "min_pulse_width"]\n'
                             'constraint_corners = {min_pulse_width = ["ff"]}\n')
    job = Characterization(Profile.load(path), 1)
    job.plan()
    job.plan_pulses()
    assert {table.corner.name for table in job.pulse_tables} == {"ff"}
    assert len(job.pulse_tables) == 4


# SCALING PLAN
SCALING = """name = "scaling"

[scaling]
cell = "DFFHQNx1"
arc = "rising_edge"
index_1 = [5.0, 320.0]
index_2 = [0.72]
training = [{temp = 25.0, vdd = [0.20, 0.25, 0.35, 0.40, 0.50, 0.60, 0.80]},
            {temp = 85.0, vdd = [0.15, 0.20, 0.325, 0.55, 0.80]}]
kept_out = [{temp = 25.0, vdd = [0.475]}]
band = [{temp = 25.0, vdd = [0.30]}]
constraint_point = [40.0, 40.0]
constraint_training = [{temp = 25.0, vdd = [0.40, 0.50, 0.60, 0.80]}, {temp = 85.0, vdd = [0.40, 0.80]}]
constraint_kept_out = [{temp = 25.0, vdd = [0.475]}]
"""


def scaling_plan(tmp_path, old=None, new=None):
    text = SCALING if old is None else SCALING.replace(old, new)
    assert old is None or text != SCALING
    path = tmp_path / "scaling.toml"
    path.write_text(text)
    return planning.load(path)


def test_named_uses_are_read_from_the_locked_file():
    assert {(use.name, use.vdd, use.temp) for use in kit.corners(kit.USES)} == {("near_threshold_typ", 0.45, 25.0),
                                                                                ("hot_85c", 0.7, 85.0)}


@pytest.mark.parametrize("old, new, message", [
    ("vdd = [0.20, 0.25, 0.35, 0.40, 0.50, 0.60, 0.80]", "vdd = [0.20, 0.25, 0.35, 0.40, 0.45, 0.50, 0.60, 0.80]",
     "training holds 0.45 V 25 C, the condition of the named use near_threshold_typ"),
    ("vdd = [0.15, 0.20, 0.325, 0.55, 0.80]", "vdd = [0.15, 0.20, 0.325, 0.55, 0.70, 0.80]",
     "training holds 0.7 V 85 C, the condition of the named use hot_85c"),
    ("{temp = 85.0, vdd = [0.40, 0.80]}", "{temp = 85.0, vdd = [0.40, 0.70, 0.80]}",
     "constraint_training holds 0.7 V 85 C, the condition of the named use hot_85c"),
    ("vdd = [0.40, 0.50, 0.60, 0.80]}", "vdd = [0.40, 0.45, 0.50, 0.60, 0.80]}",
     "constraint_training holds 0.45 V 25 C, the condition of the named use near_threshold_typ"),
])
def test_plan_trained_at_a_named_use_fails(tmp_path, old, new, message):
    with pytest.raises(PlanError, match=message):
        scaling_plan(tmp_path, old, new)


@pytest.mark.parametrize("old, new", [
    ("kept_out = [{temp = 25.0, vdd = [0.475]}]", "kept_out = [{temp = 25.0, vdd = [0.45, 0.475]}]"),
    ("constraint_kept_out = [{temp = 25.0, vdd = [0.475]}]", "constraint_kept_out = [{temp = 85.0, vdd = [0.70]}]"),
    ("vdd = [0.20, 0.25, 0.35, 0.40, 0.50, 0.60, 0.80]", "vdd = [0.20, 0.25, 0.35, 0.40, 0.451, 0.50, 0.60, 0.80]"),
    ("vdd = [0.20, 0.25, 0.35, 0.40, 0.50, 0.60, 0.80]", "vdd = [0.20, 0.25, 0.35, 0.40, 0.449, 0.50, 0.60, 0.80]"),
    ("{temp = 85.0, vdd = [0.40, 0.80]}", "{temp = 85.0, vdd = [0.40, 0.80]}, {temp = 85.1, vdd = [0.70]}"),
    ("{temp = 85.0, vdd = [0.40, 0.80]}", "{temp = 85.0, vdd = [0.40, 0.80]}, {temp = 84.9, vdd = [0.70]}"),
])
def test_plan_beside_or_kept_out_at_a_named_use_loads(tmp_path, old, new):
    scaling_plan(tmp_path, old, new)


def test_plan_without_the_uses_file_fails(tmp_path, monkeypatch):
    scaling_plan(tmp_path)
    monkeypatch.setattr(kit, "USES", tmp_path / "absent.limits.toml")
    with pytest.raises(kit.KitError, match="limits file missing"):
        scaling_plan(tmp_path)
