import os
from pathlib import Path

import pytest

from unsure.kit import KitError, corners, read_limits
from unsure.liberty.read import LibertyError, read_library

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "small_seq.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
ROW_0 = '"11.5, 13.25, 19.75"'
ROW_1 = '"14.5, 16.5, 23.0"'


def shipped_tt():
    return Path(os.environ["FLOW_HOME"]) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"


def garbled(tmp_path, old, new):
    text = SMALL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    return path


# GOOD CASE
def test_small_library_cell():
    cell = read_library(SMALL).cell(CELL)
    assert set(cell.pins) == {"CLK", "D", "QN"}
    assert cell.pins["CLK"].clock and not cell.pins["D"].clock
    assert [group.group_name for group in cell.storage] == ["ff"]

    (timing,) = cell.timings("rising_edge")
    assert (timing.related_pin, timing.pin, timing.timing_sense) == ("CLK", "QN", "non_unate")
    table = timing.tables["cell_rise"]
    assert list(table.index_1) == [10, 40, 160]
    assert list(table.index_2) == [1, 4, 16]
    assert table.values.tolist() == [[11.5, 13.25, 19.75], [14.5, 16.5, 23.0], [24.25, 27.0, 34.5]]
    assert table.at(10, 4) == 13.25
    assert table.at(40, 1) == 14.5


# GARBLED TABLES
@pytest.mark.parametrize("old, new", [
    (ROW_0, '"11.5, 1x.25, 19.75"'),          # non-number
    (ROW_0, '"11.5, 13.25"'),                 # short row
    (ROW_1 + ", \\", ""),                     # missing row
    (ROW_1, '"14.5, 16.5, 23.0, 25.0"'),      # long row
])
def test_garbled_table_names_cell_pin_and_table(tmp_path, old, new):
    library = read_library(garbled(tmp_path, old, new))
    with pytest.raises(LibertyError) as error:
        library.cell(CELL)
    message = str(error.value)
    assert CELL in message
    assert "pin QN" in message
    assert "cell_rise" in message


def test_missing_cell_is_named():
    with pytest.raises(LibertyError, match="DFFLQx4_ASAP7_75t_R"):
        read_library(SMALL).cell("DFFLQx4_ASAP7_75t_R")


def test_missing_liberty_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib"):
        read_library(tmp_path / "absent.lib")


# HEADER
def test_small_header_comes_from_file():
    library = read_library(SMALL)
    assert library.thresholds == pytest.approx({
        "input_threshold_pct_rise": 0.40,
        "input_threshold_pct_fall": 0.41,
        "output_threshold_pct_rise": 0.42,
        "output_threshold_pct_fall": 0.43,
        "slew_lower_threshold_pct_rise": 0.30,
        "slew_lower_threshold_pct_fall": 0.31,
        "slew_upper_threshold_pct_rise": 0.70,
        "slew_upper_threshold_pct_fall": 0.69,
    })
    assert library.slew_derate == 0.5
    assert library.time_scale == pytest.approx(1e-9, rel=1e-9, abs=0.0)
    assert library.cap_scale == pytest.approx(1e-12, rel=1e-9, abs=0.0)


def test_shipped_tt_header():
    library = read_library(shipped_tt())
    for edge in ("rise", "fall"):
        assert library.thresholds[f"input_threshold_pct_{edge}"] == pytest.approx(0.5)
        assert library.thresholds[f"output_threshold_pct_{edge}"] == pytest.approx(0.5)
        assert library.thresholds[f"slew_lower_threshold_pct_{edge}"] == pytest.approx(0.1)
        assert library.thresholds[f"slew_upper_threshold_pct_{edge}"] == pytest.approx(0.9)
    assert library.slew_derate == 1.0
    assert library.time_scale == pytest.approx(1e-12, rel=1e-9, abs=0.0)
    assert library.cap_scale == pytest.approx(1e-15, rel=1e-9, abs=0.0)
    assert CELL in library.cell_names()


def test_missing_derate_is_an_error(tmp_path):
    path = garbled(tmp_path, "  slew_derate_from_library : 0.5;\n", "")
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        read_library(path)


# LIMITS FILE
LIMITS = """kind = "models"
kit = "{kit}"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
"""


def test_limits_with_asap7_read(tmp_path):
    path = tmp_path / "good.limits.toml"
    path.write_text(LIMITS.format(kit="asap7"))
    assert read_limits(path)["kit"] == "asap7"
    assert [corner.name for corner in corners(path)] == ["tt"]


def test_limits_with_other_kit_fail(tmp_path):
    path = tmp_path / "other.limits.toml"
    path.write_text(LIMITS.format(kit="nokit"))
    with pytest.raises(KitError, match="nokit"):
        read_limits(path)
    with pytest.raises(KitError, match="nokit"):
        corners(path)
