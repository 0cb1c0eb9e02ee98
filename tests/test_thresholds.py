import math

import pytest

from unsure import kit
from unsure.measure import device
from unsure.scaling import thresholds
from unsure.scaling.thresholds import REFERENCE, TEMPERATURES, ThresholdError

CRITERION = 100e-9 * (2 * 32e-9 + 6.5e-9) / 21e-9
CRITERIA = {"nmos_rvt": CRITERION, "pmos_rvt": CRITERION}
FALLING = {-40.0: 0.31, 25.0: 0.28, 85.0: 0.25, 125.0: 0.23}


def made_sweep(threshold, slope=0.07):
    # An ideal subthreshold device, 70 mV a decade, so log interpolation finds `threshold` exactly
    gate = [step * 0.005 for step in range(141)]
    return {"gate": gate, "current": [CRITERION * 10 ** ((voltage - threshold) / slope) for voltage in gate]}


def made_sweeps(nmos=FALLING, pmos=FALLING):
    return {"nmos_rvt": {temperature: made_sweep(value) for temperature, value in nmos.items()},
            "pmos_rvt": {temperature: made_sweep(value) for temperature, value in pmos.items()}}


# MODEL CARD
CARD = """.model nmos_rvt bsimcmg_va type = 1
* general
+eot     = 1e-009          tfin    = 6.5e-009
+l       = 2.1e-008        xl      = 1e-009          lint    = -2e-009
+dlbin   = 0               hfin    = 3.2e-008
.model pmos_rvt bsimcmg_va type = -1
+l       = 2.2e-008        hfin    = 3.2e-008        tfin    = 6.5e-009
"""


def test_card_values_are_read_from_the_card():
    assert device.model_card(CARD, "nmos_rvt") == {"type": 1.0, "l": 2.1e-8, "hfin": 3.2e-8, "tfin": 6.5e-9}
    assert device.model_card(CARD, "pmos_rvt")["l"] == 2.2e-8


def test_kit_cards_give_the_criterion():
    text = kit.corner("tt").models.read_text()
    for name in thresholds.DEVICES:
        assert device.criterion(device.model_card(text, name)) == pytest.approx(CRITERION, rel=1e-12)
    assert CRITERION == pytest.approx(335.7e-9, rel=1e-3)


def test_missing_card_fails():
    with pytest.raises(device.CardError, match="no .model nmos_lvt"):
        device.model_card(CARD, "nmos_lvt")


def test_card_without_hfin_fails():
    with pytest.raises(device.CardError, match="nmos_rvt: no hfin"):
        device.model_card(CARD.replace("hfin    = 3.2e-008\n.model", "\n.model"), "nmos_rvt")


def test_card_with_garbled_length_fails():
    with pytest.raises(device.CardError, match="l = '2.1e-0x8' is not a number"):
        device.model_card(CARD.replace("2.1e-008", "2.1e-0x8"), "nmos_rvt")


def test_card_with_length_twice_fails():
    with pytest.raises(device.CardError, match="l is given twice"):
        device.model_card(CARD.replace("+dlbin   = 0", "+l = 2e-8"), "nmos_rvt")


# REAL RUNS
def test_thresholds_at_tt(build, workers):
    result = thresholds.extract(workers)
    assert result.criteria == {name: pytest.approx(CRITERION, rel=1e-12) for name in thresholds.DEVICES}
    earlier = {"nmos_rvt": (0.310, 0.282, 0.254, 0.234), "pmos_rvt": (0.310, 0.271, 0.231, 0.203)}
    for name, values in earlier.items():
        assert list(result.thresholds[name]) == list(TEMPERATURES)
        for temperature, value in zip(TEMPERATURES, values):
            assert result.thresholds[name][temperature] == pytest.approx(value, abs=0.005), (name, temperature)
    assert result.slopes["nmos_rvt"] == pytest.approx(0.46e-3, abs=0.05e-3)
    assert result.slopes["pmos_rvt"] == pytest.approx(0.65e-3, abs=0.05e-3)
    assert result.vth == pytest.approx((result.thresholds["nmos_rvt"][25.0] + result.thresholds["pmos_rvt"][25.0]) / 2)
    assert result.k == pytest.approx((result.slopes["nmos_rvt"] + result.slopes["pmos_rvt"]) / 2)
    assert result.at(25) == result.vth
    assert result.at(125) == pytest.approx(result.vth - 100 * result.k)

    # Operating point at each 25 C threshold
    for name in thresholds.DEVICES:
        assert result.currents[name] == pytest.approx(CRITERION, rel=0.01), name


# CROSSING
def test_crossing_between_two_points_is_log_interpolated():
    sweep = {"gate": [0.270, 0.275, 0.280, 0.285], "current": [1.0e-7, 2.0e-7, 5.0e-7, 9.0e-7]}
    expected = 0.275 + 0.005 * (math.log(CRITERION) - math.log(2.0e-7)) / (math.log(5.0e-7) - math.log(2.0e-7))
    assert thresholds.crossing(sweep, CRITERION, "nmos_rvt", 25) == pytest.approx(expected, abs=1e-12)


def test_crossing_at_the_last_point_is_that_point():
    sweep = {"gate": [0.60, 0.65, 0.70], "current": [1e-8, 1e-7, CRITERION]}
    assert thresholds.crossing(sweep, CRITERION, "nmos_rvt", 25) == pytest.approx(0.70, abs=1e-12)


def test_crossing_just_past_the_last_point_fails():
    sweep = {"gate": [0.60, 0.65, 0.70], "current": [1e-8, 1e-7, CRITERION * (1 - 1e-6)]}
    with pytest.raises(ThresholdError, match="pmos_rvt at 85 C: drain current never crosses"):
        thresholds.crossing(sweep, CRITERION, "pmos_rvt", 85)


def test_crossing_before_the_first_point_fails():
    sweep = {"gate": [0.0, 0.005, 0.01], "current": [CRITERION, 2 * CRITERION, 3 * CRITERION]}
    with pytest.raises(ThresholdError, match="nmos_rvt at -40 C: drain current never crosses"):
        thresholds.crossing(sweep, CRITERION, "nmos_rvt", -40)


def test_sweep_without_a_crossing_fails():
    sweeps = made_sweeps()
    sweeps["pmos_rvt"][125.0] = made_sweep(0.90)
    with pytest.raises(ThresholdError, match="pmos_rvt at 125 C: drain current never crosses"):
        thresholds.from_sweeps(sweeps, CRITERIA)


def test_falling_current_fails():
    sweep = made_sweep(0.28)
    sweep["current"].reverse()
    with pytest.raises(ThresholdError, match="nmos_rvt at 25 C: drain current does not rise"):
        thresholds.crossing(sweep, CRITERION, "nmos_rvt", 25)


@pytest.mark.parametrize("side", ["before", "after"])
def test_current_falling_beside_the_crossing_fails(side):
    sweep = made_sweep(0.2825)
    current = sweep["current"]
    index = next(index for index, value in enumerate(current) if value >= CRITERION)
    if side == "before":
        current[index - 2] = current[index - 1] * 1.01
    else:
        current[index + 1] = current[index] * 0.99
    with pytest.raises(ThresholdError, match="nmos_rvt at 25 C: drain current does not rise"):
        thresholds.crossing(sweep, CRITERION, "nmos_rvt", 25)


def test_current_crossing_twice_fails():
    sweep = made_sweep(0.28)
    sweep["current"][-1] = CRITERION / 2
    with pytest.raises(ThresholdError, match="pmos_rvt at 25 C: drain current crosses .* 2 times"):
        thresholds.crossing(sweep, CRITERION, "pmos_rvt", 25)


@pytest.mark.parametrize("field", ["gate", "current"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_point_fails(field, value):
    sweep = made_sweep(0.28)
    sweep[field][3] = value
    with pytest.raises(ThresholdError, match="nmos_rvt at 85 C: non-finite point 3"):
        thresholds.crossing(sweep, CRITERION, "nmos_rvt", 85)


def test_garbled_sweeps_fail():
    sweep = made_sweep(0.28)
    with pytest.raises(ThresholdError, match="nmos_rvt at 25 C: garbled sweep of 141 gate voltages and 140"):
        thresholds.crossing({"gate": sweep["gate"], "current": sweep["current"][1:]}, CRITERION, "nmos_rvt", 25)
    with pytest.raises(ThresholdError, match="nmos_rvt at 25 C: garbled sweep"):
        thresholds.crossing({"gate": sweep["gate"]}, CRITERION, "nmos_rvt", 25)
    with pytest.raises(ThresholdError, match="nmos_rvt at 25 C: gate voltages do not rise"):
        thresholds.crossing({"gate": sweep["gate"][::-1], "current": sweep["current"]}, CRITERION, "nmos_rvt", 25)


# FLAVOUR AND CORNER
def test_made_sweeps_give_vth_and_k():
    result = thresholds.from_sweeps(made_sweeps(pmos={-40.0: 0.33, 25.0: 0.27, 85.0: 0.23, 125.0: 0.20}), CRITERIA)
    assert result.thresholds["nmos_rvt"] == pytest.approx(FALLING, abs=1e-12)
    assert result.vth == pytest.approx((0.28 + 0.27) / 2, abs=1e-12)

    # Least squares written out for the four temperatures, mean 48.75 C
    deviations = [temperature - 48.75 for temperature in TEMPERATURES]
    nmos = -sum(d * v for d, v in zip(deviations, (0.31, 0.28, 0.25, 0.23))) / sum(d * d for d in deviations)
    pmos = -sum(d * v for d, v in zip(deviations, (0.33, 0.27, 0.23, 0.20))) / sum(d * d for d in deviations)
    assert result.slopes == {"nmos_rvt": pytest.approx(nmos, rel=1e-9), "pmos_rvt": pytest.approx(pmos, rel=1e-9)}
    assert result.k == pytest.approx((nmos + pmos) / 2, rel=1e-9)
    assert result.at(-40) == pytest.approx(result.vth + 65 * result.k, rel=1e-12)


@pytest.mark.parametrize("rising", thresholds.DEVICES)
def test_threshold_rising_with_temperature_fails_with_its_device(rising):
    sweeps = made_sweeps(**{rising[:4]: {-40.0: 0.23, 25.0: 0.25, 85.0: 0.28, 125.0: 0.31}})
    with pytest.raises(ThresholdError, match=f"{rising}: threshold does not fall with temperature"):
        thresholds.from_sweeps(sweeps, CRITERIA)


def test_flat_threshold_fails():
    flat = {temperature: 0.28 for temperature in TEMPERATURES}
    with pytest.raises(ThresholdError, match="pmos_rvt: threshold does not fall"):
        thresholds.from_sweeps(made_sweeps(pmos=flat), CRITERIA)


def test_threshold_just_falling_passes():
    barely = {temperature: 0.28 - 1e-6 * temperature for temperature in TEMPERATURES}
    result = thresholds.from_sweeps(made_sweeps(pmos=barely), CRITERIA)
    assert result.slopes["pmos_rvt"] == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("name", thresholds.DEVICES)
def test_missing_temperature_fails(name):
    sweeps = made_sweeps()
    del sweeps[name][85.0]
    with pytest.raises(ThresholdError, match=f"{name}: no sweep at 85 C"):
        thresholds.from_sweeps(sweeps, CRITERIA)


def test_missing_device_fails():
    sweeps = made_sweeps()
    del sweeps["pmos_rvt"]
    with pytest.raises(ThresholdError, match="pmos_rvt: no sweep at -40 C"):
        thresholds.from_sweeps(sweeps, CRITERIA)


def test_unknown_temperature_fails():
    sweeps = made_sweeps()
    sweeps["nmos_rvt"][100.0] = made_sweep(0.26)
    with pytest.raises(ThresholdError, match="nmos_rvt: sweep at 100 C, which is none of"):
        thresholds.from_sweeps(sweeps, CRITERIA)


# OPERATING POINT CHECK
@pytest.mark.parametrize("off", thresholds.DEVICES)
@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_operating_point_just_past_one_percent_fails(off, ratio):
    result = thresholds.from_sweeps(made_sweeps(), CRITERIA)
    currents = {name: CRITERION * (ratio if name == off else 1.0) for name in thresholds.DEVICES}
    with pytest.raises(ThresholdError, match=f"{off} at 25 C: drain current .* beyond 1%"):
        thresholds.confirm(result, currents)


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_operating_point_within_one_percent_passes(ratio):
    result = thresholds.from_sweeps(made_sweeps(), CRITERIA)
    currents = {name: CRITERION * ratio for name in thresholds.DEVICES}
    assert thresholds.confirm(result, currents).currents == currents


@pytest.mark.parametrize("current", [math.nan, math.inf])
def test_operating_point_non_finite_fails(current):
    result = thresholds.from_sweeps(made_sweeps(), CRITERIA)
    with pytest.raises(ThresholdError, match="nmos_rvt at 25 C: drain current"):
        thresholds.confirm(result, {"nmos_rvt": current, "pmos_rvt": CRITERION})


def test_operating_point_missing_fails():
    result = thresholds.from_sweeps(made_sweeps(), CRITERIA)
    with pytest.raises(ThresholdError, match="pmos_rvt at 25 C: no operating point"):
        thresholds.confirm(result, {"nmos_rvt": CRITERION})
