"""A run profile: the cells, corners, arcs and sampled grids that a characterisation measures."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .measure.constraint_tables import CONSTRAINT_TYPES
from .measure.pulse_tables import PULSE_TYPE

PROFILES = kit.ROOT / "profiles"


class ProfileError(ValueError):
    pass


def _names(listed):
    return isinstance(listed, list) and bool(listed) and all(isinstance(name, str) for name in listed)


def _twice(listed):
    return sorted({name for name in listed if listed.count(name) > 1})


@dataclass
class Profile:
    name: str
    cells: list
    corners: list
    arcs: dict
    constraint_grid: str = "shipped"         # shipped, or outer for the 2 by 2 subgrid of the outer indices
    left_out: list = field(default_factory=list)   # measured tables that a check found wrong, kept out of the library
    constraint_corners: dict = field(default_factory=dict)  # cell -> {timing type: corners}, where not all
    pulse_cells: list = field(default_factory=list)     # cells that name min_pulse_width among their arcs
    pulse_points: list = None                           # clock transitions of the pulse tables, or all
    delay_points: dict = field(default_factory=dict)    # cell -> [(index_1, index_2, corners)] sampled from the shipped grid
    constraint_points: dict = field(default_factory=dict)  # cell -> (index_1, index_2, corners), in place of constraint_grid
    constraint_pins: dict = field(default_factory=dict)  # cell -> pins whose setup and hold are measured, where not all
    cell_corners: dict = field(default_factory=dict)     # cell -> corners it is measured at, where not all

    @classmethod
    def load(cls, name):
        path = Path(name) if str(name).endswith(".toml") else PROFILES / f"{name}.toml"
        if not path.is_file():
            raise ProfileError(f"profile missing: {path}")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ProfileError(f"{path}: {error}") from None
        try:
            cells = [entry["name"] for entry in data["cell"]]
            arcs = {entry["name"]: entry["arcs"] for entry in data["cell"]}
            sampled = {entry["name"]: dict(entry["constraint_corners"]) for entry in data["cell"]
                       if "constraint_corners" in entry}
            subgrids = {entry["name"]: entry["delay_points"] for entry in data["cell"] if "delay_points" in entry}
            pins = {entry["name"]: entry["constraint_pins"] for entry in data["cell"] if "constraint_pins" in entry}
            constraint_subgrids = {entry["name"]: dict(entry["constraint_points"]) for entry in data["cell"]
                                   if "constraint_points" in entry}
            cell_corners = {entry["name"]: entry["corners"] for entry in data["cell"] if "corners" in entry}
            corners = data["corners"]
        except (KeyError, TypeError) as error:
            raise ProfileError(f"{path}: missing {error}") from None

        # NAMES
        if not cells:
            raise ProfileError(f"{path}: no [[cell]] to measure")
        stray = [name for name in cells if not isinstance(name, str)]
        if stray:
            raise ProfileError(f"{path}: a cell name must be a string, not {stray[0]!r}")
        if _twice(cells):
            raise ProfileError(f"{path}: [[cell]] names {', '.join(_twice(cells))} twice")
        if not _names(corners):
            raise ProfileError(f"{path}: corners must list corner names, not {corners!r}")
        if _twice(corners):
            raise ProfileError(f"{path}: corners name {', '.join(_twice(corners))} twice")
        for name, listed in arcs.items():
            if not _names(listed):
                raise ProfileError(f"{path}: arcs of {name} must list timing types, not {listed!r}")
        for name, listed in cell_corners.items():
            if not _names(listed) or _twice(listed) or set(listed) - set(corners):
                raise ProfileError(f"{path}: corners of {name} must list corners of the profile once each, "
                                   f"not {listed!r}")
        unknown = [cell for cell in cells if cell not in kit.FIRST_RELEASE]
        if unknown:
            raise ProfileError(f"{path}: {', '.join(unknown)} not among the cells of this release")
        grid = data.get("constraint_grid", "shipped")
        if grid not in ("shipped", "outer"):
            raise ProfileError(f"{path}: constraint_grid {grid!r} is neither shipped nor outer")
        left_out = []
        for entry in data.get("left_out", []):
            missing = {"cell", "corner", "pin", "timing_type", "table", "reason"} - set(entry)
            if missing:
                raise ProfileError(f"{path}: a left_out entry lacks {', '.join(sorted(missing))}")
            left_out.append(entry)
        for name, by_type in sampled.items():
            for timing_type, listed in by_type.items():
                if timing_type not in (*CONSTRAINT_TYPES, PULSE_TYPE) or timing_type not in arcs[name]:
                    raise ProfileError(f"{path}: constraint_corners of {name} names {timing_type}, "
                                       "which is no constraint or pulse width arc of the cell in this profile")
                if not isinstance(listed, list) or not listed or set(listed) - set(corners):
                    raise ProfileError(f"{path}: constraint_corners of {name} {timing_type} must list corners "
                                       f"of the profile, not {listed!r}")
        # The pulse widths are planned apart from the delay arcs, so they leave the arcs lists here.
        pulse_cells = [name for name in cells if PULSE_TYPE in arcs[name]]
        arcs = {name: [arc for arc in listed if arc != PULSE_TYPE] for name, listed in arcs.items()}
        pulse_points = data.get("pulse_points")
        if pulse_points is not None and (not isinstance(pulse_points, list) or not pulse_points or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in pulse_points)):
            raise ProfileError(f"{path}: pulse_points must list positive transitions, not {pulse_points!r}")
        def subgrid(key, name, axes):
            if not isinstance(axes, dict):
                raise ProfileError(f"{path}: {key} of {name} must be a table of index_1 and index_2, not {axes!r}")
            values = {axis: axes.get(axis) for axis in ("index_1", "index_2")}
            listed = axes.get("corners", cell_corners.get(name, corners))
            if set(axes) - {"index_1", "index_2", "corners"} or not all(
                    isinstance(found, list) and found and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                              for value in found) for found in values.values()):
                raise ProfileError(f"{path}: {key} of {name} must list index_1 and index_2 values, not {axes!r}")
            if not isinstance(listed, list) or not listed or set(listed) - set(corners):
                raise ProfileError(f"{path}: {key} of {name} must list corners of the profile, not {listed!r}")
            return (sorted(float(value) for value in values["index_1"]),
                    sorted(float(value) for value in values["index_2"]), list(listed))

        # A cell's delay_points is one subgrid, or a list of them for corners of their own.
        delay_points = {}
        for name, entries in subgrids.items():
            grids = [subgrid("delay_points", name, axes) for axes in (entries if isinstance(entries, list) else [entries])]
            named = [corner for _, _, listed in grids for corner in listed]
            if not grids or len(named) != len(set(named)):
                raise ProfileError(f"{path}: delay_points of {name} name a corner twice or hold no subgrid")
            delay_points[name] = grids
        constraint_points = {name: subgrid("constraint_points", name, axes) for name, axes in constraint_subgrids.items()}

        # A corner named for a cell's tables must be one that the cell is measured at.
        for name, own in cell_corners.items():
            named = [corner for _, _, listed in delay_points.get(name, []) for corner in listed]
            named += constraint_points.get(name, (None, None, []))[2]
            named += [corner for listed in sampled.get(name, {}).values() for corner in listed]
            outside = sorted(set(named) - set(own))
            if outside:
                raise ProfileError(f"{path}: {name} names tables at {', '.join(outside)}, where it is not measured")
        profile = cls(data.get("name", path.stem), cells, corners, arcs, grid, left_out, sampled)
        profile.cell_corners = {name: list(listed) for name, listed in cell_corners.items()}
        profile.pulse_cells = pulse_cells
        profile.delay_points = delay_points
        profile.constraint_points = constraint_points
        for name, listed in pins.items():
            if not isinstance(listed, list) or not listed or not all(isinstance(pin, str) for pin in listed):
                raise ProfileError(f"{path}: constraint_pins of {name} must list pin names, not {listed!r}")
        profile.constraint_pins = {name: list(listed) for name, listed in pins.items()}
        profile.pulse_points = None if pulse_points is None else sorted(float(value) for value in pulse_points)
        return profile

    def corners_of(self, cell):
        """The corners that a cell of the profile is measured at."""
        return self.cell_corners.get(cell, self.corners)

    def everywhere(self, cell):
        """Whether the cell is measured at every corner of the profile."""
        return set(self.corners_of(cell)) == set(self.corners)

    def leaves_out(self, cell, corner, timing, table):
        """The profile's entry that keeps this measured table out of the written library, or None."""
        for entry in self.left_out:
            if (kit.full_name(entry["cell"]) == cell and entry["corner"] == corner and entry["pin"] == timing.pin
                    and entry["timing_type"] == timing.timing_type and entry["table"] == table):
                return entry
        return None
