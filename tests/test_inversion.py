import csv
import functools
import importlib.util
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from unsure import cli, kit
from unsure.liberty.read import read_library
from unsure.measure.flop import window_estimate
from unsure.scaling import campaign, forms, inversion, plan as planning
from unsure.scaling.forms import FitError, PlanError
from unsure.scaling.thresholds import Thresholds
from unsure.spice.pool import Outcome

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "inversion"
PATCH = Path(__file__).parent / "faults" / "flipped_k.patch"
VTH = 0.2787
K = 0.547e-3
CENTRE = (40.0, 5.76)
CONFIRM = inversion.confirm
RISE = "DFFHQNx1 cell_rise 40 ps 5.76 fF"
FALL = "DFFHQNx1 cell_fall 40 ps 5.76 fF"

# TRUE DELAYS
# Made delays of the centre point whose 25 C and 85 C values cross at 0.5807 V (rise) and 0.5618 V
# (fall), with 85 C faster below. They are written out here rather than taken from the fitted forms,
# so that a fault planted in forms.py leaves them alone.
TRUE = {"cell_rise": (13.57, 2.0, 0.95, 0.22, 5.0), "cell_fall": (12.34, 2.0, 1.0, 0.22, 6.0)}  # K, alpha, m, Va, c
TRUE_CROSSINGS = {"cell_rise": 0.5807, "cell_fall": 0.5618}


def true_delay(table, supply, temperature):
    gain, alpha, m, va, offset = TRUE[table]
    heat = (temperature + 273.15) / 298.15
    threshold = VTH - K * (temperature - 25.0)
    if supply <= threshold:
        scale = 1.0 if table == "cell_rise" else 1.1
        return scale * 14000.0 * supply * math.exp(-36.0 / heat * (supply - threshold))
    return offset + gain * supply / (supply - va + K * (temperature - 25.0)) ** alpha * heat ** m


class Made:
    """A 25 C delay falling with the supply, and an 85 C delay `shift(supply)` ps from it."""

    def __init__(self, shift):
        self.shift = shift

    def value(self, supply, temperature):
        cold = 20.0 + 30.0 / supply
        return cold + self.shift(supply) if temperature == 85.0 else cold


def right(supply, at=0.575):
    return 40.0 * (supply - at)


def reversed_shift(supply, at=0.575):
    return -40.0 * (supply - at)


def piecewise(below, above, at):
    return lambda supply: below * (supply - at) if supply < at else above * (supply - at)


# CROSSING
def test_crossing_off_the_grid_is_found_within_1_mv():
    supplies = inversion.grid(*inversion.search_range(VTH, K))
    assert supplies[0] == pytest.approx(0.3487) and supplies[-1] == 0.80
    assert numpy.max(numpy.diff(supplies)) <= inversion.GRID_STEP_V
    assert numpy.min(numpy.abs(supplies - 0.575)) > 2e-4
    found = inversion.crossing(Made(right), VTH, K)
    assert abs(found.supply - 0.575) < 1e-3
    assert found.supplies == (0.525, 0.625)
    assert [side.fitted for side in found.sides] == [pytest.approx(-2.0), pytest.approx(2.0)]


@pytest.mark.parametrize("slope, low", [(K, 0.3487), (-K, VTH + 60.0 * K + 0.07)])
def test_search_starts_at_the_higher_of_the_two_lowest_served_supplies(slope, low):
    # With the slope reversed the 85 C edge is the higher one.
    assert inversion.search_range(VTH, slope) == (pytest.approx(low), 0.80)


@pytest.mark.parametrize("below, above", [(-60.0, -7.0), (7.0, 60.0)])
def test_crossing_from_unequal_differences_in_both_orders(below, above):
    # (-60, -7) is positive below the crossing and negative above; (7, 60) the other way round.
    found = inversion.crossing(Made(piecewise(below, above, 0.5837)), VTH, K)
    assert found.supply == pytest.approx(0.5837, abs=1e-6)
    low, high = found.sides
    assert (low.supply, high.supply) == (0.534, 0.634)
    assert low.fitted == pytest.approx(below * (0.534 - 0.5837))
    assert high.fitted == pytest.approx(above * (0.634 - 0.5837))


@pytest.mark.parametrize("at, crosses", [(0.799, True), (0.801, False), (0.3497, True), (0.3477, False)])
def test_crossing_just_inside_and_past_the_range(at, crosses):
    found = inversion.crossing(Made(functools.partial(right, at=at)), VTH, K)
    if crosses:
        assert found.supply == pytest.approx(at, abs=1e-6)
        assert found.supplies == (round(at - 0.05, 3), round(at + 0.05, 3))
        return
    assert found.supply is None and found.supplies == inversion.NONE_SUPPLIES


def test_fits_that_never_cross_are_confirmed_at_0p40_and_0p80_v():
    found = inversion.crossing(Made(lambda supply: -3.0), VTH, K)
    assert found.supply is None
    assert [(side.supply, side.fitted) for side in found.sides] == [(0.40, pytest.approx(-3.0)),
                                                                    (0.80, pytest.approx(-3.0))]


def test_fits_crossing_twice_fail():
    with pytest.raises(inversion.InversionError, match="fits cross 2 times between 0.3487 and 0.80 V"):
        inversion.crossing(Made(lambda supply: (supply - 0.45) * (supply - 0.65)), VTH, K)


def test_fitted_difference_that_is_not_a_number_fails():
    with pytest.raises(inversion.InversionError, match="not a number"):
        inversion.crossing(Made(lambda supply: math.nan if supply > 0.6 else -1.0), VTH, K)


# JUDGEMENT
FITS = {"right": (Made(right), (-1, 1)), "reversed": (Made(reversed_shift), (1, -1)),
        "none, 85 C faster": (Made(lambda supply: -3.0), (-1, -1)),
        "none, 85 C slower": (Made(lambda supply: 3.0), (1, 1))}
SIGNS = [(-1, 1), (1, -1), (-1, -1), (1, 1)]


@pytest.mark.parametrize("fit", sorted(FITS))
@pytest.mark.parametrize("signs", SIGNS)
def test_direct_sign_must_equal_the_fitted_sign_at_each_side(fit, signs):
    made, fitted_signs = FITS[fit]
    found = inversion.crossing(made, VTH, K)
    directs = dict(zip(found.supplies, (signs[0] * 2.5, signs[1] * 0.7)))
    confirmations, failures = inversion.judge(FALL, found, directs)
    disagree = [supply for supply, direct, fitted in zip(found.supplies, signs, fitted_signs) if direct != fitted]
    assert [confirmation.agrees for confirmation in confirmations] == [
        supply not in disagree for supply in found.supplies]
    assert [line.split(":")[1] for line in failures] == [f" FAIL {FALL} at {supply:g} V" for supply in disagree]
    assert all(line.startswith(f"inversion: FAIL {FALL} at ") for line in failures)


def test_right_direction_passes_only_on_right_signed_runs():
    found = inversion.crossing(Made(right), VTH, K)
    assert not inversion.judge(RISE, found, {0.525: -2.5, 0.625: 0.7})[1]
    assert len(inversion.judge(RISE, found, {0.525: 2.5, 0.625: -0.7})[1]) == 2
    reversed_found = inversion.crossing(Made(reversed_shift), VTH, K)
    assert len(inversion.judge(RISE, reversed_found, {0.525: -2.5, 0.625: 0.7})[1]) == 2


@pytest.mark.parametrize("direct, agrees", [(1e-6, True), (-1e-6, False), (0.0, False)])
def test_direct_difference_just_either_side_of_zero(direct, agrees):
    found = inversion.crossing(Made(right), VTH, K)
    confirmations, failures = inversion.judge(RISE, found, {0.525: -1.0, 0.625: direct})
    assert confirmations[1].agrees == agrees and (not failures) == agrees


@pytest.mark.parametrize("direct, message", [
    (None, "no direct run"),
    (math.nan, "direct difference nan is not a number"),
    ("direct run at 0.625 V 85 C failed: no falling crossing", "direct run at 0.625 V 85 C failed"),
])
def test_missing_garbled_or_failed_direct_difference_fails(direct, message):
    found = inversion.crossing(Made(right), VTH, K)
    directs = {0.525: -1.0} if direct is None else {0.525: -1.0, 0.625: direct}
    confirmations, failures = inversion.judge(RISE, found, directs)
    assert failures == [f"inversion: FAIL {RISE} at 0.625 V: {message}" + (
        ": no falling crossing" if "failed" in message else "")]
    assert not confirmations[1].agrees


def test_side_without_a_fitted_difference_fails():
    found = inversion.Crossing(0.36, (inversion.Side(0.31, failure="no fitted difference: no fitted form serves"),
                                      inversion.Side(0.41, 1.0)))
    assert found.supplies == (0.41,)
    _, failures = inversion.judge(RISE, found, {0.41: 1.0})
    assert failures == [f"inversion: FAIL {RISE} at 0.31 V: no fitted difference: no fitted form serves"]


def point_run(condition, figures=None, failure=None):
    run = campaign.PointRun(condition, CENTRE, 1.0, 1000.0)
    run.figures, run.failure = figures, failure
    return run


def test_direct_difference_of_two_runs():
    runs = {(0.5, 25.0): point_run((0.5, 25.0), {"cell_rise": 100.0}),
            (0.5, 85.0): point_run((0.5, 85.0), {"cell_rise": 97.5})}
    assert inversion.direct_difference(runs, "cell_rise", 0.5) == pytest.approx(-2.5)
    assert inversion.direct_difference(runs, "cell_fall", 0.5) == "direct run at 0.5 V 85 C has no cell_fall figure"
    assert inversion.direct_difference(runs, "cell_rise", 0.6) == "no direct run at 0.6 V 85 C"
    runs[(0.5, 25.0)] = point_run((0.5, 25.0), failure="unfinished at a 9e+04 ps window")
    assert inversion.direct_difference(runs, "cell_rise", 0.5) == ("direct run at 0.5 V 25 C failed: unfinished "
                                                                   "at a 9e+04 ps window")
    runs[(0.5, 25.0)] = point_run((0.5, 25.0), {"cell_rise": "garbled"})
    assert inversion.direct_difference(runs, "cell_rise", 0.5) == "direct run at 0.5 V 25 C has no cell_rise figure"


# RUN ON MADE FIGURES
def made_figures(condition):
    figures = {}
    for table in TRUE:
        figures[table] = true_delay(table, *condition)
        figures[table.replace("cell_", "") + "_transition"] = 0.8 * figures[table]
    return figures


class MadeCampaign(campaign.Campaign):
    """The campaign with figures made from TRUE in place of runs."""

    failed = ()

    def prepare(self):
        self.runs = [campaign.PointRun(condition, point, 1.0, 1000.0)
                     for condition in self.plan.conditions for point in self.plan.points]

    def measure(self):
        for run in self.runs:
            if run.condition in self.failed:
                run.failure = "made failure"
            else:
                run.window, run.figures = 1.0, made_figures(run.condition)
        self.counts = {"simulated": len(self.runs), "cached": 0, "failed": len(self.failed), "cost": {}}


def made_confirm(failed=(), asked=None):
    def confirm(plan, point, conditions, vth, k, workers):
        if asked is not None:
            asked.extend(conditions)
        runs = {condition: point_run(condition, None if condition in failed else made_figures(condition),
                                     "made failure" if condition in failed else None)
                for condition in conditions}
        return runs, {"simulated": len(runs), "cached": 0, "failed": len(failed)}
    return confirm


library = functools.lru_cache(read_library)


@pytest.fixture
def made(build, monkeypatch):
    monkeypatch.setattr(inversion, "read_library", library)
    monkeypatch.setattr(inversion, "Campaign", MadeCampaign)
    monkeypatch.setattr(campaign, "extract", lambda workers: Thresholds("tt", {}, {}, {}, VTH, K))
    monkeypatch.setattr(MadeCampaign, "failed", ())
    monkeypatch.setattr(inversion, "confirm", made_confirm())
    return planning.load(CASES / "sample.toml")


def test_made_figures_pass_and_each_edge_is_confirmed_at_its_own_supply(made, monkeypatch):
    asked = []
    monkeypatch.setattr(inversion, "confirm", made_confirm(asked=asked))
    lines, passed = inversion.run(made, VTH, K, 1)
    assert passed and not [line for line in lines if "FAIL" in line]
    assert asked == [(0.512, 25.0), (0.512, 85.0), (0.531, 25.0), (0.531, 85.0),
                     (0.612, 25.0), (0.612, 85.0), (0.631, 25.0), (0.631, 85.0)]
    text = "\n".join(lines)
    assert f"{RISE}: fits cross at 0.5807 V, fitted 85 C minus 25 C -" in text
    assert f"{FALL}: fits cross at 0.5618 V" in text
    assert f"{RISE} at 0.531 V: direct 85 C minus 25 C -" in text and "same sign" in text
    assert f"{RISE}: kink at the region boundary, 25 C at 0." in text and "; 85 C at 0." in text
    assert (f"{FALL}: in the plan, the direct runs change sign between 0.55 and 0.60 V and the fits cross "
            "at 0.565 V") in text
    assert f"{RISE}: in the plan, the direct runs" in text and "cross at 0.585 V" in text


def test_missing_centre_point_fails_with_its_name(made):
    plan = planning.load(CASES / "no_centre.toml")
    with pytest.raises(PlanError, match="the centre point 40 ps 5.76 fF of DFFHQNx1_ASAP7_75t_R CLK->QN rising_edge "
                                        "is not among the plan's points"):
        inversion.run(plan, VTH, K, 1)


def test_failed_confirming_run_fails_its_arc_by_name(made, monkeypatch):
    monkeypatch.setattr(inversion, "confirm", made_confirm(failed={(0.631, 85.0)}))
    lines, passed = inversion.run(made, VTH, K, 1)
    assert not passed
    assert [line for line in lines if line.startswith("inversion: FAIL")] == [
        f"inversion: FAIL {RISE} at 0.631 V: direct run at 0.631 V 85 C failed: made failure"]


def test_failed_training_run_at_the_centre_fails_both_arcs(made, monkeypatch):
    monkeypatch.setattr(MadeCampaign, "failed", ((0.55, -40.0),))
    lines, passed = inversion.run(made, VTH, K, 1)
    assert not passed
    assert [line for line in lines if line.startswith("inversion: FAIL")] == [
        f"inversion: FAIL {name}: fit failed: training condition 0.55 V -40 C has no figure" for name in (RISE, FALL)]


def test_command_writes_one_row_a_confirming_run(made, build, capsys):
    assert cli.main(["inversion", "--profile", str(CASES / "sample.toml"), "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    assert printed.rstrip().splitlines()[-1].startswith("inversion check: PASS")
    with open(build / "scaling" / "sample" / "inversion.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["table"], row["side"], row["vdd_v"], row["temp_c"]) for row in rows] == [
        (table, side, supply, temperature) for table, supplies in (("cell_rise", ("0.531", "0.631")),
                                                                   ("cell_fall", ("0.512", "0.612")))
        for side, supply in zip(("below", "above"), supplies) for temperature in ("25.0", "85.0")]
    assert {row["agrees"] for row in rows} == {"True"} and {row["failure"] for row in rows} == {""}
    first = rows[0]
    assert float(first["direct_difference_ps"]) == pytest.approx(
        true_delay("cell_rise", 0.531, 85.0) - true_delay("cell_rise", 0.531, 25.0))


def test_command_exits_1_on_a_failed_arc_and_2_without_the_centre(made, monkeypatch, capsys):
    monkeypatch.setattr(inversion, "confirm", made_confirm(failed={(0.512, 25.0)}))
    assert cli.main(["inversion", "--profile", str(CASES / "sample.toml"), "--jobs", "1"]) == 1
    printed = capsys.readouterr().out
    assert f"inversion: FAIL {FALL} at 0.512 V: direct run at 0.512 V 25 C failed: made failure" in printed
    assert printed.rstrip().splitlines()[-1].startswith("inversion check: FAIL")
    assert cli.main(["inversion", "--profile", str(CASES / "no_centre.toml"), "--jobs", "1"]) == 2
    assert "centre point 40 ps 5.76 fF" in capsys.readouterr().err


def test_confirming_runs_are_planned_at_their_condition_and_sized_by_the_ladder(made, monkeypatch):
    group = inversion.clock_to_output(made)
    guesses = {condition: window_estimate(group[2], *CENTRE) * campaign.window_ratio(condition, VTH, K)
               for condition in ((0.531, 25.0), (0.531, 85.0))}
    decks = {}

    def finished(searches, workers, description):
        for search, (condition, guess) in zip(searches, guesses.items()):
            job, = next(search.steps)
            decks[condition] = job.deck
            with pytest.raises(StopIteration):
                search.steps.send([Outcome(job, figures={"window": 0.9 * guess, "cell_rise": 50.0})])
        return [None] * len(searches), {"simulated": len(searches), "workers": workers}

    # The confirming runs are the conditions campaign's own, with its planning and window ladder.
    monkeypatch.setattr(inversion, "Campaign", campaign.Campaign)
    monkeypatch.setattr(campaign, "drive", finished)
    runs, counts = CONFIRM(made, CENTRE, list(guesses), VTH, K, 1)
    assert counts["simulated"] == 2
    for condition, guess in guesses.items():
        run = runs[condition]
        assert run.failure is None and run.window == run.guess == pytest.approx(guess)
        assert f".param vdd={condition[0]:g}\n" in decks[condition] and f".temp {condition[1]:g}\n" in decks[condition]


# PLANTED FAULT
def patched_forms(tmp_path, monkeypatch):
    """forms.py with tests/faults/flipped_k.patch applied, in a copy of its own."""
    target = tmp_path / "tree" / "unsure" / "scaling" / "forms.py"
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "unsure" / "scaling" / "forms.py", target)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path / "tree"), "-i", str(PATCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("flipped_forms", target)
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, "flipped_forms", module)
    spec.loader.exec_module(module)
    # The copy raises the package's own errors, so that the campaign's fits catch them.
    module.FitError, module.PlanError = FitError, PlanError
    return module


def test_made_training_data_with_its_inversion_passes(made):
    lines, passed = inversion.run(made, VTH, K, 1)
    assert passed
    for table, supply in TRUE_CROSSINGS.items():
        assert f"DFFHQNx1 {table} 40 ps 5.76 fF: fits cross at {supply:.4f} V" in "\n".join(lines)


def test_flipped_k_fails_the_inversion_check(made, tmp_path, monkeypatch):
    flipped = patched_forms(tmp_path, monkeypatch)
    assert flipped.AlphaPower.threshold is not forms.AlphaPower.threshold
    monkeypatch.setattr(campaign, "fit_point", flipped.fit_point)
    monkeypatch.setattr(campaign, "boundary", flipped.boundary)
    lines, passed = inversion.run(made, VTH, K, 1)
    assert not passed
    failed = [line for line in lines if line.startswith("inversion: FAIL")]
    assert failed and all(line.startswith((f"inversion: FAIL {RISE}", f"inversion: FAIL {FALL}")) for line in failed)
    assert any(inversion.OPPOSITE in line for line in failed)


def test_only_the_sign_comparison_prints_the_fault_line(made, monkeypatch):
    found = inversion.crossing(Made(right), VTH, K)
    _, opposite = inversion.judge(RISE, found, {0.525: 2.5, 0.625: 0.7})
    assert len(opposite) == 1 and inversion.OPPOSITE in opposite[0]
    other = []
    for directs in ({0.525: -1.0}, {0.525: -1.0, 0.625: math.nan}, {0.525: -1.0, 0.625: "direct run failed"}):
        other += inversion.judge(RISE, found, directs)[1]
    side = inversion.Crossing(0.36, (inversion.Side(0.31, failure="no fitted difference"), inversion.Side(0.41, 1.0)))
    other += inversion.judge(RISE, side, {0.41: 1.0})[1]
    monkeypatch.setattr(MadeCampaign, "failed", ((0.55, -40.0),))
    lines, _ = inversion.run(made, VTH, K, 1)
    other += lines
    with pytest.raises(inversion.InversionError) as twice:
        inversion.crossing(Made(lambda supply: (supply - 0.45) * (supply - 0.65)), VTH, K)
    other.append(str(twice.value))
    assert len(other) > 6 and not [line for line in other if inversion.OPPOSITE in line]


def test_fault_entry_expects_the_sign_comparison_line():
    configuration = tomllib.loads((ROOT / "signoff" / "unsure-uses.toml").read_text())
    fault, = [entry for entry in configuration["fault"] if entry["name"] == "flipped_k"]
    assert fault["says"] == inversion.OPPOSITE
