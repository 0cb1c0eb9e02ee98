"""A copy of the shipped tt Liberty with tables of one timing group scaled, which the kit then serves."""

import re
from pathlib import Path

from unsure import kit

NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def _block(text, start):
    """End (one past the closing brace) of the group whose opening brace is the first after `start`."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError(f"group at {start} is not closed")


def _scaled_values(group, factor):
    start = group.index("values")
    end = group.index(";", start)
    values = re.sub(r'"([^"]*)"', lambda found: '"' + NUMBER.sub(
        lambda number: f"{float(number.group()) * factor:.6g}", found.group(1)) + '"', group[start:end])
    return group[:start] + values + group[end:]


def scaled_copy(source, cell, related_pin, timing_type, factors):
    """Liberty text of `source` with each table named in `factors` of the one timing group of `cell`
    with that related pin and type multiplied by its factor."""
    text = Path(source).read_text()
    start = text.index(f"cell ({cell})")
    end = _block(text, start)
    body = text[start:end]
    groups = []
    for found in re.finditer(r"timing \(\) \{", body):
        group_end = _block(body, found.start())
        group = body[found.start():group_end]
        if f'related_pin : "{related_pin}";' in group and f"timing_type : {timing_type};" in group:
            groups.append((found.start(), group_end))
    if len(groups) != 1:
        raise ValueError(f"{cell}: {len(groups)} {related_pin} {timing_type} timing groups, not one")
    group_start, group_end = groups[0]
    group = body[group_start:group_end]
    for name, factor in factors.items():
        table = re.search(rf"\b{name} \(", group)
        if table is None:
            raise ValueError(f"{cell}: no {name} table in the {related_pin} {timing_type} group")
        table_end = _block(group, table.start())
        group = group[:table.start()] + _scaled_values(group[table.start():table_end], factor) + group[table_end:]
    return text[:start] + body[:group_start] + group + body[group_end:] + text[end:]


def serve(monkeypatch, folder, factors, cell="DFFHQNx1_ASAP7_75t_R", related_pin="CLK", timing_type="rising_edge"):
    """Writes the planted copy of the tt Liberty under `folder` and makes the kit read it for tt. The
    other corners then have no Liberty, so a test that reaches one fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "planted_TT.lib"
    path.write_text(scaled_copy(kit.corner("tt").liberty, cell, related_pin, timing_type, factors))
    monkeypatch.setattr(kit, "SHIPPED_LIBERTY", str(folder / "planted_{process}.lib"))
    if kit.corner("tt").liberty != path:
        raise AssertionError(f"the kit reads {kit.corner('tt').liberty}, not the planted copy")
    return path
