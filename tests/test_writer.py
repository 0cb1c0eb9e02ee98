from pathlib import Path

import numpy
import pytest

from unsure import kit
from unsure.liberty import write
from unsure.liberty.read import read_library
from unsure.liberty.tables import Table

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"
NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def written(shipped, tmp_path, index_1, index_2):
    cell = shipped.cell(CELL)
    timing = cell.timings("rising_edge")[0]
    template = timing.tables["cell_rise"]
    tables = {}
    for offset, name in enumerate(NAMES):
        values = numpy.add.outer(numpy.asarray(index_1) * (offset + 1.5), numpy.asarray(index_2) * 7.25) + 3.125
        tables[name] = Table(name, template.template, template.variables, index_1, index_2, values)
    pins = {"QN": (None, [(timing, tables)]),
            "CLK": ({"rise": [0.51, 0.47], "fall": [0.44, 0.49]}, []),
            "D": ({"rise": [0.56], "fall": [0.55]}, [])}
    library = write.header("unsure_test", shipped, "test library")
    library.groups.append(write.cell_group(cell, 0.2916, pins))
    path = write.write(library, tmp_path / "unsure_test.lib")
    return read_library(path), tables


def test_header_comes_from_the_file_it_was_given(tmp_path):
    shipped = read_library(CASES / "small_seq.lib")
    again, _ = written(shipped, tmp_path, [10.0, 40.0, 160.0], [1.0, 4.0, 16.0])
    assert again.thresholds == shipped.thresholds
    assert again.thresholds["slew_upper_threshold_pct_fall"] == pytest.approx(0.69)
    assert again.slew_derate == 0.5
    assert again.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert again.cap_scale == pytest.approx(1e-12, rel=1e-12)


def test_shipped_ff_header_and_tables_round_trip(tmp_path):
    shipped = read_library(kit.corner("ff").liberty)
    index_1 = [5.0, 10.0, 15.0, 20.0, 40.0]          # refined grid with an added point
    index_2 = [0.72, 1.44, 2.88, 4.32, 5.76]
    again, tables = written(shipped, tmp_path, index_1, index_2)
    assert again.nom_voltage == 0.77 and again.nom_temperature == 0
    assert again.voltage_map["VDD"] == 0.77
    assert float(again.operating_conditions.get_attribute("voltage")) == 0.77
    assert set(again.driver_waveforms) == set(shipped.driver_waveforms)

    cell = again.cell(CELL)
    timing, = cell.timings("rising_edge")
    for name in NAMES:
        numpy.testing.assert_allclose(timing.tables[name].index_1, index_1)
        numpy.testing.assert_allclose(timing.tables[name].index_2, index_2)
        numpy.testing.assert_allclose(timing.tables[name].values, tables[name].values, rtol=1e-6)
    assert timing.timing_sense == "non_unate" and timing.related_pin == "CLK"
    assert [group.group_name for group in cell.storage] == ["ff"]


def test_capacitance_is_the_largest_state_with_its_range(tmp_path):
    again, _ = written(read_library(kit.corner("tt").liberty), tmp_path, [5.0, 10.0], [0.72, 1.44])
    clock = again.cell(CELL).pins["CLK"].group
    assert float(clock.get_attribute("capacitance")) == pytest.approx(0.51)
    assert float(clock.get_attribute("rise_capacitance")) == pytest.approx(0.51)
    assert [float(value) for value in clock.get_attribute("rise_capacitance_range")] == [0.47, 0.51]
    assert float(clock.get_attribute("fall_capacitance")) == pytest.approx(0.49)
    assert [float(value) for value in clock.get_attribute("fall_capacitance_range")] == [0.44, 0.49]


def test_clock_gate_keeps_its_gating_attributes(tmp_path):
    shipped = read_library(kit.corner("tt").liberty)
    cell = shipped.cell("ICGx2_ASAP7_75t_R")
    library = write.header("unsure_test", shipped, "test library")
    pins = {"CLK": ({"rise": [2.0], "fall": [2.1]}, []), "ENA": ({"rise": [0.4], "fall": [0.4]}, []),
            "SE": ({"rise": [0.4], "fall": [0.4]}, [])}
    library.groups.append(write.cell_group(cell, 0.27702, pins))
    again = read_library(write.write(library, tmp_path / "gate.lib")).cell("ICGx2_ASAP7_75t_R")
    assert str(again.group.get_attribute("clock_gating_integrated_cell")) == "latch_posedge_precontrol"
    assert again.pins["IQ"].direction == "internal"
    assert [group.group_name for group in again.storage] == ["statetable"]
    flags = {name: str(again.pins[name].group.get_attribute(flag)) for name, flag in
             (("CLK", "clock_gate_clock_pin"), ("ENA", "clock_gate_enable_pin"), ("SE", "clock_gate_test_pin"))}
    assert set(flags.values()) == {"true"}


def test_write_cut_short_leaves_no_temporary_file(tmp_path, monkeypatch):
    def interrupted(self, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(Path, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        write.write("library (cut) { }", tmp_path / "cut.lib")
    assert not list(tmp_path.iterdir())
