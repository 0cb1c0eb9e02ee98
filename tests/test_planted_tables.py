from pathlib import Path

import pandas
import pytest

from tests import planted
from unsure import cli, kit
from unsure.liberty.read import read_library
from unsure.measure import constraint_tables, delay_tables
from unsure.spice.pool import drive

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1"
TOLERANCE = 0.002                 # share of the figure, or the absolute bound below, whichever is larger
TOLERANCE_PS = 0.1
CONSTRAINT_TOLERANCE_PS = 0.1


def verdicts(build):
    tables = pandas.read_csv(build / "findings" / "tt" / "tables.csv")
    return dict(zip(tables["table"], tables["verdict"]))


# UNSURE CHECK
def test_transition_table_in_ns_is_measured_and_named(build, tmp_path, monkeypatch, capsys):
    # Every value of the fall transition divided by 1000 once put the step ceiling at 0.001 ps.
    planted.serve(monkeypatch, tmp_path / "kit", {"fall_transition": 1e-3})
    assert cli.main(["check", "--profile", str(CASES / "check_tiny.toml"), "--jobs", "2"]) == 0
    printed = capsys.readouterr().out
    assert " 0 failed" in printed and "not compared" not in printed and "halted" not in printed
    found = verdicts(build)
    assert found["fall_transition"] == "unit scale"
    assert all(found[name] != "unit scale" for name in ("cell_rise", "cell_fall", "rise_transition"))


def test_delay_tables_a_thousand_times_too_large_are_measured_and_named(build, tmp_path, monkeypatch, capsys):
    planted.serve(monkeypatch, tmp_path / "kit", {"cell_rise": 1e3, "cell_fall": 1e3})
    assert cli.main(["check", "--profile", str(CASES / "check_tiny.toml"), "--jobs", "2"]) == 0
    printed = capsys.readouterr().out
    assert " 0 failed" in printed and "not compared" not in printed
    found = verdicts(build)
    assert found["cell_rise"] == found["cell_fall"] == "unit scale"
    assert found["rise_transition"] != "unit scale" and found["fall_transition"] != "unit scale"


# SAME FIGURES
def measured_point():
    """CLK to QN of DFFHQNx1 at 5 ps and 0.72 fF and its setup (D rising) at 5 ps on both pins, at tt."""
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell(kit.full_name(CELL))
    netlist = kit.prepare_netlist(CELL)
    arc, = delay_tables.plan(library, cell, corner, netlist, ["rising_edge"], ([5.0], [0.72]))
    tables, _ = constraint_tables.plan(library, cell, corner, netlist, [arc], ["setup_rising"], ([5.0], [5.0]))
    table, = [table for table in tables if table.name == "rise_constraint"]
    drive(delay_tables.searches([arc]) + constraint_tables.searches([table], per_point=True), 2)
    assert not arc.failures and not table.failures, (arc.failures, table.failures)
    return arc.points[(5.0, 0.72)], table.values[(5.0, 5.0)]


def test_wrong_delay_table_gives_the_figures_of_the_right_one(build, tmp_path, monkeypatch):
    right, right_setup = measured_point()
    planted.serve(monkeypatch, tmp_path / "kit", {"cell_rise": 1e3, "cell_fall": 1e3})
    wrong, wrong_setup = measured_point()
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert wrong[name] == pytest.approx(right[name], abs=max(TOLERANCE * abs(right[name]), TOLERANCE_PS)), name
    assert wrong_setup == pytest.approx(right_setup, abs=CONSTRAINT_TOLERANCE_PS)
