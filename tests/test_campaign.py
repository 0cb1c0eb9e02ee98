import csv
import dataclasses
from pathlib import Path

import numpy
import pytest

from unsure import cli, kit
from unsure.liberty.read import read_library
from unsure.measure.flop import ClockToOutput, measure, window_estimate
from unsure.measure.waveform import MeasureError, Unfinished
from unsure.scaling import campaign, plan as planning
from unsure.scaling.forms import AlphaPower, PlanError, Subthreshold, feeds
from unsure.scaling.thresholds import ThresholdError, Thresholds
from unsure.spice.pool import Job, Outcome, run_jobs

CASES = Path(__file__).parent / "cases"
VTH = 0.2787
K = 0.547e-3
WINDOW = 100.0                # ps, a made 0.70 V window

SAMPLE = """name = "sample"

[scaling]
cell = "DFFHQNx1"
arc = "rising_edge"
index_1 = [5.0, 320.0]
index_2 = [0.72]
extra_points = [[40.0, 5.76]]
training = [{temp = 25.0, vdd = [0.20, 0.25, 0.35, 0.40, 0.50, 0.60, 0.70, 0.80]},
            {temp = 85.0, vdd = [0.15, 0.20, 0.325, 0.55, 0.80]},
            {temp = -40.0, vdd = [0.55]},
            {temp = 125.0, vdd = [0.55]}]
kept_out = [{temp = 25.0, vdd = [0.225, 0.475, 0.625]},
            {temp = 85.0, vdd = [0.225, 0.35, 0.45]},
            {temp = 55.0, vdd = [0.40, 0.55]},
            {temp = 105.0, vdd = [0.40, 0.55]}]
band = [{temp = 25.0, vdd = [0.30]},
        {temp = 85.0, vdd = [0.275]}]
"""


def written(tmp_path, text=SAMPLE):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


def sample(tmp_path, old=None, new=None):
    text = SAMPLE if old is None else SAMPLE.replace(old, new)
    assert old is None or text != SAMPLE
    return planning.load(written(tmp_path, text))


# PLAN
def test_ci_plan_holds_the_sample():
    plan = planning.load("ci")
    assert (plan.cell, plan.arc) == ("DFFHQNx1", "rising_edge")
    assert len(plan.points) == 17 and plan.points[-1] == (40.0, 5.76)
    assert (len(plan.training), len(plan.kept_out), len(plan.band)) == (17, 10, 2)
    assert (0.15, 85.0) in plan.training and (0.225, 85.0) in plan.kept_out and (0.275, 85.0) in plan.band
    assert (0.40, 85.0) in plan.training and (0.275, 25.0) in plan.training
    assert [condition for condition in plan.kept_out if planning.refused(plan, condition, VTH, K)] == [
        (0.225, 25.0), (0.225, 85.0)]
    planning.check(plan, VTH, K)


@pytest.mark.parametrize("supply, passes", [(0.349, True), (0.348, False), (0.278, True), (0.279, False)])
def test_training_condition_in_neither_range_fails_with_its_name(tmp_path, supply, passes):
    # At 25 C the alpha-power form serves from 0.3487 V and the subthreshold form up to 0.2787 V.
    plan = sample(tmp_path, "vdd = [0.20, 0.25, 0.35,", f"vdd = [0.20, 0.25, {supply}, 0.35,")
    if passes:
        planning.check(plan, VTH, K)
        return
    with pytest.raises(PlanError, match=f"{supply:g} V 25 C feeds neither"):
        planning.check(plan, VTH, K)


@pytest.mark.parametrize("supply, passes", [(0.349, True), (0.348, False), (0.278, True), (0.279, False)])
def test_kept_out_condition_in_the_band_fails(tmp_path, supply, passes):
    plan = sample(tmp_path, "{temp = 25.0, vdd = [0.225,", f"{{temp = 25.0, vdd = [{supply}, 0.225,")
    if passes:
        planning.check(plan, VTH, K)
        return
    with pytest.raises(PlanError, match=f"kept-out condition {supply:g} V 25 C lies in the band from 0.2787 to 0.3487 V"):
        planning.check(plan, VTH, K)


@pytest.mark.parametrize("supply, passes", [(0.348, True), (0.349, False), (0.279, True), (0.278, False)])
def test_band_condition_outside_the_band_fails(tmp_path, supply, passes):
    plan = sample(tmp_path, "{temp = 25.0, vdd = [0.30]}", f"{{temp = 25.0, vdd = [{supply}]}}")
    if passes:
        planning.check(plan, VTH, K)
        return
    with pytest.raises(PlanError, match=f"band condition {supply:g} V 25 C lies outside the band"):
        planning.check(plan, VTH, K)


@pytest.mark.parametrize("training, passes", [
    ('[{temp = 25.0, vdd = [0.20, 0.25, 0.40, 0.50, 0.60, 0.70, 0.80]}]', True),
    ('[{temp = 25.0, vdd = [0.20, 0.25, 0.50, 0.60, 0.70, 0.80]}]', False),
])
def test_alpha_power_form_needs_five_training_conditions(tmp_path, training, passes):
    text = SAMPLE.split("training = ")[0] + f"training = {training}\nkept_out = [{{temp = 25.0, vdd = [0.45]}}]\nband = [{{temp = 25.0, vdd = [0.30]}}]\n"
    plan = planning.load(written(tmp_path, text))
    if passes:
        planning.check(plan, VTH, K)
        return
    with pytest.raises(PlanError, match="4 training conditions for the 5 parameters"):
        planning.check(plan, VTH, K)


def test_subthreshold_kept_out_condition_needs_two_training_conditions(tmp_path):
    text = SAMPLE.split("training = ")[0] + ('training = [{temp = 25.0, vdd = [0.20, 0.40, 0.50, 0.60, 0.70, 0.80]}]\n'
                                             'kept_out = [{temp = 25.0, vdd = [0.225]}]\n'
                                             'band = [{temp = 25.0, vdd = [0.30]}]\n')
    with pytest.raises(PlanError, match="0.225 V 25 C needs the subthreshold form, which has 1 training"):
        planning.check(planning.load(written(tmp_path, text)), VTH, K)


@pytest.mark.parametrize("old, new, message", [
    ("[scaling]", "[scale]", "no \\[scaling\\] table"),
    ('arc = "rising_edge"\n', "", "lacks arc"),
    ('arc = "rising_edge"', 'arc = "rising_edge"\ncorners = ["tt"]', "unknown keys corners"),
    ('cell = "DFFHQNx1"', 'cell = "nokit"', "cell 'nokit' is not among"),
    ('arc = "rising_edge"', 'arc = "setup_rising"', "arc 'setup_rising' is none of"),
    ("index_2 = [0.72]", "index_2 = []", "index_2 must list numbers"),
    ("index_2 = [0.72]", 'index_2 = ["0.72"]', "index_2 '0.72' is not a number"),
    ("[[40.0, 5.76]]", "[[40.0]]", "extra point \\[40.0\\] is not a transition and a load"),
    ("[[40.0, 5.76]]", "40.0", "extra_points must list pairs"),
    ("[[40.0, 5.76]]", "[[5.0, 0.72]]", "point 5 ps 0.72 fF is planned twice"),
    ("{temp = 55.0, vdd = [0.40, 0.55]}", "{temp = 55.0, vdd = [0.40, -0.55]}", "supply -0.55 V at 55 C is not positive"),
    ("{temp = 55.0, vdd = [0.40, 0.55]}", "{temp = 55.0, supply = [0.40]}", "is not a table of temp and vdd"),
    ("{temp = 55.0, vdd = [0.40, 0.55]}", "{temp = 55.0, vdd = [0.40, true]}", "kept_out vdd True is not a number"),
    ("{temp = 55.0, vdd = [0.40, 0.55]}", "{temp = 85.0, vdd = [0.80]}", "0.8 V 85 C is planned twice"),
    ("band = [{temp = 25.0, vdd = [0.30]},\n        {temp = 85.0, vdd = [0.275]}]", "band = []", "band must list"),
    ('name = "sample"', "name = 3", "name 3 is not a profile name"),
])
def test_garbled_plan_fails(tmp_path, old, new, message):
    with pytest.raises(PlanError, match=message):
        sample(tmp_path, old, new)


def test_missing_profile_and_unparsed_profile_fail(tmp_path):
    with pytest.raises(PlanError, match="profile missing"):
        planning.load(tmp_path / "absent.toml")
    with pytest.raises(PlanError, match="sample.toml"):
        planning.load(written(tmp_path, SAMPLE.replace("cell = ", "cell == ")))


def test_point_off_the_shipped_grid_fails(tmp_path):
    plan = sample(tmp_path, "[[40.0, 5.76]]", "[[40.0, 6.0]]")
    with pytest.raises(PlanError, match="40 ps 6 fF are not on the shipped grid"):
        campaign.Campaign(plan, VTH, K, 1).prepare()


# WINDOW LADDER
def finished(window, share=0.8):
    return Outcome(None, figures={"window": share * window})


def unfinished(window):
    return Outcome(None, failure="no rising crossing of 0.315 after 2.69e-09", unfinished=True)


def climb(guess, answers, ceiling=campaign.CEILING * WINDOW):
    """Drives one point's ladder; each answer makes the outcome of the window asked for."""
    run = campaign.PointRun((0.45, 25.0), (5.0, 0.72), guess, ceiling)
    steps = campaign.ladder(run, lambda window: window)
    asked = []
    request = next(steps)
    try:
        while True:
            window, = request
            asked.append(window)
            answer = answers[min(len(asked), len(answers)) - 1]
            request = steps.send([answer(window)])
    except StopIteration as stop:
        assert stop.value is run
    return run, asked


def test_unfinished_twice_then_finished_keeps_the_third_window():
    run, asked = climb(WINDOW, [unfinished, unfinished, finished])
    assert asked == [WINDOW, 4 * WINDOW, 16 * WINDOW]
    assert run.window == 16 * WINDOW and run.figures == {"window": 0.8 * 16 * WINDOW}
    assert run.unfinished == 2 and not run.resized and run.failure is None


def test_unfinished_past_the_ceiling_fails_with_its_reason():
    run, asked = climb(WINDOW, [unfinished])
    assert asked == [WINDOW * 4 ** power for power in range(6)]          # the last at 1024 times
    assert run.figures is None and run.unfinished == 6
    assert run.failure.startswith("unfinished at a 102400 ps window, 1024 times the 0.70 V window")
    assert "no rising crossing" in run.failure


@pytest.mark.parametrize("times, runs", [(999.9, 2), (1000.0, 1)])
def test_unfinished_at_the_ceiling_is_the_last_run(times, runs):
    run, asked = climb(times * WINDOW, [unfinished])
    assert asked == [times * WINDOW * 4 ** power for power in range(runs)] and run.failure
    run, asked = climb(times * WINDOW, [unfinished, finished])
    assert len(asked) == runs and (run.failure is None) == (runs == 2)


@pytest.mark.parametrize("share, again", [(1.25, False), (1.26, True), (0.5, False), (0.49, True)])
def test_window_outside_its_range_runs_again_once(share, again):
    run, asked = climb(WINDOW, [lambda window: finished(window, share)])
    measured = share * WINDOW
    assert asked == ([WINDOW, measured] if again else [WINDOW])
    assert run.resized == again and run.window == asked[-1]


def test_failed_run_fails_its_point_at_once():
    run, asked = climb(WINDOW, [lambda window: Outcome(None, failure="output at 0.7 V before the edge")])
    assert asked == [WINDOW] and run.failure == "output at 0.7 V before the edge" and run.unfinished == 0


# UNFINISHED OUTCOME
def run_ends_early(vectors, params, arguments):
    raise Unfinished("no rising crossing of 0.63 after 1e-09")


def output_stuck(vectors, params, arguments):
    raise MeasureError("output at 0.000 V before the edge")


def rc_job(extract):
    return Job(corner="tt", deck=(CASES / "rc_tiny_step.sp").read_text(), params=(("tmax", 1e-12), ("tstop", 1e-9)),
               probes=("v(out)",), tstop=1e-9, tmax=1e-12, extract=f"tests.test_campaign:{extract}")


def test_unfinished_outcome_is_not_cached(build):
    first, = run_jobs([rc_job("run_ends_early")], 1)
    assert first.unfinished and "no rising crossing" in first.failure and not first.cached
    assert not list((build / "cache").rglob("*.json"))
    again, = run_jobs([rc_job("run_ends_early")], 1)
    assert again.unfinished and not again.cached

    stuck, = run_jobs([rc_job("output_stuck")], 1)
    assert not stuck.unfinished and stuck.failure
    cached, = run_jobs([rc_job("output_stuck")], 1)
    assert cached.cached and not cached.unfinished


def made_waveforms(stop_ps, clock_fall_ps=None):
    """A clock rise at 100 ps and QN falling from 120 ps over 60 ps, cut at `stop_ps`. The clock
    falls with its 50% point at `clock_fall_ps` when given."""
    vdd, time = 0.7, numpy.arange(0.0, stop_ps, 0.05)
    clock = vdd * numpy.clip((time - 100.0) / 20.0, 0.0, 1.0)
    if clock_fall_ps is not None:
        clock -= vdd * numpy.clip((time - clock_fall_ps + 10.0) / 20.0, 0.0, 1.0)
    output = vdd * (1.0 - numpy.clip((time - 120.0) / 60.0, 0.0, 1.0))
    thresholds = {f"{kind}_pct_{sense}": value for sense in ("rise", "fall")
                  for kind, value in (("input_threshold", 0.5), ("output_threshold", 0.5),
                                      ("slew_lower_threshold", 0.1), ("slew_upper_threshold", 0.9))}
    edge = {"start": "ta2", "rising": True, "threshold": 0.5, "before": True, "after": False}
    arguments = {"input": "clk", "output": "qn", "vdd": vdd, "edges": [edge], "thresholds": thresholds,
                 "derate": 1.0, "time_scale": 1e-12}
    return {"time": time * 1e-12, "v(clk)": clock, "v(qn)": output}, {"ta2": 100.0}, arguments


@pytest.mark.parametrize("stop_ps, ending", [(145.0, "delay"), (170.0, "transition"), (200.0, None)])
def test_output_cut_by_the_run_end_is_unfinished(stop_ps, ending):
    # QN crosses 50% at 150 ps and 10% at 174 ps.
    waveforms = made_waveforms(stop_ps)
    if ending is None:
        assert measure(*waveforms)["cell_fall"] == pytest.approx(40.0, abs=0.01)
        return
    with pytest.raises(Unfinished):
        measure(*waveforms)


@pytest.mark.parametrize("clock_fall_ps, unfinished", [(149.9, True), (150.1, False)])
def test_output_after_the_next_clock_edge_is_unfinished(clock_fall_ps, unfinished):
    # QN crosses 50% at 150 ps, so a clock falling first means the window was too short.
    waveforms = made_waveforms(400.0, clock_fall_ps)
    if not unfinished:
        assert measure(*waveforms)["cell_fall"] == pytest.approx(40.0, abs=0.01)
        return
    with pytest.raises(Unfinished, match="crosses after the input's next edge"):
        measure(*waveforms)


def test_output_away_from_its_level_is_not_unfinished():
    vectors, params, arguments = made_waveforms(200.0)
    vectors["v(qn)"] = 0.7 - vectors["v(qn)"]
    with pytest.raises(MeasureError, match="before the edge") as raised:
        measure(vectors, params, arguments)
    assert not isinstance(raised.value, Unfinished)


# FITS AND GATE
DELAY = AlphaPower(K=10.0, alpha=1.3, m=1.2, va=0.25, c=3.0, k=K)
SLEW = AlphaPower(K=8.0, alpha=1.4, m=0.9, va=0.24, c=2.0, k=K)
DELAY_LOW = Subthreshold(A=1000.0, b=-28.0, vth=VTH, k=K)
SLEW_LOW = Subthreshold(A=800.0, b=-30.0, vth=VTH, k=K)


def made_figures(plan):
    """Figures of every condition and point from made forms, a little larger at larger points."""
    figures = {}
    for condition in plan.conditions:
        upper = feeds("delay", *condition, VTH, K) != "subthreshold"
        delay, slew = (DELAY, SLEW) if upper else (DELAY_LOW, SLEW_LOW)
        for point in plan.points:
            size = 1.0 + point[0] / 1000.0 + point[1] / 100.0
            figures[(condition, point)] = {
                "cell_rise": size * delay.value(*condition), "cell_fall": 1.1 * size * delay.value(*condition),
                "rise_transition": size * slew.value(*condition), "fall_transition": 0.9 * size * slew.value(*condition)}
    return figures


@pytest.fixture(scope="module")
def made():
    plan = dataclasses.replace(planning.load("ci"), points=((5.0, 0.72), (40.0, 5.76)))
    figures = made_figures(plan)
    return plan, figures, campaign.fit_tables(plan, VTH, K, figures)


def test_made_figures_fit_and_pass_the_gate(made):
    plan, figures, fits = made
    assert [entry.failure for entry in fits] == [None] * 8
    comparisons, failures = campaign.compare(plan, fits, figures, plan.kept_out)
    assert not failures and len(comparisons) == 8 * len(plan.kept_out)
    assert max(abs(comparison.relative) for comparison in comparisons) < 1e-6
    assert campaign._gated(comparisons).passed
    assert set(fits[0].kinks) == {25.0, 85.0}


def test_missing_training_figure_fails_the_fit_of_that_point(made):
    plan, figures, _ = made
    figures = dict(figures)
    del figures[((0.55, -40.0), (40.0, 5.76))]
    fits = campaign.fit_tables(plan, VTH, K, figures)
    failed = {entry.name: entry.failure for entry in fits if entry.failure}
    assert set(failed) == {f"{table} 40 ps 5.76 fF" for table in planning.TABLES}
    assert all("training condition 0.55 V -40 C has no figure" in reason for reason in failed.values())


def test_missing_direct_run_is_named(made):
    plan, figures, fits = made
    figures = dict(figures)
    del figures[((0.45, 85.0), (5.0, 0.72))]
    comparisons, failures = campaign.compare(plan, fits, figures, plan.kept_out)
    assert failures == [f"{table} 5 ps 0.72 fF at 0.45 V 85 C: no direct run" for table in planning.TABLES]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_largest_relative_error_in_either_order(made, reverse):
    plan, figures, fits = made
    figures = dict(figures)
    for condition, share in (((0.475, 25.0), 1.03), ((0.35, 85.0), 0.96)):
        key = (condition, (5.0, 0.72))
        figures[key] = {**figures[key], "cell_fall": figures[key]["cell_fall"] * share}
    comparisons, _ = campaign.compare(plan, fits, figures, plan.kept_out)
    if reverse:
        comparisons = comparisons[::-1]
    found = campaign.worst(comparisons)
    assert found.name == "cell_fall 5 ps 0.72 fF at 0.35 V 85 C"
    assert found.relative == pytest.approx(1 / 0.96 - 1)
    assert campaign._gated(comparisons).passed


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_training_residual_in_either_order(reverse):
    residuals = {(0.2, 25.0): -0.05, (0.25, 25.0): 0.04, (0.15, 85.0): 0.01}
    if reverse:
        residuals = dict(reversed(residuals.items()))
    assert campaign.worst_residual(residuals) == ((0.2, 25.0), -0.05)
    assert campaign.worst_residual({(0.2, 25.0): -0.05, (0.25, 25.0): 0.05}) == ((0.25, 25.0), 0.05)


def test_worst_tie_goes_to_the_name():
    first = campaign.Comparison("cell_rise", (5.0, 0.72), (0.4, 55.0), "alpha-power", 105.0, 100.0, "delay")
    second = dataclasses.replace(first, table="cell_fall")
    assert campaign.worst([first, second]).table == "cell_rise"
    assert campaign.worst([second, first]).table == "cell_rise"
    assert campaign.worst([]) is None


# COMMAND
class Made(campaign.Campaign):
    """The campaign with figures made from forms in place of runs."""

    changes = {}

    def measure(self):
        figures = made_figures(self.plan)
        for run in self.runs:
            key = (run.condition, run.point)
            if key in self.changes:
                figures[key] = self.changes[key](figures[key])
            run.window, run.figures = run.guess, figures[key]
            if run.figures is None:
                run.window, run.failure = None, "made failure"
        self.counts = {"simulated": len(self.runs), "cached": 0, "failed": 0, "cost": {}}


def made_capacitances(plan, uses, window_ratio, workers):
    """Pin capacitances of DFFHQNx1 at every use, in place of their runs."""
    pins = {"CLK": {"rise": [0.5], "fall": [0.5]}, "D": {"rise": [0.6], "fall": [0.6]}}
    return {use.name: pins for use in uses}, {}, {"simulated": 0, "cached": 0, "failed": 0}


def scale(tmp_path, monkeypatch, changes, old="index_1 = [5.0, 320.0]", new="index_1 = [5.0]"):
    monkeypatch.setattr(campaign, "extract", lambda workers: Thresholds("tt", {}, {}, {}, VTH, K))
    monkeypatch.setattr(campaign, "Campaign", Made)
    monkeypatch.setattr(campaign.uses, "capacitances", made_capacitances)
    monkeypatch.setattr(Made, "changes", changes)
    text = SAMPLE.replace("index_1 = [5.0, 320.0]", "index_1 = [5.0]").replace(old, new)
    return cli.main(["scale", "--profile", str(written(tmp_path, text)), "--jobs", "1"])


def test_scale_passes_on_made_figures_and_writes_both_files(build, tmp_path, monkeypatch, capsys):
    assert scale(tmp_path, monkeypatch, {}) == 0
    printed = capsys.readouterr().out
    assert "gate: 64 of 64 comparisons at 8 kept-out conditions in the served range, 0 past their bound" in printed
    assert ("refused range below 0.3487 V at 25 C (subthreshold form up to 0.2787 V), not gated: 0.225 V 25 C "
            "subthreshold worst") in printed
    assert "refused range below 0.3159 V at 85 C (subthreshold form up to 0.2459 V)" in printed
    assert "simple model (Va at Vth, c = 0), not gated: worst error" in printed
    assert "band point 0.3 V 25 C, band 0.2787 to 0.3487 V, not gated: alpha-power worst" in printed
    assert printed.rstrip().splitlines()[-1].startswith("scale: PASS")
    with open(build / "scaling" / "sample" / "fits.csv") as stream:
        fits = list(csv.DictReader(stream))
    with open(build / "scaling" / "sample" / "gate.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(fits) == 8 and all(row["failure"] == "" and row["worst_condition"] for row in fits)
    assert "simple model fits on a bound, not gated: 0 of 8" in printed
    assert {row["simple_on_bound"] for row in fits} == {""}
    roles = {role: [row for row in rows if row["role"] == role] for role in campaign.ROLES}
    assert {role: len(own) for role, own in roles.items()} == {"gated": 64, "refused": 16, "simple": 64, "band": 32}
    assert {row["form"] for row in roles["refused"]} == {"subthreshold"}
    assert {row["missed"] for row in roles["gated"] + roles["refused"]} == {"False"}


def test_refused_range_is_the_subthreshold_range_of_dffhqnx1(made):
    plan, _, _ = made
    assert planning.refused(plan, (0.2787, 25.0), VTH, K) and planning.refused(plan, (0.225, 85.0), VTH, K)
    assert not planning.refused(plan, (0.3487, 25.0), VTH, K) and not planning.refused(plan, (0.30, 25.0), VTH, K)
    other = dataclasses.replace(plan, cell="DFFLQx4")
    assert not planning.refused(other, (0.225, 25.0), VTH, K)


def slower(table, share):
    return lambda figures: {**figures, table: figures[table] * share}


@pytest.mark.parametrize("supply, refused", [(0.278, True), (0.349, False)])
def test_miss_just_below_vth_is_printed_and_just_above_the_band_fails(build, tmp_path, monkeypatch, capsys,
                                                                       supply, refused):
    change = {((supply, 25.0), (5.0, 0.72)): slower("cell_rise", 1.2)}
    result = scale(tmp_path, monkeypatch, change, "{temp = 25.0, vdd = [0.225,", f"{{temp = 25.0, vdd = [{supply}, 0.225,")
    printed = capsys.readouterr().out
    if refused:
        assert result == 0 and "0 past their bound" in printed
        assert (f"not gated: {supply:g} V 25 C subthreshold worst -16.67% (cell_rise 5 ps 0.72 fF), "
                "1 of 8 tables past their bound") in printed
        return
    assert result == 1 and "gate: 72 of 72 comparisons at 9 kept-out conditions in the served range, 1 past" in printed
    assert f"worst: cell_rise 5 ps 0.72 fF at {supply:g} V 25 C" in printed


def test_subthreshold_range_is_gated_for_a_cell_not_refused(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(planning, "SUBTHRESHOLD_REFUSED", frozenset())
    assert scale(tmp_path, monkeypatch, {((0.225, 85.0), (40.0, 5.76)): slower("fall_transition", 1.2)}) == 1
    printed = capsys.readouterr().out
    assert "gate: 80 of 80 comparisons at 10 kept-out conditions in the served range, 1 past their bound" in printed
    assert "worst: fall_transition 40 ps 5.76 fF at 0.225 V 85 C" in printed and "refused range" not in printed


def test_refused_condition_without_its_direct_run_fails(build, tmp_path, monkeypatch, capsys):
    assert scale(tmp_path, monkeypatch, {((0.225, 25.0), (5.0, 0.72)): lambda figures: None}) == 1
    printed = capsys.readouterr().out
    assert "refused point not compared: cell_rise 5 ps 0.72 fF at 0.225 V 25 C: no direct run" in printed


def test_scale_names_the_worst_miss_and_exits_1(build, tmp_path, monkeypatch, capsys):
    key = ((0.55, 105.0), (40.0, 5.76))
    change = {key: lambda figures: {**figures, "rise_transition": figures["rise_transition"] * 1.2}}
    assert scale(tmp_path, monkeypatch, change) == 1
    printed = capsys.readouterr().out
    assert "1 past their bound" in printed
    assert "worst: rise_transition 40 ps 5.76 fF at 0.55 V 105 C" in printed
    assert printed.rstrip().splitlines()[-1].startswith("scale: FAIL")


def test_gate_fails_and_writes_no_library_when_kept_out_conditions_were_not_compared(build, tmp_path, monkeypatch,
                                                                                     capsys):
    lost = {(condition, point): lambda figures: None for condition in ((0.35, 85.0), (0.45, 85.0), (0.40, 55.0),
                                                                       (0.55, 55.0), (0.40, 105.0), (0.55, 105.0))
            for point in ((5.0, 0.72), (40.0, 5.76))}
    assert scale(tmp_path, monkeypatch, lost) == 1
    printed = capsys.readouterr().out
    assert ("gate: compared at 2 of 8 kept-out conditions in the served range (0.475 V 25 C, 0.625 V 25 C) and "
            "2 of 2 points") in printed
    assert "gate: 16 of 64 comparisons at 8 kept-out conditions in the served range, 0 past their bound" in printed
    assert "gate: FAIL, not compared: 0.35 V 85 C (8 of 8 tables)" in printed
    assert "scaled libraries not written: a gate above missed" in printed
    assert not (build / "lib").exists()
    assert printed.rstrip().splitlines()[-1].startswith("scale: FAIL")


def test_gate_fails_when_one_table_of_one_condition_was_not_compared(made):
    plan, figures, fits = made
    comparisons, _ = campaign.compare(plan, fits, figures, plan.kept_out)
    lines, passed = campaign.delay_gate(plan, comparisons, plan.kept_out)
    assert passed and not [line for line in lines if "FAIL" in line]
    dropped = [comparison for comparison in comparisons
               if comparison.name != "fall_transition 40 ps 5.76 fF at 0.4 V 105 C"]
    lines, passed = campaign.delay_gate(plan, dropped, plan.kept_out)
    assert not passed and "gate: FAIL, not compared: 0.4 V 105 C (1 of 8 tables)" in lines
    lines, passed = campaign.delay_gate(plan, [], plan.kept_out)
    assert not passed and "gate: nothing compared of 80 comparisons" in lines


def test_scale_names_a_failed_fit_and_exits_1(build, tmp_path, monkeypatch, capsys):
    assert scale(tmp_path, monkeypatch, {((0.2, 85.0), (5.0, 0.72)): lambda figures: None}) == 1
    printed = capsys.readouterr().out
    assert "failed point: 5 ps 0.72 fF at 0.2 V 85 C: made failure" in printed
    assert "fit failed: cell_rise 5 ps 0.72 fF: training condition 0.2 V 85 C has no figure" in printed


def test_scale_with_a_garbled_plan_exits_2(build, tmp_path, capsys):
    profile = written(tmp_path, SAMPLE.replace("[scaling]", "[scale]"))
    assert cli.main(["scale", "--profile", str(profile), "--jobs", "1"]) == 2
    assert "no [scaling] table" in capsys.readouterr().err


def test_scale_without_device_thresholds_exits_2(build, tmp_path, monkeypatch, capsys):
    def failed(workers):
        raise ThresholdError("nmos_rvt at -40 C: sweep failed: halted")

    monkeypatch.setattr(campaign, "extract", failed)
    assert cli.main(["scale", "--profile", str(written(tmp_path)), "--jobs", "1"]) == 2
    assert "device thresholds: nmos_rvt at -40 C: sweep failed" in capsys.readouterr().err


def test_scale_with_a_training_condition_in_the_band_exits_2(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(campaign, "extract", lambda workers: Thresholds("tt", {}, {}, {}, VTH, K))
    profile = written(tmp_path, SAMPLE.replace("vdd = [0.20, 0.25, 0.35,", "vdd = [0.20, 0.25, 0.31, 0.35,"))
    assert cli.main(["scale", "--profile", str(profile), "--jobs", "1"]) == 2
    assert "0.31 V 25 C feeds neither" in capsys.readouterr().err


# ASKED CONDITION
def test_condition_in_the_band_is_refused_before_any_run(build, tmp_path, monkeypatch, capsys):
    def no_runs(self):
        raise AssertionError("the campaign ran")

    monkeypatch.setattr(Made, "measure", no_runs)
    monkeypatch.setattr(campaign, "extract", lambda workers: Thresholds("tt", {}, {}, {}, VTH, K))
    monkeypatch.setattr(campaign, "Campaign", Made)
    profile = str(written(tmp_path))
    assert cli.main(["scale", "--profile", profile, "--jobs", "1", "--vdd", "0.33", "--temp", "25"]) == 2
    error = capsys.readouterr().err
    assert "unsure: unsure_seq_r_tt_pvt_0p33v_25c at 0.33 V 25 C: 0.33 V 25 C lies in the band from 0.2787" in error
    assert "Measured in the band" not in error


@pytest.mark.parametrize("arguments, message", [
    (["--vdd", "-1", "--temp", "25"], "supply -1 V is not positive"),
    (["--vdd", "0", "--temp", "25"], "supply 0 V is not positive"),
    (["--vdd", "nan", "--temp", "25"], "supply 'nan' is not a finite number"),
    (["--vdd", "0.5", "--temp", "inf"], "temperature 'inf' is not a finite number"),
    (["--vdd", "0.5", "--temp", "-273.15"], "temperature -273.15 C is at or below absolute zero"),
    (["--vdd", "0.5", "--temp", "hot"], "temperature 'hot' is not a number"),
    (["--vdd", "0.5"], "--vdd and --temp go together"),
])
def test_garbled_condition_exits_2_before_anything_runs(build, tmp_path, monkeypatch, capsys, arguments, message):
    def no_thresholds(workers):
        raise AssertionError("device runs started")

    monkeypatch.setattr(campaign, "extract", no_thresholds)
    with pytest.raises(SystemExit) as stopped:
        cli.main(["scale", "--profile", str(written(tmp_path)), "--jobs", "1", *arguments])
    assert stopped.value.code == 2 and message in capsys.readouterr().err


def test_condition_where_a_run_fails_is_refused_with_the_run_named(build, tmp_path, monkeypatch, capsys):
    def failing(plan, chosen, window_ratio, workers):
        figures, _, counts = made_capacitances(plan, chosen[:2], window_ratio, workers)
        return figures, {chosen[2].name: ["D capacitance in CLK=0: made failure"]}, counts

    monkeypatch.setattr(campaign, "extract", lambda workers: Thresholds("tt", {}, {}, {}, VTH, K))
    monkeypatch.setattr(campaign, "Campaign", Made)
    monkeypatch.setattr(Made, "changes", {})
    monkeypatch.setattr(campaign.uses, "capacitances", failing)
    text = SAMPLE.replace("index_1 = [5.0, 320.0]", "index_1 = [5.0]")
    assert cli.main(["scale", "--profile", str(written(tmp_path, text)), "--jobs", "1", "--vdd", "0.5",
                     "--temp", "400"]) == 1
    printed = capsys.readouterr().out
    assert ("scaled library not written: unsure_seq_r_tt_pvt_0p5v_400c at 0.5 V 400 C: refused, 1 runs at the "
            "condition failed, first D capacitance in CLK=0: made failure") in printed
    assert "has no capacitance" not in printed
    assert printed.rstrip().splitlines()[-1].startswith("scale: FAIL")


# REAL RUN
def test_one_point_at_0p45v_and_25c_fits_its_window(build):
    plan = planning.Plan("one", "DFFHQNx1", "rising_edge", ((5.0, 0.72),), ((0.45, 25.0),), (), ())
    job = campaign.Campaign(plan, VTH, K, 1)
    job.prepare()
    deck = job.jobs[0].args[0]
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell("DFFHQNx1_ASAP7_75t_R")
    timing = cell.timings("rising_edge")[0]
    plain = ClockToOutput(library, cell, timing, kit.Corner("tt", "tt", 0.45, 25.0, False),
                          kit.prepare_netlist("DFFHQNx1")).deck()
    assert deck == plain and "itl1" not in deck
    assert ".param vdd=0.45\n" in deck and ".temp 25\n" in deck
    assert job.jobs[0](100.0).corner == "tt"

    job.measure()
    run, = job.runs
    assert run.failure is None and run.unfinished == 0 and not run.resized
    assert run.window == run.guess == pytest.approx(window_estimate(timing, 5.0, 0.72)
                                                    * campaign.window_ratio((0.45, 25.0), VTH, K))
    share = run.figures["window"] / run.window
    assert campaign.WINDOW_RANGE[0] <= share <= campaign.WINDOW_RANGE[1]
    assert run.figures["cell_fall"] > 2 * timing.tables["cell_fall"].at(5.0, 0.72)
