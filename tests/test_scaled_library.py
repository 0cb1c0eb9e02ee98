import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from unsure import kit
from unsure.characterize import _check_header
from unsure.liberty import write
from unsure.liberty.read import read_library
from unsure.liberty.tables import Table
from unsure.scaling import plan as planning
from unsure.scaling.forms import FitError, PlanError
from unsure.scaling.library import (EXTRAPOLATED, RefusedError, ScaledError, condition_status, conditions_name,
                                    scaled_cell, scaled_comment, scaled_header, write_scaled)

CASES = Path(__file__).parent / "cases" / "scaled"
CELL = "DFFHQNx1_ASAP7_75t_R"
VTH, K = 0.2787, 0.547e-3     # device thresholds of the CI runs
USES = tomllib.loads(kit.USES.read_text())["corner"]


@pytest.fixture(scope="module")
def tt():
    return read_library(kit.corner("tt").liberty)


def header_of(tmp_path, shipped, supply, temperature, status=None, name="unsure_seq_r_scaled"):
    library = scaled_header(name, shipped, supply, temperature, scaled_comment(supply, temperature, status))
    return read_library(write.write(library, tmp_path / f"{name}.lib"))


def levels(library, kind):
    group, = library.group.get_groups(kind)
    return {attribute.name: float(attribute.value) for attribute in group.attributes}


# HEADER
@pytest.mark.parametrize("entry", USES, ids=lambda entry: entry["name"])
def test_named_use_header_carries_the_locked_condition(entry, tt, tmp_path):
    use = kit.corner(entry["name"])
    supply, temperature = float(entry["vdd"]), float(entry["temp"])
    again = header_of(tmp_path, tt, use.vdd, use.temp)

    assert again.nom_voltage == pytest.approx(supply, abs=1e-9)
    assert again.nom_temperature == pytest.approx(temperature, abs=1e-9)
    assert again.voltage_map["VDD"] == pytest.approx(supply, abs=1e-9)
    assert again.voltage_map["VSS"] == 0.0
    conditions = again.operating_conditions
    assert float(conditions.get_attribute("voltage")) == pytest.approx(supply, abs=1e-9)
    assert float(conditions.get_attribute("temperature")) == pytest.approx(temperature, abs=1e-9)
    assert conditions.args == [conditions_name(supply, temperature)]
    assert again.header("default_operating_conditions") == conditions.args[0]
    assert levels(again, "input_voltage") == pytest.approx({"vil": 0.0, "vih": supply, "vimin": 0.0, "vimax": supply})
    assert levels(again, "output_voltage") == pytest.approx({"vol": 0.0, "voh": supply, "vomin": 0.0, "vomax": supply})
    _check_header(again, use)


@pytest.mark.parametrize("entry", USES, ids=lambda entry: entry["name"])
def test_named_use_header_keeps_the_tt_definitions(entry, tt, tmp_path):
    use = kit.corner(entry["name"])
    again = header_of(tmp_path, tt, use.vdd, use.temp)

    assert again.thresholds == tt.thresholds
    assert again.slew_derate == tt.slew_derate
    assert {key: str(value) for key, value in again.units.items()} == {key: str(value) for key, value in tt.units.items()}
    assert again.time_scale == tt.time_scale and again.cap_scale == tt.cap_scale
    # Power templates are left out of every written library until power is characterised.
    lookup = {group.args[0] for group in tt.group.get_groups("lu_table_template")}
    assert set(again.templates) == lookup
    for name in lookup:
        template = tt.templates[name]
        assert again.templates[name].variables == template.variables
        numpy.testing.assert_array_equal(again.templates[name].index_1, template.index_1)
        numpy.testing.assert_array_equal(again.templates[name].index_2, template.index_2)
    assert set(again.driver_waveforms) == set(tt.driver_waveforms)
    for name, waveform in tt.driver_waveforms.items():
        numpy.testing.assert_array_equal(again.driver_waveforms[name].times, waveform.times)
        numpy.testing.assert_array_equal(again.driver_waveforms[name].voltages, waveform.voltages)


def test_scaled_header_leaves_the_shipped_header_alone(tt, tmp_path):
    header_of(tmp_path, tt, 0.45, 25.0)
    assert tt.group.get_attribute("nom_voltage") == 0.7
    assert ["VDD", 0.7] in tt.group.get_attributes("voltage_map")
    assert tt.operating_conditions.args == ["PVT_0P7V_25C"]
    assert float(tt.group.get_group("output_voltage").get_attribute("voh")) == 0.7


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_conditions_name_follows_the_kit_headers(corner):
    shipped = read_library(kit.corner(corner).liberty)
    assert conditions_name(shipped.nom_voltage, shipped.nom_temperature) == shipped.operating_conditions.args[0]


@pytest.mark.parametrize("supply, temperature, name", [
    (0.45, 25.0, "PVT_0P45V_25C"),
    (0.70, 85.0, "PVT_0P7V_85C"),
    (0.55, -40.0, "PVT_0P55V_M40C"),
    (0.475, 130.0, "PVT_0P475V_130C"),
])
def test_conditions_name(supply, temperature, name):
    assert conditions_name(supply, temperature) == name


def test_comment_names_the_condition_and_its_mark(tt, tmp_path):
    served = header_of(tmp_path, tt, 0.45, 25.0, name="served").header("comment").value
    marked = header_of(tmp_path, tt, 0.55, 130.0, EXTRAPOLATED, name="marked").header("comment").value
    assert "Scaled by UNSURE from fits" in served and "0.45 V and 25 C" in served
    assert "extrapolated" not in served
    assert "0.55 V and 130 C" in marked and "extrapolated" in marked


def test_small_tt_case_is_scaled(tmp_path):
    again = header_of(tmp_path, read_library(CASES / "small_tt.lib"), 0.45, 25.0)
    assert again.voltage_map["VDD"] == 0.45 and again.nom_voltage == 0.45


@pytest.mark.parametrize("case, message", [
    ("no_vdd.lib", "0 VDD entries in voltage_map"),
    ("ns_units.lib", "time unit is 1e-09"),
])
def test_garbled_shipped_header_fails(case, message, tmp_path):
    with pytest.raises(ScaledError, match=message):
        header_of(tmp_path, read_library(CASES / case), 0.45, 25.0)


def test_header_of_another_corner_fails(tmp_path):
    with pytest.raises(ScaledError, match="not the tt corner"):
        header_of(tmp_path, read_library(kit.corner("ff").liberty), 0.45, 25.0)


@pytest.mark.parametrize("supply, temperature, message", [
    ("0.45", 25.0, "supply '0.45' is not a number"),
    (None, 25.0, "supply None is not a number"),
    (math.nan, 25.0, "supply nan is not a number"),
    (True, 25.0, "supply True is not a number"),
    (0.0, 25.0, "supply 0 V is not positive"),
    (0.45, "hot", "temperature 'hot' is not a number"),
    (0.45, -300.0, "below absolute zero"),
])
def test_garbled_condition_fails_the_header(supply, temperature, message, tt):
    with pytest.raises(ScaledError, match=message):
        scaled_header("unsure_seq_r_scaled", tt, supply, temperature, "scaled")


# MARKING
@pytest.fixture(scope="module", params=["file order", "reversed"])
def training(request):
    conditions = list(planning.load("ci").training)
    return conditions if request.param == "file order" else conditions[::-1]


@pytest.mark.parametrize("entry", USES, ids=lambda entry: entry["name"])
def test_named_uses_are_served_unmarked(entry, training):
    use = kit.corner(entry["name"])
    for kind in ("delay", "slew"):
        assert condition_status(kind, use.vdd, use.temp, training, VTH, K) is None


@pytest.mark.parametrize("kind, supply, temperature, status", [
    # past the span of -40 to 125 C
    ("delay", 0.55, 130.0, EXTRAPOLATED),
    # subthreshold trained at 25 and 85 C only
    ("delay", 0.20, 125.0, EXTRAPOLATED),
    ("slew", 0.20, 125.0, EXTRAPOLATED),
    # alpha-power supplies 0.325 to 0.80 V
    ("delay", 0.326, 85.0, None),
    ("delay", 0.324, 85.0, EXTRAPOLATED),
    ("delay", 0.80, 25.0, None),
    ("delay", 0.799, 25.0, None),
    ("delay", 0.801, 25.0, EXTRAPOLATED),
    ("slew", 0.801, 25.0, EXTRAPOLATED),
    # alpha-power temperatures -40 to 125 C
    ("delay", 0.55, -39.9, None),
    ("delay", 0.55, -40.1, EXTRAPOLATED),
    ("delay", 0.55, 124.9, None),
    ("delay", 0.55, 125.1, EXTRAPOLATED),
    # subthreshold supplies 0.15 to 0.275 V
    ("delay", 0.151, 85.0, None),
    ("delay", 0.149, 85.0, EXTRAPOLATED),
    ("delay", 0.274, 25.0, None),
    ("delay", 0.276, 25.0, EXTRAPOLATED),
    ("slew", 0.149, 85.0, EXTRAPOLATED),
    # subthreshold temperatures 25 to 85 C
    ("delay", 0.20, 25.1, None),
    ("delay", 0.20, 24.9, EXTRAPOLATED),
    ("delay", 0.20, 84.9, None),
    ("delay", 0.20, 85.1, EXTRAPOLATED),
    ("slew", 0.20, 85.1, EXTRAPOLATED),
])
def test_mark_follows_the_training_range_of_the_serving_form(kind, supply, temperature, status, training):
    assert condition_status(kind, supply, temperature, training, VTH, K) == status


@pytest.fixture(scope="module", params=["file order", "reversed"])
def constraint_training(request):
    conditions = list(planning.load("ci").constraint_training)
    return conditions if request.param == "file order" else conditions[::-1]


# The alpha-power form of the CI plan is trained at 0.35 to 0.80 V at 25 C, 0.325 to 0.80 V at 85 C
# and 0.55 V alone at -40 and 125 C, its subthreshold form at 0.20 to 0.275 V at 25 C and 0.15 to
# 0.20 V at 85 C. Between two training temperatures a supply must lie within the supplies of both.
@pytest.mark.parametrize("kind, supply, temperature, status", [
    # at -40 C only 0.55 V is trained
    ("delay", 0.41, -40.0, EXTRAPOLATED),
    ("delay", 0.45, -40.0, EXTRAPOLATED),
    ("delay", 0.55, -40.0, None),
    ("delay", 0.551, -40.0, EXTRAPOLATED),
    ("delay", 0.549, -40.0, EXTRAPOLATED),
    # between -40 and 25 C
    ("delay", 0.40, -10.0, EXTRAPOLATED),
    ("delay", 0.55, -10.0, None),
    ("delay", 0.551, -10.0, EXTRAPOLATED),
    ("slew", 0.549, -10.0, EXTRAPOLATED),
    ("delay", 0.55, 24.9, None),
    ("delay", 0.45, 24.9, EXTRAPOLATED),
    # the named uses
    ("delay", 0.45, 25.0, None),
    ("delay", 0.70, 85.0, None),
    # between 25 and 85 C, where 0.35 V at 25 C and 0.80 V at both bind
    ("delay", 0.351, 55.0, None),
    ("delay", 0.349, 55.0, EXTRAPOLATED),
    ("delay", 0.40, 55.0, None),
    ("delay", 0.799, 55.0, None),
    ("slew", 0.801, 55.0, EXTRAPOLATED),
    ("delay", 0.349, 85.0, None),
    # between 85 and 125 C only 0.55 V
    ("delay", 0.55, 105.0, None),
    ("delay", 0.551, 105.0, EXTRAPOLATED),
    ("delay", 0.549, 105.0, EXTRAPOLATED),
    ("delay", 0.40, 105.0, EXTRAPOLATED),
    ("delay", 0.70, 85.1, EXTRAPOLATED),
    # subthreshold between 25 and 85 C only 0.20 V
    ("delay", 0.20, 55.0, None),
    ("delay", 0.201, 55.0, EXTRAPOLATED),
    ("delay", 0.199, 55.0, EXTRAPOLATED),
    ("slew", 0.16, 84.9, EXTRAPOLATED),
    ("slew", 0.16, 85.0, None),
])
def test_mark_takes_the_training_temperatures_on_each_side(kind, supply, temperature, status, training):
    assert condition_status(kind, supply, temperature, training, VTH, K) == status


# The constraint form of the CI plan is trained at 0.40 to 0.80 V at 25 C, 0.40 and 0.80 V at 85 C
# and 0.55 V alone at -40 and 125 C.
@pytest.mark.parametrize("supply, temperature, status", [
    (0.45, 25.0, None),
    (0.70, 85.0, None),
    (0.41, -40.0, EXTRAPOLATED),
    (0.55, -40.0, None),
    (0.55, -10.0, None),
    (0.551, -10.0, EXTRAPOLATED),
    (0.40, 55.0, None),
    (0.799, 55.0, None),
    (0.801, 55.0, EXTRAPOLATED),
    (0.80, 85.0, None),
    (0.801, 85.0, EXTRAPOLATED),
    (0.55, 105.0, None),
    (0.45, 105.0, EXTRAPOLATED),
    (0.55, 125.0, None),
    (0.55, 125.1, EXTRAPOLATED),
])
def test_constraint_mark_takes_its_own_training(supply, temperature, status, constraint_training):
    assert condition_status("constraint", supply, temperature, constraint_training, VTH, K) == status


def test_mark_follows_the_form_not_the_whole_plan():
    mild = [condition for condition in planning.load("ci").training if condition[1] in (25.0, 85.0)]
    assert condition_status("delay", 0.55, 85.0, mild, VTH, K) is None
    assert condition_status("delay", 0.55, 100.0, mild, VTH, K) == EXTRAPOLATED


@pytest.mark.parametrize("hot", [[(0.55, 140.0), (0.55, 25.0)], [(0.55, 25.0), (0.55, 140.0)]])
def test_mark_past_125_c_even_inside_the_training_range(hot):
    assert condition_status("delay", 0.55, 125.0, hot, VTH, K) is None
    assert condition_status("delay", 0.55, 125.1, hot, VTH, K) == EXTRAPOLATED


@pytest.mark.parametrize("supply, temperature, low, high", [
    (0.30, 25.0, "0.2787", "0.3487"),
    (0.275, 85.0, "0.2459", "0.3159"),
])
def test_band_condition_is_refused_with_its_edges(supply, temperature, low, high, training):
    with pytest.raises(RefusedError, match=rf"band from {low} to {high} V at {temperature:g} C") as caught:
        condition_status("delay", supply, temperature, training, VTH, K, measured="alpha-power worst +41.00%")
    assert "alpha-power worst +41.00%" in str(caught.value)


def test_constraint_below_its_lowest_supply_is_refused():
    plan = [(0.40, 25.0), (0.80, 25.0), (0.40, 85.0), (0.80, 85.0), (0.55, -40.0), (0.55, 125.0)]
    assert condition_status("constraint", 0.40, 55.0, plan, VTH, K) is None
    with pytest.raises(RefusedError, match="below 0.4000 V"):
        condition_status("constraint", 0.39, 55.0, plan, VTH, K)


def test_refused_subthreshold_range_of_the_cell(training):
    assert condition_status("delay", 0.20, 25.0, training, VTH, K) is None
    with pytest.raises(RefusedError, match="refused range of DFFHQNx1 below 0.3487 V at 25 C"):
        condition_status("delay", 0.20, 25.0, training, VTH, K, cell="DFFHQNx1")
    assert condition_status("delay", 0.45, 25.0, training, VTH, K, cell=CELL) is None


def test_form_without_training_is_refused():
    upper = [(0.40, 25.0), (0.80, 25.0), (0.40, 85.0), (0.80, 85.0)]
    with pytest.raises(RefusedError, match="subthreshold form, which has no training condition"):
        condition_status("delay", 0.20, 25.0, upper, VTH, K)


@pytest.mark.parametrize("arguments, error, message", [
    (("delay", "0.45 V", 25.0, "plan"), ScaledError, "supply '0.45 V' is not a number"),
    (("delay", 0.45, None, "plan"), ScaledError, "temperature None is not a number"),
    (("delay", 0.45, 25.0, []), ScaledError, "no training conditions"),
    (("delay", 0.45, 25.0, [("0.4 V", 25.0)]), PlanError, "is not a supply and a temperature"),
    (("delay", 0.45, 25.0, [(0.40, 25.0, 1)]), PlanError, "is not a supply and a temperature"),
    (("leakage", 0.45, 25.0, "plan"), FitError, "kind 'leakage'"),
])
def test_garbled_status_input_fails(arguments, error, message, training):
    kind, supply, temperature, conditions = arguments
    conditions = training if conditions == "plan" else conditions
    with pytest.raises(error, match=message):
        condition_status(kind, supply, temperature, conditions, VTH, K)


def test_garbled_device_threshold_fails(training):
    with pytest.raises(FitError, match="device threshold"):
        condition_status("delay", 0.45, 25.0, training, -0.28, K)


@pytest.mark.parametrize("status", ["marked", "EXTRAPOLATED", False])
def test_unknown_status_fails(status):
    with pytest.raises(ScaledError, match="is neither None nor 'extrapolated'"):
        scaled_comment(0.45, 25.0, status)


# CELL
@dataclass(frozen=True)
class Made:
    gain: float               # ps

    def value(self, supply, temperature):
        return self.gain * supply / (supply - 0.2) ** 1.5 * (temperature + 273.15) / 298.15


@dataclass(frozen=True)
class Broken:
    def value(self, supply, temperature):
        raise FitError("no fitted form serves it")


GRID = ([10.0, 20.0, 80.0, 320.0], [1.44, 2.88, 11.52, 46.08])    # off 5 ps and 0.72 fF
CAPACITANCE = {"CLK": {"rise": [0.51, 0.47], "fall": [0.44, 0.49]}, "D": {"rise": [0.56], "fall": [0.55]}}


def made_fits(grid=GRID):
    fits = {}
    for offset, table in enumerate(planning.TABLES):
        for transition in grid[0]:
            for load in grid[1]:
                fits[(table, (transition, load))] = Made(1.0 + 0.25 * offset + 0.01 * transition + 0.3 * load)
    return fits


def written(tmp_path, tt, fits, supply=0.45, temperature=25.0, status=None, constraints=()):
    cell = scaled_cell(tt.cell(CELL), 0.2916, fits, GRID, supply, temperature, CAPACITANCE, constraints)
    path = write_scaled(tmp_path / "unsure_seq_r_scaled.lib", "unsure_seq_r_scaled", tt, supply, temperature,
                        [cell], status)
    return read_library(path)


def test_written_tables_hold_the_fitted_values(tt, tmp_path):
    fits = made_fits()
    again = written(tmp_path, tt, fits)
    timing, = again.cell(CELL).timings("rising_edge")
    assert timing.pin == "QN" and timing.related_pin == "CLK" and timing.timing_sense == "non_unate"
    assert set(timing.tables) == set(planning.TABLES)
    for table in planning.TABLES:
        numpy.testing.assert_array_equal(timing.tables[table].index_1, GRID[0])
        numpy.testing.assert_array_equal(timing.tables[table].index_2, GRID[1])
        for row, transition in enumerate(GRID[0]):
            for column, load in enumerate(GRID[1]):
                expected = fits[(table, (transition, load))].value(0.45, 25.0)
                assert timing.tables[table].values[row, column] == pytest.approx(expected, rel=1e-5)


def test_written_cell_keeps_pins_capacitance_and_storage(tt, tmp_path):
    again = written(tmp_path, tt, made_fits())
    cell = again.cell(CELL)
    assert list(cell.pins) == [pin for pin in tt.cell(CELL).pins if pin in ("QN", "CLK", "D")]
    assert cell.pins["CLK"].capacitance == pytest.approx(0.51) and cell.pins["CLK"].clock
    assert cell.pins["D"].capacitance == pytest.approx(0.56)
    assert [group.group_name for group in cell.storage] == ["ff"]
    assert float(cell.group.get_attribute("area")) == pytest.approx(0.2916)
    assert again.nom_voltage == 0.45 and "extrapolated" not in again.header("comment").value


def test_extrapolated_library_is_marked(tt, tmp_path):
    again = written(tmp_path, tt, made_fits(), 0.55, 130.0, EXTRAPOLATED)
    assert "extrapolated" in again.header("comment").value
    assert again.nom_temperature == 130.0 and again.operating_conditions.args == ["PVT_0P55V_130C"]


def test_constraint_groups_are_written_when_given(tt, tmp_path):
    setup, = [timing for timing in tt.cell(CELL).timings("setup_rising")]
    shipped = setup.tables["rise_constraint"]
    index = [5.0, 40.0, 320.0]
    values = numpy.array([[11.0, 12.5, 14.0], [9.0, 10.5, 12.0], [-3.0, -1.5, 2.0]])
    tables = {name: Table(name, shipped.template, shipped.variables, index, index, values + offset)
              for offset, name in enumerate(("rise_constraint", "fall_constraint"))}
    again = written(tmp_path, tt, made_fits(), constraints=[(setup, tables)])
    timing, = again.cell(CELL).timings("setup_rising")
    assert timing.pin == "D" and timing.related_pin == "CLK"
    numpy.testing.assert_allclose(timing.tables["rise_constraint"].values, values)
    numpy.testing.assert_allclose(timing.tables["fall_constraint"].values, values + 1)
    assert again.cell(CELL).timings("hold_rising") == []


def test_missing_fit_fails_naming_its_point(tt, tmp_path):
    fits = made_fits()
    del fits[("cell_fall", (80.0, 11.52))]
    with pytest.raises(ScaledError, match="no fit at cell_fall 80 ps 11.52 fF$"):
        written(tmp_path, tt, fits)


def test_fit_that_fails_names_its_point(tt, tmp_path):
    fits = made_fits()
    fits[("rise_transition", (20.0, 2.88))] = Broken()
    with pytest.raises(ScaledError, match="rise_transition 20 ps 2.88 fF at 0.45 V 25 C: no fitted form"):
        written(tmp_path, tt, fits)


@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan, math.inf])
def test_fit_value_that_is_not_a_positive_number_fails(gain, tt, tmp_path):
    fits = made_fits()
    fits[("cell_rise", (320.0, 46.08))] = Made(gain)
    with pytest.raises(ScaledError, match="cell_rise 320 ps 46.08 fF at 0.45 V 25 C: fitted value"):
        written(tmp_path, tt, fits)


@pytest.mark.parametrize("grid, capacitance, message", [
    (([20.0, 10.0], [1.44]), CAPACITANCE, "not positive and strictly increasing"),
    (([10.0, "20"], [1.44]), CAPACITANCE, "grid transition '20' is not a number"),
    (([10.0], []), CAPACITANCE, "grid has no load"),
    (([10.0],), CAPACITANCE, "is not \\(transitions, loads\\)"),
    (GRID, {"CLK": CAPACITANCE["CLK"]}, "input pin D has no capacitance"),
    (GRID, {**CAPACITANCE, "Q": CAPACITANCE["D"]}, "no pin Q"),
    (GRID, {**CAPACITANCE, "D": {"rise": [0.56]}}, "is not rise and fall lists"),
    (GRID, {**CAPACITANCE, "D": {"rise": ["big"], "fall": [0.55]}}, "rise capacitance 'big' is not a number"),
])
def test_garbled_cell_input_fails(grid, capacitance, message, tt):
    with pytest.raises(ScaledError, match=message):
        scaled_cell(tt.cell(CELL), 0.2916, made_fits(), grid, 0.45, 25.0, capacitance)


def test_constraint_timing_of_another_cell_fails(tt):
    other = tt.cell("DFFHQNx2_ASAP7_75t_R").timings("setup_rising")[0]
    with pytest.raises(ScaledError, match="is not a timing group of the cell"):
        scaled_cell(tt.cell(CELL), 0.2916, made_fits(), GRID, 0.45, 25.0, CAPACITANCE, [(other, {})])


def test_write_needs_a_cell_and_a_known_status(tt, tmp_path):
    cell = scaled_cell(tt.cell(CELL), 0.2916, made_fits(), GRID, 0.45, 25.0, CAPACITANCE)
    with pytest.raises(ScaledError, match="one or more cell groups"):
        write_scaled(tmp_path / "empty.lib", "unsure_seq_r_scaled", tt, 0.45, 25.0, [], None)
    with pytest.raises(ScaledError, match="is neither None nor 'extrapolated'"):
        write_scaled(tmp_path / "status.lib", "unsure_seq_r_scaled", tt, 0.45, 25.0, [cell], "served")
    assert not (tmp_path / "empty.lib").exists() and not (tmp_path / "status.lib").exists()
