import math
from dataclasses import dataclass, field, replace

from .. import kit
from ..measure import device
from ..spice.pool import run_jobs

DEVICES = ("nmos_rvt", "pmos_rvt")
TEMPERATURES = (-40.0, 25.0, 85.0, 125.0)     # C
REFERENCE = 25.0                               # C, temperature of Vth
CURRENT_TOLERANCE = 0.01                       # of the criterion, at the operating point


class ThresholdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    corner: str
    criteria: dict                # device: drain current at the threshold (A)
    thresholds: dict              # device: {temperature (C): threshold magnitude (V)}
    slopes: dict                  # device: fall of the threshold with temperature (V/K)
    vth: float                    # V at 25 C
    k: float                      # V/K
    currents: dict = field(default_factory=dict)   # device: drain current at its 25 C threshold (A)

    def at(self, temperature):
        """Vth(T) in V at `temperature` in C."""
        return self.vth - self.k * (temperature - REFERENCE)


# ONE SWEEP
def crossing(sweep, criterion, name, temperature):
    """Gate voltage where the drain current of a sweep crosses `criterion`, interpolated in log(current)."""
    where = f"{name} at {temperature:g} C"
    try:
        gate = [float(value) for value in sweep["gate"]]
        current = [float(value) for value in sweep["current"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ThresholdError(f"{where}: garbled sweep ({error!r})") from None
    if len(gate) != len(current) or len(gate) < 2:
        raise ThresholdError(f"{where}: garbled sweep of {len(gate)} gate voltages and {len(current)} currents")
    for index, (voltage, value) in enumerate(zip(gate, current)):
        if not (math.isfinite(voltage) and math.isfinite(value)):
            raise ThresholdError(f"{where}: non-finite point {index} (gate {voltage} V, current {value} A)")
    if any(later <= earlier for earlier, later in zip(gate, gate[1:])):
        raise ThresholdError(f"{where}: gate voltages do not rise through the sweep")

    crossings = [index for index in range(1, len(current))
                 if (current[index - 1] < criterion) != (current[index] < criterion)]
    if not crossings:
        raise ThresholdError(f"{where}: drain current never crosses {criterion:.4g} A from {gate[0]:g} to "
                             f"{gate[-1]:g} V (it runs from {current[0]:.4g} to {current[-1]:.4g} A)")
    if len(crossings) > 1:
        raise ThresholdError(f"{where}: drain current crosses {criterion:.4g} A {len(crossings)} times, at gate "
                             + ", ".join(f"{gate[index]:g}" for index in crossings) + " V")

    # The point on each side of the bracket must continue the rise too.
    index = crossings[0]
    for later in range(max(1, index - 1), min(len(current), index + 2)):
        if current[later] <= current[later - 1] or current[later - 1] <= 0:
            raise ThresholdError(f"{where}: drain current does not rise with the gate voltage near the crossing "
                                 f"({current[later - 1]:.4g} A at {gate[later - 1]:g} V, "
                                 f"{current[later]:.4g} A at {gate[later]:g} V)")

    low, high = math.log(current[index - 1]), math.log(current[index])
    share = (math.log(criterion) - low) / (high - low)
    return gate[index - 1] + share * (gate[index] - gate[index - 1])


# FLAVOUR AND CORNER
def slope(by_temperature):
    """Negated least-squares slope of threshold against temperature, in V/K."""
    temperatures = sorted(by_temperature)
    mean_temperature = sum(temperatures) / len(temperatures)
    mean_threshold = sum(by_temperature[value] for value in temperatures) / len(temperatures)
    spread = sum((value - mean_temperature) ** 2 for value in temperatures)
    product = sum((value - mean_temperature) * (by_temperature[value] - mean_threshold) for value in temperatures)
    return -product / spread


def from_sweeps(sweeps, criteria, corner="tt"):
    """Thresholds from sweeps[device][temperature] = {"gate": [...], "current": [...]}, in magnitudes."""
    thresholds, slopes = {}, {}
    for name in DEVICES:
        if name not in criteria:
            raise ThresholdError(f"{name}: no current criterion")
        by_temperature = {float(temperature): sweep for temperature, sweep in sweeps.get(name, {}).items()}
        for temperature in TEMPERATURES:
            if temperature not in by_temperature:
                raise ThresholdError(f"{name}: no sweep at {temperature:g} C")
        for temperature in by_temperature:
            if temperature not in TEMPERATURES:
                raise ThresholdError(f"{name}: sweep at {temperature:g} C, which is none of "
                                     + ", ".join(f"{value:g}" for value in TEMPERATURES) + " C")
        thresholds[name] = {temperature: crossing(by_temperature[temperature], criteria[name], name, temperature)
                            for temperature in TEMPERATURES}

        slopes[name] = slope(thresholds[name])
        if slopes[name] <= 0:
            listed = ", ".join(f"{value:.4f} V at {temperature:g} C" for temperature, value in thresholds[name].items())
            raise ThresholdError(f"{name}: threshold does not fall with temperature "
                                 f"(k {slopes[name] * 1e3:.4g} mV/K from {listed})")

    vth = sum(thresholds[name][REFERENCE] for name in DEVICES) / len(DEVICES)
    k = sum(slopes.values()) / len(DEVICES)
    return Thresholds(corner, {name: criteria[name] for name in DEVICES}, thresholds, slopes, vth, k)


def confirm(result, currents):
    """The result with the drain currents of the 25 C operating points, each within 1% of its criterion."""
    for name in DEVICES:
        gate = result.thresholds[name][REFERENCE]
        if name not in currents:
            raise ThresholdError(f"{name} at {REFERENCE:g} C: no operating point at its threshold {gate:.4f} V")
        current, criterion = currents[name], result.criteria[name]
        error = current / criterion - 1 if math.isfinite(current) else math.inf
        if not abs(error) <= CURRENT_TOLERANCE:
            raise ThresholdError(f"{name} at {REFERENCE:g} C: drain current {current:.4g} A at its threshold "
                                 f"{gate:.4f} V is {error:+.2%} off the criterion {criterion:.4g} A, "
                                 f"beyond {CURRENT_TOLERANCE:.0%}")
    return replace(result, currents={name: currents[name] for name in DEVICES})


# RUNS
def extract(workers=1, corner="tt"):
    """Sweeps both devices at every temperature on the corner's models and checks the 25 C thresholds
    with an operating point each."""
    corner = kit.corner(corner)
    text = corner.models.read_text()
    cards = {name: device.model_card(text, name) for name in DEVICES}
    criteria = {name: device.criterion(card) for name, card in cards.items()}

    plan = [(name, temperature) for name in DEVICES for temperature in TEMPERATURES]
    jobs = [device.sweep_job(name, corner, cards[name], temperature) for name, temperature in plan]
    sweeps = {}
    for (name, temperature), outcome in zip(plan, run_jobs(jobs, workers, "device sweeps")):
        if outcome.failure:
            raise ThresholdError(f"{name} at {temperature:g} C: sweep failed: {outcome.failure}")
        sweeps.setdefault(name, {})[temperature] = outcome.figures
    result = from_sweeps(sweeps, criteria, corner.name)

    jobs = [device.operating_point_job(name, corner, cards[name], REFERENCE, result.thresholds[name][REFERENCE])
            for name in DEVICES]
    currents = {}
    for name, outcome in zip(DEVICES, run_jobs(jobs, workers, "device operating points")):
        if outcome.failure:
            raise ThresholdError(f"{name} at {REFERENCE:g} C: operating point failed: {outcome.failure}")
        currents[name] = outcome.figures["current"]
    return confirm(result, currents)
