import tomllib
from pathlib import Path

import numpy
import pandas
import pytest

from unsure.compare.findings import (RULES, Compared, FindingsError, Rule, causes, errors, histogram, summary,
                                     verdict, write)
from unsure.liberty.tables import Table

CASES = Path(__file__).parent / "cases" / "findings"
MEASURED = tomllib.loads((CASES / "measured.toml").read_text())
WORKED = tomllib.loads((CASES / "worked.toml").read_text())
SECTIONS = {"delay": ("delay", "clock to output", "delay_template_7x7"),
            "setup": ("constraint", "setup", "constraint_template_7x7"),
            "pulse": ("pulse", "pulse width", "mpw_constraint_template_7x7")}
OFFSET = 1.25
OFFSET_PS = 5.0


def measured_values(name, section="delay"):
    return numpy.array(MEASURED[section][name], dtype=float)


def scatter(shape, seed, size=0.015):
    return 1.0 + numpy.random.default_rng(seed).uniform(-size, size, shape)


def scatter_ps(shape, seed, size=0.3):
    return numpy.random.default_rng(seed).uniform(-size, size, shape)


def make(name, shipped, measured, section="delay", states=None, cases=MEASURED, ps_per_unit=1.0, kind=None):
    case = cases[section]
    table_kind, arc_class, template = SECTIONS[section]
    index_2 = case.get("index_2", [])
    table = Table(name, template, tuple(case["variables"]), case["index_1"], index_2, shipped)
    measured = numpy.asarray(measured, dtype=float)
    if index_2:
        points = {(x1, x2): measured[i, j] for i, x1 in enumerate(case["index_1"]) for j, x2 in enumerate(index_2)}
    else:
        points = {(x1,): measured[i] for i, x1 in enumerate(case["index_1"])}
    return Compared(case["cell"], "tt", case["arc"], arc_class, name, kind or table_kind, table, points,
                    states or {}, ps_per_unit)


def rule(rules, name):
    found = [item for item in rules if item.name == name]
    assert len(found) == 1
    return found[0]


def clean(name="cell_rise", seed=1, section="delay"):
    measured = measured_values(name, section)
    if section == "setup":
        return make(name, measured + OFFSET_PS + scatter_ps(measured.shape, seed), measured, section)
    return make(name, OFFSET * measured * scatter(measured.shape, seed), measured, section)


# SIGNED ERROR
def test_delay_error_against_worked_values():
    case = WORKED["delay"]
    expected = {"cell_rise": [0.25, 0.1, 0.125, -0.2, 0.2, -0.05],
                "cell_fall": [0.1, 0.25, -0.05, 0.25, 0.0, 0.2]}
    for name, values in expected.items():
        found = errors(make(name, case[f"{name}_shipped"], case[f"{name}_measured"], cases=WORKED))
        assert list(found["table"]) == [name] * 6
        assert list(found["error"]) == pytest.approx(values, abs=1e-12)
        assert list(found["error_unit"]) == ["fraction"] * 6
    # (30 - 24) / 24 at the first point of cell_rise, where measured / shipped gives 0.8
    first = errors(make("cell_rise", case["cell_rise_shipped"], case["cell_rise_measured"], cases=WORKED)).iloc[0]
    assert (first["index_1"], first["index_2"], first["shipped"], first["measured"]) == (5.0, 0.72, 30.0, 24.0)


@pytest.mark.parametrize("ps_per_unit, expected", [
    (1.0, [2.5, 1.0, -1.0, 0.25]),
    (1000.0, [2500.0, 1000.0, -1000.0, 250.0]),     # a library in ns
])
def test_constraint_error_in_ps(ps_per_unit, expected):
    case = WORKED["setup"]
    found = errors(make("rise_constraint", case["rise_constraint_shipped"], case["rise_constraint_measured"],
                        "setup", cases=WORKED, ps_per_unit=ps_per_unit))
    assert list(found["error"]) == pytest.approx(expected, abs=1e-9)
    assert list(found["error_unit"]) == ["ps"] * 4


def test_columns_of_the_error_frame():
    found = errors(clean())
    assert list(found.columns) == ["cell", "corner", "arc", "arc_class", "table", "index_1", "index_2", "shipped",
                                   "measured", "error", "error_unit"]
    assert len(found) == 49
    pulse = errors(clean("rise_constraint", section="pulse"))
    assert len(pulse) == 7
    assert pulse["index_2"].isna().all()


# UNIT SCALE
@pytest.mark.parametrize("section, name", [("delay", "cell_rise"), ("setup", "rise_constraint"),
                                           ("pulse", "fall_constraint")])
@pytest.mark.parametrize("factor, named", [(1000 * 0.8, True), (OFFSET, False)])
def test_unit_scale_planted_and_clean(section, name, factor, named):
    measured = measured_values(name, section)
    rules = causes(make(name, factor * measured * scatter(measured.shape, 2), measured, section))
    assert (rule(rules, "unit scale").verdict == "named") == named
    assert (verdict(rules) == "unit scale") == named


@pytest.mark.parametrize("factor, named", [
    (1000 * 0.8, True),
    (1000 * 0.74, False),
    (1000 * 0.76, True),
    (0.001 * 0.8, True),
    (0.001 * 1.24, True),
    (0.001 * 1.26, False),
])
def test_unit_scale_at_the_limit(factor, named):
    measured = measured_values("cell_rise")
    found = rule(causes(make("cell_rise", factor * measured, measured)), "unit scale")
    assert (found.verdict == "named") == named
    assert found.figure == f"median ratio {factor:.3g}"


def test_unit_scale_leaves_out_small_constraints():
    measured = numpy.full((7, 7), 1.5)
    measured[0, 0] = 10.0
    shipped = numpy.full((7, 7), 1500.0)        # 1000 times the small points, 150 times the large one
    assert rule(causes(make("rise_constraint", shipped, measured, "setup")), "unit scale").verdict == "clear"
    small = make("rise_constraint", shipped, numpy.full((7, 7), -1.5), "setup")
    assert rule(causes(small), "unit scale").verdict == "not applicable"


# RISE/FALL SWAP
@pytest.mark.parametrize("section, names", [("delay", ("cell_rise", "cell_fall")),
                                            ("setup", ("rise_constraint", "fall_constraint"))])
@pytest.mark.parametrize("planted", [True, False])
def test_swap_planted_and_clean(section, names, planted):
    rise, fall = (measured_values(name, section) for name in names)
    shipped_from = (fall, rise) if planted else (rise, fall)
    if section == "setup":
        shipped = [values + OFFSET_PS + scatter_ps(values.shape, seed) for seed, values in enumerate(shipped_from)]
    else:
        shipped = [OFFSET * values * scatter(values.shape, seed) for seed, values in enumerate(shipped_from)]
    tables = [make(name, values, measured, section) for name, values, measured in zip(names, shipped, (rise, fall))]

    for table, partner in (tables, tables[::-1]):
        rules = causes(table, partner)
        assert (rule(rules, "rise/fall swap").verdict == "named") == planted
        assert (verdict(rules) == "rise/fall swap") == planted
    assert rule(causes(tables[0]), "rise/fall swap").verdict == "not applicable"


def test_offset_common_to_both_edges_is_no_swap():
    rise = make("cell_rise", numpy.full((7, 7), 50.0), numpy.full((7, 7), 40.0))
    fall = make("cell_fall", numpy.full((7, 7), 60.0), numpy.full((7, 7), 48.0))
    assert rule(causes(rise, fall), "rise/fall swap").verdict == "clear"
    assert rule(causes(fall, rise), "rise/fall swap").verdict == "clear"
    assert verdict(causes(rise, fall)) == "no cause"


def test_partner_of_another_arc_fails():
    rise, fall = clean("cell_rise"), clean("cell_fall")
    fall.arc = "CLK->QN falling_edge"
    with pytest.raises(FindingsError, match="is not its partner"):
        causes(rise, fall)
    with pytest.raises(FindingsError, match="is not its partner"):
        causes(rise, clean("cell_rise", seed=2))


# TRANSPOSED INDEX
@pytest.mark.parametrize("planted", [True, False])
@pytest.mark.parametrize("with_partner", [True, False])
def test_transposed_planted_and_clean(planted, with_partner):
    measured = measured_values("cell_rise")
    shipped = OFFSET * measured * scatter(measured.shape, 3)
    table = make("cell_rise", shipped.T if planted else shipped, measured)
    rules = causes(table, clean("cell_fall", seed=4) if with_partner else None)
    assert (rule(rules, "transposed index").verdict == "named") == planted
    assert (verdict(rules) == "transposed index") == planted


def test_transposed_needs_a_square_table_with_unlike_axes():
    setup = clean("rise_constraint", section="setup")
    assert rule(causes(setup), "transposed index").verdict == "not applicable"
    pulse = clean("rise_constraint", section="pulse")
    assert rule(causes(pulse), "transposed index").verdict == "not applicable"
    measured = measured_values("cell_rise")[:, :5]
    narrow = Table("cell_rise", "delay_template_7x5", tuple(MEASURED["delay"]["variables"]),
                   MEASURED["delay"]["index_1"], MEASURED["delay"]["index_2"][:5], OFFSET * measured)
    points = {(x1, x2): measured[i, j] for i, x1 in enumerate(narrow.index_1) for j, x2 in enumerate(narrow.index_2)}
    table = Compared("DLLx1", "tt", "CLK->Q falling_edge", "clock to output", "cell_rise", "delay", narrow, points)
    assert rule(causes(table), "transposed index").verdict == "not applicable"


# NON-MONOTONE ROW
def with_fall(shipped, row, column, fall):
    shipped = shipped.copy()
    shipped[row, column] = shipped[row, column - 1] * (1.0 - fall)
    return shipped


@pytest.mark.parametrize("fall, named", [(0.03, True), (0.011, True), (0.009, False), (None, False)])
def test_non_monotone_just_past_the_limit(fall, named):
    measured = measured_values("cell_rise")
    shipped = OFFSET * measured * scatter(measured.shape, 5)
    if fall is not None:
        shipped = with_fall(shipped, 3, 5, fall)
    rules = causes(make("cell_rise", shipped, measured), clean("cell_fall", seed=6))
    found = rule(rules, "non-monotone row")
    assert (found.verdict == "named") == named
    assert (verdict(rules) == "non-monotone row") == named
    if fall is not None:
        assert found.figure == f"worst fall {100 * fall:.1f}% from (40, 11.52) to (40, 23.04)"


def test_fall_in_both_rows_names_nothing():
    measured = measured_values("cell_rise").copy()
    measured[3, 5] = measured[3, 4] * 0.99
    shipped = with_fall(OFFSET * measured * scatter(measured.shape, 5), 3, 5, 0.03)
    assert rule(causes(make("cell_rise", shipped, measured)), "non-monotone row").verdict == "clear"


@pytest.mark.parametrize("falls, worst", [
    ({(1, 3): 0.02, (5, 5): 0.03}, "worst fall 3.0% from (160, 11.52) to (160, 23.04)"),
    ({(1, 3): 0.03, (5, 5): 0.02}, "worst fall 3.0% from (10, 2.88) to (10, 5.76)"),
])
def test_non_monotone_names_the_worst_fall(falls, worst):
    measured = measured_values("cell_rise")
    shipped = OFFSET * measured * scatter(measured.shape, 5)
    for (row, column), fall in falls.items():
        shipped = with_fall(shipped, row, column, fall)
    assert rule(causes(make("cell_rise", shipped, measured)), "non-monotone row").figure == worst


def test_non_monotone_looks_only_at_delay_and_slew():
    assert rule(causes(clean("rise_constraint", section="setup")), "non-monotone row").verdict == "not applicable"
    assert rule(causes(clean("rise_constraint", section="pulse")), "non-monotone row").verdict == "not applicable"


def test_non_monotone_on_every_other_load():
    measured = measured_values("cell_rise")
    shipped = OFFSET * measured
    shipped[2, 4] = shipped[2, 2] * 0.98            # measured keys skip the load at index 3
    table = make("cell_rise", shipped, measured)
    table.measured = {key: value for key, value in table.measured.items()
                      if MEASURED["delay"]["index_2"].index(key[1]) % 2 == 0}
    assert rule(causes(table), "non-monotone row").figure == "worst fall 2.0% from (20, 2.88) to (20, 11.52)"


# MIN WRITTEN AS MAX
def spread_pattern(low, high, seed=7):
    return numpy.random.default_rng(seed).permutation(numpy.linspace(low, high, 49)).reshape(7, 7)


def side_states(section, fast, slow, slow_first=False, middle=False):
    states = {}
    for i, x1 in enumerate(MEASURED[section]["index_1"]):
        for j, x2 in enumerate(MEASURED[section]["index_2"]):
            values = [fast[i, j], slow[i, j]]
            if middle:
                values.insert(1, (fast[i, j] + slow[i, j]) / 2)
            states[(x1, x2)] = values[::-1] if slow_first else values
    return states


def min_as_max_case(section, low, high, from_fastest, slow_first=False, middle=False, size=0.01):
    """Written values are the slowest state; the shipped table follows the fastest or the slowest."""
    if section == "setup":
        fast = measured_values("rise_constraint", "setup")
        slow = fast + spread_pattern(low, high)
        shipped = (fast if from_fastest else slow) + OFFSET_PS + scatter_ps(fast.shape, 8)
        name = "rise_constraint"
    else:
        fast = measured_values("cell_rise")
        slow = fast / (1.0 - spread_pattern(low, high))
        shipped = OFFSET * (fast if from_fastest else slow) * scatter(fast.shape, 8, size)
        name = "cell_rise"
    return make(name, shipped, slow, section, side_states(section, fast, slow, slow_first, middle))


@pytest.mark.parametrize("section, high", [("delay", 0.2), ("setup", 10.0)])
@pytest.mark.parametrize("from_fastest", [True, False])
@pytest.mark.parametrize("slow_first", [False, True])
def test_min_as_max_planted_and_clean(section, high, from_fastest, slow_first):
    rules = causes(min_as_max_case(section, 0.0, high, from_fastest, slow_first))
    assert rule(rules, "min written as max").verdict == ("named" if from_fastest else "clear")
    assert (verdict(rules) == "min written as max") == from_fastest


def test_min_as_max_with_a_middle_state():
    assert rule(causes(min_as_max_case("delay", 0.0, 0.2, True, middle=True)), "min written as max").verdict == "named"


@pytest.mark.parametrize("slow_first", [False, True])
def test_min_as_max_spread_within_the_scatter_is_undecided(slow_first):
    rules = causes(min_as_max_case("delay", 0.0, 0.01, True, slow_first, size=0.015))
    found = rule(rules, "min written as max")
    assert found.verdict == "undecided"
    assert found.figure.startswith("no spread over")
    assert verdict(rules) == "undecided"


def test_min_as_max_uniform_spread_is_undecided():
    found = rule(causes(min_as_max_case("delay", 0.1, 0.1, True)), "min written as max")
    assert found.verdict == "undecided"
    assert found.figure.startswith("spread varies by 0.0%")


def test_min_as_max_needs_two_states():
    table = clean()
    assert rule(causes(table), "min written as max").verdict == "not applicable"
    table.states = {key: [value] for key, value in table.measured.items()}
    assert rule(causes(table), "min written as max").verdict == "not applicable"


# VERDICT
def rules_with(named=(), undecided=()):
    return [Rule(name, "named" if name in named else "undecided" if name in undecided else "clear", "", "")
            for name in RULES]


@pytest.mark.parametrize("named, expected", [
    (("unit scale", "non-monotone row"), "unit scale"),
    (("transposed index", "min written as max"), "transposed index"),
    (("rise/fall swap", "transposed index"), "rise/fall swap"),
    (("non-monotone row", "min written as max"), "non-monotone row"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_verdict_by_the_fixed_order(named, expected, reverse):
    rules = rules_with(named)
    assert verdict(rules[::-1] if reverse else rules) == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_verdict_undecided_and_no_cause(reverse):
    order = (lambda rules: rules[::-1]) if reverse else (lambda rules: rules)
    assert verdict(order(rules_with(named=("min written as max",), undecided=("unit scale",)))) == \
        "min written as max"
    assert verdict(order(rules_with(undecided=("min written as max",)))) == "undecided"
    assert verdict(order(rules_with())) == "no cause"
    not_applicable = [Rule(name, "not applicable", "", "") for name in RULES]
    assert verdict(order(not_applicable)) == "no cause"


@pytest.mark.parametrize("rules, message", [
    (rules_with()[:4], "no result of min written as max"),
    (rules_with() + [Rule("unit scale", "clear", "", "")], "given twice"),
    (rules_with() + [Rule("wrong kit", "named", "", "")], "unknown rule"),
    ([Rule("unit scale", "maybe", "", "")] + rules_with()[1:], "unknown verdict"),
])
def test_verdict_of_garbled_rules_fails(rules, message):
    with pytest.raises(FindingsError, match=message):
        verdict(rules)


# HISTOGRAM
def test_histogram_of_fractions():
    # (1.0 - 0.8) / 0.8 is 24.999999999999993% in floating point, on the 25% edge
    values = [-0.9, -0.5, -0.15, -0.149, 0.0, 0.05, 0.12, (1.0 - 0.8) / 0.8, 0.499, 0.5, 3.0]
    edges, counts = histogram(values, "fraction")
    assert list(edges) == [-50 + 5 * step for step in range(21)]
    # clipped -90% and the edge at -50% in the first bin, -15% on its edge in [-15, -10), 300% in the last
    assert list(counts) == [2, 0, 0, 0, 0, 0, 0, 2, 0, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 3]


def test_histogram_of_ps():
    # (0.3 - 0.1) * 10 is just under the 2 ps edge in floating point
    values = [-25.0, -20.0, -20.0001, -1.0, 0.0, 1.999, 2.0, (0.3 - 0.1) * 10, 19.9, 20.0, 40.0]
    edges, counts = histogram(values, "ps")
    assert list(edges) == [-20 + 2 * step for step in range(21)]
    assert list(counts) == [3, 0, 0, 0, 0, 0, 0, 0, 0, 1, 2, 2, 0, 0, 0, 0, 0, 0, 0, 3]


@pytest.mark.parametrize("values, unit, message", [
    ([], "fraction", "no points"),
    ([0.1, float("nan")], "fraction", "not a number"),
    ([0.1], "percent", "unit"),
])
def test_histogram_of_garbled_input_fails(values, unit, message):
    with pytest.raises(FindingsError, match=message):
        histogram(values, unit)


# BROKEN INPUT
def assert_names_the_table(error, value):
    text = str(error.value)
    for part in ("DLLx1", "tt", "CLK->Q falling_edge", "cell_rise", value):
        assert part in text


def test_shipped_table_missing_a_measured_row():
    measured = measured_values("cell_rise")
    case = MEASURED["delay"]
    shipped = Table("cell_rise", "delay_template_6x7", tuple(case["variables"]),
                    numpy.delete(case["index_1"], 3), case["index_2"], numpy.delete(OFFSET * measured, 3, axis=0))
    table = make("cell_rise", OFFSET * measured, measured)
    table.shipped = shipped
    with pytest.raises(FindingsError, match="index_1 40 is not in the shipped index") as error:
        errors(table)
    assert_names_the_table(error, "40")


@pytest.mark.parametrize("key, value", [((7.5, 0.72), "index_1 7.5"), ((5.0, 1.0), "index_2 1 ")])
def test_measured_key_off_the_grid(key, value):
    table = clean()
    table.measured[key] = 30.0
    with pytest.raises(FindingsError, match="is not in the shipped index") as error:
        causes(table)
    assert_names_the_table(error, value)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.measured.clear(), "no measured value"),
    (lambda table: table.measured.update({(5.0, 0.72): float("nan")}), "is nan"),
    (lambda table: table.measured.update({(5.0, 0.72): None}), "is not a number"),
    (lambda table: table.measured.update({(5.0, 0.72): 0.0}), "measured delay at \\(5, 0.72\\) is zero"),
    (lambda table: table.measured.update({(5.0,): 30.0}), "not a point of a 2-D table"),
    (lambda table: table.measured.update({(5.0 * (1 + 1e-12), 0.72): 30.0}), "are one grid point"),
    (lambda table: setattr(table, "states", {(7.5, 0.72): [1.0, 2.0]}), "has no measured value"),
    (lambda table: setattr(table, "states", {(5.0, 0.72): [1.0, float("inf")]}), "is inf"),
    (lambda table: setattr(table, "shipped", clean("cell_fall").shipped), "the shipped table given is cell_fall"),
    (lambda table: setattr(table, "kind", "constraint"), "a constraint table is one of"),
    (lambda table: setattr(table, "arc_class", "setup"), "a setup arc has no delay table"),
    (lambda table: setattr(table, "arc_class", "recovery"), "arc class 'recovery'"),
    (lambda table: setattr(table, "ps_per_unit", 0.0), "ps_per_unit 0.0"),
])
def test_garbled_table_fails(change, message):
    table = clean()
    change(table)
    with pytest.raises(FindingsError, match=message) as error:
        causes(table)
    assert_names_the_table(error, "")


# WRITERS
def findings_tables():
    """A swapped delay pair, a clean setup pair and a pulse pair with a unit error in its rise table."""
    rise, fall = measured_values("cell_rise"), measured_values("cell_fall")
    tables = [make("cell_rise", OFFSET * fall * scatter(fall.shape, 9), rise),
              make("cell_fall", OFFSET * rise * scatter(rise.shape, 10), fall),
              clean("rise_constraint", 11, "setup"), clean("fall_constraint", 12, "setup")]
    pulse_rise = measured_values("rise_constraint", "pulse")
    tables.append(make("rise_constraint", 800 * pulse_rise, pulse_rise, "pulse"))
    tables.append(clean("fall_constraint", 13, "pulse"))
    for table in tables:
        table.cell = "DLLx1"
    return tables


def note_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if len(cells) == 7 and cells[1] in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
            rows[(cells[0], cells[1])] = cells
    return rows


def test_writers_produce_csv_histograms_and_note(tmp_path):
    tables = findings_tables()
    paths, judged = write(tmp_path / "findings", "DLLx1", "tt", tables)
    # the rows of the listing come from the same judgement as the note, without judging again
    # (NaN stands for the second index of a pulse-width table, so the rows are compared as frames)
    assert pandas.DataFrame(summary(tables, judged)).equals(pandas.DataFrame(summary(tables)))
    folder = tmp_path / "findings" / "tt"
    assert paths == [folder / "DLLx1.csv", folder / "DLLx1_clock_to_output.png", folder / "DLLx1_setup.png",
                     folder / "DLLx1_pulse_width.png", folder / "DLLx1.md"]
    for path in paths:
        assert path.is_file()
    for path in paths[1:4]:
        assert path.read_bytes().startswith(b"\x89PNG")

    points = pandas.read_csv(folder / "DLLx1.csv")
    assert list(points.columns) == ["cell", "corner", "arc", "arc_class", "table", "index_1", "index_2", "shipped",
                                    "measured", "error", "error_unit"]
    assert len(points) == 4 * 49 + 2 * 7
    assert set(points["arc_class"]) == {"clock to output", "setup", "pulse width"}
    pulse = points[points["arc_class"] == "pulse width"]
    assert pulse["index_2"].isna().all()
    assert set(pulse["error_unit"]) == {"ps"}
    assert set(points[points["arc_class"] == "clock to output"]["error_unit"]) == {"fraction"}

    rows = note_rows(folder / "DLLx1.md")
    verdicts = {key: row[-1] for key, row in rows.items()}
    assert verdicts == {("CLK->Q falling_edge", "cell_rise"): "rise/fall swap",
                        ("CLK->Q falling_edge", "cell_fall"): "rise/fall swap",
                        ("CLK->D setup_rising", "rise_constraint"): "no cause",
                        ("CLK->D setup_rising", "fall_constraint"): "no cause",
                        ("CLK->CLK min_pulse_width when D", "rise_constraint"): "unit scale",
                        ("CLK->CLK min_pulse_width when D", "fall_constraint"): "no cause"}
    text = (folder / "DLLx1.md").read_text()
    assert "### CLK->Q falling_edge, cell_rise: rise/fall swap" in text
    assert "### CLK->CLK min_pulse_width when D, rise_constraint: unit scale" in text
    assert "setup_rising, rise_constraint:" not in text
    assert "| unit scale | named | median ratio 800 | within 25% of a power of ten other than one |" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_note_names_the_worst_point(tmp_path, reverse):
    case = WORKED["delay"]
    measured = numpy.array(case["cell_rise_measured"], dtype=float)
    point_errors = numpy.array([[-0.4, 0.1, 0.0], [0.05, -0.1, 0.3]])
    if reverse:
        point_errors = point_errors[::-1, ::-1]
    table = make("cell_rise", measured * (1 + point_errors), measured, cases=WORKED)
    write(tmp_path, table.cell, "tt", [table])
    row = note_rows(tmp_path / "tt" / f"{table.cell}.md")[("CLK->QN rising_edge", "cell_rise")]
    assert row[2:6] == ["6", "+2.5%", "-40.0%", "(10, 2.88)" if reverse else "(5, 0.72)"]


def test_note_of_constraints_in_ps(tmp_path):
    case = WORKED["setup"]
    table = make("rise_constraint", case["rise_constraint_shipped"], case["rise_constraint_measured"], "setup",
                 cases=WORKED)
    write(tmp_path, table.cell, "tt", [table])
    row = note_rows(tmp_path / "tt" / f"{table.cell}.md")[("CLK->D setup_rising", "rise_constraint")]
    assert row[2:6] == ["4", "+0.62 ps", "+2.50 ps", "(5, 5)"]


def test_writer_fails_on_another_cell_or_no_table(tmp_path):
    with pytest.raises(FindingsError, match="not a table of DFFHQNx1 at tt"):
        write(tmp_path, "DFFHQNx1", "tt", findings_tables())
    with pytest.raises(FindingsError, match="no compared table"):
        write(tmp_path, "DLLx1", "tt", [])
    tables = findings_tables()
    with pytest.raises(FindingsError, match="compared twice"):
        write(tmp_path, "DLLx1", "tt", tables + tables[:1])


# KNOWN WEAKNESSES ON KIT TABLES
# The shipped DLLx1 setup tables at tt sit about 2 ps from our measured ones at the median, so the swap and
# transpose rules meet the kit's own scatter there. Each case below expects the planted cause to be named, and
# signoff/pending lists it exactly while it is not.
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_miss(case):
    return any(line.split()[0] == f"miss:test:{case}" for line in PENDING.read_text().splitlines() if line.strip())


def kit_setup_tables():
    from unsure import kit
    from unsure.liberty.read import read_library
    cell = read_library(kit.corner("tt").liberty).cell(kit.full_name("DLLx1"))
    timing, = [timing for timing in cell.timings("setup_rising") if timing.pin == "D" and not timing.when]
    return timing.tables


def test_swap_of_kit_setup_tables_is_named():
    case = "findings/swap/dllx1-setup-tt"
    shipped = kit_setup_tables()
    rise, fall = measured_values("rise_constraint", "setup"), measured_values("fall_constraint", "setup")
    tables = [make("rise_constraint", shipped["fall_constraint"].values, rise, "setup"),
              make("fall_constraint", shipped["rise_constraint"].values, fall, "setup")]
    named = verdict(causes(tables[0], tables[1])) == "rise/fall swap" and \
        verdict(causes(tables[1], tables[0])) == "rise/fall swap"
    assert named != listed_miss(case), f"{case}: named is {named}; signoff/pending must list it exactly when not"


def test_transposed_kit_setup_table_is_named():
    case = "findings/transposed/dllx1-setup-tt"
    shipped = kit_setup_tables()
    measured = measured_values("rise_constraint", "setup")
    table = make("rise_constraint", shipped["rise_constraint"].values.T, measured, "setup")
    named = verdict(causes(table)) == "transposed index"
    assert named != listed_miss(case), f"{case}: named is {named}; signoff/pending must list it exactly when not"
