import math

import numpy
import pytest

from unsure.measure.waveform import MeasureError, charge, crossing, settled, transition

SUPPLY = 0.7
TAU = 10e-12
STEP = TAU / 1000
RELATIVE = 1e-3


def close(expected):
    # pytest's default absolute tolerance of 1e-12 would swallow every time here, so it is turned off
    return pytest.approx(expected, rel=RELATIVE, abs=0.0)


def rc_rise(tau=TAU, end=100e-12):
    time = numpy.arange(0.0, end, STEP)
    return time, SUPPLY * (1.0 - numpy.exp(-time / tau))


def rc_fall(tau=TAU, end=100e-12):
    time = numpy.arange(0.0, end, STEP)
    return time, SUPPLY * numpy.exp(-time / tau)


def rc_pulse(rise_tau=TAU, fall_tau=2 * TAU, fall_start=200e-12, end=400e-12):
    """Rises from 0 and falls from fall_start, each edge an RC exponential."""
    time = numpy.arange(0.0, end, STEP)
    high = SUPPLY * (1.0 - numpy.exp(-fall_start / rise_tau))
    values = numpy.where(time < fall_start,
                         SUPPLY * (1.0 - numpy.exp(-time / rise_tau)),
                         high * numpy.exp(-(time - fall_start) / fall_tau))
    return time, values


# CROSSINGS
def test_rising_half_supply_at_tau_ln2():
    time, values = rc_rise()
    assert crossing(time, values, 0.5 * SUPPLY, True) == close(TAU * math.log(2))


def test_falling_half_supply_at_tau_ln2():
    time, values = rc_fall()
    assert crossing(time, values, 0.5 * SUPPLY, False) == close(TAU * math.log(2))


def test_other_level():
    # v = 0.3 V on the rise: t = -tau ln(1 - 0.3/0.7)
    time, values = rc_rise()
    expected = -TAU * math.log(1.0 - 0.3 / SUPPLY)
    assert crossing(time, values, 0.3, True) == close(expected)


def test_wrong_direction_raises():
    time, values = rc_rise()
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5 * SUPPLY, False)
    time, values = rc_fall()
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5 * SUPPLY, True)


def test_after_selects_later_edge():
    # fall at 200 ps with tau 20 ps, half supply 20 ps * ln2 later
    time, values = rc_pulse()
    assert crossing(time, values, 0.5 * SUPPLY, False) == close(200e-12 + 2 * TAU * math.log(2))
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5 * SUPPLY, True, after=100e-12)


def test_level_never_reached_raises():
    time, values = rc_rise()
    with pytest.raises(MeasureError):
        crossing(time, values, 1.1 * SUPPLY, True)


# SLEWS
def test_rising_slew_is_tau_ln9():
    # 10 % at -tau ln 0.9 and 90 % at -tau ln 0.1
    time, values = rc_rise()
    slew = transition(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY, True)
    assert slew == close(TAU * math.log(9))


def test_falling_slew_is_tau_ln9():
    time, values = rc_fall()
    slew = transition(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY, False)
    assert slew == close(TAU * math.log(9))


def test_slew_derate():
    time, values = rc_rise()
    slew = transition(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY, True, derate=0.5)
    assert slew == close(0.5 * TAU * math.log(9))


def test_slew_of_each_edge_of_a_pulse():
    # rise tau 10 ps, fall tau 20 ps, so a swapped edge is off by a factor of 2
    time, values = rc_pulse()
    rise = transition(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY, True)
    fall = transition(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY, False)
    assert rise == close(TAU * math.log(9))
    assert fall == close(2 * TAU * math.log(9))


def test_falling_slew_runs_high_to_low():
    # 30 % and 70 % thresholds on the fall: tau ln(0.7/0.3), which is not the rise's value
    time, values = rc_fall()
    slew = transition(time, values, 0.3 * SUPPLY, 0.7 * SUPPLY, False)
    assert slew == close(TAU * math.log(0.7 / 0.3))
    with pytest.raises(MeasureError):
        transition(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY, True)


# BAD WAVEFORMS
@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_empty_or_mismatched_raise(time, values):
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5, True)


def test_non_number_value_raises():
    time, values = rc_rise()
    values[len(values) // 2] = numpy.nan
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5 * SUPPLY, True)


def test_non_number_time_raises():
    # the sample sits at the half-supply crossing
    time, values = rc_rise()
    index = int(numpy.argmax(values >= 0.5 * SUPPLY))
    time[index] = numpy.nan
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5 * SUPPLY, True)


# SETTLING
def test_settled():
    # after 8 tau the rise is within exp(-8), 0.034 %, of the supply
    time, values = rc_rise()
    assert settled(time, values, SUPPLY, 80e-12, 1e-3 * SUPPLY)
    assert not settled(time, values, SUPPLY, 20e-12, 1e-3 * SUPPLY)
    assert not settled(time, values, 0.0, 80e-12, 1e-3 * SUPPLY)
    assert not settled(time, values, SUPPLY, 200e-12, 1e-3 * SUPPLY)


# CHARGE
CURRENT = 2e-6


def test_charge_window_on_samples():
    # 2 uA for 50 ps is 1e-16 C
    time = numpy.linspace(0.0, 100e-12, 101)
    current = numpy.full_like(time, CURRENT)
    assert charge(time, current, 10e-12, 60e-12) == close(CURRENT * 50e-12)


def test_charge_window_between_samples():
    # ngspice steps seldom land on the window ends, yet the integral is still 2 uA times 50 ps
    time = numpy.linspace(0.0, 100e-12, 11)
    current = numpy.full_like(time, CURRENT)
    assert charge(time, current, 15e-12, 65e-12) == close(CURRENT * 50e-12)


def test_charge_of_a_ramp():
    # i = k t from 0 to 40 ps integrates to k * (40 ps)^2 / 2
    time = numpy.linspace(0.0, 100e-12, 101)
    slope = 1e5
    assert charge(time, slope * time, 0.0, 40e-12) == close(slope * (40e-12) ** 2 / 2)


def test_charge_window_between_two_samples():
    time = numpy.linspace(0.0, 100e-12, 11)
    assert charge(time, numpy.full_like(time, CURRENT), 41e-12, 49e-12) == pytest.approx(CURRENT * 8e-12, rel=1e-9, abs=0)


def test_charge_window_outside_run_raises():
    time = numpy.linspace(0.0, 100e-12, 11)
    with pytest.raises(MeasureError):
        charge(time, numpy.full_like(time, CURRENT), 90e-12, 110e-12)


def test_charge_window_ending_at_the_last_sample_within_rounding():
    time = numpy.linspace(0.0, 100e-12, 11)
    end = 100e-12 * (1 + 1e-12)
    assert charge(time, numpy.full_like(time, CURRENT), 50e-12, end) == pytest.approx(CURRENT * 50e-12, rel=1e-9, abs=0)
