import argparse
import types

import pandas
import pytest

from unsure import kit
from unsure.measure.tables import RESULT_COLUMNS
from unsure.compare import median
from unsure.compare.median import MedianError, check_median, errors, limit_pct
from unsure.liberty.tables import Table

CELL = "DFFHQNx1"
ARC = "CLK->QN rising_edge"
CORNERS = {"tt": (0.7, 25.0), "ff": (0.77, 0.0), "ss": (0.63, 100.0)}     # order of profiles/ci.toml
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
INDEX_1 = [5.0, 10.0]
INDEX_2 = [0.72, 1.44, 2.88]

# measured delays in ps, chosen so that 1.25 times each one is exact in binary
MEASURED = [[10.0, 12.0, 14.0],
            [20.0, 24.0, 28.0]]


# FAKE SHIPPED LIBRARY
class FakeCell:
    def __init__(self, timings):
        self.groups = timings

    def timings(self, timing_type):
        return [timing for timing in self.groups if timing.timing_type == timing_type]


class FakeLibrary:
    def __init__(self, cells):
        self.cells = cells

    def cell(self, name):
        return self.cells[name]


def shipped_table(values, name="cell_rise"):
    return Table(name, "delay_template_2x3", VARIABLES, INDEX_1, INDEX_2, values)


def shipped_library(tables):
    timing = types.SimpleNamespace(related_pin="CLK", pin="QN", timing_type="rising_edge", when=None,
                                   tables={table.name: table for table in tables})
    return FakeLibrary({CELL: FakeCell([timing])})


def spread(target):
    """Point errors whose median |error| is `target` while their mean is not."""
    return [[0.0, 0.1, target],
            [target, 0.4, -0.6]]


def shipped_from(point_errors):
    # shipped = measured * (1 + error), so (shipped - measured) / measured gives the error back
    return shipped_table([[measured * (1.0 + error) for measured, error in zip(row, error_row)]
                          for row, error_row in zip(MEASURED, point_errors)])


# FAKE RESULTS
def result_row(corner, x1, x2, value, table="cell_rise", arc=ARC, status="ok"):
    vdd, temp = CORNERS[corner]
    return (CELL, arc, table, corner, vdd, temp, x1, x2, "", value, status, "0f3a9c")


def grid_rows(corner, measured=MEASURED, table="cell_rise", arc=ARC):
    return [result_row(corner, x1, x2, measured[i][j], table, arc)
            for i, x1 in enumerate(INDEX_1) for j, x2 in enumerate(INDEX_2)]


def frame(rows):
    return pandas.DataFrame(rows, columns=list(RESULT_COLUMNS))


def install(monkeypatch, build, point_errors, rows=None):
    """Writes the CI results and serves one shipped library per corner from the given point errors."""
    libraries = {corner: shipped_library([shipped_from(point_errors[corner])]) for corner in CORNERS}
    monkeypatch.setattr(kit, "corner", lambda name: types.SimpleNamespace(name=name, liberty=f"{name}.lib"))
    monkeypatch.setattr(median, "read_library", lambda path: libraries[path.removesuffix(".lib")])

    if rows is None:
        rows = [row for corner in CORNERS for row in grid_rows(corner)]
    (build / "results").mkdir(parents=True)
    frame(rows).to_csv(build / "results" / "ci.csv", index=False)


def run_check():
    return check_median(argparse.Namespace(profile="ci"))


# ERROR FIGURE
def test_limit_from_locked_file():
    assert limit_pct() == 25.0


def test_error_against_worked_values():
    # corners all differ, so a transposed or shifted lookup picks another value
    table = shipped_table([[110.0, 130.0, 150.0],
                           [170.0, 190.0, 230.0]])
    results = frame([result_row("tt", 5.0, 0.72, 100.0), result_row("tt", 10.0, 2.88, 200.0)])
    found = errors(results, lambda corner: shipped_library([table]))
    found = found.sort_values("index_1").reset_index(drop=True)

    # (110 - 100) / 100 = +0.10 and (230 - 200) / 200 = +0.15, where a swapped sign gives -0.0909 and -0.1304
    assert list(found["shipped"]) == [110.0, 230.0]
    assert list(found["measured"]) == [100.0, 200.0]
    assert list(found["error"]) == [pytest.approx(0.10), pytest.approx(0.15)]


def test_points_off_the_shipped_grid_are_not_compared():
    table = shipped_from(spread(0.1))
    rows = grid_rows("tt") + [
        result_row("tt", 7.5, 0.72, 1.0),            # midpoint along index_1
        result_row("tt", 5.0, 1.08, 1.0),            # midpoint along index_2
        result_row("tt", 7.5, 1.08, 1.0),
        result_row("tt", 5.0, 0.72, float("nan"), status="failed: no crossing"),
    ]
    found = errors(frame(rows), lambda corner: shipped_library([table]))
    assert len(found) == 6
    assert set(found["index_1"]) == set(INDEX_1)
    assert set(found["index_2"]) == set(INDEX_2)
    assert found["error"].abs().max() == pytest.approx(0.6)


def test_off_grid_points_leave_the_check_passing(monkeypatch, build):
    rows = [row for corner in CORNERS for row in grid_rows(corner)]
    rows += [result_row(corner, 7.5, 1.08, 1.0) for corner in CORNERS]
    install(monkeypatch, build, {corner: spread(0.1) for corner in CORNERS}, rows)
    assert run_check() == 0


@pytest.mark.parametrize("arc", ["CLK->Q rising_edge", "D->QN rising_edge", "CLK->QN falling_edge"])
def test_arc_without_shipped_timing(arc):
    table = shipped_from(spread(0.1))
    results = frame(grid_rows("tt", arc=arc))
    with pytest.raises(MedianError, match="0 shipped timing groups"):
        errors(results, lambda corner: shipped_library([table]))


# CORNER MEDIAN AGAINST THE LIMIT
@pytest.mark.parametrize("target, status", [
    (0.251, 1),
    (-0.251, 1),
    (0.25, 0),
    (0.249, 0),
])
def test_median_at_the_limit(monkeypatch, build, capsys, target, status):
    install(monkeypatch, build, {corner: spread(target) for corner in CORNERS})
    assert run_check() == status
    verdicts = [line.split()[-1] for line in capsys.readouterr().out.splitlines() if "bound" in line]
    assert verdicts == ["FAIL" if status else "pass"] * len(CORNERS)


@pytest.mark.parametrize("failing", ["tt", "ss"])
@pytest.mark.parametrize("reverse", [False, True])
def test_one_failing_corner_fails_the_check(monkeypatch, build, capsys, failing, reverse):
    point_errors = {corner: spread(0.3 if corner == failing else 0.05) for corner in CORNERS}
    corners = list(CORNERS)[::-1] if reverse else list(CORNERS)
    install(monkeypatch, build, point_errors, [row for corner in corners for row in grid_rows(corner)])

    assert run_check() == 1
    verdicts = {line.split(":")[0]: line.split()[-1] for line in capsys.readouterr().out.splitlines()
                if line.startswith(tuple(f"{corner}:" for corner in CORNERS))}
    assert verdicts == {corner: "FAIL" if corner == failing else "pass" for corner in CORNERS}


def test_corner_without_points_fails(monkeypatch, build):
    rows = grid_rows("tt") + grid_rows("ff")
    install(monkeypatch, build, {corner: spread(0.05) for corner in CORNERS}, rows)
    assert run_check() == 1


# BROKEN INPUT
def test_missing_results_file(build):
    with pytest.raises(MedianError, match="no results"):
        run_check()


@pytest.mark.parametrize("column", ["status", "value"])
def test_results_file_missing_a_column(monkeypatch, build, column):
    install(monkeypatch, build, {corner: spread(0.05) for corner in CORNERS})
    path = build / "results" / "ci.csv"
    pandas.read_csv(path).drop(columns=[column]).to_csv(path, index=False)
    with pytest.raises(MedianError):
        run_check()


def test_arc_with_when_matches_only_its_own_timing_group():
    index_1, index_2 = [5.0, 40.0], [1.0, 8.0]
    plain = Table("cell_fall", "t", ("input_net_transition", "total_output_net_capacitance"), index_1, index_2,
                  [[10.0, 20.0], [30.0, 45.0]])
    gated = Table("cell_fall", "t", ("input_net_transition", "total_output_net_capacitance"), index_1, index_2,
                  [[100.0, 200.0], [300.0, 450.0]])
    timings = [types.SimpleNamespace(related_pin="CLK", pin="GCLK", timing_type="combinational_fall", when=when,
                                     tables={"cell_fall": table}) for when, table in ((None, plain), ("(ENA)", gated))]
    library = FakeLibrary({CELL: FakeCell(timings)})
    rows = pandas.DataFrame([(CELL, "CLK->GCLK combinational_fall when (ENA)", "cell_fall", "tt", 0.7, 25.0, 5.0, 1.0,
                              "", 100.0, "ok", "d")], columns=RESULT_COLUMNS)
    found = median.errors(rows, lambda corner: library)
    assert list(found["error"]) == [0.0]
