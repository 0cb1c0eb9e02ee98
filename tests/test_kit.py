import re

import pytest

from unsure import kit
from unsure.characterize import _check_header
from unsure.liberty.read import LibertyError, read_library

CELL = "DFFHQNx1_ASAP7_75t_R"


# CORNERS
@pytest.mark.parametrize("corner", kit.corners(), ids=lambda corner: corner.name)
def test_locked_corner_is_the_shipped_header(corner):
    library = read_library(corner.liberty)
    conditions = library.operating_conditions
    assert library.nom_voltage == pytest.approx(corner.vdd, abs=1e-9)
    assert library.nom_temperature == pytest.approx(corner.temp, abs=1e-9)
    assert float(conditions.get_attribute("voltage")) == pytest.approx(corner.vdd, abs=1e-9)
    assert float(conditions.get_attribute("temperature")) == pytest.approx(corner.temp, abs=1e-9)
    assert library.voltage_map["VDD"] == pytest.approx(corner.vdd, abs=1e-9)
    _check_header(library, corner)


def test_header_check_refuses_another_corner():
    tt, ff = kit.corner("tt"), kit.corner("ff")
    with pytest.raises(LibertyError, match="locked corner ff"):
        _check_header(read_library(tt.liberty), ff)


def test_named_uses_have_no_shipped_tables():
    uses = kit.corners(kit.USES, shipped=False)
    assert [use.name for use in uses] == ["near_threshold_typ", "hot_85c"]
    with pytest.raises(kit.KitError, match="no shipped Liberty"):
        uses[0].liberty


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("typical")


# KIT FILES
def test_unset_kit_variable_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_path(kit.NETLIST, flavour="R")


def test_missing_kit_file_fails():
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.kit_path(kit.NETLIST, flavour="Q")


def test_first_release_cells_are_in_the_netlist():
    kit.confirm_cells(kit.FIRST_RELEASE)


def test_missing_cell_names_cell_and_file():
    with pytest.raises(kit.KitError, match=r"DFFHQNx9_ASAP7_75t_R in .*asap7sc7p5t_28_R\.sp"):
        kit.confirm_cells(["DFFHQNx1", "DFFHQNx9"])


# PREPARED NETLIST
def test_prepared_netlist_renames_devices_and_drops_width(tmp_path):
    out = kit.prepare_netlist(CELL, out=tmp_path / "cell.sp")
    source = kit.kit_path(kit.NETLIST, flavour="R")
    lines = out.read_text().splitlines()
    assert lines[0] == f"* source sha256 {kit.file_hash(source)} resistor floor {kit.RESISTOR_FLOOR:g}"

    devices = [line for line in lines if re.match(r"N?M\d+\s", line)]
    assert devices and all(line.startswith("NM") for line in devices)
    assert not any(" W=" in line for line in devices)
    assert all("nfin=" in line for line in devices)

    text = source.read_text()
    body = text[text.index(f".subckt {CELL} "):]
    body = body[:body.index(".ends")]
    assert len(devices) == len(re.findall(r"^M\d+\s", body, re.M))
    assert sum(line.startswith(".subckt PM_") for line in lines) == len(re.findall(rf"^\.subckt PM_{CELL}%", text, re.M))


def test_area_from_lef():
    # SIZE 1.08 BY 0.27 in the LEF
    assert kit.lef_area("DFFHQNx1") == pytest.approx(1.08 * 0.27, abs=1e-9)


@pytest.mark.parametrize("value, written", [("1e-05", "0.05"), ("0.0499", "0.05"), ("0.05", "0.05"), ("0.0501", "0.0501")])
def test_resistor_floor_raises_only_values_below_it(value, written):
    line = f"r7 12 31 {value} $w=1.5e-08 $layer=M1"
    assert kit.floor_resistor(line, 0.05).split()[3] == written


@pytest.mark.parametrize("line", ["r7 12 31 1.5k $w=1.5e-08", "r7 12 31"])
def test_resistor_without_a_plain_value_fails(line):
    with pytest.raises(kit.KitError, match="plain value"):
        kit.floor_resistor(line, 0.05)


def test_prepared_netlist_holds_no_resistor_below_the_floor(tmp_path):
    floored = kit.prepare_netlist("SDFHx1", out=tmp_path / "floored.sp")
    plain = kit.prepare_netlist("SDFHx1", out=tmp_path / "plain.sp", floor=None)
    values = [float(line.split()[3]) for line in floored.read_text().splitlines() if re.match(r"r\S*\s", line, re.I)]
    straps = [float(line.split()[3]) for line in plain.read_text().splitlines() if re.match(r"r\S*\s", line, re.I)]
    assert len(values) == len(straps)
    assert min(values) == kit.RESISTOR_FLOOR
    assert min(straps) < kit.RESISTOR_FLOOR
    assert floored.read_text().splitlines()[0].endswith(f"resistor floor {kit.RESISTOR_FLOOR:g}")


def test_netlist_read_once_is_read_again_when_it_changes(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS\n.ends\n")
    first = (kit.subcircuits(netlist), kit.file_hash(netlist))
    assert first[0] == {"DFFHQNx1_ASAP7_75t_R"}
    netlist.write_text(".subckt DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS\n.ends\n"
                       ".subckt DLLx1_ASAP7_75t_R CLK D Q VDD VSS\n.ends\n")
    second = (kit.subcircuits(netlist), kit.file_hash(netlist))
    assert second[0] == {"DFFHQNx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}
    assert second[1] != first[1]
    # a caller that changes the returned set does not change what the next caller gets
    second[0].clear()
    assert kit.subcircuits(netlist) == {"DFFHQNx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}


def test_missing_netlist_fails_when_read_for_its_subcircuits(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.subcircuits(tmp_path / "nokit.sp")
