import numpy
import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure import constraint, constraint_tables, gate
from unsure.measure.constraint_tables import ConstraintTable
from unsure.measure.waveform import MeasureError

VDD = 0.7
SCALE = 1e-12
TIME = numpy.arange(0.0, 600.0, 0.1)


def ramp(start, duration, rising):
    share = numpy.clip((TIME - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


# LATCH HOLD: Q must stay within 10% of the supply of the held level
def latch_hold(glitch_share):
    clock = ramp(100.0, 20.0, True) - ramp(300.0, 20.0, True)            # open at 100, close at 300 ps
    data = ramp(330.0, 20.0, True)                                      # D rises after closing
    output = numpy.where((TIME > 360.0) & (TIME < 380.0), glitch_share * VDD, 0.0)
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(d)": data, "v(q)": output}
    params = {"ta1": 100.0, "tclose": 300.0, "tdata": 330.0}
    arguments = {"clock": "clk", "data": "d", "output": "q", "vdd": VDD, "kind": "hold", "data_rising": True,
                 "data_threshold": 0.5, "clock_threshold": 0.5, "closing_rising": False, "output_threshold": 0.5,
                 "held": False, "time_scale": SCALE}
    return constraint.measure_latch(vectors, params, arguments)


def test_latch_glitch_just_under_ten_percent_passes():
    figures = latch_hold(0.099)
    assert constraint.LatchConstraint.passes(figures, 50.0)


def test_latch_glitch_just_past_ten_percent_fails():
    figures = latch_hold(0.101)
    assert not constraint.LatchConstraint.passes(figures, 50.0)


def test_latch_setup_measures_data_to_output():
    clock = ramp(100.0, 20.0, True) - ramp(300.0, 20.0, True)
    data = ramp(200.0, 20.0, True)                                      # 50% at 210 ps
    output = ramp(225.0, 20.0, True)                                    # 50% at 235 ps
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(d)": data, "v(q)": output}
    arguments = {"clock": "clk", "data": "d", "output": "q", "vdd": VDD, "kind": "setup", "data_rising": True,
                 "data_threshold": 0.5, "clock_threshold": 0.5, "closing_rising": False, "output_threshold": 0.5,
                 "held": False, "time_scale": SCALE}
    figures = constraint.measure_latch(vectors, {"ta1": 100.0, "tclose": 300.0, "tdata": 200.0}, arguments)
    assert figures["delay"] == pytest.approx(25.0, abs=0.01)
    assert figures["kept"]
    assert constraint.LatchConstraint.passes(figures, 25.0 / 1.0999)
    assert not constraint.LatchConstraint.passes(figures, 25.0 / 1.1001)


# CLOCK GATE
def gated(clock_high_ps, collapse_at=None, runt=False):
    clock = ramp(100.0, 10.0, True) - ramp(100.0 + clock_high_ps, 10.0, True)
    output = ramp(130.0, 10.0, True) - ramp(130.0 + clock_high_ps, 10.0, True)
    if runt:
        output = numpy.minimum(output, 0.8 * VDD)
    if collapse_at is not None:
        output = numpy.where(TIME > collapse_at, 0.3 * VDD, output)
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(gclk)": output}
    params = {"ta2": 100.0, "tn2": 100.0 + clock_high_ps}
    arguments = {"clock": "clk", "output": "gclk", "vdd": VDD, "enabled": True, "clock_rise": 0.5,
                 "clock_fall": 0.5, "output_rise": 0.5, "time_scale": SCALE}
    return gate.measure_constraint(vectors, params, arguments)


def test_gated_clock_that_rises_and_stays_passes():
    figures = gated(200.0)
    assert figures["delay"] == pytest.approx(30.0, abs=0.01)
    assert gate.GateConstraint.passes(figures, 30.0)


def test_gated_clock_that_rises_on_time_and_collapses_fails():
    figures = gated(200.0, collapse_at=200.0)
    assert figures["delay"] == pytest.approx(30.0, abs=0.01)
    assert not gate.GateConstraint.passes(figures, 30.0)


def test_runt_gated_clock_fails():
    assert not gate.GateConstraint.passes(gated(200.0, runt=True), 30.0)
    # CLK is high for 20 ps while GCLK needs 30 ps to rise: it never reaches 90% before CLK falls
    assert not gate.GateConstraint.passes(gated(20.0), 30.0)


def test_blocked_clock_must_stay_low():
    clock = ramp(100.0, 10.0, True) - ramp(300.0, 10.0, True)
    arguments = {"clock": "clk", "output": "gclk", "vdd": VDD, "enabled": False, "clock_rise": 0.5,
                 "clock_fall": 0.5, "output_rise": 0.5, "time_scale": SCALE}
    for peak, expected in ((0.099, True), (0.101, False)):
        output = numpy.where((TIME > 150.0) & (TIME < 160.0), peak * VDD, 0.0)
        figures = gate.measure_constraint({"time": TIME * SCALE, "v(clk)": clock, "v(gclk)": output},
                                          {"ta2": 100.0, "tn2": 300.0}, arguments)
        assert gate.GateConstraint.passes(figures, 30.0) is expected


def test_gated_clock_high_before_the_edge_is_refused():
    clock = ramp(100.0, 10.0, True)
    output = numpy.full_like(TIME, VDD)
    arguments = {"clock": "clk", "output": "gclk", "vdd": VDD, "enabled": True, "clock_rise": 0.5,
                 "clock_fall": 0.5, "output_rise": 0.5, "time_scale": SCALE}
    with pytest.raises(MeasureError):
        gate.measure_constraint({"time": TIME * SCALE, "v(clk)": clock, "v(gclk)": output},
                                {"ta2": 100.0, "tn2": 300.0}, arguments)


# SIDE STATES
def test_slowest_side_state_in_both_orders():
    fast = {"cell_rise": 40.0, "rise_transition": 50.0, "cell_fall": 45.0, "fall_transition": 30.0}
    slow = {"cell_rise": 42.0, "rise_transition": 48.0, "cell_fall": 44.0, "fall_transition": 35.0}
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    for states in ([fast, slow], [slow, fast]):
        chosen = gate.slowest(states, names)
        assert chosen == {"cell_rise": 42.0, "rise_transition": 48.0, "cell_fall": 45.0, "fall_transition": 30.0}


def test_clock_gate_side_states_follow_when():
    cell = read_library(kit.corner("tt").liberty).cell("ICGx2_ASAP7_75t_R")
    states = {timing.when: gate.gate_side_states(cell, timing) for timing in cell.timings()
              if timing.timing_type.startswith("combinational")}
    enabled = [{"ENA": 0, "SE": 1}, {"ENA": 1, "SE": 0}, {"ENA": 1, "SE": 1}]
    assert [levels for levels, dropped in states["(ENA) + (!ENA * SE)"]] == enabled
    assert states["(!ENA * !SE)"] == [({"ENA": 1, "SE": 0}, True)]
    assert states[None] == [(levels, False) for levels in enabled] + [({"ENA": 1, "SE": 0}, True)]


def test_derived_table_is_the_worst_of_its_when_tables_in_both_orders():
    cell = read_library(kit.corner("tt").liberty).cell("ICGx2_ASAP7_75t_R")
    corner = kit.corner("tt")
    free, = [timing for timing in cell.timings("setup_rising") if timing.pin == "ENA" and not timing.when]
    bound, = [timing for timing in cell.timings("setup_rising") if timing.pin == "ENA" and timing.when]
    grid = [5.0, 320.0]

    def table(name, values):
        made = ConstraintTable(corner, cell, bound, name, "setup", "rise", None, "", grid, grid)
        made.values = dict(zip([(a, b) for a in grid for b in grid], values))
        return made

    first = table("rise_constraint", [10.0, 20.0, 30.0, 40.0])
    second = table("rise_constraint", [15.0, 5.0, 35.0, 25.0])
    falls = [table("fall_constraint", [1.0, 2.0, 3.0, 4.0])]
    for plans in ([first, second] + falls, [second, first] + falls):
        derived = [item for item in constraint_tables.derive(plans, [(corner, cell, free)])
                   if item.name == "rise_constraint"]
        assert derived[0].values == {(5.0, 5.0): 15.0, (5.0, 320.0): 20.0, (320.0, 5.0): 35.0, (320.0, 320.0): 40.0}


def test_latch_setup_reference_is_shared_only_at_the_same_data_transition():
    library = read_library(kit.corner("tt").liberty)
    cell = library.cell("DHLx2_ASAP7_75t_R")
    data_timing, = [timing for timing in cell.timings("combinational")]
    plan = constraint.LatchConstraint(library, cell, kit.corner("tt"), kit.prepare_netlist("DHLx2"), "D",
                                      data_timing, "setup_falling")
    grid = [5.0, 320.0]
    points = [constraint.Point("setup", "rise", data, clock) for data in grid for clock in grid]
    keys = {plan.reference_key(point) for point in points}
    assert keys == {5.0, 320.0}
    for point in points:
        reference = plan.reference_point(point, grid, grid)
        assert reference.data_slew == point.data_slew and reference.kind == "setup"
