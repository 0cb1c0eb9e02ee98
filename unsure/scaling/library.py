import math
import numbers
from pathlib import Path

import numpy
from liberty.types import Group

from .. import kit
from ..liberty import write
from ..liberty.tables import Table
from . import plan as planning
from .forms import EDGE_CELSIUS, EDGE_V, SPAN_CELSIUS, FitError, PlanError, feeds, lowest_served, split

EXTRAPOLATED = "extrapolated"
STATUSES = (None, EXTRAPOLATED)
TIME_SCALE = 1e-12            # grid and fits are in ps
CAP_SCALE = 1e-15             # and loads in fF


class ScaledError(ValueError):
    pass


class RefusedError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ScaledError(f"{what} {value!r} is not a number")
    return float(value)


def _supply(value):
    supply = _number(value, "supply")
    if supply <= 0:
        raise ScaledError(f"supply {supply:g} V is not positive")
    return supply


def _temperature(value):
    temperature = _number(value, "temperature")
    if temperature <= -273.15:
        raise ScaledError(f"temperature {temperature:g} C is below absolute zero")
    return temperature


def _written(value):
    value = float(f"{value:.6g}")
    return int(value) if value.is_integer() else value


def _label(value):
    return ("M" if value < 0 else "") + f"{abs(value):g}".replace(".", "P")


def conditions_name(supply, temperature):
    """Operating conditions named as in the kit headers, PVT_0P45V_25C for 0.45 V and 25 C."""
    return f"PVT_{_label(_supply(supply))}V_{_label(_temperature(temperature))}C"


# MARKING
def condition_status(kind, supply, temperature, training, vth, k, measured=None, cell=None):
    """None where the condition is served from inside the training range of its form, "extrapolated"
    where it is not. A condition that no form serves raises RefusedError."""
    supply, temperature = _supply(supply), _temperature(temperature)
    if not training:
        raise ScaledError("no training conditions")
    upper, lower = split(training, kind, vth, k)
    name = planning.condition_name((supply, temperature))
    form = feeds(kind, supply, temperature, vth, k)

    if form is None:
        if kind == "constraint":
            edge = lowest_served(kind, temperature, vth, k)
            text = (f"{name} lies below {edge:.4f} V, the lowest supply of the constraint form at "
                    f"{temperature:g} C, and no subthreshold constraint is built")
        else:
            low, high = planning.band_edges(temperature, vth, k)
            text = (f"{name} lies in the band from {low:.4f} to {high:.4f} V at {temperature:g} C, "
                    "where neither the alpha-power nor the subthreshold form serves")
        raise RefusedError(text + (f". Measured in the band: {measured}" if measured else ""))

    if form == "subthreshold" and cell and cell.removesuffix(kit.CELL_SUFFIX) in planning.SUBTHRESHOLD_REFUSED:
        low, high = planning.band_edges(temperature, vth, k)
        raise RefusedError(f"{name} lies in the refused range of {cell} below {high:.4f} V at {temperature:g} C "
                           f"(subthreshold form up to {low:.4f} V)"
                           + (f". Measured there: {measured}" if measured else ""))

    trained = [(float(entry[0]), float(entry[1])) for entry in (upper if form == "alpha-power" else lower)]
    if not trained:
        raise RefusedError(f"{name} needs the {form} form, which has no training condition")
    return None if _inside(supply, temperature, trained) else EXTRAPOLATED


def _inside(supply, temperature, trained):
    """Whether the supply lies within the training supplies at the nearest training temperature at or
    below the condition and at the nearest at or above it."""
    if not SPAN_CELSIUS[0] - EDGE_CELSIUS <= temperature <= SPAN_CELSIUS[1] + EDGE_CELSIUS:
        return False
    supplies = {}
    for entry_supply, entry_temperature in trained:
        supplies.setdefault(entry_temperature, []).append(entry_supply)
    below = [entry for entry in supplies if entry <= temperature + EDGE_CELSIUS]
    above = [entry for entry in supplies if entry >= temperature - EDGE_CELSIUS]
    if not below or not above:
        return False
    return all(min(supplies[side]) - EDGE_V <= supply <= max(supplies[side]) + EDGE_V
               for side in (max(below), min(above)))


def _status(status):
    if status not in STATUSES:
        raise ScaledError(f"status {status!r} is neither None nor {EXTRAPOLATED!r}")
    return status


def scaled_comment(supply, temperature, status, run=None):
    supply, temperature = _supply(supply), _temperature(temperature)
    comment = (f"Scaled by UNSURE from fits to ngspice runs with the tt models, at {supply:g} V and "
               f"{temperature:g} C ({conditions_name(supply, temperature)})")
    if _status(status):
        comment += ", extrapolated beyond the training range of the fitted form"
    return comment + (f", {run}" if run else "")


# HEADER
def _check_shipped(shipped_tt):
    where = shipped_tt.path.name
    tt = kit.corner("tt")
    if abs(shipped_tt.nom_voltage - tt.vdd) > 1e-9 or abs(shipped_tt.nom_temperature - tt.temp) > 1e-9:
        raise ScaledError(f"{where}: header states {shipped_tt.nom_voltage:g} V and "
                          f"{shipped_tt.nom_temperature:g} C, not the tt corner's {tt.vdd:g} V and {tt.temp:g} C")
    for scale, expected, unit in ((shipped_tt.time_scale, TIME_SCALE, "time"),
                                  (shipped_tt.cap_scale, CAP_SCALE, "capacitive load")):
        if not math.isclose(scale, expected, rel_tol=1e-9):
            raise ScaledError(f"{where}: {unit} unit is {scale:g}, not {expected:g}")


def _replace(group, key, value, where):
    found = [attribute for attribute in group.attributes if attribute.name == key]
    if not found:
        raise ScaledError(f"{where}: {group.group_name} has no {key}")
    for attribute in found:
        attribute.value = value


def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def scaled_header(name, shipped_tt, supply, temperature, comment):
    """The tt header with the condition's own supply and temperature wherever a header states them."""
    supply, temperature = _supply(supply), _temperature(temperature)
    where = shipped_tt.path.name
    _check_shipped(shipped_tt)
    library = write.header(name, shipped_tt, comment)
    voltage, heat, conditions = _written(supply), _written(temperature), conditions_name(supply, temperature)

    # NOMINAL CONDITIONS
    _replace(library, "nom_voltage", voltage, where)
    _replace(library, "nom_temperature", heat, where)

    # SUPPLY MAP
    rails = [attribute for attribute in library.attributes if attribute.name == "voltage_map"
             and isinstance(attribute.value, list) and attribute.value and _text(attribute.value[0]) == "VDD"]
    if len(rails) != 1:
        raise ScaledError(f"{where}: {len(rails)} VDD entries in voltage_map, not one")
    if len(rails[0].value) != 2:
        raise ScaledError(f"{where}: voltage_map entry {rails[0].value!r} is not a rail and a supply")
    rails[0].value = [rails[0].value[0], voltage]

    # OPERATING CONDITIONS
    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise ScaledError(f"{where}: {len(groups)} operating_conditions groups, not one")
    groups[0].args = [conditions]
    groups[0]["voltage"] = voltage
    groups[0]["temperature"] = heat
    library["default_operating_conditions"] = conditions

    # SIGNAL LEVELS
    for kind, keys in (("input_voltage", ("vih", "vimax")), ("output_voltage", ("voh", "vomax"))):
        groups = library.get_groups(kind)
        if not groups:
            raise ScaledError(f"{where}: no {kind} group")
        for group in groups:
            for key in keys:
                _replace(group, key, voltage, where)
    return library


# CELL
def _grid(grid):
    try:
        transitions, loads = grid
    except (TypeError, ValueError):
        raise ScaledError(f"grid {grid!r} is not (transitions, loads)") from None
    axes = []
    for values, what in ((transitions, "transition"), (loads, "load")):
        if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
            raise ScaledError(f"grid {what}s {values!r} are not a list")
        axis = [_number(value, f"grid {what}") for value in values]
        if not axis:
            raise ScaledError(f"grid has no {what}")
        if min(axis) <= 0 or any(second <= first for first, second in zip(axis, axis[1:])):
            raise ScaledError(f"grid {what}s {axis} are not positive and strictly increasing")
        axes.append(axis)
    return axes


def _capacitance(shipped_cell, capacitance):
    if not isinstance(capacitance, dict):
        raise ScaledError(f"{shipped_cell.name}: capacitance {capacitance!r} is not a map of pins")
    unknown = sorted(set(capacitance) - set(shipped_cell.pins))
    if unknown:
        raise ScaledError(f"{shipped_cell.name}: no pin {', '.join(unknown)}")
    missing = [pin.name for pin in shipped_cell.pins.values()
               if pin.direction == "input" and pin.name not in capacitance]
    if missing:
        raise ScaledError(f"{shipped_cell.name}: input pin {', '.join(missing)} has no capacitance")
    for pin, figures in capacitance.items():
        if not isinstance(figures, dict) or set(figures) != {"rise", "fall"}:
            raise ScaledError(f"{shipped_cell.name} pin {pin}: capacitance {figures!r} is not rise and fall lists")
        for edge, values in figures.items():
            if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__") or not list(values):
                raise ScaledError(f"{shipped_cell.name} pin {pin}: {edge} capacitance {values!r} is not a list")
            for value in values:
                if _number(value, f"{shipped_cell.name} pin {pin} {edge} capacitance") <= 0:
                    raise ScaledError(f"{shipped_cell.name} pin {pin}: {edge} capacitance {value} is not positive")


def _clock_to_output(shipped_cell, arc):
    try:
        return planning.clock_to_output(shipped_cell, arc)
    except PlanError as error:
        raise ScaledError(str(error)) from None


def scaled_cell(shipped_cell, area, fits_by_table, grid, supply, temperature, capacitance,
                constraints=(), arc="rising_edge"):
    """The cell with its clock-to-output tables at the condition from one fit per table and grid point.

    `fits_by_table` maps (table, (transition ps, load fF)) to an object with value(supply, temperature)
    in ps. `constraints` lists (timing, {table name: Table}) pairs to write as given."""
    supply, temperature = _supply(supply), _temperature(temperature)
    area = _number(area, f"{shipped_cell.name} area")
    if area <= 0:
        raise ScaledError(f"{shipped_cell.name}: area {area:g} is not positive")
    transitions, loads = _grid(grid)
    if not isinstance(fits_by_table, dict):
        raise ScaledError(f"fits {fits_by_table!r} are not a map of (table, point) to a fit")
    _capacitance(shipped_cell, capacitance)
    timing = _clock_to_output(shipped_cell, arc)
    condition = planning.condition_name((supply, temperature))

    # FITTED TABLES
    missing, tables = [], {}
    for table in planning.TABLES:
        values = numpy.zeros((len(transitions), len(loads)))
        for row, transition in enumerate(transitions):
            for column, load in enumerate(loads):
                point = (transition, load)
                name = f"{table} {planning.point_name(point)}"
                fit = fits_by_table.get((table, point))
                if fit is None:
                    missing.append(name)
                    continue
                try:
                    value = float(fit.value(supply, temperature))
                except (FitError, ValueError, TypeError, ArithmeticError) as error:
                    raise ScaledError(f"{name} at {condition}: {error}") from None
                if not (math.isfinite(value) and value > 0):
                    raise ScaledError(f"{name} at {condition}: fitted value {value} ps is not a positive number")
                values[row, column] = value
        shipped = timing.tables[table]
        tables[table] = Table(table, shipped.template, shipped.variables, transitions, loads, values)
    if missing:
        raise ScaledError(f"{timing.label}: no fit at {', '.join(missing)}")

    # PINS
    pins = {pin: (figures, []) for pin, figures in capacitance.items()}
    pins.setdefault(timing.pin, (None, []))[1].append((timing, tables))
    for entry in constraints:
        try:
            other, by_name = entry
        except (TypeError, ValueError):
            raise ScaledError(f"constraint entry {entry!r} is not a timing and its tables") from None
        group = getattr(other, "group", None)
        if not any(known.group is group or str(known.group) == str(group) for known in shipped_cell.timings()):
            raise ScaledError(f"{shipped_cell.name}: {getattr(other, 'label', other)!r} is not a timing group "
                              "of the cell")
        if not by_name or not all(isinstance(table, Table) for table in by_name.values()):
            raise ScaledError(f"{other.label}: constraint tables must be Table objects")
        pins.setdefault(other.pin, (None, []))[1].append((other, by_name))
    ordered = {pin: pins[pin] for pin in shipped_cell.pins if pin in pins}
    return write.cell_group(shipped_cell, area, ordered)


# LIBRARY
def write_scaled(path, name, shipped_tt, supply, temperature, cells, status, run=None):
    if not isinstance(name, str) or not name:
        raise ScaledError(f"library name {name!r} is not a name")
    cells = list(cells)
    if not cells or not all(isinstance(cell, Group) and cell.group_name == "cell" for cell in cells):
        raise ScaledError(f"{name}: cells must be one or more cell groups")
    comment = scaled_comment(supply, temperature, status, run)
    library = scaled_header(name, shipped_tt, supply, temperature, comment)
    library.groups.extend(cells)
    return write.write(library, Path(path))
