import functools
import tomllib
from pathlib import Path

import numpy
import pandas
import pytest

from unsure import kit
from unsure.compare.findings import (PARTNERS, RULES, Compared, FindingsError, Rule, causes, errors, histogram,
                                     summary, verdict, write)
from unsure.liberty.read import read_library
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
SWAP_SECTIONS = [("delay", ("cell_rise", "cell_fall")), ("setup", ("rise_constraint", "fall_constraint"))]


def swap_pair(section, names, planted, offset=OFFSET, offset_ps=OFFSET_PS):
    rise, fall = (measured_values(name, section) for name in names)
    shipped_from = (fall, rise) if planted else (rise, fall)
    if section == "setup":
        shipped = [values + offset_ps + scatter_ps(values.shape, seed) for seed, values in enumerate(shipped_from)]
    else:
        shipped = [offset * values * scatter(values.shape, seed) for seed, values in enumerate(shipped_from)]
    return [make(name, values, measured, section) for name, values, measured in zip(names, shipped, (rise, fall))]


def pair_named(tables):
    return all(verdict(causes(table, partner)) == "rise/fall swap" for table, partner in (tables, tables[::-1]))


# Under the 25% and 5 ps offsets of this case the planted swap is not named, because pairs are compared on raw
# values and each offset is close to the distance between the edges (about 12% and 8.3 ps). signoff/pending
# lists each case while it is not named.
@pytest.mark.parametrize("section, names", SWAP_SECTIONS)
@pytest.mark.parametrize("planted", [True, False])
def test_swap_planted_and_clean(section, names, planted):
    tables = swap_pair(section, names, planted)
    if planted:
        case = f"findings/swap/dllx1-{section}-offset"
        named = pair_named(tables)
        assert named != listed_miss(case), f"{case}: named is {named}; signoff/pending must list it exactly when not"
    else:
        for table, partner in (tables, tables[::-1]):
            rules = causes(table, partner)
            assert rule(rules, "rise/fall swap").verdict != "named"
            assert verdict(rules) != "rise/fall swap"
    assert rule(causes(tables[0]), "rise/fall swap").verdict == "not applicable"


@pytest.mark.parametrize("section, names", SWAP_SECTIONS)
@pytest.mark.parametrize("planted", [True, False])
def test_swap_under_a_small_offset(section, names, planted):
    tables = swap_pair(section, names, planted, offset=1.02, offset_ps=0.5)
    for table, partner in (tables, tables[::-1]):
        rules = causes(table, partner)
        assert (rule(rules, "rise/fall swap").verdict == "named") == planted
        assert (verdict(rules) == "rise/fall swap") == planted


def test_offset_common_to_both_edges_is_no_swap():
    # cell_fall lies 25% from its own edge and 50% from the other, which are 16.7% apart.
    rise = make("cell_rise", numpy.full((7, 7), 50.0), numpy.full((7, 7), 40.0))
    fall = make("cell_fall", numpy.full((7, 7), 60.0), numpy.full((7, 7), 48.0))
    assert rule(causes(rise, fall), "rise/fall swap").verdict == "clear"
    assert rule(causes(fall, rise), "rise/fall swap").verdict == "cannot be seen"
    assert verdict(causes(rise, fall)) == "no cause"
    assert verdict(causes(fall, rise)) == "swap cannot be seen"


def uniform_pair(shipped_rise, shipped_fall, measured_rise, measured_fall):
    full = numpy.full((7, 7), 1.0)
    return (make("cell_rise", shipped_rise * full, measured_rise * full),
            make("cell_fall", shipped_fall * full, measured_fall * full))


@pytest.mark.parametrize("shipped, named", [
    ((185.0, 100.0), True),          # cell_rise 0.498 of its direct miss swapped
    ((186.5, 100.0), False),         # 0.502
    ((130.0, 82.0), True),           # cell_fall 0.488
    ((130.0, 80.5), False),          # 0.512
])
def test_swap_at_half_the_direct_miss(shipped, named):
    rise, fall = uniform_pair(*shipped, 100.0, 130.0)
    assert (rule(causes(rise, fall), "rise/fall swap").verdict == "named") == named
    assert (rule(causes(fall, rise), "rise/fall swap").verdict == "named") == named


@pytest.mark.parametrize("shipped_rise, seen", [
    (90.1, "clear"),                 # 9.9% direct, nearer than the edges' 10%
    (89.9, "cannot be seen"),        # 10.1% direct
    (120.9, "clear"),                # 9.9% swapped
    (121.2, "cannot be seen"),       # 10.2% swapped
])
def test_swap_cannot_be_seen_just_past_the_edges_apart(shipped_rise, seen):
    rise, fall = uniform_pair(shipped_rise, 110.0, 100.0, 110.0)
    found = rule(causes(rise, fall), "rise/fall swap")
    assert found.verdict == seen
    assert "edges 10.0% apart" in found.figure
    assert rule(causes(fall, rise), "rise/fall swap").verdict == "clear"


def test_swap_takes_out_a_power_of_ten_named_on_either_table():
    rise, fall = (measured_values(name) for name in ("cell_rise", "cell_fall"))
    tables = [make("cell_rise", 1000 * fall * scatter(fall.shape, 14), rise),
              make("cell_fall", rise * scatter(rise.shape, 15), fall)]
    rules = causes(*tables)
    assert verdict(rules) == "unit scale"
    assert rule(rules, "rise/fall swap").verdict == "named"
    assert "shipped cell_rise divided by 1e3" in rule(rules, "rise/fall swap").figure
    assert verdict(causes(*tables[::-1])) == "rise/fall swap"


def test_partner_of_another_arc_fails():
    rise, fall = clean("cell_rise"), clean("cell_fall")
    fall.arc = "CLK->QN falling_edge"
    with pytest.raises(FindingsError, match="is not its partner"):
        causes(rise, fall)
    with pytest.raises(FindingsError, match="is not its partner"):
        causes(rise, clean("cell_rise", seed=2))


@pytest.mark.parametrize("value, message", [(float("nan"), "is nan"), ("fast", "is not a number")])
def test_garbled_partner_fails(value, message):
    rise, fall = clean("cell_rise"), clean("cell_fall")
    fall.measured[(5.0, 0.72)] = value
    with pytest.raises(FindingsError, match=message) as error:
        causes(rise, fall)
    assert "cell_fall" in str(error.value)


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


@pytest.mark.parametrize("reverse", [False, True])
def test_verdict_of_a_swap_that_cannot_be_seen(reverse):
    order = (lambda rules: rules[::-1]) if reverse else (lambda rules: rules)
    blind = [Rule(rule.name, "cannot be seen", "", "") if rule.name == "rise/fall swap" else rule
             for rule in rules_with(named=("non-monotone row",))]
    assert verdict(order(blind)) == "non-monotone row"
    blind = [Rule(rule.name, "cannot be seen", "", "") if rule.name == "rise/fall swap" else rule
             for rule in rules_with(undecided=("min written as max",))]
    assert verdict(order(blind)) == "swap cannot be seen"


@pytest.mark.parametrize("rules, message", [
    ([Rule("unit scale", "cannot be seen", "", "")] + rules_with()[1:], "only the swap rule"),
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
    """A delay pair swapped under a 25% offset, a clean setup pair and a pulse pair with a unit error in its
    rise table."""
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
    assert verdicts == {("CLK->Q falling_edge", "cell_rise"): "swap cannot be seen",
                        ("CLK->Q falling_edge", "cell_fall"): "swap cannot be seen",
                        ("CLK->D setup_rising", "rise_constraint"): "no cause",
                        ("CLK->D setup_rising", "fall_constraint"): "no cause",
                        ("CLK->CLK min_pulse_width when D", "rise_constraint"): "unit scale",
                        ("CLK->CLK min_pulse_width when D", "fall_constraint"): "no cause"}
    text = (folder / "DLLx1.md").read_text()
    assert "### CLK->Q falling_edge, cell_rise: swap cannot be seen" in text
    assert "| rise/fall swap | cannot be seen | cell_rise 25.4% swapped, 41.2% direct" in text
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


# KIT TABLES WITH PLANTED DEFECTS
# Each case copies shipped tables from the kit's tt Liberty, plants a defect in the copy and compares it with
# measured tables made from the unplanted copy.
@functools.cache
def kit_library():
    return read_library(kit.corner("tt").liberty)


def kit_timing(cell, timing_type, pin=None, when=None):
    found = [timing for timing in kit_library().cell(kit.full_name(cell)).timings(timing_type)
             if (pin is None or timing.pin == pin) and timing.when == when]
    assert len(found) == 1
    return found[0]


def copied(shipped, values):
    return Table(shipped.name, shipped.template, tuple(shipped.variables), shipped.index_1.copy(),
                 shipped.index_2.copy(), values)


def compared_kit(cell, timing, name, shipped_values, measured_values, kind, arc_class, loads=None, states=None):
    """A compared table on the kit's grid. `loads` keeps only those positions of index_2, as a sample does."""
    shipped = copied(timing.tables[name], numpy.asarray(shipped_values, dtype=float))
    measured_values = numpy.atleast_1d(numpy.asarray(measured_values, dtype=float))
    if shipped.two_dimensional:
        columns = range(len(shipped.index_2)) if loads is None else loads
        points = {(float(shipped.index_1[i]), float(shipped.index_2[j])): float(measured_values[i, j])
                  for i in range(len(shipped.index_1)) for j in columns}
    else:
        points = {(float(x),): float(measured_values[i]) for i, x in enumerate(shipped.index_1)}
    return Compared(cell, "tt", timing.label, arc_class, name, kind, shipped, points, states or {})


CI_LOADS = (0, 2, 4, 6)         # every other load, as the CI sample takes at tt
CLOCK_TO_QN = ("DFFHQNx1", "rising_edge")


# ONE TABLE DOES NOT HIDE ITS PARTNER
@pytest.mark.parametrize("loads", [None, CI_LOADS], ids=["full", "ci"])
@pytest.mark.parametrize("transposed", ["rise_transition", "fall_transition"])
def test_transposed_table_beside_a_unit_scaled_partner(loads, transposed):
    timing = kit_timing(*CLOCK_TO_QN)
    scaled = PARTNERS[transposed]
    tables = {}
    for seed, name in enumerate(("rise_transition", "fall_transition")):
        values = timing.tables[name].values
        shipped = values.T if name == transposed else 1000 * values
        measured = 1.03 * values * scatter(values.shape, seed, 0.01)
        tables[name] = compared_kit("DFFHQNx1", timing, name, shipped, measured, "slew", "clock to output", loads)

    own = causes(tables[transposed], tables[scaled])
    other = causes(tables[scaled], tables[transposed])
    assert verdict(own) == "transposed index"
    assert verdict(other) == "unit scale"
    assert rule(own, "rise/fall swap").verdict != "named" and rule(other, "rise/fall swap").verdict != "named"


def test_table_both_transposed_and_unit_scaled_is_named_in_the_fixed_order():
    timing = kit_timing(*CLOCK_TO_QN)
    values = timing.tables["rise_transition"].values
    rules = causes(compared_kit("DFFHQNx1", timing, "rise_transition", 1000 * values.T, 1.03 * values,
                                "slew", "clock to output"))
    assert rule(rules, "transposed index").verdict == "named"
    assert verdict(rules) == "unit scale"


# RISE/FALL SWAP ON RAW VALUES
def rise_above_fall_pair(shipped_rise, shipped_fall, bias=1.0, loads=None):
    """An arc whose rise is 1.3 times its fall everywhere, the fall being the kit's DFFHQNx1 CLK to QN
    cell_fall; shipped values are given as multiples of that fall."""
    timing = kit_timing(*CLOCK_TO_QN)
    fall = timing.tables["cell_fall"].values
    measured = {"cell_rise": 1.3 * fall, "cell_fall": fall}
    shipped = {"cell_rise": shipped_rise * fall, "cell_fall": shipped_fall * fall}
    return [compared_kit("DFFHQNx1", timing, name, shipped[name],
                         bias * measured[name] * scatter(fall.shape, seed, 0.005), "delay", "clock to output", loads)
            for seed, name in enumerate(("cell_rise", "cell_fall"))]


@pytest.mark.parametrize("bias", [1.0, 1.05])
@pytest.mark.parametrize("loads", [None, CI_LOADS], ids=["full", "ci"])
def test_swap_of_rise_1_3_times_fall_is_named(bias, loads):
    rise, fall = rise_above_fall_pair(1.0, 1.3, bias, loads)
    for table, partner in ((rise, fall), (fall, rise)):
        rules = causes(table, partner)
        assert rule(rules, "rise/fall swap").verdict == "named"
        assert verdict(rules) == "rise/fall swap"


@pytest.mark.parametrize("moved", ["cell_rise", "cell_fall"])
def test_swap_needs_both_swapped_comparisons(moved):
    # The moved table lies 15% beyond the other edge, away from its own, and its partner is right, so only
    # the moved table's swapped comparison beats its direct one.
    shipped = {"cell_rise": 0.85, "cell_fall": 1.0} if moved == "cell_rise" else \
        {"cell_rise": 1.3, "cell_fall": 1.3 / 0.85}
    rise, fall = rise_above_fall_pair(shipped["cell_rise"], shipped["cell_fall"])
    for table, partner in ((rise, fall), (fall, rise)):
        rules = causes(table, partner)
        assert rule(rules, "rise/fall swap").verdict != "named"
        assert verdict(rules) != "rise/fall swap"


# ONE-POINT TABLES
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_min_as_max_on_one_point_is_not_a_swap(timing_type):
    # SDFHx1 SE at 5 by 5 ps, as the CI sample measures it. The shipped fall_constraint is replaced by the
    # least of its when tables, so shipped and measured disagree on which edge is the larger.
    plain = kit_timing("SDFHx1", timing_type, "SE")
    states = [kit_timing("SDFHx1", timing_type, "SE", when) for when in ("(D * !SI)", "(!D * SI)")]
    key = (5.0, 5.0)
    tables = []
    for name in ("rise_constraint", "fall_constraint"):
        values = [state.tables[name].values[0, 0] + 1.0 for state in states]
        shipped = plain.tables[name].values.copy()
        if name == "fall_constraint":
            shipped = numpy.minimum(*(state.tables[name].values for state in states))
        table = compared_kit("SDFHx1", plain, name, shipped, numpy.zeros(shipped.shape), "constraint",
                             "setup" if timing_type == "setup_rising" else "hold")
        table.measured = {key: max(values)}
        table.states = {key: values}
        tables.append(table)

    for table, partner in (tables, tables[::-1]):
        rules = causes(table, partner)
        assert rule(rules, "rise/fall swap").verdict != "named"
        assert verdict(rules) != "rise/fall swap"
        for name in ("transposed index", "non-monotone row", "min written as max"):
            assert rule(rules, name).verdict != "named"


def test_rules_that_need_a_shape_name_nothing_on_one_point():
    # DHLx2 D to Q cell_rise transposed and measured at one point off the diagonal, where the shipped value
    # is the fastest of two side states.
    timing = kit_timing("DHLx2", "combinational")
    shipped = timing.tables["cell_rise"].values.T
    table = compared_kit("DHLx2", timing, "cell_rise", shipped, shipped, "delay", "data to output")
    key, value = (320.0, 2.88), float(shipped[6, 1])
    table.measured = {key: 1.2 * value}
    table.states = {key: [value, 1.2 * value]}
    rules = causes(table)
    for name in ("transposed index", "non-monotone row", "min written as max"):
        found = rule(rules, name)
        assert found.verdict != "named"
        assert "one point" in found.figure
    assert verdict(rules) == "undecided"


# EDGES CLOSER THAN THE SCATTER
def clock_to_qn_swapped(loads=None):
    # Measured tables made from the shipped ones with the median errors of the full run at tt (shipped
    # cell_rise 4.8% and cell_fall 6.4% faster) and 1% scatter. The shipped tables are then swapped.
    timing = kit_timing(*CLOCK_TO_QN)
    rise, fall = timing.tables["cell_rise"].values, timing.tables["cell_fall"].values
    measured = {"cell_rise": rise / 0.952 * scatter(rise.shape, 21, 0.01),
                "cell_fall": fall / 0.936 * scatter(fall.shape, 22, 0.01)}
    shipped = {"cell_rise": fall, "cell_fall": rise}
    return [compared_kit("DFFHQNx1", timing, name, shipped[name], measured[name], "delay", "clock to output", loads)
            for name in ("cell_rise", "cell_fall")]


@pytest.mark.parametrize("loads", [None, CI_LOADS], ids=["full", "ci"])
def test_swap_of_clock_to_qn_says_it_cannot_be_seen(tmp_path, loads):
    tables = clock_to_qn_swapped(loads)
    for table, partner in (tables, tables[::-1]):
        rules = causes(table, partner)
        found = rule(rules, "rise/fall swap")
        assert found.verdict == "cannot be seen"
        assert "apart" in found.figure and "nearer edge" in found.figure
        assert verdict(rules) == "swap cannot be seen"

    write(tmp_path, "DFFHQNx1", "tt", tables)
    text = (tmp_path / "tt" / "DFFHQNx1.md").read_text()
    assert "### CLK->QN rising_edge, cell_rise: swap cannot be seen" in text
    assert "| rise/fall swap | cannot be seen |" in text
    rows = summary(tables)
    assert [row["verdict"] for row in rows] == ["swap cannot be seen"] * 2
    assert all(row["rise/fall swap"].startswith("cannot be seen: ") for row in rows)


def test_swap_of_clock_to_qn_is_named():
    case = "findings/swap/dffhqnx1-clk-qn-tt"
    rise, fall = clock_to_qn_swapped(CI_LOADS)
    named = verdict(causes(rise, fall)) == "rise/fall swap" and verdict(causes(fall, rise)) == "rise/fall swap"
    assert named != listed_miss(case), f"{case}: named is {named}; signoff/pending must list it exactly when not"


# NON-MONOTONE ROW AND THE CI SAMPLE
def dhlx2_with_a_fall(loads):
    # DHLx2 D to Q cell_rise with the shipped value at 11.52 fF 3% below the one at 5.76 fF, in the 40 ps row.
    timing = kit_timing("DHLx2", "combinational")
    values = timing.tables["cell_rise"].values
    shipped = values.copy()
    shipped[3, 3] = 0.97 * shipped[3, 2]
    return compared_kit("DHLx2", timing, "cell_rise", shipped, 1.04 * values * scatter(values.shape, 23, 0.005),
                        "delay", "data to output", loads)


def test_non_monotone_row_of_the_full_grid_is_named():
    rules = causes(dhlx2_with_a_fall(None))
    assert rule(rules, "non-monotone row").figure == "worst fall 3.0% from (40, 5.76) to (40, 11.52)"
    assert verdict(rules) == "non-monotone row"


def test_ci_sample_does_not_see_a_fall_between_loads_it_skips():
    # Every other load (1.44, 5.76, 23.04 and 92.16 fF) leaves out 11.52 fF, so the planted fall is not in
    # the sample, and only the full profile can name it.
    table = dhlx2_with_a_fall(CI_LOADS)
    assert sorted({key[1] for key in table.measured}) == [1.44, 5.76, 23.04, 92.16]
    found = rule(causes(table), "non-monotone row")
    assert found.verdict == "clear"
    assert found.figure == "no shipped fall where measured rises"
