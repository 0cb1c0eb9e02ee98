"""Signed errors, suspected causes and the findings files of measured against shipped tables."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy
import pandas

from .. import files
from ..liberty.tables import Table

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ARC_CLASSES = ("clock to output", "data to output", "setup", "hold", "pulse width")
TABLES = {"delay": ("cell_rise", "cell_fall"),
          "slew": ("rise_transition", "fall_transition"),
          "constraint": ("rise_constraint", "fall_constraint"),
          "pulse": ("rise_constraint", "fall_constraint")}
CLASS_KINDS = {"clock to output": ("delay", "slew"), "data to output": ("delay", "slew"),
               "setup": ("constraint",), "hold": ("constraint",), "pulse width": ("pulse",)}
PARTNERS = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition",
            "rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}
RULES = ("unit scale", "rise/fall swap", "transposed index", "non-monotone row", "min written as max")
VERDICTS = ("named", "clear", "undecided", "not applicable", "cannot be seen")
NOT_SEEN = "swap cannot be seen"           # table verdict where the swap rule cannot see a swap
COLUMNS = ("cell", "corner", "arc", "arc_class", "table", "index_1", "index_2", "shipped", "measured", "error",
           "error_unit")
LOAD = "total_output_net_capacitance"

EDGES = {"fraction": numpy.linspace(-50.0, 50.0, 21), "ps": numpy.linspace(-20.0, 20.0, 21)}   # percent, ps

UNIT_TOLERANCE = 0.25          # of a power of ten
UNIT_FLOOR_PS = 2.0            # least |measured| constraint in the unit-scale median
FALL_LIMIT = 0.01              # shipped fall along a load row
MAD_SIGMA = 1.4826


class FindingsError(ValueError):
    pass


@dataclass
class Compared:
    cell: str
    corner: str
    arc: str
    arc_class: str
    table: str
    kind: str                  # delay, slew, constraint or pulse
    shipped: Table
    measured: dict             # (x1, x2) or (x1,) -> written value, library time unit
    states: dict = field(default_factory=dict)      # key -> one value a side state
    ps_per_unit: float = 1.0


@dataclass(frozen=True)
class Rule:
    name: str
    verdict: str
    figure: str
    threshold: str


# POINTS ON THE SHIPPED GRID
def _where(compared):
    return f"{compared.cell} {compared.corner} {compared.arc} {compared.table}"


def _check(compared):
    where = _where(compared)
    if compared.kind not in TABLES:
        raise FindingsError(f"{where}: kind {compared.kind!r} is none of {', '.join(TABLES)}")
    if compared.table not in TABLES[compared.kind]:
        raise FindingsError(f"{where}: a {compared.kind} table is one of {', '.join(TABLES[compared.kind])}")
    if compared.arc_class not in ARC_CLASSES:
        raise FindingsError(f"{where}: arc class {compared.arc_class!r} is none of {', '.join(ARC_CLASSES)}")
    if compared.kind not in CLASS_KINDS[compared.arc_class]:
        raise FindingsError(f"{where}: a {compared.arc_class} arc has no {compared.kind} table")
    if compared.shipped.name != compared.table:
        raise FindingsError(f"{where}: the shipped table given is {compared.shipped.name}")
    if not (math.isfinite(compared.ps_per_unit) and compared.ps_per_unit > 0):
        raise FindingsError(f"{where}: ps_per_unit {compared.ps_per_unit} is not a positive number")


def _number(value, what, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FindingsError(f"{where}: {what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise FindingsError(f"{where}: {what} is {number}")
    return number


def _point(key):
    return "(" + ", ".join(f"{x:g}" for x in key) + ")"


def _grid(compared):
    """key -> (grid position, shipped, measured) of every measured point, in grid order."""
    _check(compared)
    where = _where(compared)
    shipped = compared.shipped
    axes = (shipped.index_1, shipped.index_2) if shipped.two_dimensional else (shipped.index_1,)
    if not compared.measured:
        raise FindingsError(f"{where}: no measured value")

    points, taken = {}, {}
    for key, value in compared.measured.items():
        if not isinstance(key, tuple) or len(key) != len(axes):
            raise FindingsError(f"{where}: measured key {key!r} is not a point of a {len(axes)}-D table")
        position = []
        for axis, (index, x) in enumerate(zip(axes, key)):
            x = _number(x, f"index_{axis + 1}", where)
            hits = numpy.flatnonzero(numpy.isclose(index, x, rtol=1e-9, atol=0.0))
            if len(hits) != 1:
                shipped_index = ", ".join(f"{v:g}" for v in index)
                raise FindingsError(f"{where}: measured index_{axis + 1} {x:g} is not in the shipped index "
                                    f"({shipped_index})")
            position.append(int(hits[0]))
        position = tuple(position)
        if position in taken:
            raise FindingsError(f"{where}: measured keys {taken[position]!r} and {key!r} are one grid point")
        taken[position] = key

        measured = _number(value, f"measured value at {_point(key)}", where)
        if measured == 0.0 and compared.kind in ("delay", "slew"):
            raise FindingsError(f"{where}: measured {compared.kind} at {_point(key)} is zero")
        points[key] = (position, float(shipped.values[position]), measured)
    return dict(sorted(points.items(), key=lambda item: item[1][0]))


def _axis_values(shipped, position):
    x1 = float(shipped.index_1[position[0]])
    x2 = float(shipped.index_2[position[1]]) if len(position) > 1 else math.nan
    return x1, x2


def _ratio_kind(compared):
    return compared.kind != "constraint"


def _error_unit(compared):
    return "fraction" if compared.kind in ("delay", "slew") else "ps"


# SIGNED ERROR
def errors(compared):
    """One row a measured point: (shipped - measured) / measured for delay and slew, (shipped - measured) in ps
    for constraint and pulse."""
    unit = _error_unit(compared)
    rows = []
    for position, shipped, measured in _grid(compared).values():
        if unit == "fraction":
            error = (shipped - measured) / measured
        else:
            error = (shipped - measured) * compared.ps_per_unit
        rows.append((compared.cell, compared.corner, compared.arc, compared.arc_class, compared.table,
                     *_axis_values(compared.shipped, position), shipped, measured, error, unit))
    return pandas.DataFrame(rows, columns=list(COLUMNS))


# CAUSE RULES
def _size(compared, value):
    """An unsigned error figure: percent for ratio kinds, ps for constraints."""
    return f"{100 * value:.1f}%" if _ratio_kind(compared) else f"{value:.2f} ps"


def _arrays(points):
    shipped = numpy.array([point[1] for point in points], dtype=float)
    measured = numpy.array([point[2] for point in points], dtype=float)
    return shipped, measured


def _miss(compared, shipped, measured):
    """Median |shipped - measured|, over |measured| for ratio kinds and in ps for constraints."""
    if _ratio_kind(compared):
        return float(numpy.median(numpy.abs(shipped - measured) / numpy.abs(measured)))
    return float(numpy.median(numpy.abs(shipped - measured))) * compared.ps_per_unit


def _shape_miss(compared, shipped, measured):
    """The miss left once the median ratio (constraints: the median difference) of this reading is taken out,
    or None where that ratio is not positive."""
    if _ratio_kind(compared):
        ratio = shipped / measured
        bias = float(numpy.median(ratio))
        if not bias > 0:
            return None
        return float(numpy.median(numpy.abs(ratio / bias - 1.0)))
    difference = (shipped - measured) * compared.ps_per_unit
    return float(numpy.median(numpy.abs(difference - numpy.median(difference))))


def _common(grid, partner_grid):
    return [key for key in grid if key in partner_grid]


def _unit_scale(compared, grid):
    """(rule, power of ten it names, else 0)."""
    threshold = f"within {100 * UNIT_TOLERANCE:.0f}% of a power of ten other than one"
    shipped, measured = _arrays(grid.values())
    if not _ratio_kind(compared):
        large = numpy.abs(measured * compared.ps_per_unit) >= UNIT_FLOOR_PS
        if not large.any():
            return Rule(RULES[0], "not applicable", f"no measured point of {UNIT_FLOOR_PS:g} ps or more",
                        threshold), 0
        shipped, measured = shipped[large], measured[large]
    ratio = float(numpy.median(shipped / measured))
    figure = f"median ratio {ratio:.3g}"
    if not ratio > 0:
        return Rule(RULES[0], "clear", figure, threshold), 0
    power = round(math.log10(ratio))
    named = power != 0 and abs(ratio / 10.0 ** power - 1.0) <= UNIT_TOLERANCE
    return Rule(RULES[0], "named" if named else "clear", figure, threshold), power if named else 0


def _swap(compared, partner, grid, partner_grid, powers):
    threshold = ("swapped error under half the direct error in both tables, not seen where the measured edges lie "
                 "closer together than the table lies to the nearer edge")
    if partner is None:
        return Rule(RULES[1], "not applicable", f"no {PARTNERS[compared.table]} table", threshold)
    keys = _common(grid, partner_grid)
    if not keys:
        return Rule(RULES[1], "not applicable", "no point measured in both tables", threshold)

    # Raw values, less only a power of ten that the unit-scale rule named. A median ratio taken out of
    # each table would also take out the magnitude that a swap moves between the edges.
    own_shipped, own_measured = _arrays([grid[key] for key in keys])
    other_shipped, other_measured = _arrays([partner_grid[key] for key in keys])
    own_shipped = own_shipped / 10.0 ** powers[0]
    other_shipped = other_shipped / 10.0 ** powers[1]

    direct = (_miss(compared, own_shipped, own_measured), _miss(compared, other_shipped, other_measured))
    swapped = (_miss(compared, own_shipped, other_measured), _miss(compared, other_shipped, own_measured))
    named = all(cross < 0.5 * straight for cross, straight in zip(swapped, direct))
    apart = _miss(compared, other_measured, own_measured)
    nearer = min(direct[0], swapped[0])

    figure = (f"{compared.table} {_size(compared, swapped[0])} swapped, {_size(compared, direct[0])} direct, "
              f"{partner.table} {_size(compared, swapped[1])} swapped, {_size(compared, direct[1])} direct, "
              f"edges {_size(compared, apart)} apart, {compared.table} {_size(compared, nearer)} from the nearer edge")
    for table, power in zip((compared.table, partner.table), powers):
        if power:
            figure += f", shipped {table} divided by 1e{power}"
    if named:
        return Rule(RULES[1], "named", figure, threshold)
    return Rule(RULES[1], "cannot be seen" if apart < nearer else "clear", figure, threshold)


def _transposed(compared, grid):
    threshold = "transposed error under half the direct error, the median ratio of each reading taken out"
    shipped = compared.shipped
    if not shipped.two_dimensional:
        return Rule(RULES[2], "not applicable", "one-dimensional table", threshold)
    if len(shipped.index_1) != len(shipped.index_2):
        return Rule(RULES[2], "not applicable",
                    f"{len(shipped.index_1)} by {len(shipped.index_2)} table", threshold)
    if numpy.array_equal(shipped.index_1, shipped.index_2):
        return Rule(RULES[2], "not applicable", "both axes alike", threshold)
    positions = [point[0] for point in grid.values()]
    if len(positions) == 1:
        return Rule(RULES[2], "not applicable", "one point", threshold)
    if len({position[0] for position in positions}) < 2 or len({position[1] for position in positions}) < 2:
        return Rule(RULES[2], "not applicable", "measured points in one row or column", threshold)

    # A table that is k times its own transpose is symmetric with k = 1, so taking out the median ratio
    # of each reading cannot hide a transpose, and a unit scale or an offset does not mask it.
    _, measured = _arrays(grid.values())
    swapped_axes = shipped.transposed().values
    straight = numpy.array([shipped.values[position] for position in positions])
    crossed = numpy.array([swapped_axes[position] for position in positions])
    direct = _shape_miss(compared, straight, measured)
    transposed = _shape_miss(compared, crossed, measured)
    if direct is None or transposed is None:
        return Rule(RULES[2], "undecided", "median ratio not positive", threshold)
    named = transposed < 0.5 * direct
    figure = f"{_size(compared, transposed)} transposed, {_size(compared, direct)} direct"
    return Rule(RULES[2], "named" if named else "clear", figure, threshold)


def _non_monotone(compared, grid):
    threshold = f"shipped falls over {100 * FALL_LIMIT:g}% where measured rises"
    if compared.kind not in ("delay", "slew"):
        return Rule(RULES[3], "not applicable", "delay and slew only", threshold)
    variables = tuple(compared.shipped.variables)
    dimensions = compared.shipped.values.ndim
    if LOAD not in variables[:dimensions]:
        return Rule(RULES[3], "not applicable", "no load axis", threshold)
    load_axis = variables.index(LOAD)

    if len(grid) == 1:
        return Rule(RULES[3], "not applicable", "one point", threshold)
    rows = {}
    for key, (position, shipped, measured) in grid.items():
        row = position[1 - load_axis] if dimensions == 2 else 0
        rows.setdefault(row, []).append((position[load_axis], key, shipped, measured))
    if all(len(row) < 2 for row in rows.values()):
        return Rule(RULES[3], "not applicable", "one load in every row", threshold)

    worst = None
    for row in rows.values():
        row.sort()
        for (_, key_a, shipped_a, measured_a), (_, key_b, shipped_b, measured_b) in zip(row, row[1:]):
            if shipped_a == 0.0 or measured_b <= measured_a:
                continue
            fall = (shipped_a - shipped_b) / abs(shipped_a)
            if fall > 0 and (worst is None or fall > worst[0]):
                worst = (fall, key_a, key_b)
    if worst is None:
        return Rule(RULES[3], "clear", "no shipped fall where measured rises", threshold)
    fall, key_a, key_b = worst
    figure = f"worst fall {100 * fall:.1f}% from {_point(key_a)} to {_point(key_b)}"
    return Rule(RULES[3], "named" if fall > FALL_LIMIT else "clear", figure, threshold)


def _side_states(compared, grid):
    """key -> (fastest, slowest) where two or more side states were measured."""
    where = _where(compared)
    found = {}
    for key, values in compared.states.items():
        if key not in grid:
            raise FindingsError(f"{where}: side states at {key!r}, which has no measured value")
        numbers = [_number(value, f"side state at {_point(key)}", where) for value in values]
        if len(numbers) >= 2:
            found[key] = (min(numbers), max(numbers))
    return found


def _min_as_max(compared, grid):
    threshold = "over half the points with a spread above twice the scatter nearer the fastest state"
    states = _side_states(compared, grid)
    if not states:
        return Rule(RULES[4], "not applicable", "one side state at every point", threshold)
    if len(grid) == 1:
        return Rule(RULES[4], "undecided", "one point, where a bias and a choice of state give the same value",
                    threshold)

    keys = list(states)
    fast = numpy.array([states[key][0] for key in keys])
    slow = numpy.array([states[key][1] for key in keys])
    shipped = numpy.array([grid[key][1] for key in keys])
    ratio = _ratio_kind(compared)
    if ratio:
        spread = (slow - fast) / numpy.abs(slow)
    else:
        fast, slow, shipped = (values * compared.ps_per_unit for values in (fast, slow, shipped))
        spread = slow - fast

    # bias and scatter where the side states agree most
    calm = spread <= numpy.median(spread)
    if ratio:
        bias = float(numpy.median(shipped[calm] / slow[calm]))
        if not bias > 0:
            return Rule(RULES[4], "undecided", f"median ratio {bias:.3g}", threshold)
        residual = shipped[calm] / (bias * slow[calm]) - 1.0
        unbiased = shipped / bias
    else:
        bias = float(numpy.median(shipped[calm] - slow[calm]))
        residual = shipped[calm] - bias - slow[calm]
        unbiased = shipped - bias
    scatter = MAD_SIGMA * float(numpy.median(numpy.abs(residual - numpy.median(residual))))

    qualify = spread > 2 * scatter
    if not qualify.any():
        return Rule(RULES[4], "undecided", f"no spread over {_size(compared, 2 * scatter)}, "
                    f"twice the scatter", threshold)
    if spread.max() - spread.min() <= 2 * scatter:
        return Rule(RULES[4], "undecided", f"spread varies by {_size(compared, spread.max() - spread.min())}, "
                    f"within twice the scatter {_size(compared, scatter)}", threshold)
    nearer = numpy.abs(unbiased - fast) < numpy.abs(unbiased - slow)
    fastest = int(numpy.count_nonzero(nearer & qualify))
    counted = int(numpy.count_nonzero(qualify))
    figure = f"{fastest} of {counted} points nearer the fastest state, scatter {_size(compared, scatter)}"
    return Rule(RULES[4], "named" if fastest > counted / 2 else "clear", figure, threshold)


def causes(compared, partner=None):
    """The five cause rules of one table, in their fixed order. `partner` is the other edge of the same arc."""
    grid = _grid(compared)
    partner_grid = None
    if partner is not None:
        same = (partner.cell, partner.corner, partner.arc, partner.kind) == \
               (compared.cell, compared.corner, compared.arc, compared.kind)
        if not same or partner.table != PARTNERS[compared.table]:
            raise FindingsError(f"{_where(compared)}: {_where(partner)} ({partner.kind}) is not its partner")
        partner_grid = _grid(partner)
    unit, power = _unit_scale(compared, grid)
    partner_power = _unit_scale(partner, partner_grid)[1] if partner is not None else 0
    return [unit,
            _swap(compared, partner, grid, partner_grid, (power, partner_power)),
            _transposed(compared, grid),
            _non_monotone(compared, grid),
            _min_as_max(compared, grid)]


def verdict(rules):
    """The first named cause in the fixed rule order, else a swap that cannot be seen, else undecided or no
    cause."""
    found = {}
    for rule in rules:
        if rule.name not in RULES:
            raise FindingsError(f"unknown rule {rule.name!r}")
        if rule.verdict not in VERDICTS:
            raise FindingsError(f"{rule.name}: unknown verdict {rule.verdict!r}")
        if rule.verdict == "cannot be seen" and rule.name != RULES[1]:
            raise FindingsError(f"{rule.name}: only the swap rule gives 'cannot be seen'")
        if rule.name in found:
            raise FindingsError(f"{rule.name} given twice")
        found[rule.name] = rule.verdict
    missing = [name for name in RULES if name not in found]
    if missing:
        raise FindingsError(f"no result of {', '.join(missing)}")

    for name in RULES:
        if found[name] == "named":
            return name
    if found[RULES[1]] == "cannot be seen":
        return NOT_SEEN
    return "undecided" if "undecided" in found.values() else "no cause"


# HISTOGRAMS
def histogram(values, unit):
    """(edges, counts) on fixed edges: percent from -50 to +50 in 5% steps for fractions, -20 to +20 ps in
    2 ps steps for ps.

    Values beyond the ends are clipped into the end bins, never dropped. As in numpy.histogram a value on an
    inner edge is counted in the bin above it, and the last bin holds its upper edge. Values are rounded to
    1e-9 percent or ps first, so that an error such as -0.15 that floats to just under -15% stays on its edge."""
    if unit not in EDGES:
        raise FindingsError(f"histogram unit {unit!r} is none of {', '.join(EDGES)}")
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise FindingsError("histogram of no points")
    if not numpy.all(numpy.isfinite(values)):
        raise FindingsError("histogram of a value that is not a number")
    edges = EDGES[unit]
    scaled = numpy.round(values * (100.0 if unit == "fraction" else 1.0), 9)
    counts, _ = numpy.histogram(numpy.clip(scaled, edges[0], edges[-1]), bins=edges)
    return edges.copy(), counts


def _plot(path, cell, corner, arc_class, unit, values):
    edges, counts = histogram(values, unit)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.bar(edges[:-1], counts, width=numpy.diff(edges), align="edge", color="#4878a8", edgecolor="black")
    axes.set_title(f"{cell} {corner}: {arc_class}")
    label = "(shipped - measured) / measured (%)" if unit == "fraction" else "shipped - measured (ps)"
    axes.set_xlabel(f"{label}\nthe end bins hold every value beyond them")
    axes.set_ylabel("points")
    axes.set_xlim(edges[0], edges[-1])
    figure.tight_layout()
    with files.replacing(path, binary=True) as stream:
        figure.savefig(stream, format="png", dpi=100)
    pyplot.close(figure)


# WRITERS
def _partners(compared_tables):
    """Index of each table -> the other edge of its arc, by cell, corner, arc and kind."""
    index = {}
    for number, compared in enumerate(compared_tables):
        key = (compared.cell, compared.corner, compared.arc, compared.kind, compared.table)
        if key in index:
            raise FindingsError(f"{_where(compared)}: compared twice")
        index[key] = number
    found = {}
    for number, compared in enumerate(compared_tables):
        other = index.get((compared.cell, compared.corner, compared.arc, compared.kind, PARTNERS[compared.table]))
        if other is not None:
            found[number] = compared_tables[other]
    return found


def _signed(unit, value):
    return f"{100 * value:+.1f}%" if unit == "fraction" else f"{value:+.2f} ps"


def _cell(text):
    return str(text).replace("|", "\\|")


def _grid_point(row):
    if math.isnan(row["index_2"]):
        return f"({row['index_1']:g})"
    return f"({row['index_1']:g}, {row['index_2']:g})"


def _note(cell, corner, compared_tables, frames, rules, verdicts):
    lines = [f"# {cell} at {corner}", "",
             "Every measured point is compared with the shipped value at the same grid point. The error is "
             "(shipped - measured) / measured for delay and transition tables and shipped - measured in ps for "
             "setup, hold and pulse width, so a positive error means the shipped value is the larger. The verdict "
             "is the first cause named in the order " + ", ".join(RULES) + ", else `" + NOT_SEEN + "` where the "
             "measured edges lie closer together than the shipped table lies to the nearer of them, else "
             "`undecided` where a rule cannot decide, else `no cause`.", "",
             "| Arc | Table | Points | Median error | Worst error | Worst point | Verdict |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for compared, frame, found in zip(compared_tables, frames, verdicts):
        unit = frame["error_unit"].iloc[0]
        worst = frame.loc[frame["error"].abs().idxmax()]
        lines.append(f"| {_cell(compared.arc)} | {compared.table} | {len(frame)} | "
                     f"{_signed(unit, float(frame['error'].median()))} | {_signed(unit, float(worst['error']))} | "
                     f"{_grid_point(worst)} | {found} |")

    suspect = [(compared, table_rules, found) for compared, table_rules, found in zip(compared_tables, rules, verdicts)
               if found != "no cause"]
    lines += ["", "## Causes", ""]
    if not suspect:
        lines.append("No table has a cause named or left undecided.")
    for compared, table_rules, found in suspect:
        lines += [f"### {compared.arc}, {compared.table}: {found}", "",
                  "| Rule | Verdict | Figure | Threshold |", "| --- | --- | --- | --- |"]
        lines += [f"| {rule.name} | {rule.verdict} | {_cell(rule.figure)} | {_cell(rule.threshold)} |"
                  for rule in table_rules]
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def judge(compared_tables):
    """(point errors, rules, verdict) of each table, the rise and fall tables of an arc judged as a pair."""
    partners = _partners(compared_tables)
    frames = [errors(compared) for compared in compared_tables]
    rules = [causes(compared, partners.get(number)) for number, compared in enumerate(compared_tables)]
    return frames, rules, [verdict(table_rules) for table_rules in rules]


def summary(compared_tables, judged=None):
    """One row a table: its error figures, its verdict and each rule's verdict and figure. `judged` is
    what `judge` returned for these tables, where the caller has it already."""
    rows = []
    for compared, frame, table_rules, found in zip(compared_tables, *(judged or judge(compared_tables))):
        worst = frame.loc[frame["error"].abs().idxmax()]
        row = {"cell": compared.cell, "corner": compared.corner, "arc": compared.arc,
               "arc_class": compared.arc_class, "table": compared.table, "points": len(frame),
               "error_unit": worst["error_unit"], "median_error": float(frame["error"].median()),
               "median_abs_error": float(frame["error"].abs().median()),
               "median_abs_measured": float(frame["measured"].abs().median()) * (
                   1.0 if worst["error_unit"] == "fraction" else compared.ps_per_unit),
               "worst_error": float(worst["error"]), "worst_index_1": worst["index_1"],
               "worst_index_2": worst["index_2"], "verdict": found}
        row.update({rule.name: f"{rule.verdict}: {rule.figure}" for rule in table_rules})
        rows.append(row)
    return rows


def write(folder, cell, corner, compared_tables):
    """Writes the CSV of point errors, one histogram a class and the note of one cell and corner; returns
    their paths and the judgement of the tables, as `judge` gives it."""
    compared_tables = list(compared_tables)
    if not compared_tables:
        raise FindingsError(f"{cell} {corner}: no compared table")
    for compared in compared_tables:
        if (compared.cell, compared.corner) != (cell, corner):
            raise FindingsError(f"{_where(compared)}: not a table of {cell} at {corner}")
    frames, rules, verdicts = judge(compared_tables)
    points = pandas.concat(frames, ignore_index=True)

    out = Path(folder) / corner
    out.mkdir(parents=True, exist_ok=True)
    paths = [out / f"{cell}.csv"]
    with files.replacing(paths[0]) as stream:
        points.to_csv(stream, index=False)

    for arc_class in ARC_CLASSES:
        group = points[points["arc_class"] == arc_class]
        if group.empty:
            continue
        units = sorted(set(group["error_unit"]))
        if len(units) != 1:
            raise FindingsError(f"{cell} {corner}: {arc_class} errors in {' and '.join(units)}")
        path = out / f"{cell}_{arc_class.replace(' ', '_')}.png"
        _plot(path, cell, corner, arc_class, units[0], group["error"])
        paths.append(path)

    note = out / f"{cell}.md"
    files.write_text(note, _note(cell, corner, compared_tables, frames, rules, verdicts))
    paths.append(note)
    return paths, (frames, rules, verdicts)
