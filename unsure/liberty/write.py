"""Writes a library of measured tables as a liberty-parser group tree."""

import copy

import numpy
from liberty.types import Attribute, EscapedString, Group

from .. import files

# Header attributes taken one by one from the shipped header of the same corner
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "voltage_map", "default_max_transition", "default_fanout_load", "default_output_pin_cap",
)
HEADER_GROUPS = ("operating_conditions", "lu_table_template", "input_voltage", "output_voltage",
                 "normalized_driver_waveform")
AFTER_CONDITIONS = ("default_operating_conditions",)
PIN_ATTRIBUTES = ("direction", "function", "state_function", "internal_node", "clock", "clock_gate_clock_pin",
                  "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin",
                  "driver_waveform_rise", "driver_waveform_fall",
                  "input_signal_level", "related_ground_pin", "related_power_pin", "max_transition",
                  "max_capacitance", "input_voltage", "output_voltage", "power_down_function")
CELL_ATTRIBUTES = ("clock_gating_integrated_cell",)
TIMING_ATTRIBUTES = ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond")


def _format(value):
    return float(f"{value:.6g}")


def _row(values):
    return EscapedString(", ".join(f"{_format(value):g}" for value in values))


def table_group(table):
    group = Group(table.name, [table.template])
    group.attributes.append(Attribute("index_1", [_row(table.index_1)]))
    if table.two_dimensional:
        group.attributes.append(Attribute("index_2", [_row(table.index_2)]))
        group.attributes.append(Attribute("values", [_row(row) for row in numpy.atleast_2d(table.values)]))
    else:
        group.attributes.append(Attribute("values", [_row(table.values)]))
    return group


def header(name, shipped, comment):
    """A library group with the shipped header's stimulus and unit definitions and no cells."""
    library = Group("library", [name])
    library.attributes.append(Attribute("comment", EscapedString(comment)))
    source = shipped.group
    for key in HEADER_ATTRIBUTES:
        for attribute in source.attributes:
            if attribute.name == key:
                library.attributes.append(copy.deepcopy(attribute))
    for kind in HEADER_GROUPS:
        for group in source.get_groups(kind):
            library.groups.append(copy.deepcopy(group))
            if kind == "operating_conditions":
                for key in AFTER_CONDITIONS:
                    for attribute in source.attributes:
                        if attribute.name == key:
                            library.attributes.append(copy.deepcopy(attribute))
    return library


def cell_group(shipped_cell, area, pins, storage=True):
    """A cell group: area, supply pins, measured pins and timing groups, and the shipped storage group.

    `pins` maps a pin name to (capacitance figures or None, [(timing, {table name: Table})])."""
    cell = Group("cell", [shipped_cell.name])
    cell.attributes.append(Attribute("area", _format(area)))
    for key in CELL_ATTRIBUTES:
        value = shipped_cell.group.get_attribute(key)
        if value is not None:
            cell.attributes.append(Attribute(key, copy.deepcopy(value)))
    for pg_pin in shipped_cell.group.get_groups("pg_pin"):
        cell.groups.append(copy.deepcopy(pg_pin))
    # Internal pins carry no measured figure, only the node that the statetable names.
    pins = {name: pins.get(name, (None, [])) for name, pin in shipped_cell.pins.items()
            if name in pins or pin.direction == "internal"}
    for name, (capacitance, timings) in pins.items():
        shipped = shipped_cell.pins[name]
        pin = Group("pin", [name])
        for key in PIN_ATTRIBUTES:
            value = shipped.group.get_attribute(key)
            if value is not None:
                pin.attributes.append(Attribute(key, copy.deepcopy(value)))
        if capacitance:
            rise, fall = capacitance["rise"], capacitance["fall"]
            pin.attributes.append(Attribute("capacitance", _format(max(max(rise), max(fall)))))
            pin.attributes.append(Attribute("rise_capacitance", _format(max(rise))))
            pin.attributes.append(Attribute("rise_capacitance_range", [_format(min(rise)), _format(max(rise))]))
            pin.attributes.append(Attribute("fall_capacitance", _format(max(fall))))
            pin.attributes.append(Attribute("fall_capacitance_range", [_format(min(fall)), _format(max(fall))]))
        for timing, tables in timings:
            group = Group("timing", [])
            for key in TIMING_ATTRIBUTES:
                value = timing.group.get_attribute(key)
                if value is not None:
                    group.attributes.append(Attribute(key, copy.deepcopy(value)))
            for table in tables.values():
                group.groups.append(table_group(table))
            pin.groups.append(group)
        cell.groups.append(pin)
    if storage:
        for group in shipped_cell.storage:
            cell.groups.append(copy.deepcopy(group))
    return cell


def write(library, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    return files.write_text(path, str(library) + "\n")
