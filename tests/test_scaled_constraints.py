import csv
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from unsure import cli
from unsure.measure import constraint, constraint_tables
from unsure.measure.constraint import SEED_PS, Point
from unsure.scaling import campaign, constraints, plan as planning
from unsure.scaling.forms import AlphaPower, PlanError
from unsure.scaling.thresholds import Thresholds
from unsure.spice.pool import Outcome, run_jobs

from test_campaign import Made, made_capacitances
from test_constraint import exponential_edge
from test_grid_seed import GridPlan, Shipped, edge_of

PLAN = Path(__file__).parent / "cases" / "scaled_constraints" / "plan.toml"
VTH = 0.2787
K = 0.547e-3
SETUP = AlphaPower(K=10.0, alpha=1.5, m=0.5, va=0.25, c=-5.0, k=K)
HOLD = AlphaPower(K=2.0, alpha=1.3, m=0.8, va=0.23, c=-30.0, k=K)
FORMS = {"setup": SETUP, "hold": HOLD}


def written(tmp_path, old=None, new=None):
    text = PLAN.read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "plan.toml"
    path.write_text(text)
    return path


def loaded(tmp_path, old=None, new=None):
    return planning.load(written(tmp_path, old, new))


def made_values(plan):
    return {(kind, condition): form.value(*condition)
            for kind, form in FORMS.items() for condition in plan.constraint_conditions}


# PLAN
def test_ci_plan_holds_the_constraint_conditions():
    plan = planning.load("ci")
    assert plan.constraint_point == (40.0, 40.0)
    assert (len(plan.constraint_training), len(plan.constraint_kept_out)) == (9, 7)
    assert (0.55, -40.0) in plan.constraint_training and (0.45, 85.0) in plan.constraint_kept_out
    planning.check(plan, VTH, K)


@pytest.mark.parametrize("supply, passes", [(0.40, True), (0.399, False)])
def test_constraint_training_condition_below_0p40v_fails_by_name(tmp_path, supply, passes):
    plan = loaded(tmp_path, "{temp = 85.0, vdd = [0.40, 0.80]}", f"{{temp = 85.0, vdd = [{supply}, 0.80]}}")
    if passes:
        planning.check(plan, VTH, K)
        return
    with pytest.raises(PlanError, match=f"constraint plan: {supply:g} V 85 C feeds neither"):
        planning.check(plan, VTH, K)


@pytest.mark.parametrize("supply, passes", [(0.40, True), (0.399, False)])
def test_constraint_kept_out_condition_below_0p40v_fails_by_name(tmp_path, supply, passes):
    plan = loaded(tmp_path, "{temp = 55.0, vdd = [0.40, 0.55]},\n                       {temp = 105.0",
                  f"{{temp = 55.0, vdd = [{supply}, 0.55]}},\n                       {{temp = 105.0")
    if passes:
        planning.check(plan, VTH, K)
        return
    with pytest.raises(PlanError, match=f"kept-out condition {supply:g} V 55 C lies below 0.4000 V"):
        planning.check(plan, VTH, K)


@pytest.mark.parametrize("key", ["constraint_point", "constraint_training", "constraint_kept_out"])
def test_missing_constraint_key_fails(tmp_path, key):
    text = PLAN.read_text()
    start = text.index(f"\n{key} = ") + 1
    end = text.find("\nconstraint_", start)
    end = len(text) if end < 0 else end + 1
    path = tmp_path / "plan.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(PlanError, match=f"without {key}"):
        planning.load(path)


def test_plan_without_constraint_keys_runs_no_constraint(tmp_path):
    text = PLAN.read_text()
    path = tmp_path / "plan.toml"
    path.write_text(text[:text.index("\nconstraint_") + 1])
    plan = planning.load(path)
    assert plan.constraint_point == () and plan.constraint_conditions == ()
    planning.check(plan, VTH, K)


@pytest.mark.parametrize("old, new, message", [
    ("constraint_point = [40.0, 40.0]", "constraint_point = [40.0]", "is not a positive data and clock"),
    ("constraint_point = [40.0, 40.0]", "constraint_point = [40.0, -5.0]", "is not a positive data and clock"),
    ("constraint_point = [40.0, 40.0]", 'constraint_point = [40.0, "fast"]', "constraint_point 'fast' is not"),
    ("constraint_kept_out = [{temp = 25.0,", "constraint_kept_out = [{temp = 85.0, vdd = [0.80]}, {temp = 25.0,",
     "constraint condition 0.8 V 85 C is planned twice"),
    ("constraint_kept_out = [{temp = 25.0,", "constraint_kept_out = [{temp = -25.0, vdd = [-0.5]}, {temp = 25.0,",
     "constraint_kept_out supply -0.5 V at -25 C is not positive"),
    ("constraint_training = [{temp = 25.0, vdd", "constraint_training = [{temp = 25.0, volts", "is not a table"),
])
def test_garbled_constraint_plan_fails(tmp_path, old, new, message):
    with pytest.raises(PlanError, match=message):
        loaded(tmp_path, old, new)


def test_constraint_form_needs_five_training_conditions(tmp_path):
    five = loaded(tmp_path, "vdd = [0.40, 0.50, 0.60, 0.70, 0.80]}", "vdd = [0.40, 0.60, 0.80]}")
    planning.check(five, VTH, K)
    four = dataclasses.replace(five, constraint_training=five.constraint_training[:4])
    with pytest.raises(PlanError, match="constraint plan: 4 training conditions for the 5 parameters"):
        planning.check(four, VTH, K)


def test_plan_without_constraint_conditions_fails_the_check():
    plan = dataclasses.replace(planning.load("ci"), constraint_kept_out=())
    with pytest.raises(PlanError, match="no constraint point, training or kept-out"):
        planning.check(plan, VTH, K)


# FITS
@pytest.fixture(scope="module")
def made():
    plan = planning.load(PLAN)
    values = made_values(plan)
    return plan, values, constraints.fit_tables(plan, VTH, K, values)


def test_made_values_fit_both_tables_with_a_signed_offset(made):
    plan, values, fits = made
    assert [(entry.kind, entry.failure) for entry in fits] == [("setup", None), ("hold", None)]
    for entry in fits:
        assert entry.name == f"{entry.kind} rise_constraint 40 ps 40 ps"
        assert max(abs(residual) for residual in entry.fit.residuals.values()) < 1e-3
    assert fits[1].fit.alpha_power.c == pytest.approx(-30.0, abs=0.05)
    lines, passed, rows = constraints.verdict_lines(plan, values, fits)
    assert passed and len(rows) == 14
    assert lines[0] == "constraint gate: 14 comparisons at 7 kept-out conditions, 0 past 2 ps"


def test_hold_that_grows_more_negative_at_low_supply_fits(made):
    # The direct hold searches fall from -3.1 ps at 0.80 V to -21.1 ps at 0.40 V (25 C), so the
    # supply term enters with a negative gain.
    plan, values, _ = made
    values = {**values, **{("hold", condition): -SETUP.value(*condition) / 3.0
                           for condition in plan.constraint_conditions}}
    _, hold = constraints.fit_tables(plan, VTH, K, values)
    assert hold.failure is None
    assert max(abs(residual) for residual in hold.fit.residuals.values()) < 0.1
    lines, passed, _ = constraints.verdict_lines(plan, values, [hold])
    assert passed, lines


def test_missing_training_point_fails_the_fit_naming_the_condition(made):
    plan, values, _ = made
    values = dict(values)
    del values[("setup", (0.55, -40.0))]
    setup, hold = constraints.fit_tables(plan, VTH, K, values)
    assert setup.fit is None and setup.failure == "training condition 0.55 V -40 C has no figure"
    assert hold.failure is None
    assert constraints.describe_fit(setup) == ("constraint fit failed: setup rise_constraint 40 ps 40 ps: "
                                               "training condition 0.55 V -40 C has no figure")


def test_garbled_training_point_fails_the_fit(made):
    plan, values, _ = made
    values = {**values, ("hold", (0.40, 85.0)): "late"}
    _, hold = constraints.fit_tables(plan, VTH, K, values)
    assert hold.fit is None and "figure 'late' at 0.4 V 85 C is not a number" in hold.failure


def test_missing_direct_search_fails_the_gate_by_name(made):
    plan, values, fits = made
    values = dict(values)
    del values[("hold", (0.55, 105.0))]
    lines, passed, rows = constraints.verdict_lines(plan, values, fits)
    assert not passed and len(rows) == 13
    assert "constraint not compared: hold rise_constraint 40 ps 40 ps at 0.55 V 105 C: no direct search" in lines


# GATE
def comparison(kind, condition, error, direct=-12.0):
    return constraints.Comparison(kind, (40.0, 40.0), condition, direct + error, direct)


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_picks_the_worst_of_unequal_errors_in_both_orders(reverse):
    found = [comparison("setup", (0.475, 25.0), 1.5, 40.0), comparison("hold", (0.45, 85.0), -1.8),
             comparison("setup", (0.40, 105.0), 1.7, 70.0)]
    verdict = constraints.judge(found[::-1] if reverse else found)
    assert verdict.worst.name == "hold rise_constraint 40 ps 40 ps at 0.45 V 85 C"
    assert verdict.worst.error == pytest.approx(-1.8) and verdict.passed


@pytest.mark.parametrize("error, passes", [(2.01, False), (1.99, True), (-2.01, False), (-1.99, True)])
def test_kept_out_error_just_past_2ps_fails(error, passes):
    found = [comparison("setup", (0.475, 25.0), 0.5, 100.0), comparison("hold", (0.55, 55.0), error)]
    verdict = constraints.judge(found)
    assert verdict.passed is passes and verdict.worst.name.startswith("hold")
    assert verdict.misses == (0 if passes else 1)


@pytest.mark.parametrize("shift, passes", [(2.01, False), (1.99, True)])
def test_shifted_direct_search_at_one_condition_is_named(made, shift, passes):
    plan, values, fits = made
    values = {**values, ("setup", (0.625, 25.0)): values[("setup", (0.625, 25.0))] - shift}
    lines, passed, rows = constraints.verdict_lines(plan, values, fits)
    assert passed is passes
    assert lines[1].startswith("constraint worst: setup rise_constraint 40 ps 40 ps at 0.625 V 25 C")
    assert sum(row["missed"] for row in rows) == (0 if passes else 1)


# SIZED REFERENCE
class SupplyPlan(GridPlan):
    """A grid plan whose runs carry their supply and window ratio."""

    def job(self, deck, point, offset, vdd, ratio, label=None):
        return (point, offset, vdd, ratio)

    @staticmethod
    def judged_on_level(point):
        return False


SETTLED = {0.7: 50.0, 0.4: 200.0}       # ps, four times slower at 0.4 V


def drive_supplies(steps):
    """Answers every run with a pass edge from `edge_of` and a settled delay by supply."""
    asked = []
    jobs = next(steps)
    while True:
        asked += jobs
        outcomes = [Outcome(job, figures=exponential_edge(edge_of(job[0]), SETTLED[job[2]])(job[1], job[2]))
                    for job in jobs]
        try:
            jobs = steps.send(outcomes)
        except StopIteration:
            return asked


def one_point_table(vdd):
    index = [5.0, 20.0, 80.0]
    return SimpleNamespace(plan=SupplyPlan(), deck="", kind="setup", edge="rise", name="rise_constraint",
                           index_1=index, index_2=index, corner=SimpleNamespace(vdd=vdd, name="tt"),
                           timing=SimpleNamespace(tables={"rise_constraint": Shipped()}),
                           values={}, failures={}, runs={}, reference_runs=[])


@pytest.mark.parametrize("sized_at", [0.7, None])
def test_grid_search_sizes_its_reference_at_the_supply_given(sized_at):
    table = one_point_table(0.4)
    point = Point("setup", "rise", 20.0, 20.0)
    asked = drive_supplies(constraint_tables.grid_search(table, [[point]], sized_at=sized_at))
    assert not table.failures
    edge = edge_of(point)
    assert edge <= table.values[(20.0, 20.0)] <= edge + constraint.RESOLUTION_PS

    references = len(asked) - table.runs[(20.0, 20.0)]
    supplies = [vdd for _, _, vdd, _ in asked]
    searched = asked[references:]
    assert {vdd for _, _, vdd, _ in searched} == {0.4}
    if sized_at is None:
        assert set(supplies) == {0.4}
        assert [offset for _, offset, _, _ in searched[:2]] == [-SEED_PS, SEED_PS]
        return
    # two runs at 0.7 V, then 0.4 V sized from guesses until the measured ratio of 4 holds
    assert supplies[:2] == [0.7, 0.7] and set(supplies[2:]) == {0.4}
    assert {ratio for _, _, _, ratio in searched} == {4.0}
    assert [offset for _, offset, _, _ in searched[:2]] == [-4.0 * SEED_PS, 4.0 * SEED_PS]


def test_grid_search_at_the_supply_of_its_tables_needs_no_second_reference():
    table = one_point_table(0.7)
    point = Point("setup", "rise", 20.0, 20.0)
    asked = drive_supplies(constraint_tables.grid_search(table, [[point]], sized_at=0.7))
    assert {vdd for _, _, vdd, _ in asked} == {0.7} and table.reference_runs == [2]


# CAMPAIGN
def made_runs(plan):
    """Constraint runs on made tables, answered by `made_measure`."""
    level = SimpleNamespace(judged_on_level=lambda point: False)
    runs = []
    for condition in plan.constraint_conditions:
        for kind in FORMS:
            table = SimpleNamespace(index_1=[40.0], index_2=[40.0], values={}, failures={}, runs={},
                                    reference_runs=[], kind=kind, edge="rise", plan=level)
            runs.append(constraints.ConstraintRun(kind, condition, table))
    return runs


def made_measure(failed=(), asked=None):
    def measure(runs, workers, guess=None, seeds=None):
        if asked is not None:
            asked.append(([(entry.kind, entry.condition) for entry in runs], dict(seeds or {})))
        for entry in runs:
            key = (entry.kind, entry.condition)
            if key in failed:
                entry.table.failures[(40.0, 40.0)] = "the bracket -64.0 to 64.0 ps passes at neither end"
            else:
                entry.table.values[(40.0, 40.0)] = FORMS[entry.kind].value(*entry.condition)
            entry.table.runs[(40.0, 40.0)] = 12
        return {"simulated": 12 * len(runs), "cached": 0, "failed": 0, "shared": 0, "workers": workers,
                "cost": {"flop_constraint measure": [12 * len(runs), 1000, 90.0]}}, 3.0
    return measure


def test_run_writes_every_comparison_and_passes(build, monkeypatch):
    plan = planning.load(PLAN)
    monkeypatch.setattr(constraints, "prepare", made_runs)
    monkeypatch.setattr(constraints, "measure", made_measure())
    lines, passed, rows, _ = constraints.run(plan, VTH, K, 2)
    assert passed and lines[-1] == "constraints: PASS"
    assert lines[0].startswith("constraint runs: 384 simulated, 0 read from cache, 0 failed")
    # the training and kept-out searches are two drives, each made to cost 90 s and 1000 points
    assert lines[1] == "constraint CPU: 3.0 minutes, 2000 accepted time points"
    assert any(line.startswith("constraint fit hold rise_constraint 40 ps 40 ps: alpha ") for line in lines)
    with open(build / "scaling" / "scaled_constraints" / "constraints.csv") as stream:
        written = list(csv.DictReader(stream))
    assert len(written) == len(rows) == 14
    assert {(row["kind"], row["vdd_v"], row["temp_c"]) for row in written} == {
        (kind, str(supply), str(temperature)) for kind in FORMS for supply, temperature in plan.constraint_kept_out}
    assert {row["missed"] for row in written} == {"False"}


def test_failed_search_fails_its_point_by_name(build, monkeypatch):
    plan = planning.load(PLAN)
    monkeypatch.setattr(constraints, "prepare", made_runs)
    monkeypatch.setattr(constraints, "measure", made_measure({("setup", (0.55, -40.0)), ("hold", (0.45, 85.0))}))
    lines, passed, rows, _ = constraints.run(plan, VTH, K, 2)
    assert not passed and lines[-1] == "constraints: FAIL"
    assert ("constraint failed point: setup rise_constraint 40 ps 40 ps at 0.55 V -40 C: the bracket -64.0 to "
            "64.0 ps passes at neither end") in lines
    assert ("constraint fit failed: setup rise_constraint 40 ps 40 ps: training condition 0.55 V -40 C has no "
            "figure") in lines
    assert "constraint not compared: hold rise_constraint 40 ps 40 ps at 0.45 V 85 C: no direct search" in lines
    assert len(rows) == 6


@pytest.mark.parametrize("constraints_pass, code", [(True, 0), (False, 1)])
def test_scale_prints_the_constraint_lines_and_fails_on_a_miss(build, monkeypatch, capsys, constraints_pass, code):
    called = []

    def run(plan, vth, k, workers, guess=None):
        called.append((plan.constraint_point, workers))
        lines = ["constraint worst: made", f"constraints: {'PASS' if constraints_pass else 'FAIL'}"]
        return lines, constraints_pass, [], []

    monkeypatch.setattr(campaign, "extract", lambda workers: Thresholds("tt", {}, {}, {}, VTH, K))
    monkeypatch.setattr(campaign, "Campaign", Made)
    monkeypatch.setattr(campaign.uses, "capacitances", made_capacitances)
    monkeypatch.setattr(constraints, "run", run)
    assert cli.main(["scale", "--profile", str(PLAN), "--jobs", "2"]) == code
    printed = capsys.readouterr().out.rstrip().splitlines()
    assert called == [((40.0, 40.0), 2)]
    assert "constraint worst: made" in printed
    assert printed[-1].startswith("scale: PASS" if constraints_pass else "scale: FAIL")


# REAL RUN
def test_setup_at_0p40v_and_25c_lands_within_2ps_of_68p3ps(build):
    # 68.3 ps is the figure of *UNSURE architecture*, Fitted forms, for D rising at 40 ps by 40 ps
    # and 0.72 fF.
    plan = dataclasses.replace(planning.load("ci"), constraint_training=((0.40, 25.0),), constraint_kept_out=())
    setup = [entry for entry in constraints.prepare(plan) if entry.kind == "setup"]
    assert [entry.name for entry in setup] == ["setup rise_constraint 40 ps 40 ps at 0.4 V 25 C"]
    assert setup[0].table.plan.load == 0.72
    constraints.measure(setup, 2)
    assert setup[0].failure is None
    assert setup[0].value == pytest.approx(68.3, abs=2.0)


def test_hold_operating_point_at_0p55v_and_minus_40c_converges_on_the_shunt_rung(build):
    plan = dataclasses.replace(planning.load("ci"), constraint_training=((0.55, -40.0),), constraint_kept_out=())
    hold, = [entry for entry in constraints.prepare(plan) if entry.kind == "hold"]
    table = hold.table
    point = constraint.Point(table.kind, table.edge, 40.0, 40.0)
    outcome, = run_jobs([table.plan.job(table.deck, point, 480.0, 0.55, 1.0)], 1)
    assert outcome.failure is None
    assert outcome.figures["kept"]


class ShippedAt3:
    @staticmethod
    def at(data_slew, clock_slew):
        return 3.0


@pytest.mark.parametrize("sized_at, centre", [(0.7, 12.0), (None, 3.0)])
def test_shipped_seed_is_scaled_by_the_reference_ratio(sized_at, centre):
    # The shipped 3 ps at 0.7 V is seeded at 12 ps at 0.4 V, where the settled delay is four times
    # longer; sized at the table's own supply the ratio is 1.
    table = one_point_table(0.4)
    table.timing = SimpleNamespace(tables={"rise_constraint": ShippedAt3()})
    point = Point("setup", "rise", 20.0, 20.0)
    asked = drive_supplies(constraint_tables.grid_search(table, [[point]], sized_at=sized_at))
    searched = asked[len(asked) - table.runs[(20.0, 20.0)]:]
    ratio = 4.0 if sized_at else 1.0
    assert [offset for _, offset, _, _ in searched[:2]] == pytest.approx(
        [centre - ratio * SEED_PS, centre + ratio * SEED_PS])


@pytest.mark.parametrize("guess, first", [(1.0, 1.0), (4.0, 4.0), (0.5, 1.0)])
def test_reference_at_a_condition_starts_from_the_guessed_ratio(guess, first):
    # The settled delay is four times longer at 0.4 V: a guess of 4 settles at once, a guess of 1
    # first runs too short a window for the measured ratio and is sized again.
    table = one_point_table(0.4)
    point = Point("setup", "rise", 20.0, 20.0)
    asked = drive_supplies(constraint_tables.grid_search(table, [[point]], 0.7, guess))
    references = asked[:len(asked) - table.runs[(20.0, 20.0)]]
    at_condition = [ratio for _, _, vdd, ratio in references if vdd == 0.4]
    assert at_condition[0] == first
    assert at_condition[-1] == 4.0
    assert len(at_condition) == (2 if guess == 4.0 else 4)


def test_kept_out_searches_start_from_the_fit_of_the_training_searches(build, monkeypatch):
    plan = planning.load(PLAN)
    asked = []
    monkeypatch.setattr(constraints, "prepare", made_runs)
    monkeypatch.setattr(constraints, "measure", made_measure(asked=asked))
    _, passed, _, fits = constraints.run(plan, VTH, K, 2)
    assert passed
    (first, first_seeds), (second, seeds) = asked
    assert sorted(first) == sorted((kind, condition) for kind in FORMS for condition in plan.constraint_training)
    assert first_seeds == {}
    assert sorted(second) == sorted((kind, condition) for kind in FORMS for condition in plan.constraint_kept_out)
    assert sorted(seeds) == sorted(second)
    by_kind = {entry.kind: entry.fit for entry in fits}
    for (kind, condition), (value, half) in seeds.items():
        assert value == pytest.approx(by_kind[kind].value(*condition), abs=1e-9)
        assert value == pytest.approx(FORMS[kind].value(*condition), abs=0.5)
        assert half == constraint.SEED_PLANE_PS


def test_kept_out_searches_of_a_failed_fit_start_from_the_shipped_seed(build, monkeypatch):
    # Failed hold searches at five of the nine training conditions leave the hold fit four
    # conditions, one short of the five its form needs, so the kept-out hold searches get no seed
    # and the setup searches keep theirs.
    plan = planning.load(PLAN)
    asked = []
    failed = {("hold", condition) for condition in plan.constraint_training[:5]}
    monkeypatch.setattr(constraints, "prepare", made_runs)
    monkeypatch.setattr(constraints, "measure", made_measure(failed, asked=asked))
    _, passed, _, fits = constraints.run(plan, VTH, K, 2)
    assert not passed
    assert {entry.kind for entry in fits if entry.fit is None} == {"hold"}
    _, seeds = asked[1]
    assert {kind for kind, _ in seeds} == {"setup"}
    assert len(seeds) == len(plan.constraint_kept_out)


@pytest.mark.parametrize("given", [(30.0, 0.375), None])
def test_given_seed_is_centred_with_its_half_width_scaled_by_the_ratio(given):
    # At 0.4 V the settled delay is four times that at 0.7 V, so a 0.375 ps half width opens 1.5 ps.
    table = one_point_table(0.4)
    table.timing = SimpleNamespace(tables={"rise_constraint": ShippedAt3()})
    point = Point("setup", "rise", 20.0, 20.0)
    seeds = {(20.0, 20.0): given} if given else None
    asked = drive_supplies(constraint_tables.grid_search(table, [[point]], sized_at=0.7, seeds=seeds))
    searched = asked[len(asked) - table.runs[(20.0, 20.0)]:]
    centre, half = given or (4.0 * 3.0, SEED_PS)
    assert [offset for _, offset, _, _ in searched[:2]] == pytest.approx([centre - 4.0 * half, centre + 4.0 * half])


def test_given_seed_for_another_point_is_not_used():
    table = one_point_table(0.4)
    table.timing = SimpleNamespace(tables={"rise_constraint": ShippedAt3()})
    point = Point("setup", "rise", 20.0, 20.0)
    asked = drive_supplies(constraint_tables.grid_search(table, [[point]], sized_at=0.7,
                                                         seeds={(5.0, 5.0): (30.0, 0.375)}))
    searched = asked[len(asked) - table.runs[(20.0, 20.0)]:]
    assert [offset for _, offset, _, _ in searched[:2]] == pytest.approx([12.0 - 4.0 * SEED_PS, 12.0 + 4.0 * SEED_PS])
