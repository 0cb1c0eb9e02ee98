"""Reads the shipped Liberty: header, pins, timing groups, tables and storage groups."""

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty
from liberty.types import Group, strings_to_array

from .tables import Table, TableError

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit")
TIME_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAP_SCALE = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
STORAGE_GROUPS = ("ff", "latch", "statetable", "clock_gating_integrated_cell")
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


class LibertyError(ValueError):
    pass


def _text(value):
    """An attribute value without Liberty quotes."""
    if value is None:
        return None
    return str(getattr(value, "value", value)).strip().strip('"')


def _number(group, key, where):
    value = group.get_attribute(key)
    if value is None:
        raise LibertyError(f"{where}: {key} is missing")
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyError(f"{where}: {key} = {_text(value)!r} is not a number") from None


def _index(group, key, where):
    return _array(group, key, where).ravel()


def _array(group, key, where):
    value = group.get_attribute(key)
    if value is None:
        raise LibertyError(f"{where}: {key} is missing")
    strings = value if isinstance(value, list) else [value]
    try:
        return numpy.atleast_1d(strings_to_array([_text(item) for item in strings]))
    except (ValueError, TypeError) as error:
        raise LibertyError(f"{where}: {key} does not parse: {error}") from None


@dataclass
class Template:
    name: str
    variables: tuple
    index_1: numpy.ndarray
    index_2: numpy.ndarray


@dataclass
class DriverWaveform:
    """Time (in time_unit) at which the edge reaches each share of the swing, for each input transition."""

    name: str
    transitions: numpy.ndarray
    voltages: numpy.ndarray
    times: numpy.ndarray

    def edge(self, transition):
        """(time, share of swing) pairs of the edge at one input transition."""
        times = numpy.array([numpy.interp(transition, self.transitions, column) if transition <= self.transitions[-1]
                             else column[-1] * transition / self.transitions[-1] for column in self.times.T])
        if transition < self.transitions[0]:
            times = self.times[0] * transition / self.transitions[0]
        return list(zip(times, self.voltages))


@dataclass
class Timing:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    sdf_cond: str
    tables: dict
    group: Group = field(repr=False)

    @property
    def label(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{when}"


@dataclass
class Pin:
    name: str
    direction: str
    function: str
    clock: bool
    driver_waveform_rise: str
    driver_waveform_fall: str
    capacitance: float
    timings: list
    group: Group = field(repr=False)


@dataclass
class CellSpec:
    name: str
    pins: dict
    storage: list             # ff, latch, statetable and clock-gating groups as shipped
    group: Group = field(repr=False)

    def timings(self, timing_type=None):
        return [timing for pin in self.pins.values() for timing in pin.timings
                if timing_type is None or timing.timing_type == timing_type]


class Library:
    def __init__(self, path, group):
        self.path = Path(path)
        self.group = group
        self.name = group.args[0] if group.args else ""
        where = self.path.name
        self.thresholds = {key: _number(group, key, where) / 100.0 for key in THRESHOLDS}
        self.slew_derate = _number(group, "slew_derate_from_library", where)
        self.units = {}
        for key in UNITS:
            value = group.get_attribute(key)
            if value is None:
                raise LibertyError(f"{where}: {key} is missing")
            self.units[key] = value
        self.time_scale = _unit_scale(self.units["time_unit"], TIME_SCALE, where)
        self.cap_scale = _unit_scale(self.units["capacitive_load_unit"], CAP_SCALE, where)
        self.nom_voltage = _number(group, "nom_voltage", where)
        self.nom_temperature = _number(group, "nom_temperature", where)
        self.voltage_map = {_text(args[0]): float(args[1]) for args in group.get_attributes("voltage_map")}
        conditions = group.get_groups("operating_conditions")
        if not conditions:
            raise LibertyError(f"{where}: operating_conditions is missing")
        self.operating_conditions = conditions[0]
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in group.get_groups(kind):
                name = template.args[0]
                context = f"{where}: {kind} {name}"
                variables = tuple(_text(template.get_attribute(f"variable_{axis}"))
                                  for axis in (1, 2, 3) if template.get_attribute(f"variable_{axis}") is not None)
                index_1 = _index(template, "index_1", context) if template.get_attribute("index_1") is not None else numpy.array([])
                index_2 = _index(template, "index_2", context) if template.get_attribute("index_2") is not None else numpy.array([])
                self.templates[name] = Template(name, variables, index_1, index_2)
        self.driver_waveforms = {}
        for waveform in group.get_groups("normalized_driver_waveform"):
            name = _text(waveform.get_attribute("driver_waveform_name")) or ""
            context = f"{where}: normalized_driver_waveform {name or '(default)'}"
            times = _array(waveform, "values", context)
            transitions = _index(waveform, "index_1", context)
            voltages = _index(waveform, "index_2", context)
            if times.shape != (len(transitions), len(voltages)):
                raise LibertyError(f"{context}: values {times.shape} do not fit the index")
            self.driver_waveforms[name] = DriverWaveform(name, transitions, voltages, times)
        self._cells = {child.args[0]: child for child in group.get_groups("cell")}

    def header(self, key):
        return self.group.get_attribute(key)

    def cell_names(self):
        return list(self._cells)

    @functools.lru_cache(maxsize=None)
    def cell(self, name):
        if name not in self._cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return _read_cell(self, self._cells[name])

    def driver_waveform(self, name):
        key = name or ""
        if key not in self.driver_waveforms:
            raise LibertyError(f"{self.path.name}: no normalized_driver_waveform named {name!r}")
        return self.driver_waveforms[key]


def _unit_scale(value, scales, where):
    if isinstance(value, list):
        text = "".join(str(_text(item)) for item in value)
    else:
        text = _text(value)
    match = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", text or "")
    if not match or match.group(2).lower() not in scales:
        raise LibertyError(f"{where}: unit {text!r} is not understood")
    return float(match.group(1)) * scales[match.group(2).lower()]


def _read_cell(library, group):
    name = group.args[0]
    pins = {}
    for pin_group in group.get_groups("pin"):
        pin_name = _text(pin_group.args[0])
        where = f"{library.path.name}: cell {name} pin {pin_name}"
        direction = _text(pin_group.get_attribute("direction"))
        if direction not in ("input", "output", "inout", "internal"):
            raise LibertyError(f"{where}: direction {direction!r}")
        capacitance = pin_group.get_attribute("capacitance")
        timings = [_read_timing(library, pin_name, timing, f"{where} timing {index}")
                   for index, timing in enumerate(pin_group.get_groups("timing"))]
        pins[pin_name] = Pin(
            name=pin_name,
            direction=direction,
            function=_text(pin_group.get_attribute("function")),
            clock=_text(pin_group.get_attribute("clock")) == "true",
            driver_waveform_rise=_text(pin_group.get_attribute("driver_waveform_rise")),
            driver_waveform_fall=_text(pin_group.get_attribute("driver_waveform_fall")),
            capacitance=None if capacitance is None else float(_text(capacitance)),
            timings=timings,
            group=pin_group,
        )
    if not pins:
        raise LibertyError(f"{library.path.name}: cell {name} has no pins")
    storage = [child for child in group.groups if child.group_name in STORAGE_GROUPS]
    return CellSpec(name, pins, storage, group)


def _read_timing(library, pin, group, where):
    related = _text(group.get_attribute("related_pin"))
    timing_type = _text(group.get_attribute("timing_type")) or "combinational"
    if not related:
        raise LibertyError(f"{where}: related_pin is missing")
    tables = {}
    for table_group in group.groups:
        if table_group.group_name not in TABLE_NAMES:
            continue
        context = f"{where} {table_group.group_name}"
        template_name = _text(table_group.args[0]) if table_group.args else ""
        if template_name == "scalar":
            template = Template("scalar", (), numpy.array([0.0]), numpy.array([]))
        elif template_name in library.templates:
            template = library.templates[template_name]
        else:
            raise LibertyError(f"{context}: unknown template {template_name!r}")
        index_1 = _index(table_group, "index_1", context) if table_group.get_attribute("index_1") is not None else template.index_1
        index_2 = _index(table_group, "index_2", context) if table_group.get_attribute("index_2") is not None else template.index_2
        values = _array(table_group, "values", context)
        try:
            tables[table_group.group_name] = Table(table_group.group_name, template_name, template.variables,
                                                   index_1, index_2, values)
        except TableError as error:
            raise LibertyError(f"{context}: {error}") from None
    return Timing(pin, related, timing_type, _text(group.get_attribute("timing_sense")),
                  _text(group.get_attribute("when")), _text(group.get_attribute("sdf_cond")), tables, group)


@functools.lru_cache(maxsize=8)
def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:  # the parser raises lark's own exception classes
        raise LibertyError(f"{path}: does not parse: {str(error).splitlines()[0]}") from None
    if group.group_name != "library":
        raise LibertyError(f"{path}: top group is {group.group_name}, not library")
    return Library(path, group)
