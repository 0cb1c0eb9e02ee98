from pathlib import Path
from types import SimpleNamespace

import pandas
import pytest

from unsure import cli, kit
from unsure.compare.check import CheckError, arc_class, gather
from unsure.compare.findings import errors
from unsure.liberty.read import read_library
from unsure.measure.constraint_tables import ConstraintTable
from unsure.measure.delay_tables import Arc
from unsure.measure.pulse_tables import PulseTable

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1"


@pytest.fixture(scope="module")
def tt():
    corner = kit.corner("tt")
    return corner, read_library(corner.liberty)


def clock_arc(corner, library, points=2):
    cell = library.cell(kit.full_name(CELL))
    timing, = cell.timings("rising_edge")
    shipped = timing.tables["cell_rise"]
    return Arc(corner, cell, timing, [], [float(x) for x in shipped.index_1[:points]],
               [float(x) for x in shipped.index_2[:points]])


def job_of(corner, arcs=(), constraints=(), pulses=()):
    return SimpleNamespace(corners=[corner], arcs=list(arcs), constraints=list(constraints),
                           pulse_tables=list(pulses))


# DELAY AND TRANSITION
def test_measured_points_meet_the_shipped_table_of_their_own_edge(tt):
    corner, library = tt
    arc = clock_arc(corner, library)
    for x1 in arc.index_1:
        for x2 in arc.index_2:
            # Each edge 0.8 times its own shipped value, so every error is +25% and a swapped edge is not.
            arc.points[(x1, x2)] = {name: 0.8 * arc.timing.tables[name].at(x1, x2) for name in arc.tables}
    tables, problems = gather(job_of(corner, [arc]), {"tt": library})
    assert not problems
    assert sorted(table.table for table in tables) == sorted(arc.tables)
    for table in tables:
        found = errors(table)
        assert len(found) == 4
        assert found["error"].to_numpy() == pytest.approx(0.25)
        assert table.arc_class == "clock to output" and not table.states


def test_side_states_reach_the_compared_table(tt):
    corner, library = tt
    arc = clock_arc(corner, library, points=1)
    key = (arc.index_1[0], arc.index_2[0])
    slow = {name: arc.timing.tables[name].at(*key) for name in arc.tables}
    fast = {name: 0.9 * value for name, value in slow.items()}
    arc.points[key] = slow
    arc.states[key] = [fast, slow]
    tables, _ = gather(job_of(corner, [arc]), {"tt": library})
    rise = next(table for table in tables if table.table == "cell_rise")
    assert rise.states[key] == [fast["cell_rise"], slow["cell_rise"]]


def test_failed_point_is_a_problem_and_not_compared(tt):
    corner, library = tt
    arc = clock_arc(corner, library, points=1)
    arc.failures[(arc.index_1[0], arc.index_2[0])] = "no crossing"
    tables, problems = gather(job_of(corner, [arc]), {"tt": library})
    assert not tables
    assert problems == [f"{kit.full_name(CELL)}/tt CLK->QN rising_edge: 1 failed points, 1 without a figure"]


# SETUP, HOLD AND PULSE WIDTH
def constraint_table(corner, library, name="rise_constraint", timing_type="setup_rising"):
    cell = library.cell(kit.full_name(CELL))
    timing, = cell.timings(timing_type)
    return ConstraintTable(corner, cell, timing, name, "setup", "rise", None, "", [5.0], [5.0])


def test_measured_table_without_a_shipped_table_fails(tt):
    corner, library = tt
    table = constraint_table(corner, library, name="cell_rise")
    table.values[(5.0, 5.0)] = 10.0
    with pytest.raises(CheckError, match="measured cell_rise has no shipped table"):
        gather(job_of(corner, constraints=[table]), {"tt": library})


def test_several_states_without_their_worst_is_a_problem(tt):
    corner, library = tt
    first, second = constraint_table(corner, library), constraint_table(corner, library)
    first.values[(5.0, 5.0)], second.values[(5.0, 5.0)] = 10.0, 12.0
    tables, problems = gather(job_of(corner, constraints=[first, second]), {"tt": library})
    assert not tables and "2 measured tables and no derived worst" in problems[0]


@pytest.mark.parametrize("worst_first", [False, True])
def test_derived_worst_is_compared_with_its_states(tt, worst_first):
    corner, library = tt
    low, high = constraint_table(corner, library), constraint_table(corner, library)
    low.values[(5.0, 5.0)], high.values[(5.0, 5.0)] = 8.0, 11.0
    worst = constraint_table(corner, library)
    worst.values[(5.0, 5.0)], worst.covering = 11.0, [low, high]
    listed = [worst, low, high] if worst_first else [low, high, worst]
    (table,), problems = gather(job_of(corner, constraints=listed), {"tt": library})
    assert not problems
    assert table.measured == {(5.0, 5.0): 11.0} and table.states == {(5.0, 5.0): [8.0, 11.0]}
    assert table.kind == "constraint" and table.arc_class == "setup"


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_pulse_width_writes_the_widest_state(tt, order):
    corner, library = tt
    cell = library.cell(kit.full_name(CELL))
    timing = cell.timings("min_pulse_width")[0]
    plans = [SimpleNamespace(state="a", deck=lambda: ""), SimpleNamespace(state="b", deck=lambda: "")]
    table = PulseTable(corner, cell, timing, "rise_constraint", plans, [5.0])
    table.values = {("a", 5.0): order[0], ("b", 5.0): order[1]}
    (compared,), problems = gather(job_of(corner, pulses=[table]), {"tt": library})
    assert not problems
    assert compared.measured == {(5.0,): 5.0} and compared.kind == "pulse" and compared.arc_class == "pulse width"


def test_arc_class_follows_the_related_pin():
    clock = SimpleNamespace(clock=True)
    data = SimpleNamespace(clock=False)
    cell = SimpleNamespace(name="made", pins={"CLK": clock, "D": data})
    kinds = {("CLK", "combinational"): "clock to output", ("D", "combinational"): "data to output",
             ("CLK", "falling_edge"): "clock to output", ("D", "hold_falling"): "hold"}
    for (related, timing_type), expected in kinds.items():
        timing = SimpleNamespace(related_pin=related, timing_type=timing_type, label=f"{related} {timing_type}")
        assert arc_class(cell, timing) == expected
    with pytest.raises(CheckError, match="names no pin E"):
        arc_class(cell, SimpleNamespace(related_pin="E", timing_type="combinational", label="E->Q"))


# COMMAND
def test_check_writes_findings_and_reads_the_cache_again(build, capsys):
    profile = CASES / "check_tiny.toml"
    assert cli.main(["check", "--profile", str(profile), "--jobs", "2"]) == 0
    # Four grid points and the four pin capacitance runs of the campaign.
    assert "runs: 8 simulated, 0 read from cache, 0 failed" in capsys.readouterr().out
    assert cli.main(["check", "--profile", str(profile), "--jobs", "2"]) == 0
    assert "runs: 0 simulated, 8 read from cache, 0 failed" in capsys.readouterr().out

    folder = build / "findings" / "tt"
    points = pandas.read_csv(folder / f"{CELL}.csv")
    assert len(points) == 16 and set(points["table"]) == {"cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition"}
    summary = pandas.read_csv(folder / "tables.csv")
    assert len(summary) == 4 and summary["verdict"].notna().all()
    assert (folder / f"{CELL}.md").is_file() and (folder / f"{CELL}_clock_to_output.png").is_file()


def test_check_refuses_a_cell_outside_the_profile(build, capsys):
    assert cli.main(["check", "--profile", str(CASES / "check_tiny.toml"), "--cell", "DHLx2"]) == 2
    assert "holds no cell DHLx2" in capsys.readouterr().err
