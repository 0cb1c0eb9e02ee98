import numpy
import pytest

from unsure import kit
from unsure.liberty.read import LibertyError, read_library
from unsure.measure import constraint, constraint_tables, stimulus
from unsure.measure.constraint_tables import ConstraintTable
from unsure.measure.flop import ClockToOutput, measure, side_runs
from unsure.measure.tables import PlanError
from unsure.measure.waveform import MeasureError
from unsure.spice.pool import run_jobs

SCAN = "SDFHx1_ASAP7_75t_R"
FALLING = "DFFLQx4_ASAP7_75t_R"
VDD = 0.7
SCALE = 1e-12
THRESHOLDS = {f"{kind}_pct_{sense}": value for sense in ("rise", "fall")
              for kind, value in (("input_threshold", 0.5), ("output_threshold", 0.5),
                                  ("slew_lower_threshold", 0.1), ("slew_upper_threshold", 0.9))}


def library():
    return read_library(kit.corner("tt").liberty)


def scan_qn(levels):
    """QN of the scan flop after an active edge, written out by hand."""
    return int(not (levels["SI"] if levels["SE"] else levels["D"]))


def group(cell, timing_type, pin, when):
    found = [timing for timing in cell.timings(timing_type) if timing.pin == pin and timing.when == when]
    assert len(found) == 1
    return found[0]


# SCAN FLOP STATES
CONSTRAINT_STATES = {
    ("D", "(!SE * SI)"): [{"SE": 0, "SI": 1}],
    ("D", "(!SE * !SI)"): [{"SE": 0, "SI": 0}],
    ("D", None): [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}],
    ("SE", "(D * !SI)"): [{"D": 1, "SI": 0}],
    ("SE", "(!D * SI)"): [{"D": 0, "SI": 1}],
    ("SE", None): [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}],
    ("SI", "(D * SE)"): [{"D": 1, "SE": 1}],
    ("SI", "(!D * SE)"): [{"D": 0, "SE": 1}],
    ("SI", None): [{"D": 0, "SE": 1}, {"D": 1, "SE": 1}],
}


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("pin, when", sorted(CONSTRAINT_STATES, key=str))
def test_scan_constraint_states_are_exactly_the_legal_ones(timing_type, pin, when):
    cell = library().cell(SCAN)
    assert stimulus.legal_states(cell, group(cell, timing_type, pin, when)) == CONSTRAINT_STATES[(pin, when)]


def test_every_scan_constraint_group_is_listed():
    cell = library().cell(SCAN)
    shipped = {(timing.timing_type, timing.pin, timing.when) for timing in cell.timings()
               if timing.timing_type in ("setup_rising", "hold_rising")}
    assert shipped == {(kind, pin, when) for kind in ("setup_rising", "hold_rising") for pin, when in CONSTRAINT_STATES}


def test_scan_clock_to_output_runs_all_eight_states_in_four_runs():
    cell = library().cell(SCAN)
    timing, = cell.timings("rising_edge")
    states = stimulus.legal_states(cell, timing)
    assert states == [{"D": d, "SE": se, "SI": si} for d in (0, 1) for se in (0, 1) for si in (0, 1)]
    runs = side_runs(cell, timing)
    assert runs == [("D", {"SE": 0, "SI": 0}), ("D", {"SE": 0, "SI": 1}),
                    ("SI", {"D": 0, "SE": 1}), ("SI", {"D": 1, "SE": 1})]
    measured = [{**side, pin: level} for pin, side in runs for level in (0, 1)]
    assert sorted(sorted(levels.items()) for levels in measured) == sorted(sorted(levels.items()) for levels in states)
    for pin, side in runs:
        assert scan_qn({**side, pin: 0}) != scan_qn({**side, pin: 1})


def test_single_input_flop_keeps_its_one_run():
    falling = library().cell(FALLING)
    assert side_runs(falling, falling.timings("falling_edge")[0]) == [("D", {})]
    for timing_type in ("setup_falling", "hold_falling"):
        assert stimulus.legal_states(falling, falling.timings(timing_type)[0]) == [{}]


def test_state_without_an_uncovered_partner_is_paired_with_a_covered_one():
    cell = library().cell(SCAN)
    states = [{"D": 0, "SE": 0, "SI": 0}, {"D": 1, "SE": 0, "SI": 0}, {"D": 1, "SE": 1, "SI": 0}]
    assert stimulus.pair_states(cell, states) == [("D", {"SE": 0, "SI": 0}), ("SE", {"D": 1, "SI": 0})]


def test_state_with_no_legal_partner_fails():
    cell = library().cell(SCAN)
    with pytest.raises(LibertyError, match="no legal partner"):
        stimulus.pair_states(cell, [{"D": 0, "SE": 0, "SI": 0}, {"D": 0, "SE": 0, "SI": 1}])


@pytest.mark.parametrize("when", ["(!SE * SI", "!SE * * SI", "(!SE * XQ)"])
def test_garbled_when_fails(when):
    cell = library().cell(SCAN)
    with pytest.raises(LibertyError, match="when"):
        stimulus.holds(cell, when, {"D": 0, "SE": 0, "SI": 1})


def test_constraint_side_state_sets_the_captured_level():
    corner = kit.corner("tt")
    lib = library()
    cell = lib.cell(SCAN)
    timing, = cell.timings("rising_edge")
    plan = constraint.FlopConstraint(lib, cell, corner, kit.prepare_netlist("SDFHx1"), "SE", timing,
                                     {"D": 1, "SI": 0}, "setup_rising")
    point = constraint.Point("setup", "rise", 5.0, 5.0)
    deck = plan.deck(point)
    assert "vside_d d 0 {1*vdd}" in deck and "vside_si si 0 {0*vdd}" in deck
    arguments = plan.job(deck, point, 50.0, VDD, 1.0).arguments
    assert (arguments["output_before"], arguments["output_after"]) == (False, True)    # D=1 held, SI=0 captured


def test_constraint_side_state_that_does_not_toggle_is_refused():
    lib = library()
    cell = lib.cell(SCAN)
    timing, = cell.timings("rising_edge")
    with pytest.raises(LibertyError, match="does not toggle"):
        constraint.FlopConstraint(lib, cell, kit.corner("tt"), kit.prepare_netlist("SDFHx1"), "SE", timing,
                                  {"D": 1, "SI": 1}, "setup_rising")


def test_falling_edge_flop_constraint_starts_high_and_captures_at_the_falling_edge():
    lib = library()
    cell = lib.cell(FALLING)
    timing, = cell.timings("falling_edge")
    netlist = kit.prepare_netlist("DFFLQx4")
    plan = constraint.FlopConstraint(lib, cell, kit.corner("tt"), netlist, "D", timing, None, "setup_falling")
    point = constraint.Point("setup", "rise", 5.0, 5.0)
    deck = plan.deck(point)
    clock = next(line for line in deck.splitlines() if line.startswith("vclk")).split("pwl(")[1]
    assert clock.startswith("0 {1.0*vdd}") and "vside" not in deck
    arguments = plan.job(deck, point, 50.0, VDD, 1.0).arguments
    assert arguments["active_rising"] is False
    assert (arguments["output_before"], arguments["output_after"]) == (False, True)
    with pytest.raises(LibertyError, match="clocked_on"):
        constraint.FlopConstraint(lib, cell, kit.corner("tt"), netlist, "D", timing, None, "setup_rising")


# DERIVED TABLES
GRID = [5.0, 320.0]
POINTS = [(a, b) for a in GRID for b in GRID]


def test_derived_table_is_the_worst_of_its_when_tables_in_both_orders():
    cell = library().cell(SCAN)
    free = group(cell, "setup_rising", "SE", None)
    first = (group(cell, "setup_rising", "SE", "(D * !SI)"), dict(zip(POINTS, [10.0, 20.0, 30.0, 40.0])))
    second = (group(cell, "setup_rising", "SE", "(!D * SI)"), dict(zip(POINTS, [15.0, 5.0, 35.0, 25.0])))
    for parts in ([first, second], [second, first]):
        values, failures = stimulus.derive_constraint(cell, free, parts)
        assert values == dict(zip(POINTS, [15.0, 20.0, 35.0, 40.0])) and not failures


def test_derivation_that_leaves_a_state_uncovered_fails_naming_it():
    cell = library().cell(SCAN)
    free = group(cell, "hold_rising", "SI", None)
    only = (group(cell, "hold_rising", "SI", "(D * SE)"), dict(zip(POINTS, [1.0, 2.0, 3.0, 4.0])))
    with pytest.raises(LibertyError, match=r"\{'D': 0, 'SE': 1\} uncovered"):
        stimulus.derive_constraint(cell, free, [only])


def test_derivation_with_a_point_missing_fails_there():
    cell = library().cell(SCAN)
    free = group(cell, "setup_rising", "D", None)
    parts = [(group(cell, "setup_rising", "D", "(!SE * SI)"), dict(zip(POINTS, [1.0, 2.0, 3.0, 4.0]))),
             (group(cell, "setup_rising", "D", "(!SE * !SI)"), dict(zip(POINTS[:3], [4.0, 3.0, 2.0])))]
    values, failures = stimulus.derive_constraint(cell, free, parts)
    assert list(failures) == [POINTS[3]] and POINTS[3] not in values


def test_planner_derives_the_scan_table_from_its_when_tables():
    corner = kit.corner("tt")
    cell = library().cell(SCAN)
    free = group(cell, "setup_rising", "D", None)

    def table(when, state, values, name="rise_constraint"):
        made = ConstraintTable(corner, cell, group(cell, "setup_rising", "D", when), name, "setup",
                               "rise", None, "", GRID, GRID, state=state)
        made.values = dict(zip(POINTS, values))
        return made

    first = table("(!SE * SI)", {"SE": 0, "SI": 1}, [10.0, 20.0, 30.0, 40.0])
    second = table("(!SE * !SI)", {"SE": 0, "SI": 0}, [15.0, 5.0, 35.0, 25.0])
    falls = [table(when, state, [1.0] * 4, "fall_constraint")
             for when, state in (("(!SE * SI)", {"SE": 0, "SI": 1}), ("(!SE * !SI)", {"SE": 0, "SI": 0}))]
    for plans in ([first, second] + falls, [second, first] + falls):
        derived = {item.name: item for item in constraint_tables.derive(plans, [(corner, cell, free)])}
        assert derived["rise_constraint"].values == dict(zip(POINTS, [15.0, 20.0, 35.0, 40.0]))
        assert derived["rise_constraint"].complete()
    with pytest.raises(PlanError, match="uncovered"):
        constraint_tables.derive([first] + falls, [(corner, cell, free)])


# WRONG CLOCK EDGE
def ramp(time, start, duration, rising):
    share = numpy.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def falling_run(first_cross, second_cross, duration=40.0):
    """CLK high, falling at 100 ps, rising at 200 ps and falling at 300 ps (20 ps ramps, 50% 10 ps in).
    Q rises and then falls with its 50% points at the given times, over `duration` each."""
    time = numpy.arange(0.0, 600.0, 0.05)
    clock = VDD - ramp(time, 100.0, 20.0, True) + ramp(time, 200.0, 20.0, True) - ramp(time, 300.0, 20.0, True)
    half = duration / 2
    output = ramp(time, first_cross - half, duration, True) - ramp(time, second_cross - half, duration, True)
    vectors = {"time": time * SCALE, "v(clk)": clock, "v(q)": output}
    edges = [{"start": "ta2", "rising": False, "threshold": 0.5, "before": False, "after": True},
             {"start": "ta3", "rising": False, "threshold": 0.5, "before": True, "after": False}]
    arguments = {"input": "clk", "output": "q", "vdd": VDD, "edges": edges,
                 "thresholds": THRESHOLDS, "derate": 1.0, "time_scale": SCALE}
    return vectors, {"ta2": 100.0, "ta3": 300.0}, arguments


def test_falling_edge_flop_switching_at_the_falling_edge_passes():
    figures = measure(*falling_run(140.0, 355.0))
    assert figures["cell_rise"] == pytest.approx(30.0, abs=0.01)
    assert figures["cell_fall"] == pytest.approx(45.0, abs=0.01)


def test_falling_edge_flop_switching_at_the_rising_edge_fails():
    with pytest.raises(MeasureError, match="next edge"):
        measure(*falling_run(240.0, 355.0))


def test_output_just_past_the_next_clock_edge_fails_and_just_before_passes():
    assert measure(*falling_run(209.9, 355.0))["cell_rise"] == pytest.approx(99.9, abs=0.01)
    with pytest.raises(MeasureError, match="next edge"):
        measure(*falling_run(210.1, 355.0))


def test_output_before_its_clock_edge_fails():
    with pytest.raises(MeasureError, match="before the falling input edge"):
        measure(*falling_run(108.0, 355.0, duration=4.0))


# REAL RUNS
def test_scan_and_falling_edge_flops_in_ngspice(build):
    corner = kit.corner("tt")
    lib = read_library(corner.liberty)
    jobs, expected = [], []

    scan = lib.cell(SCAN)
    timing, = scan.timings("rising_edge")
    netlist = kit.prepare_netlist("SDFHx1")
    plans = [ClockToOutput(lib, scan, timing, corner, netlist, pin, side) for pin, side in side_runs(scan, timing)]
    assert len(plans) == 4
    for plan in plans:
        window = plan.expected_window(5.0, 0.72)
        jobs.append(plan.job(plan.deck(), 5.0, 0.72, window))
        levels = [scan_qn({**plan.side, plan.data: level}) for level in (0, 1, 0)]
        expected.append((timing, 0.72, levels))

    falling = lib.cell(FALLING)
    timing, = falling.timings("falling_edge")
    plan = ClockToOutput(lib, falling, timing, corner, kit.prepare_netlist("DFFLQx4"))
    deck = plan.deck()
    assert next(line for line in deck.splitlines() if line.startswith("vclk")).split("pwl(")[1].startswith("0 {1.0*vdd}")
    jobs.append(plan.job(deck, 5.0, 2.88, plan.expected_window(5.0, 2.88)))
    expected.append((timing, 2.88, [0, 1, 0]))              # Q follows D, and D goes low, high, low

    outcomes = run_jobs(jobs, 2)
    for job, outcome, (timing, load, levels) in zip(jobs, outcomes, expected):
        assert outcome.failure is None, outcome.failure
        edges = job.arguments["edges"]
        assert [int(edges[0]["before"]), int(edges[0]["after"]), int(edges[1]["after"])] == levels
        for name in ("cell_rise", "cell_fall"):
            shipped = timing.tables[name].at(5.0, load)
            assert shipped / 1.5 < outcome.figures[name] < shipped * 1.5, (job.label, name, outcome.figures[name])
        print(job.label, {name: round(value, 3) for name, value in outcome.figures.items()})
