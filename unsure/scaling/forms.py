import math
from dataclasses import dataclass, field

import numpy
from scipy.optimize import brentq, least_squares, minimize_scalar

KINDS = ("delay", "slew", "constraint")
ROOM_KELVIN = 298.15
ZERO_CELSIUS = 273.15
REFERENCE_CELSIUS = 25.0      # temperature of Vth and Va
BAND_V = 0.07                 # alpha-power range starts this far above Vth(T)
MARGIN_V = 0.03               # least gap from Va(T) to the lowest served supply
CONSTRAINT_LOWEST_V = 0.40
SPAN_CELSIUS = (-40.0, 125.0)
EDGE_V = 1e-9                 # slack on a range edge
EDGE_CELSIUS = 1e-9           # and on a temperature

ALPHA_POWER_PARAMETERS = 5
SIMPLE_PARAMETERS = 3
SUBTHRESHOLD_PARAMETERS = 2

START_ALPHAS = (1.0, 1.5, 2.0)
START_VA_OFFSETS = (-0.10, -0.05, 0.0)    # V from Vth
ALPHA_BOUNDS = (0.1, 5.0)
M_BOUNDS = (-10.0, 10.0)
VA_FLOOR = 0.0
VA_CLEARANCE = 0.001          # V below the lowest training supply, keeps the form finite
BOUND_SLACK = 1e-6            # of a bound's span; a parameter this near a bound ends on it
BAND_STEPS = 700

# Only alpha, m and Va are judged on their bounds. The floor c = 0 of a delay or slew is physical,
# and K and a constraint's c are free.
PARAMETER_NAMES = ("K", "alpha", "m", "Va", "c")
JUDGED = frozenset({"alpha", "m", "Va"})
UNITS = {"Va": " V"}


class PlanError(ValueError):
    pass


class FitError(ValueError):
    pass


def kelvin(temperature):
    return temperature + ZERO_CELSIUS


def threshold_at(vth, k, temperature):
    return vth - k * (temperature - REFERENCE_CELSIUS)


def _condition(condition):
    supply, temperature = condition
    return f"{supply:g} V {temperature:g} C"


# FORMS
@dataclass(frozen=True)
class AlphaPower:
    K: float
    alpha: float
    m: float
    va: float                 # V at 25 C
    c: float                  # ps
    k: float                  # V/K, the device slope
    sign: float = 1.0         # -1 for a constraint that falls as the supply falls
    on_bound: tuple = ()      # parameters of the simple fit that ended on a bound, as text

    def threshold(self, temperature):
        return threshold_at(self.va, self.k, temperature)

    def _overdrive(self, supply, temperature):
        overdrive = supply - self.threshold(temperature)
        if not overdrive > 0:
            raise FitError(f"alpha-power form is undefined at {_condition((supply, temperature))}, "
                           f"at or below Va(T) = {self.threshold(temperature):.4f} V")
        return overdrive

    def value(self, supply, temperature):
        overdrive = self._overdrive(supply, temperature)
        heat = (kelvin(temperature) / ROOM_KELVIN) ** self.m
        return self.c + self.sign * self.K * supply / overdrive ** self.alpha * heat

    def slope(self, supply, temperature):
        overdrive = self._overdrive(supply, temperature)
        heat = (kelvin(temperature) / ROOM_KELVIN) ** self.m
        return self.sign * self.K * heat * overdrive ** (-self.alpha - 1.0) * (overdrive - self.alpha * supply)


@dataclass(frozen=True)
class Subthreshold:
    A: float
    b: float                  # 1/V at 25 C
    vth: float
    k: float

    def value(self, supply, temperature):
        exponent = self.b * ROOM_KELVIN / kelvin(temperature) * (supply - threshold_at(self.vth, self.k, temperature))
        return self.A * supply * math.exp(exponent)

    def slope(self, supply, temperature):
        return self.value(supply, temperature) * (1.0 / supply + self.b * ROOM_KELVIN / kelvin(temperature))


# RANGES
def _check_device(vth, k):
    if not (math.isfinite(vth) and vth > 0):
        raise FitError(f"device threshold {vth!r} is not a positive number")
    if not (math.isfinite(k) and k > 0):
        raise FitError(f"device slope k {k!r} V/K must be a positive number")


def _check_kind(kind):
    if kind not in KINDS:
        raise FitError(f"kind {kind!r} is none of {', '.join(KINDS)}")


def lowest_served(kind, temperature, vth, k):
    lowest = threshold_at(vth, k, temperature) + BAND_V
    return max(lowest, CONSTRAINT_LOWEST_V) if kind == "constraint" else lowest


def feeds(kind, supply, temperature, vth, k):
    """The form a condition feeds: "alpha-power", "subthreshold" or None."""
    if supply >= lowest_served(kind, temperature, vth, k) - EDGE_V:
        return "alpha-power"
    if kind != "constraint" and supply <= threshold_at(vth, k, temperature) + EDGE_V:
        return "subthreshold"
    return None


def split(plan, kind, vth, k):
    """Training conditions of a plan sorted into (alpha-power, subthreshold)."""
    _check_kind(kind)
    _check_device(vth, k)
    seen, upper, lower, stray = set(), [], [], []
    for condition in plan:
        try:
            supply, temperature = (float(value) for value in condition)
        except (TypeError, ValueError):
            raise PlanError(f"condition {condition!r} is not a supply and a temperature") from None
        if not (math.isfinite(supply) and math.isfinite(temperature)):
            raise PlanError(f"condition {condition!r} is not a finite supply and temperature")
        if condition in seen:
            raise PlanError(f"condition {_condition(condition)} is planned twice")
        seen.add(condition)
        form = feeds(kind, supply, temperature, vth, k)
        {"alpha-power": upper, "subthreshold": lower, None: stray}[form].append(condition)
    if stray:
        # Subthreshold constraints are not built, so a constraint below its lowest supply feeds nothing.
        names = ", ".join(_condition(condition) for condition in stray)
        raise PlanError(f"{kind} plan: {names} feeds neither the alpha-power nor the subthreshold form")
    return upper, lower


# FITS
def _figures(name, kind, conditions, figures, positive):
    values = []
    for condition in conditions:
        if condition not in figures:
            raise FitError(f"{name}: training condition {_condition(condition)} has no figure")
        try:
            value = float(figures[condition])
        except (TypeError, ValueError):
            raise FitError(f"{name}: figure {figures[condition]!r} at {_condition(condition)} "
                           "is not a number") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise FitError(f"{name}: {kind} figure {value} ps at {_condition(condition)} cannot be fitted")
        values.append(value)
    return numpy.array(values)


def _enough(name, form, conditions, parameters):
    if len(conditions) < parameters:
        raise FitError(f"{name}: {len(conditions)} training points for the {parameters} parameters "
                       f"of the {form} form")


def _bounds_reached(result, names, lower, upper):
    """Each judged parameter of a least-squares result that ended on a bound of its search, as text
    with its value and the bound."""
    reached = []
    for index, name in enumerate(names):
        if name not in JUDGED:
            continue
        value, unit = float(result.x[index]), UNITS.get(name, "")
        slack = BOUND_SLACK * (upper[index] - lower[index])
        for side, bound, mark in (("lower", lower[index], -1), ("upper", upper[index], 1)):
            if result.active_mask[index] == mark or abs(value - bound) <= slack:
                reached.append(f"{name} = {value:.6g}{unit} on its {side} bound {bound:.6g}{unit}")
    return reached


def _alpha_power_solve(kind, supply, temperature, figure, k, starts, va_bounds, va_fixed=None, sign=1.0):
    """Best least-squares alpha-power fit over the starts, as (cost, parameters, bounds reached) or
    None. `sign` is the sign of the supply-dependent term."""
    relative = kind != "constraint"
    ratio = numpy.log(kelvin(temperature) / ROOM_KELVIN)
    shift = k * (temperature - REFERENCE_CELSIUS)
    scale = 1.0 / figure if relative else numpy.ones_like(figure)
    free = va_fixed is None

    def unpack(x):
        log_gain, alpha, m = x[:3]
        va = x[3] if free else va_fixed
        c = x[4] if free else 0.0
        return log_gain, alpha, m, va, c

    def parts(x):
        log_gain, alpha, m, va, c = unpack(x)
        overdrive = supply - va + shift
        shape = sign * numpy.exp(log_gain - alpha * numpy.log(overdrive) + m * ratio) * supply
        return alpha, overdrive, shape, c

    def residual(x):
        _, _, shape, c = parts(x)
        return (c + shape) * scale - (1.0 if relative else figure * scale)

    def jacobian(x):
        alpha, overdrive, shape, _ = parts(x)
        columns = [shape, -shape * numpy.log(overdrive), shape * ratio]
        if free:
            columns += [shape * alpha / overdrive, numpy.ones_like(shape)]
        return numpy.column_stack(columns) * scale[:, None]

    c_low = -numpy.inf if kind == "constraint" else 0.0
    lower = [-numpy.inf, ALPHA_BOUNDS[0], M_BOUNDS[0]] + ([va_bounds[0], c_low] if free else [])
    upper = [numpy.inf, ALPHA_BOUNDS[1], M_BOUNDS[1]] + ([va_bounds[1], numpy.inf] if free else [])

    names = PARAMETER_NAMES if free else PARAMETER_NAMES[:3]
    best = None
    for alpha, va in starts:
        overdrive = supply - va + shift
        shape = supply / overdrive ** alpha
        gain, offset = _linear_start(shape, sign * figure, scale, free and kind == "constraint", free)
        offset *= sign
        x0 = [math.log(gain), alpha, 0.0] + ([va, offset] if free else [])
        result = least_squares(residual, x0, jac=jacobian, bounds=(lower, upper), method="trf",
                               x_scale="jac", ftol=1e-14, xtol=1e-14, gtol=1e-14, max_nfev=5000)
        if result.status <= 0 or not numpy.all(numpy.isfinite(result.fun)):
            continue
        if best is None or result.cost < best[0]:
            best = (result.cost, unpack(result.x), _bounds_reached(result, names, lower, upper))
    return best


def _linear_start(shape, figure, scale, signed, offset):
    """Gain and offset for a start, from the figures at the start's alpha and Va."""
    if offset:
        columns = numpy.column_stack([shape * scale, scale])
        (gain, constant), *_ = numpy.linalg.lstsq(columns, figure * scale, rcond=None)
        if gain > 0 and (signed or constant >= 0):
            return gain, constant
    gain = float(numpy.dot(shape * scale, figure * scale) / numpy.dot(shape * scale, shape * scale))
    tiny = 1e-6 * float(numpy.median(numpy.abs(figure) / shape)) or 1e-12
    return max(gain, tiny), 0.0


def check_margin(name, kind, form, vth, k):
    """Raise where Va(T) lies less than the margin below the lowest served supply from -40 to 125 C."""
    # Va(T) and the lowest served supply are both linear in T, so the span's ends hold the worst.
    worst = None
    for temperature in SPAN_CELSIUS:
        limit = lowest_served(kind, temperature, vth, k) - MARGIN_V
        excess = form.threshold(temperature) - limit
        if excess > 0 and (worst is None or excess > worst[0]):
            worst = (excess, temperature, limit)
    if worst:
        excess, temperature, limit = worst
        raise FitError(f"{name}: fitted Va({temperature:g} C) = {form.threshold(temperature):.4f} V lies "
                       f"above {limit:.4f} V, {MARGIN_V:g} V below the lowest supply the {kind} form serves")


def fit_alpha_power(name, kind, conditions, figures, vth, k):
    _check_kind(kind)
    _check_device(vth, k)
    _enough(name, "alpha-power", conditions, ALPHA_POWER_PARAMETERS)
    figure = _figures(name, kind, conditions, figures, positive=kind != "constraint")
    supply = numpy.array([condition[0] for condition in conditions])
    temperature = numpy.array([condition[1] for condition in conditions])

    va_top = float(numpy.min(supply + k * (temperature - REFERENCE_CELSIUS))) - VA_CLEARANCE
    if va_top <= VA_FLOOR:
        raise FitError(f"{name}: training supplies leave no room for Va")
    starts = [(alpha, min(max(vth + offset, VA_FLOOR), va_top - 0.005))
              for alpha in START_ALPHAS for offset in START_VA_OFFSETS]
    # A hold can grow more negative as the supply falls, so a constraint's gain takes either sign.
    best, chosen = None, None
    for sign in ((1.0, -1.0) if kind == "constraint" else (1.0,)):
        found = _alpha_power_solve(kind, supply, temperature, figure, k, starts, (VA_FLOOR, va_top), sign=sign)
        if found is not None and (best is None or found[0] < best[0]):
            best, chosen = found, sign
    if best is None:
        raise FitError(f"{name}: no start of the alpha-power fit converged")

    # Only the best start of both signs is judged. A fit that ends on a bound fails its point,
    # because the other parameters then take up what the bound holds back.
    _, (log_gain, alpha, m, va, c), reached = best
    if reached:
        raise FitError(f"{name}: the alpha-power fit ends on a bound: {'; '.join(reached)}")
    form = AlphaPower(math.exp(log_gain), float(alpha), float(m), float(va), float(c), k, chosen)
    check_margin(name, kind, form, vth, k)
    return form


def fit_simple(name, kind, conditions, figures, vth, k):
    """The alpha-power form with c = 0 and Va at the device threshold."""
    _check_kind(kind)
    _check_device(vth, k)
    _enough(name, "simple", conditions, SIMPLE_PARAMETERS)
    figure = _figures(name, kind, conditions, figures, positive=kind != "constraint")
    supply = numpy.array([condition[0] for condition in conditions])
    temperature = numpy.array([condition[1] for condition in conditions])

    starts = [(alpha, vth) for alpha in START_ALPHAS]
    best = _alpha_power_solve(kind, supply, temperature, figure, k, starts, None, va_fixed=vth)
    if best is None:
        raise FitError(f"{name}: no start of the simple fit converged")
    # The simple form is only compared, so a bound is carried with it rather than failing the point.
    _, (log_gain, alpha, m, _, _), reached = best
    return AlphaPower(math.exp(log_gain), float(alpha), float(m), vth, 0.0, k, on_bound=tuple(reached))


def fit_gain(name, kind, conditions, figures, va, c, m, k):
    """K and alpha of the alpha-power form with Va, c and m held."""
    _check_kind(kind)
    for label, value in (("Va", va), ("c", c), ("m", m)):
        if not math.isfinite(value):
            raise FitError(f"{name}: held {label} {value!r} is not a number")
    if not (math.isfinite(k) and k > 0):
        raise FitError(f"device slope k {k!r} V/K must be a positive number")
    _enough(name, "alpha-power gain", conditions, 2)
    figure = _figures(name, kind, conditions, figures, positive=kind != "constraint")
    supply = numpy.array([condition[0] for condition in conditions])
    temperature = numpy.array([condition[1] for condition in conditions])

    overdrive = supply - threshold_at(va, k, temperature)
    if not numpy.all(overdrive > 0):
        raise FitError(f"{name}: held Va = {va:.4f} V leaves a training supply at or below Va(T)")
    relative = kind != "constraint"
    heat = (kelvin(temperature) / ROOM_KELVIN) ** m
    scale = 1.0 / figure if relative else numpy.ones_like(figure)
    target = numpy.ones_like(figure) if relative else figure

    def shape(x):
        log_gain, alpha = x
        return numpy.exp(log_gain - alpha * numpy.log(overdrive)) * supply * heat

    def residual(x):
        return (c + shape(x)) * scale - target

    def jacobian(x):
        values = shape(x)
        return numpy.column_stack([values, -values * numpy.log(overdrive)]) * scale[:, None]

    lower, upper = [-numpy.inf, ALPHA_BOUNDS[0]], [numpy.inf, ALPHA_BOUNDS[1]]
    best = None
    for alpha in START_ALPHAS:
        gain, _ = _linear_start(supply * heat / overdrive ** alpha, figure - c, scale, False, False)
        result = least_squares(residual, [math.log(gain), alpha], jac=jacobian, bounds=(lower, upper), method="trf",
                               x_scale="jac", ftol=1e-14, xtol=1e-14, gtol=1e-14, max_nfev=5000)
        if result.status <= 0 or not numpy.all(numpy.isfinite(result.fun)):
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise FitError(f"{name}: no start of the gain fit converged")
    reached = _bounds_reached(best, PARAMETER_NAMES[:2], lower, upper)
    if reached:
        raise FitError(f"{name}: the gain fit ends on a bound: {'; '.join(reached)}")
    log_gain, alpha = best.x
    return AlphaPower(math.exp(log_gain), float(alpha), float(m), float(va), float(c), k)


def fit_subthreshold(name, conditions, figures, vth, k):
    _check_device(vth, k)
    _enough(name, "subthreshold", conditions, SUBTHRESHOLD_PARAMETERS)
    figure = _figures(name, "subthreshold", conditions, figures, positive=True)
    supply = numpy.array([condition[0] for condition in conditions])
    temperature = numpy.array([condition[1] for condition in conditions])

    # ln(t / Vdd) = ln A + b x is linear, so the log fit needs no start.
    x = ROOM_KELVIN / kelvin(temperature) * (supply - threshold_at(vth, k, temperature))
    columns = numpy.column_stack([numpy.ones_like(x), x])
    (log_a, b), _, rank, _ = numpy.linalg.lstsq(columns, numpy.log(figure / supply), rcond=None)
    if rank < SUBTHRESHOLD_PARAMETERS:
        raise FitError(f"{name}: subthreshold training points do not fix both A and b")
    if not b < 0:
        raise FitError(f"{name}: subthreshold slope b = {b:.4g} 1/V must be negative")
    return Subthreshold(math.exp(log_a), float(b), vth, k)


# POINT
@dataclass
class PointFit:
    name: str
    kind: str
    vth: float
    k: float
    alpha_power: AlphaPower
    simple: AlphaPower
    subthreshold: Subthreshold | None
    residuals: dict = field(default_factory=dict)   # condition -> t_fit / t - 1, or ps for constraints

    def form(self, supply, temperature):
        served = feeds(self.kind, supply, temperature, self.vth, self.k)
        if served == "alpha-power":
            return self.alpha_power
        if served == "subthreshold" and self.subthreshold is not None:
            return self.subthreshold
        raise FitError(f"{self.name}: no fitted form serves {_condition((supply, temperature))}")

    def value(self, supply, temperature):
        return self.form(supply, temperature).value(supply, temperature)


def fit_point(name, kind, plan, figures, vth, k):
    """Every form of one table point from its figures (ps) at the plan's conditions."""
    upper, lower = split(plan, kind, vth, k)
    missing = [condition for condition in plan if condition not in figures]
    if missing:
        names = ", ".join(_condition(condition) for condition in missing)
        raise FitError(f"{name}: training condition {names} has no figure")

    alpha_power = fit_alpha_power(name, kind, upper, figures, vth, k)
    simple = fit_simple(name, kind, upper, figures, vth, k)
    subthreshold = fit_subthreshold(name, lower, figures, vth, k) if lower else None

    fit = PointFit(name, kind, vth, k, alpha_power, simple, subthreshold)
    for condition in plan:
        predicted = fit.value(*condition)
        figure = float(figures[condition])
        fit.residuals[condition] = predicted - figure if kind == "constraint" else predicted / figure - 1.0
    return fit


# BOUNDARY
@dataclass(frozen=True)
class Kink:
    temperature: float
    supply: float             # V, the boundary
    jump: float               # alpha-power over subthreshold value, less one
    alpha_power_slope: float  # ps/V
    subthreshold_slope: float # ps/V
    slope_ratio: float        # alpha-power slope over subthreshold slope
    crossed: bool


def boundary(fit, temperature):
    """Supply of least relative difference between the two forms within the band, with the kink there."""
    if fit.subthreshold is None:
        raise FitError(f"{fit.name}: no subthreshold form, so no boundary")
    upper_form, lower_form = fit.alpha_power, fit.subthreshold
    low = threshold_at(fit.vth, fit.k, temperature)
    high = low + BAND_V

    def difference(supply):
        try:
            upper = upper_form.value(supply, temperature)
        except FitError:
            return math.inf     # alpha-power form undefined at or below Va(T)
        return upper / lower_form.value(supply, temperature) - 1.0

    grid = numpy.linspace(low, high, BAND_STEPS + 1)
    differences = numpy.array([difference(supply) for supply in grid])
    defined = numpy.isfinite(differences)
    if not defined.any():
        raise FitError(f"{fit.name}: the alpha-power form is undefined across the band at {temperature:g} C")

    # The lowest crossing if the forms cross, else the least difference.
    supply = None
    for index in numpy.flatnonzero(defined):
        if differences[index] == 0.0:
            supply = float(grid[index])
        elif index < BAND_STEPS and defined[index + 1] and differences[index] * differences[index + 1] < 0:
            supply = brentq(difference, grid[index], grid[index + 1], xtol=1e-12)
        if supply is not None:
            break
    crossed = supply is not None

    if not crossed:
        index = int(numpy.argmin(numpy.abs(differences)))
        supply = float(grid[index])
        start = grid[index - 1] if index > 0 and defined[index - 1] else grid[index]
        stop = grid[min(index + 1, BAND_STEPS)]
        if stop > start:
            refined = minimize_scalar(lambda v: abs(difference(v)), bounds=(start, stop), method="bounded",
                                      options={"xatol": 1e-12})
            if abs(difference(refined.x)) < abs(difference(supply)):
                supply = float(refined.x)

    upper_slope = upper_form.slope(supply, temperature)
    lower_slope = lower_form.slope(supply, temperature)
    return Kink(temperature, float(supply), difference(supply), upper_slope, lower_slope,
                upper_slope / lower_slope, crossed)
