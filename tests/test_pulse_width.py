import dataclasses
from pathlib import Path

import numpy
import pytest

from unsure import kit
from unsure.liberty.read import LibertyError, read_library
from unsure.measure import constraint, pulse
from unsure.measure.pulse import PulsePoint, PulseWidth, Settled, pulse_passes, pulse_states
from unsure.measure.pulse_tables import PulseTable
from unsure.measure.stimulus import edge_shape
from unsure.profile import Profile, ProfileError
from unsure.spice.pool import Outcome, Search, drive, produces, run_jobs

CASES = Path(__file__).parent / "cases"
VDD = 0.7
SCALE = 1e-12
SETTLED = 50.0


def library():
    return read_library(kit.corner("tt").liberty)


def group(cell_name, when):
    cell = library().cell(kit.full_name(cell_name))
    return cell, next(timing for timing in cell.timings("min_pulse_width") if timing.when == when)


def ramp(time, start, rising, full=5.0):
    share = numpy.clip((time - start) / full, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


# MADE WAVEFORMS
TIME = numpy.arange(0.0, 1000.0, 0.05)


def flop_run(delay, falls_back=False):
    """A high pulse from 200 to 260 ps whose output rises `delay` after the clock's 50% crossing."""
    clock = numpy.minimum(ramp(TIME, 197.5, True), ramp(TIME, 257.5, False))
    output = ramp(TIME, 200.0 + delay - 2.5, True)
    if falls_back:
        output = numpy.minimum(output, ramp(TIME, 400.0, False))
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(q)": output}
    params = {"tp1": 197.5, "tp2": 257.5}
    arguments = {"mode": "latch", "polarity": "high", "measured": "tp1", "clock": "clk", "output": "q", "vdd": VDD,
                 "clock_rise": 0.5, "clock_fall": 0.5, "active_rising": True, "clock_threshold": 0.5, "output_threshold": 0.5, "output_before": False,
                 "output_after": True, "time_scale": SCALE}
    return pulse.measure(vectors, params, arguments)


@pytest.mark.parametrize("share, expected", [(1.09, True), (1.11, False)])
def test_storage_delay_just_either_side_of_the_pushout(share, expected):
    assert pulse_passes(flop_run(share * SETTLED), SETTLED) is expected


def test_output_that_falls_back_after_the_latch_closes_fails():
    figures = flop_run(1.0 * SETTLED, falls_back=True)
    assert figures["delay"] is not None and not figures["kept"]
    assert not pulse_passes(figures, SETTLED)


def gate_run(peak=VDD, rise_at=210.0, clock_fall=300.0):
    """A high CLK pulse (50% crossings at 200 and `clock_fall`) and a GCLK that rises at `rise_at` to `peak`."""
    clock = numpy.minimum(ramp(TIME, 197.5, True), ramp(TIME, clock_fall - 2.5, False))
    rising = numpy.clip((TIME - rise_at + 2.5) / 5.0, 0.0, 1.0)
    falling = numpy.clip((TIME - clock_fall - 17.5) / 5.0, 0.0, 1.0)
    output = peak * numpy.minimum(rising, 1.0 - falling)
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(gclk)": output}
    arguments = {"mode": "gate", "polarity": "high", "clock": "clk", "output": "gclk", "vdd": VDD, "time_scale": SCALE,
                 "clock_rise": 0.5, "clock_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5}
    return pulse.measure(vectors, {"tp1": 197.5, "tp2": clock_fall - 2.5}, arguments)


GATE_SETTLED = Settled(10.0, 20.0)


@pytest.mark.parametrize("peak, expected", [(0.91 * VDD, True), (0.89 * VDD, False)])
def test_gated_clock_peak_just_either_side_of_ninety_percent(peak, expected):
    assert pulse_passes(gate_run(peak), GATE_SETTLED) is expected


@pytest.mark.parametrize("share, expected", [(1.09, True), (1.11, False)])
def test_gated_clock_delay_just_either_side_of_the_pushout(share, expected):
    assert pulse_passes(gate_run(rise_at=200.0 + share * 10.0), GATE_SETTLED) is expected


def test_gated_clock_that_rises_only_after_the_clock_has_fallen_fails():
    figures = gate_run(rise_at=215.0, clock_fall=212.0)
    assert not pulse_passes(figures, Settled(15.0, 20.0))


@pytest.mark.parametrize("fall, expected", [(1.1, True), (0.9, False)])
def test_gated_clock_high_just_either_side_of_the_settled_fall(fall, expected):
    # GCLK passes 50% 1 ps before the CLK fall crossing and 90% 1 ps after it
    figures = gate_run(rise_at=204.0, clock_fall=205.0)
    assert figures["late"] == pytest.approx(1.0, abs=0.01)
    assert pulse_passes(figures, Settled(5.0, fall)) is expected


def blocked_run(level):
    clock = numpy.maximum(ramp(TIME, 197.5, False, full=5.0) * (TIME < 300), ramp(TIME, 217.5, True))
    clock = numpy.minimum(clock, ramp(TIME, 597.5, False))
    output = numpy.where((TIME > 250) & (TIME < 400), level, 0.0)
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(gclk)": output}
    arguments = {"mode": "block", "polarity": "low", "clock": "clk", "output": "gclk", "vdd": VDD, "time_scale": SCALE,
                 "clock_rise": 0.5, "clock_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5}
    return pulse.measure(vectors, {"tp1": 197.5, "tp2": 217.5, "tn2": 597.5}, arguments)


@pytest.mark.parametrize("level, expected", [(0.09 * VDD, True), (0.11 * VDD, False)])
def test_blocked_clock_just_either_side_of_ten_percent(level, expected):
    assert pulse_passes(blocked_run(level), None) is expected


def test_clock_that_never_pulses_fails_the_width():
    vectors = {"time": TIME * SCALE, "v(clk)": numpy.full_like(TIME, VDD), "v(gclk)": numpy.zeros_like(TIME)}
    arguments = {"mode": "block", "polarity": "low", "clock": "clk", "output": "gclk", "vdd": VDD,
                 "time_scale": SCALE, "clock_rise": 0.5, "clock_fall": 0.5}
    figures = pulse.measure(vectors, {"tp1": 197.5, "tp2": 217.5, "tn2": 597.5}, arguments)
    assert figures["runt"] and not pulse_passes(figures, None)


def runt_run(mode, peak):
    """A high clock pulse that peaks at `peak` and a GCLK or Q that follows it fully, so only the clock decides."""
    clock = numpy.minimum(peak * numpy.clip((TIME - 200.0) / 5.0, 0.0, 1.0), ramp(TIME, 230.0, False))
    output = ramp(TIME, 210.0, True) * (TIME < 240) if mode == "gate" else ramp(TIME, 210.0, True)
    vectors = {"time": TIME * SCALE, "v(clk)": clock, "v(q)": output}
    arguments = {"mode": mode, "polarity": "high", "measured": "tp1", "clock": "clk", "output": "q", "vdd": VDD,
                 "clock_rise": 0.5, "clock_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                 "active_rising": True, "clock_threshold": 0.5, "output_threshold": 0.5, "output_before": False,
                 "output_after": True, "time_scale": SCALE}
    return pulse.measure(vectors, {"tp1": 195.0, "tp2": 230.0}, arguments)


@pytest.mark.parametrize("mode", ["ff", "latch", "gate"])
def test_clock_pulse_just_short_of_the_threshold_is_a_runt(mode):
    figures = runt_run(mode, 0.49 * VDD)
    assert figures.get("runt") and not pulse_passes(figures, GATE_SETTLED if mode == "gate" else SETTLED)
    assert not runt_run(mode, 0.51 * VDD).get("runt")


# SEARCH
class MadePulse:
    """A pulse plan whose run passes from `edge` upwards."""

    least_offset = pulse.LEAST_WIDTH_PS

    def __init__(self, edge, high=409.7):
        self.edge, self.high = edge, high

    def first_bracket(self, point, ratio):
        return pulse.LEAST_WIDTH_PS, self.high

    def job(self, deck, point, offset, vdd, ratio, label=None):
        assert offset > 0
        return offset

    def passes(self, figures, settled):
        return figures["held"]


def run(steps, plan):
    jobs = next(steps)
    while True:
        try:
            jobs = steps.send([Outcome(job, figures={"held": job >= plan.edge}) for job in jobs])
        except StopIteration as stop:
            return stop.value


POINT = PulsePoint("high", 5.0)


@pytest.mark.parametrize("edge", [0.5 * (pulse.LEAST_WIDTH_PS + 409.7) + 0.05, pulse.LEAST_WIDTH_PS + 0.05])
def test_search_returns_the_passing_side_within_the_resolution(edge):
    plan = MadePulse(edge)
    found = run(constraint.search(plan, "", POINT, VDD, None, 1.0), plan)
    assert edge <= found <= edge + constraint.RESOLUTION_PS


def test_seeded_bracket_is_clipped_at_the_least_width():
    tried = constraint.brackets(POINT, 1.0, seed=3.0, plan=MadePulse(1.0))
    assert all(low >= pulse.LEAST_WIDTH_PS and high > low for low, high in tried)
    assert tried[0][0] == pulse.LEAST_WIDTH_PS
    plan = MadePulse(2.0)
    assert 2.0 <= run(constraint.search(plan, "", POINT, VDD, None, 1.0, seed=3.0), plan) <= 2.1


def test_settle_takes_the_far_end_of_the_plan_bracket():
    class Settling(MadePulse):
        def job(self, deck, point, offset, vdd, ratio, label=None):
            return offset

        def passes(self, figures, settled):
            return True

    plan = Settling(1.0)
    steps = constraint.settle(plan, "", POINT, VDD, 1.0)
    jobs = next(steps)
    assert jobs == [409.7, 819.4]
    with pytest.raises(StopIteration) as stop:
        steps.send([Outcome(job, figures={"delay": 30.0}) for job in jobs])
    assert stop.value.value == (30.0, 409.7)


# PLAN
def test_plan_refuses_a_garbled_when():
    cell, timing = group("DFFHQNx1", "D")
    with pytest.raises(LibertyError):
        pulse_states(cell, dataclasses.replace(timing, when="D *"), "rise_constraint")


def test_plan_refuses_a_when_on_another_pin():
    cell, timing = group("DFFHQNx1", "D")
    with pytest.raises(LibertyError):
        pulse_states(cell, dataclasses.replace(timing, when="SE"), "rise_constraint")


def test_plan_refuses_a_when_that_no_state_satisfies():
    cell, timing = group("DFFHQNx1", "D")
    with pytest.raises(LibertyError):
        pulse_states(cell, dataclasses.replace(timing, when="D * !D"), "rise_constraint")


def test_clock_gate_high_pulse_refuses_a_blocking_when():
    cell, timing = group("ICGx2", "(!ENA * !SE)")
    with pytest.raises(LibertyError):
        pulse_states(cell, timing, "rise_constraint")
    assert pulse_states(cell, timing, "fall_constraint") == [{"ENA": 0, "SE": 0}]


def test_states_follow_the_when():
    cell, timing = group("SDFHx1", "(D * SE * SI) + (D * !SE) + (!D * SE * SI)")
    states = pulse_states(cell, timing, "rise_constraint")
    assert len(states) == 4 and {"D": 1, "SE": 0, "SI": 0} in states and {"D": 0, "SE": 1, "SI": 1} in states
    cell, timing = group("ICGx2", "(ENA) + (!ENA * SE)")
    assert len(pulse_states(cell, timing, "rise_constraint")) == 3


def test_latch_refuses_a_pulse_that_keeps_it_closed():
    cell, timing = group("DHLx2", "D")
    corner = kit.corner("tt")
    with pytest.raises(LibertyError):
        PulseWidth(library(), cell, corner, Path("unused.sp"), timing, "fall_constraint", {"D": 1})


class StatePlan:
    def __init__(self, state):
        self.state = state

    def deck(self):
        return ""


@pytest.mark.parametrize("first, second", [(30.0, 40.0), (40.0, 30.0)])
def test_table_takes_the_widest_state_in_both_orders(first, second):
    cell, timing = group("DFFHQNx1", "D")
    table = PulseTable(None, cell, timing, "rise_constraint", [StatePlan("a"), StatePlan("b")], [5.0])
    table.values = {("a", 5.0): first, ("b", 5.0): second}
    assert table.complete()
    assert list(table.table().values) == [40.0]
    del table.values[("b", 5.0)]
    assert not table.complete()


def test_profile_refuses_empty_pulse_points():
    with pytest.raises(ProfileError):
        Profile.load(str(CASES / "pulse_points_empty.toml"))


# DECK
@produces("width", "peak")
def clock_figures(vectors, params, arguments):
    time, clock = vectors["time"], vectors["v(clk)"]
    start = params["tp1"] * arguments["time_scale"]
    rise = pulse.crossing(time, clock, 0.5 * arguments["vdd"], True, start)
    fall = pulse.crossing(time, clock, 0.5 * arguments["vdd"], False, rise)
    return {"width": (fall - rise) / arguments["time_scale"], "peak": float(clock[time >= start].max())}


def test_overlapping_pulse_is_exactly_as_wide_as_asked(build):
    cell, timing = group("DFFHQNx1", "D")
    corner = kit.corner("tt")
    plan = PulseWidth(library(), cell, corner, kit.prepare_netlist("DFFHQNx1"), timing, "rise_constraint", {"D": 1})
    point, width = PulsePoint("high", 320.0), 60.0
    job = plan.job(plan.deck(), point, width, corner.vdd, 1.0)
    job = dataclasses.replace(job, extract="test_pulse_width:clock_figures")
    outcome, = run_jobs([job], 1)
    assert outcome.failure is None, outcome.failure
    assert outcome.figures["width"] == pytest.approx(width, abs=0.02)

    # the peak is the least of the two edges where they cross
    params = dict(job.params)
    rise = edge_shape(library(), cell.pins["CLK"], True)
    fall = edge_shape(library(), cell.pins["CLK"], False)
    time = numpy.linspace(params["tp1"], params["tp2"] + 500.0, 200001)
    up = numpy.interp(time, [params["tp1"] + 320.0 * t for t, _ in rise], [share for _, share in rise])
    down = numpy.interp(time, [params["tp2"] + 320.0 * t for t, _ in fall], [1 - share for _, share in fall])
    peak = corner.vdd * numpy.minimum(up, down).max()
    assert peak < 0.9 * corner.vdd
    assert outcome.figures["peak"] == pytest.approx(peak, abs=2e-3)


# CLOCK PWL
RISE = [(0.0, 0.0), (0.3, 0.2), (0.9, 0.7), (1.5, 1.0)]
FALL = [(0.0, 0.0), (0.2, 0.45), (0.6, 0.8), (1.1, 1.0)]
PLANS = {"high": ("DFFHQNx1", "rise_constraint"), "low": ("DLLx1", "fall_constraint")}


def pulse_plan(polarity, shapes=None):
    name, table_name = PLANS[polarity]
    cell, timing = group(name, "D")
    plan = PulseWidth(library(), cell, kit.corner("tt"), kit.prepare_netlist(name), timing, table_name, {"D": 1})
    if shapes:
        plan.shapes = shapes
    return plan


def clock_points(job):
    """Times (ps) and shares of swing of the clock PWL in a job's deck."""
    line, = [line for line in job.deck.splitlines() if line.startswith("vclk ")]
    numbers = [float(word) for word in line.split("pwl(", 1)[1].rstrip(")").split()]
    times, volts = numpy.array(numbers[0::2]) / SCALE, numpy.array(numbers[1::2])
    assert numpy.all(numpy.diff(times) > 0)
    return times, volts / dict(job.params)["vdd"]


def edge_points(edges, start_level, params):
    times, shares = [0.0], [float(start_level)]
    for start, transition, rising, shape in edges:
        for per_transition, share in shape:
            times.append(params[start] + params[transition] * per_transition)
            shares.append(share if rising else 1.0 - share)
    return numpy.array(times), numpy.array(shares)


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_overlapping_clock_is_the_min_or_max_of_its_edges(build, polarity):
    plan = pulse_plan(polarity, {True: RISE, False: FALL})
    job = plan.job(plan.deck(), PulsePoint(polarity, 320.0), 60.0, VDD, 1.0)
    params = dict(job.params)
    assert params["tp2"] < params["tp1"] + 320.0 * max(RISE[-1][0], FALL[-1][0])
    (first, first_level), (second, second_level) = plan._edges()
    first, second = edge_points(first, first_level, params), edge_points(second, second_level, params)
    time = numpy.linspace(0.0, params["tp2"] + 1000.0, 400001)
    join = numpy.minimum if polarity == "high" else numpy.maximum
    expected = join(numpy.interp(time, *first), numpy.interp(time, *second))
    assert numpy.interp(time, *clock_points(job)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_clock_of_edges_apart_is_their_concatenation(build, polarity):
    plan = pulse_plan(polarity, {True: RISE, False: FALL})
    job = plan.job(plan.deck(), PulsePoint(polarity, 5.0), 100.0, VDD, 1.0)
    params = dict(job.params)
    (first, first_level), (second, _) = plan._edges()
    times, shares = edge_points(first + second, first_level, params)
    found_times, found_shares = clock_points(job)
    assert found_times == pytest.approx(times, rel=1e-12)
    assert found_shares == pytest.approx(shares, abs=1e-12)


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_narrowest_clock_pulse_at_5ps_is_exactly_as_wide_as_asked(build, polarity):
    plan = pulse_plan(polarity)
    width = pulse.LEAST_WIDTH_PS
    job = plan.job(plan.deck(), PulsePoint(polarity, 5.0), width, VDD, 1.0)
    times, shares = clock_points(job)
    high = polarity == "high"
    out = pulse.crossing(times, shares, 0.5, high, dict(job.params)["tp1"])
    back = pulse.crossing(times, shares, 0.5, not high, out)
    assert back - out == pytest.approx(width, abs=1e-6)


@pytest.mark.parametrize("shape", [[(0.0, 0.0), (0.5, 0.5), (0.5, 0.7), (1.0, 1.0)],
                                   [(0.0, 0.0), (0.6, 0.5), (0.4, 0.7), (1.0, 1.0)]])
def test_clock_refuses_a_shape_whose_time_does_not_increase(build, shape):
    plan = pulse_plan("high", {True: shape, False: FALL})
    with pytest.raises(constraint.SearchError):
        plan.job(plan.deck(), PulsePoint("high", 20.0), 30.0, VDD, 1.0)


def test_clock_refuses_a_missing_time_parameter(build):
    plan = pulse_plan("low")
    params = plan.job_params(PulsePoint("low", 20.0), 30.0, 1.0, VDD)
    del params["tp2"]
    with pytest.raises(constraint.SearchError):
        plan.clock_pwl(params)


def test_job_refuses_a_deck_without_the_clock_place(build):
    plan = pulse_plan("high")
    with pytest.raises(constraint.SearchError):
        plan.job(plan.deck().replace(pulse.CLOCK_PWL, "0 0"), PulsePoint("high", 20.0), 30.0, VDD, 1.0)


# REAL SEARCH
def test_dffhqnx1_high_pulse_at_5ps_against_runs_either_side(build):
    cell, timing = group("DFFHQNx1", "D")
    corner = kit.corner("tt")
    plan = PulseWidth(library(), cell, corner, kit.prepare_netlist("DFFHQNx1"), timing, "rise_constraint", {"D": 1})
    point, deck = PulsePoint("high", 5.0), plan.deck()
    seed = float(timing.tables["rise_constraint"].at(5.0))

    def searched():
        settled, ratio = yield from constraint.reference(plan, deck, point, corner.vdd, corner.vdd)
        width = yield from constraint.search(plan, deck, point, corner.vdd, settled, ratio, seed)
        return settled, ratio, width

    (found, error), = drive([Search("tt", constraint.guarded(searched()))], 2)[0]
    assert error is None, error
    settled, ratio, width = found
    print(f"DFFHQNx1 rise_constraint when D at 5 ps, tt: {width:.2f} ps against {seed:.2f} ps shipped")
    below, above = run_jobs([plan.job(deck, point, width - 0.5, corner.vdd, ratio),
                             plan.job(deck, point, width + 0.5, corner.vdd, ratio)], 2)
    assert below.failure is None and above.failure is None
    assert not pulse_passes(below.figures, settled)
    assert pulse_passes(above.figures, settled)
