from types import SimpleNamespace

import pytest

from unsure.cli import constraint_tables


def made(timing, name="rise_constraint", values=None, failures=None, covering=()):
    values = dict(values or {(5.0, 5.0): 1.0})
    return SimpleNamespace(timing=timing, name=name, covering=list(covering), failures=dict(failures or {}),
                           complete=lambda: not failures, table=lambda: ("table", name, sorted(values.items())))


def timing_of(label, pin="D"):
    return SimpleNamespace(label=label, pin=pin)


def never(timing, table_name):
    return None


@pytest.mark.parametrize("derived_first", [False, True])
def test_side_state_tables_give_way_to_their_worst_in_either_order(derived_first):
    timing = timing_of("CLK->D setup_rising")
    low, high = made(timing, values={(5.0, 5.0): 3.0}), made(timing, values={(5.0, 5.0): 7.0})
    worst = made(timing, values={(5.0, 5.0): 7.0}, covering=[low, high])
    tables = [worst, low, high] if derived_first else [low, high, worst]
    written, problems, listed = constraint_tables(tables, never)
    assert not problems and not listed
    assert written == [(timing, {"rise_constraint": worst.table()})]


def test_when_tables_of_other_timings_are_written_beside_their_derived_table():
    plain, when = timing_of("CLK->SE setup_rising"), timing_of("CLK->SE setup_rising when D")
    measured = made(when)
    derived = made(plain, covering=[measured])
    written, _, _ = constraint_tables([measured, derived], never)
    assert [timing for timing, _ in written] == [when, plain]


def test_failed_state_is_a_problem_even_where_its_worst_is_written():
    timing = timing_of("CLK->D hold_rising")
    broken = made(timing, failures={(5.0, 5.0): "the bracket did not close"})
    worst = made(timing, failures={(5.0, 5.0): "a covering table has no value here"}, covering=[broken])
    written, problems, _ = constraint_tables([broken, worst], never)
    assert written == []
    assert any("the bracket did not close" in line for line in problems)


def test_two_tables_of_one_timing_and_name_fail():
    timing = timing_of("CLK->D setup_rising")
    with pytest.raises(ValueError, match="two tables"):
        constraint_tables([made(timing), made(timing)], never)


def test_listed_table_is_left_out_with_its_reason():
    timing = timing_of("CLK->D setup_rising")
    written, problems, listed = constraint_tables([made(timing)], lambda timing, name: {"reason": "misses 2 ps"})
    assert written == [] and problems == []
    assert listed == ["CLK->D setup_rising rise_constraint: misses 2 ps"]
