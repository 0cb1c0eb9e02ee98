from types import SimpleNamespace

import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.scaling import plan as planning
from unsure.scaling import uses
from unsure.scaling.library import EXTRAPOLATED, RefusedError

VTH, K = 0.2787, 0.547e-3     # device thresholds of the CI runs
PINS = {"CLK": {"rise": [0.5], "fall": [0.5]}, "D": {"rise": [0.6], "fall": [0.6]}}


class Linear:
    """A made fit: 100 ps at 0.70 V and 25 C, 200 ps a volt lower, 0.1 ps a degree hotter, and
    1 ps more for every picosecond of transition and femtofarad of load."""

    def __init__(self, point):
        self.point = point

    def value(self, supply, temperature):
        return 100.0 + 200.0 * (0.70 - supply) + 0.1 * (temperature - 25.0) + sum(self.point)


@pytest.fixture(scope="module")
def plan():
    return planning.load("ci")


def made_fits(plan, leave_out=None):
    return [SimpleNamespace(table=table, point=point, fit=None if (table, point) == leave_out else Linear(point))
            for point in plan.points for table in planning.TABLES]


def test_named_uses_are_the_locked_ones():
    assert [(use.corner, use.supply, use.temperature) for use in uses.named_uses()] == [
        ("near_threshold_typ", 0.45, 25.0), ("hot_85c", 0.7, 85.0)]
    assert uses.asked_use(0.5, 40.0).name == "unsure_seq_r_tt_pvt_0p5v_40c"


def test_named_uses_are_served_unmarked_and_a_hot_use_is_marked(plan):
    for use in uses.named_uses():
        assert uses.status_of(plan, use, VTH, K) is None
    assert uses.status_of(plan, uses.asked_use(0.55, 130.0), VTH, K) == EXTRAPOLATED


@pytest.mark.parametrize("supply, temperature", [(0.41, -40.0), (0.40, -10.0)])
def test_use_between_the_training_supplies_of_one_temperature_only_is_marked(plan, supply, temperature):
    assert uses.status_of(plan, uses.asked_use(supply, temperature), VTH, K) == EXTRAPOLATED


MEASURED = {"band": "0.3 V 25 C band error", "refused": "0.225 V 25 C subthreshold error"}


def test_use_in_the_band_is_refused_with_the_error_measured_in_the_band(plan):
    with pytest.raises(RefusedError, match=r"from 0\.2787 to 0\.3487 V") as refused:
        uses.status_of(plan, uses.asked_use(0.31, 25.0), VTH, K, MEASURED)
    assert "Measured in the band: 0.3 V 25 C band error" in str(refused.value)
    assert "subthreshold error" not in str(refused.value)


def test_use_in_the_refused_range_is_not_labelled_as_the_band(plan):
    with pytest.raises(RefusedError, match="refused range of DFFHQNx1") as refused:
        uses.status_of(plan, uses.asked_use(0.225, 25.0), VTH, K, MEASURED)
    assert "Measured there: 0.225 V 25 C subthreshold error" in str(refused.value)
    assert "band error" not in str(refused.value) and "Measured in the band" not in str(refused.value)


@pytest.mark.parametrize("supply, refused", [(0.3486, True), (0.3487, False), (0.2786, True)])
def test_uses_are_checked_before_any_run(plan, supply, refused):
    chosen = uses.named_uses() + [uses.asked_use(supply, 25.0)]
    if not refused:
        uses.check_uses(plan, chosen, VTH, K)
        return
    with pytest.raises(RefusedError, match=f"unsure_seq_r_tt_pvt_{supply:g}v_25c at {supply:g} V 25 C: ".replace(
            "0.", "0p", 1)):
        uses.check_uses(plan, chosen, VTH, K)


def test_constraint_range_does_not_refuse_a_library_without_constraints(plan):
    assert uses.status_of(plan, uses.asked_use(0.36, 25.0), VTH, K) is None


def test_written_use_holds_the_fitted_values(plan, build):
    chosen = uses.named_uses()
    lines, paths, written = uses.write_uses(plan, chosen, made_fits(plan), {use.name: PINS for use in chosen},
                                            VTH, K)
    assert written and len(paths) == 2, lines
    library = read_library(paths[0])
    assert library.nom_voltage == pytest.approx(0.45)
    cell = library.cell(kit.full_name(plan.cell))
    timing, = [timing for timing in cell.timings("rising_edge") if not timing.when]
    table = timing.tables["cell_fall"]
    assert [float(x) for x in table.index_1] == list(plan.grid[0])
    # 80 ps and 11.52 fF, off the first point in both axes
    assert float(table.at(80.0, 11.52)) == pytest.approx(100.0 + 200.0 * 0.25 + 80.0 + 11.52, abs=1e-3)
    assert not cell.timings("hold_rising") and not cell.timings("setup_rising")


def test_use_with_a_missing_fit_fails_by_name(plan, build):
    chosen = uses.named_uses()[:1]
    lines, paths, written = uses.write_uses(plan, chosen, made_fits(plan, ("cell_rise", (80.0, 11.52))),
                                            {use.name: PINS for use in chosen}, VTH, K)
    assert not written and not paths
    assert "no fit at cell_rise 80 ps 11.52 fF" in lines[0]


def test_use_without_a_pin_capacitance_fails(plan, build):
    chosen = uses.named_uses()[:1]
    lines, paths, written = uses.write_uses(plan, chosen, made_fits(plan), {chosen[0].name: {"CLK": PINS["CLK"]}},
                                            VTH, K)
    assert not written and "input pin D has no capacitance" in lines[0]


def test_use_where_a_run_failed_is_refused_with_the_run_named(plan, build):
    chosen = uses.named_uses() + [uses.asked_use(0.5, 400.0)]
    failed = {chosen[2].name: ["D capacitance in D=0: made failure", "CLK capacitance in D=0: made failure"]}
    lines, paths, written = uses.write_uses(plan, chosen, made_fits(plan), {use.name: PINS for use in chosen[:2]},
                                            VTH, K, failed_runs=failed)
    assert not written and len(paths) == 2
    assert lines[2] == ("scaled library not written: unsure_seq_r_tt_pvt_0p5v_400c at 0.5 V 400 C: refused, 2 runs "
                        "at the condition failed, first D capacitance in D=0: made failure")
    assert not (build / "lib" / "tt_pvt_0p5v_400c").exists()
