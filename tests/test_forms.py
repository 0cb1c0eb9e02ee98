import math
import tomllib
from pathlib import Path

import numpy
import pytest

from unsure.scaling import forms
from unsure.scaling.forms import (ALPHA_BOUNDS, BOUND_SLACK, AlphaPower, FitError, PlanError, Subthreshold, boundary,
                                  feeds, fit_alpha_power, fit_gain, fit_point, fit_simple, fit_subthreshold,
                                  threshold_at)

VTH = 0.2765
K = 0.00055

SUPPLIES = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80]
UPPER = ([(supply, 25.0) for supply in SUPPLIES] + [(supply, 85.0) for supply in [0.325] + SUPPLIES]
         + [(0.55, -40.0), (0.55, 125.0)])
LOWER = [(0.20, 25.0), (0.25, 25.0), (0.275, 25.0), (0.15, 85.0), (0.20, 85.0)]
CONSTRAINT = ([(supply, 25.0) for supply in SUPPLIES if supply >= 0.40]
              + [(supply, 85.0) for supply in SUPPLIES if supply >= 0.40] + [(0.55, -40.0), (0.55, 125.0)])

DELAY = AlphaPower(K=10.0, alpha=1.3, m=1.2, va=0.25, c=3.0, k=K)
SUB = Subthreshold(A=1000.0, b=-28.0, vth=VTH, k=K)

# Made data are exact, so a fit must come back to the made parameters within these.
PARAMETER_RTOL = 1e-6
VA_ATOL = 1e-6                # V
C_ATOL = 1e-4                 # ps


def made(form, conditions):
    return {condition: form.value(*condition) for condition in conditions}


def alpha_power(form, supply, temperature):
    overdrive = supply - (form.va - form.k * (temperature - 25.0))
    return form.c + form.K * supply / overdrive ** form.alpha * ((temperature + 273.15) / 298.15) ** form.m


def subthreshold(form, supply, temperature):
    vth = form.vth - form.k * (temperature - 25.0)
    return form.A * supply * math.exp(form.b * 298.15 / (temperature + 273.15) * (supply - vth))


def assert_recovered(fitted, true):
    assert fitted.K == pytest.approx(true.K, rel=PARAMETER_RTOL)
    assert fitted.alpha == pytest.approx(true.alpha, rel=PARAMETER_RTOL)
    assert fitted.m == pytest.approx(true.m, rel=PARAMETER_RTOL)
    assert fitted.va == pytest.approx(true.va, abs=VA_ATOL)
    assert fitted.c == pytest.approx(true.c, abs=C_ATOL)


# ALPHA-POWER AND SUBTHRESHOLD FITS
@pytest.mark.parametrize("true", [
    DELAY,
    AlphaPower(K=4.0, alpha=1.8, m=0.5, va=0.18, c=0.0, k=K),
    AlphaPower(K=20.0, alpha=1.05, m=1.5, va=0.30, c=8.0, k=K),
])
def test_alpha_power_fit_recovers_made_delays(true):
    fitted = fit_alpha_power("made delay", "delay", UPPER, made(true, UPPER), VTH, K)
    assert_recovered(fitted, true)


def test_point_fit_recovers_both_forms():
    figures = made(DELAY, UPPER) | made(SUB, LOWER)
    fit = fit_point("made delay", "delay", UPPER + LOWER, figures, VTH, K)
    assert_recovered(fit.alpha_power, DELAY)
    assert fit.subthreshold.A == pytest.approx(SUB.A, rel=1e-9)
    assert fit.subthreshold.b == pytest.approx(SUB.b, rel=1e-9)
    assert set(fit.residuals) == set(UPPER + LOWER)
    assert max(abs(residual) for residual in fit.residuals.values()) < 1e-9


def test_fit_does_not_depend_on_the_order_of_the_plan():
    figures = made(DELAY, UPPER) | made(SUB, LOWER)
    plan = UPPER + LOWER
    forward = fit_point("made delay", "delay", plan, figures, VTH, K)
    backward = fit_point("made delay", "delay", plan[::-1], dict(reversed(figures.items())), VTH, K)
    assert_recovered(backward.alpha_power, forward.alpha_power)
    assert backward.subthreshold.b == pytest.approx(forward.subthreshold.b, rel=1e-9)


def test_simple_model_keeps_the_device_threshold_and_no_offset():
    true = AlphaPower(K=12.0, alpha=1.1, m=1.0, va=VTH, c=0.0, k=K)
    fit = fit_point("made delay", "delay", UPPER, made(true, UPPER), VTH, K)
    assert fit.simple.va == VTH and fit.simple.c == 0.0
    assert fit.simple.K == pytest.approx(true.K, rel=PARAMETER_RTOL)
    assert fit.simple.alpha == pytest.approx(true.alpha, rel=PARAMETER_RTOL)
    assert fit.simple.m == pytest.approx(true.m, rel=PARAMETER_RTOL)


def test_positive_subthreshold_slope_fails_its_point():
    rising = Subthreshold(A=1000.0, b=5.0, vth=VTH, k=K)
    with pytest.raises(FitError, match="made delay: subthreshold slope b = 5 1/V must be negative"):
        fit_subthreshold("made delay", LOWER, made(rising, LOWER), VTH, K)


def test_constraint_changing_sign_is_fitted_within_2_ps():
    true = AlphaPower(K=8.0, alpha=1.2, m=0.8, va=0.27, c=-30.0, k=K)
    figures = made(true, CONSTRAINT)
    assert min(figures.values()) < 0 < max(figures.values())
    fit = fit_point("made setup", "constraint", CONSTRAINT, figures, VTH, K)
    assert max(abs(residual) for residual in fit.residuals.values()) < 2.0
    for supply in (0.425, 0.475, 0.675):
        assert fit.value(supply, 25.0) == pytest.approx(true.value(supply, 25.0), abs=2.0)
    assert_recovered(fit.alpha_power, true)


# VA MARGIN
# Delays and slews: Va(T) at most Vth(T) + 0.04 V at every temperature, so Va at most 0.3165 V.
# Constraints: Va(-40 C) at most 0.37 V, so Va at most 0.37 - 65 k = 0.33425 V.
@pytest.mark.parametrize("kind, conditions, va, passes", [
    ("delay", UPPER, 0.3175, False),
    ("delay", UPPER, 0.3155, True),
    ("constraint", CONSTRAINT, 0.3355, False),
    ("constraint", CONSTRAINT, 0.3330, True),
])
def test_va_margin(kind, conditions, va, passes):
    true = AlphaPower(K=8.0, alpha=1.3, m=1.0, va=va, c=0.0 if kind == "delay" else -5.0, k=K)
    figures = made(true, conditions)
    if passes:
        assert fit_alpha_power("made point", kind, conditions, figures, VTH, K).va == pytest.approx(va, abs=VA_ATOL)
    else:
        # The delay margin is alike at every temperature, so only the constraint names -40 C.
        where = r"\(-40 C\)" if kind == "constraint" else r"\("
        with pytest.raises(FitError, match=r"made point: fitted Va" + where):
            fit_alpha_power("made point", kind, conditions, figures, VTH, K)


# BOUNDS
# Made CLK to QN figures run from about 20 ps at 0.80 V to about 300 ps at 0.35 V (25 C), on the
# alpha-power training of the CI plan. The constraints take its constraint training.
CI_UPPER = ([(supply, 25.0) for supply in (0.35, 0.40, 0.50, 0.60, 0.70, 0.80)]
            + [(supply, 85.0) for supply in (0.325, 0.40, 0.55, 0.80)] + [(0.55, -40.0), (0.55, 125.0)])
CI_CONSTRAINT = ([(supply, 25.0) for supply in (0.40, 0.50, 0.60, 0.70, 0.80)]
                 + [(0.40, 85.0), (0.80, 85.0), (0.55, -40.0), (0.55, 125.0)])
HOLD = AlphaPower(K=5.0, alpha=3.26, m=0.99, va=0.085, c=-0.3, k=K, sign=-1.0)


def ci_conditions(kind):
    return CI_CONSTRAINT if kind == "constraint" else CI_UPPER


@pytest.mark.parametrize("kind, true, message", [
    ("delay", AlphaPower(K=15.0, alpha=4.9, m=1.0, va=-0.10, c=0.0, k=K), r"Va = \S+ V on its lower bound 0 V"),
    ("slew", AlphaPower(K=0.5, alpha=5.5, m=1.0, va=0.09, c=15.0, k=K), "alpha = 5 on its upper bound 5"),
    # Only a delay that grows with the supply reaches the floor of alpha.
    ("delay", AlphaPower(K=15.0, alpha=0.05, m=1.0, va=0.22, c=3.0, k=K), r"alpha = 0.1 on its lower bound 0.1"),
    ("delay", AlphaPower(K=6.0, alpha=2.2, m=10.5, va=0.22, c=3.0, k=K), "m = 10 on its upper bound 10"),
    ("delay", AlphaPower(K=6.0, alpha=2.2, m=-10.5, va=0.22, c=3.0, k=K), "m = -10 on its lower bound -10"),
    ("constraint", AlphaPower(K=5.0, alpha=3.26, m=0.99, va=-0.10, c=-0.3, k=K, sign=-1.0),
     r"Va = \S+ V on its lower bound 0 V"),
    # 0.35 V at 25 C leaves Va at most 0.349 V, and a Va just above that makes the figure there huge.
    ("delay", AlphaPower(K=6.0, alpha=2.2, m=1.2, va=0.3495, c=3.0, k=K), "Va = 0.349 V on its upper bound 0.349 V"),
], ids=["va floor", "alpha top", "alpha floor", "m top", "m floor", "hold va floor", "va top"])
def test_fit_on_a_bound_fails_naming_it(kind, true, message):
    with pytest.raises(FitError, match=f"made point: the alpha-power fit ends on a bound: .*{message}"):
        fit_alpha_power("made point", kind, ci_conditions(kind), made(true, ci_conditions(kind)), VTH, K)


@pytest.mark.parametrize("kind, true", [
    ("delay", AlphaPower(K=10.0, alpha=4.2, m=1.0, va=0.01, c=0.0, k=K)),
    ("slew", AlphaPower(K=0.5, alpha=4.95, m=1.0, va=0.09, c=15.0, k=K)),
    ("delay", AlphaPower(K=15.0, alpha=0.15, m=1.0, va=0.22, c=3.0, k=K)),
    ("delay", AlphaPower(K=6.0, alpha=2.2, m=9.9, va=0.22, c=3.0, k=K)),
    ("delay", AlphaPower(K=6.0, alpha=2.2, m=-9.9, va=0.22, c=3.0, k=K)),
    ("constraint", HOLD),
], ids=["va floor", "alpha top", "alpha floor", "m top", "m floor", "hold"])
def test_fit_just_inside_its_bounds_passes(kind, true):
    figures = made(true, ci_conditions(kind))
    if kind != "constraint":
        assert 15.0 < figures[(0.80, 25.0)] < 35.0
    fitted = fit_alpha_power("made point", kind, ci_conditions(kind), figures, VTH, K)
    assert_recovered(fitted, true)
    assert fitted.sign == true.sign


def test_delay_offset_on_its_floor_passes():
    true = AlphaPower(K=10.0, alpha=2.0, m=1.0, va=0.22, c=0.0, k=K)
    assert fit_alpha_power("made point", "delay", CI_UPPER, made(true, CI_UPPER), VTH, K).c == pytest.approx(0.0, abs=C_ATOL)


def shifted(monkeypatch, moves):
    """Runs each start's least-squares search and then moves its result as `moves[start]` says:
    (alpha or None, active mask or None, cost or None)."""
    solve, starts = forms.least_squares, []

    def moved(*arguments, **options):
        result = solve(*arguments, **options)
        alpha, mask, cost = moves.get(len(starts), (None, None, None))
        starts.append(result)
        if alpha is not None:
            result.x = result.x.copy()
            result.x[1] = alpha
        if mask is not None:
            result.active_mask = numpy.array(mask)
        if cost is not None:
            result.cost = cost
        return result

    monkeypatch.setattr(forms, "least_squares", moved)


@pytest.mark.parametrize("gap, fails", [(0.5, True), (2.0, False)])
def test_alpha_within_the_slack_of_its_bound_ends_on_it(monkeypatch, gap, fails):
    top = ALPHA_BOUNDS[1]
    alpha = top - gap * BOUND_SLACK * (ALPHA_BOUNDS[1] - ALPHA_BOUNDS[0])
    shifted(monkeypatch, {start: (alpha, [0] * 5, None) for start in range(9)})
    if fails:
        with pytest.raises(FitError, match="alpha = 5 on its upper bound 5"):
            fit_alpha_power("made point", "delay", CI_UPPER, made(DELAY, CI_UPPER), VTH, K)
    else:
        assert fit_alpha_power("made point", "delay", CI_UPPER, made(DELAY, CI_UPPER), VTH, K).alpha == alpha


def test_active_mask_alone_marks_a_bound(monkeypatch):
    shifted(monkeypatch, {start: (None, [0, 0, 1, 0, 0], None) for start in range(9)})
    with pytest.raises(FitError, match=r"m = \S+ on its upper bound 10"):
        fit_alpha_power("made point", "delay", CI_UPPER, made(DELAY, CI_UPPER), VTH, K)


@pytest.mark.parametrize("bounded_start", [0, 8])
def test_only_the_best_start_is_judged(monkeypatch, bounded_start):
    # One start ends on alpha's top at a worse cost and is passed over, in either order.
    shifted(monkeypatch, {bounded_start: (ALPHA_BOUNDS[1], [0, 1, 0, 0, 0], 1.0)})
    fitted = fit_alpha_power("made point", "delay", CI_UPPER, made(DELAY, CI_UPPER), VTH, K)
    assert_recovered(fitted, DELAY)


@pytest.mark.parametrize("bounded_start", [0, 8])
def test_best_start_on_a_bound_fails(monkeypatch, bounded_start):
    shifted(monkeypatch, {bounded_start: (ALPHA_BOUNDS[1], [0, 1, 0, 0, 0], 0.0)})
    with pytest.raises(FitError, match="alpha = 5 on its upper bound 5"):
        fit_alpha_power("made point", "delay", CI_UPPER, made(DELAY, CI_UPPER), VTH, K)


def test_hold_of_the_other_sign_on_a_bound_is_not_judged(monkeypatch):
    # The nine starts of the positive gain come first, and each ends on alpha's top at a worse cost.
    shifted(monkeypatch, {start: (ALPHA_BOUNDS[1], [0, 1, 0, 0, 0], 1e3) for start in range(9)})
    fitted = fit_alpha_power("made hold", "constraint", CI_CONSTRAINT, made(HOLD, CI_CONSTRAINT), VTH, K)
    assert fitted.sign == -1.0
    assert_recovered(fitted, HOLD)


def test_simple_fit_on_a_bound_is_marked_not_failed():
    # Va far below Vth leaves the simple form, with Va at Vth, more temperature to take up in m.
    true = AlphaPower(K=10.0, alpha=4.2, m=-9.9, va=0.01, c=0.0, k=K)
    fit = fit_point("made delay", "delay", CI_UPPER, made(true, CI_UPPER), VTH, K)
    assert_recovered(fit.alpha_power, true)
    assert fit.alpha_power.on_bound == ()
    assert fit.simple.on_bound == ("m = -10 on its lower bound -10",)
    assert fit.simple.m == pytest.approx(-10.0)


def test_simple_fit_inside_its_bounds_is_not_marked():
    assert fit_simple("made delay", "delay", CI_UPPER, made(DELAY, CI_UPPER), VTH, K).on_bound == ()


GAIN = [(0.40, 25.0), (0.70, 25.0)]


@pytest.mark.parametrize("alpha, bound", [(5.5, "alpha = 5 on its upper bound 5"), (4.9, None),
                                          (0.05, "alpha = 0.1 on its lower bound 0.1"), (0.15, None)])
def test_gain_fit_on_a_bound_fails(alpha, bound):
    true = AlphaPower(K=0.3, alpha=alpha, m=1.0, va=0.05, c=2.0, k=K)
    figures = made(true, GAIN)
    if bound is None:
        assert fit_gain("made point", "delay", GAIN, figures, 0.05, 2.0, 1.0, K).alpha == pytest.approx(alpha, rel=1e-6)
    else:
        with pytest.raises(FitError, match=f"made point: the gain fit ends on a bound: {bound}$"):
            fit_gain("made point", "delay", GAIN, figures, 0.05, 2.0, 1.0, K)


# RANGES
@pytest.mark.parametrize("kind, supply, temperature, form", [
    ("delay", threshold_at(VTH, K, 25.0) + 0.07, 25.0, "alpha-power"),
    ("delay", threshold_at(VTH, K, 25.0) + 0.0699, 25.0, None),
    ("delay", threshold_at(VTH, K, 85.0), 85.0, "subthreshold"),
    ("delay", threshold_at(VTH, K, 85.0) + 0.0001, 85.0, None),
    ("constraint", 0.40, -40.0, "alpha-power"),
    ("constraint", 0.3999, -40.0, None),
    ("constraint", 0.20, 25.0, None),
])
def test_range_edges(kind, supply, temperature, form):
    assert feeds(kind, supply, temperature, VTH, K) == form


@pytest.mark.parametrize("condition", [(0.55,), (0.55, "hot"), (math.nan, 25.0)])
def test_garbled_condition_fails_the_plan(condition):
    with pytest.raises(PlanError, match="condition"):
        fit_point("made delay", "delay", UPPER + [condition], made(DELAY, UPPER), VTH, K)


def test_missing_training_point_fails():
    figures = made(DELAY, UPPER) | made(SUB, LOWER)
    del figures[(0.45, 25.0)]
    with pytest.raises(FitError, match="made delay: training condition 0.45 V 25 C has no figure"):
        fit_point("made delay", "delay", UPPER + LOWER, figures, VTH, K)


@pytest.mark.parametrize("kind, conditions, stray", [
    ("delay", UPPER + LOWER, (0.30, 25.0)),
    ("constraint", CONSTRAINT, (0.35, 25.0)),
])
def test_condition_feeding_neither_form_fails_the_plan(kind, conditions, stray):
    plan = conditions + [stray]
    figures = {condition: 100.0 for condition in plan}
    with pytest.raises(PlanError, match=f"{kind} plan: {stray[0]:g} V 25 C feeds neither"):
        fit_point("made point", kind, plan, figures, VTH, K)


@pytest.mark.parametrize("figure", [math.nan, -4.0, "fast"])
def test_garbled_figure_fails(figure):
    figures = made(DELAY, UPPER)
    figures[(0.55, -40.0)] = figure
    with pytest.raises(FitError, match="made delay: .*0.55 V -40 C"):
        fit_point("made delay", "delay", UPPER, figures, VTH, K)


def test_fewer_points_than_parameters_fails():
    with pytest.raises(FitError, match="made delay: 4 training points for the 5 parameters"):
        fit_point("made delay", "delay", UPPER[:4], made(DELAY, UPPER[:4]), VTH, K)
    with pytest.raises(FitError, match="made delay: 1 training points for the 2 parameters"):
        fit_point("made delay", "delay", UPPER + LOWER[:1], made(DELAY, UPPER) | made(SUB, LOWER[:1]), VTH, K)


def test_device_slope_must_be_positive():
    with pytest.raises(FitError, match="device slope k"):
        fit_point("made delay", "delay", UPPER, made(DELAY, UPPER), VTH, -K)


def test_band_is_served_by_neither_form():
    fit = fit_point("made delay", "delay", UPPER + LOWER, made(DELAY, UPPER) | made(SUB, LOWER), VTH, K)
    assert fit.value(0.275, 25.0) == pytest.approx(subthreshold(SUB, 0.275, 25.0), rel=1e-9)
    assert fit.value(0.40, 25.0) == pytest.approx(alpha_power(DELAY, 0.40, 25.0), rel=1e-9)
    with pytest.raises(FitError, match=r"made delay: no fitted form serves 0.3 V 25 C"):
        fit.value(0.30, 25.0)


# BOUNDARY AND KINK
@pytest.fixture(scope="module")
def fitted():
    return fit_point("made delay", "delay", UPPER + LOWER, made(DELAY, UPPER) | made(SUB, LOWER), VTH, K)


@pytest.mark.parametrize("temperature, crossed", [(25.0, True), (85.0, False)])
def test_kink_against_both_forms(fitted, temperature, crossed):
    kink = boundary(fitted, temperature)
    low = VTH - K * (temperature - 25.0)
    assert low <= kink.supply <= low + 0.07
    assert kink.crossed is crossed

    # Both forms and their slopes from the formulas, with the fitted parameters
    supply, step = kink.supply, 1e-7
    upper = alpha_power(fitted.alpha_power, supply, temperature)
    lower = subthreshold(fitted.subthreshold, supply, temperature)
    upper_slope = (alpha_power(fitted.alpha_power, supply + step, temperature)
                   - alpha_power(fitted.alpha_power, supply - step, temperature)) / (2 * step)
    lower_slope = (subthreshold(fitted.subthreshold, supply + step, temperature)
                   - subthreshold(fitted.subthreshold, supply - step, temperature)) / (2 * step)
    assert kink.jump == pytest.approx(upper / lower - 1.0, abs=1e-9)
    assert kink.alpha_power_slope == pytest.approx(upper_slope, rel=1e-5)
    assert kink.subthreshold_slope == pytest.approx(lower_slope, rel=1e-5)
    assert kink.slope_ratio == pytest.approx(upper_slope / lower_slope, rel=1e-5)

    # No supply of the band differs less
    grid = numpy.linspace(low, low + 0.07, 2801)
    grid = grid[grid > fitted.alpha_power.va - K * (temperature - 25.0)]
    least = min(abs(alpha_power(fitted.alpha_power, v, temperature) / subthreshold(fitted.subthreshold, v, temperature)
                    - 1.0) for v in grid)
    assert abs(kink.jump) <= least + 1e-12
    if crossed:
        assert kink.jump == pytest.approx(0.0, abs=1e-9)
    else:
        assert abs(kink.jump) > 0.01


def test_boundary_without_subthreshold_form_fails():
    fit = fit_point("made setup", "constraint", CONSTRAINT, made(DELAY, CONSTRAINT), VTH, K)
    with pytest.raises(FitError, match="made setup: no subthreshold form"):
        boundary(fit, 25.0)


# GAIN FIT ON A CI POINT
CI_POINT = Path(__file__).parent / "cases" / "scaling_hand" / "cell_fall_320ps_0p72ff.toml"
CI_NAME = "cell_fall 320 ps 0.72 fF"
LOW, HIGH = (0.40, 25.0), (0.70, 25.0)


def ci_point():
    case = tomllib.loads(CI_POINT.read_text())
    figures = {(entry["vdd_v"], entry["temp_c"]): entry["figure_ps"] for entry in case["training"]}
    assert list(figures) == [LOW, HIGH]
    return case["held"], figures


def solved(figures, va, c):
    """K and alpha through both conditions at 25 C, where the heat factor is 1."""
    (v1, t1), (v2, t2) = [(condition[0], figures[condition]) for condition in (LOW, HIGH)]
    alpha = math.log(((t1 - c) / v1) / ((t2 - c) / v2)) / math.log((v2 - va) / (v1 - va))
    return (t1 - c) * (v1 - va) ** alpha / v1, alpha


def fit_ci_point(held, figures):
    return fit_gain(CI_NAME, "delay", [LOW, HIGH], figures, held["va_v"], held["c_ps"], held["m"], held["k_v_per_k"])


def test_gain_fit_matches_the_closed_form_on_a_ci_point():
    held, figures = ci_point()
    gain, alpha = solved(figures, held["va_v"], held["c_ps"])
    fitted = fit_ci_point(held, figures)
    assert fitted.alpha == pytest.approx(alpha, rel=1e-6)
    assert fitted.K == pytest.approx(gain, rel=1e-6)


def test_gain_fit_catches_a_swapped_or_missing_condition():
    held, figures = ci_point()
    _, alpha = solved(figures, held["va_v"], held["c_ps"])
    # Swapped, the delay grows with the supply, so the fit ends on the floor of alpha.
    with pytest.raises(FitError, match=f"{CI_NAME}: the gain fit ends on a bound: alpha = 0.1 on its lower bound"):
        fit_ci_point(held, {LOW: figures[HIGH], HIGH: figures[LOW]})
    assert fit_ci_point(held, figures).alpha == pytest.approx(alpha, rel=1e-6)

    del figures[HIGH]
    with pytest.raises(FitError, match=f"{CI_NAME}: training condition 0.7 V 25 C has no figure"):
        fit_ci_point(held, figures)
