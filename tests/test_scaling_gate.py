import math

import pytest

from unsure.scaling.gate import GateError, gate


# BOUNDS
@pytest.mark.parametrize("predicted, direct, kind, passes", [
    (525.01, 500.0, "delay", False),      # 5% of 500 ps is 25 ps
    (524.99, 500.0, "delay", True),
    (474.99, 500.0, "slew", False),
    (475.01, 500.0, "slew", True),
    (22.01, 20.0, "delay", False),        # 5% of 20 ps is 1 ps, so 2 ps holds
    (21.99, 20.0, "delay", True),
    (17.99, 20.0, "slew", False),
    (102.01, 100.0, "constraint", False), # 5% would be 5 ps
    (101.99, 100.0, "constraint", True),
    (-12.01, -10.0, "constraint", False),
    (-11.99, -10.0, "constraint", True),
])
def test_point_at_its_bound(predicted, direct, kind, passes):
    verdict = gate([("point", predicted, direct, kind)])
    assert verdict.passed is passes
    assert verdict.worst.error == pytest.approx(predicted - direct)
    assert verdict.misses == (0 if passes else 1)


# WORST POINT
LONG = ("long", 520.0, 500.0, "delay")        # 20 ps of a 25 ps bound
SHORT = ("short", 21.9, 20.0, "delay")        # 1.9 ps of a 2 ps bound
SETUP = ("setup", 3.0, 1.5, "constraint")     # 1.5 ps of a 2 ps bound


@pytest.mark.parametrize("held_out", [[LONG, SHORT, SETUP], [SETUP, SHORT, LONG]])
def test_worst_is_by_own_bound_in_both_orders(held_out):
    verdict = gate(held_out)
    assert verdict.worst.name == "short"
    assert verdict.worst.predicted == 21.9 and verdict.worst.direct == 20.0
    assert verdict.worst.bound == 2.0 and verdict.worst.share == pytest.approx(0.95)
    assert verdict.passed and verdict.count == 3 and verdict.misses == 0


@pytest.mark.parametrize("held_out", [[("a", 21.0, 20.0, "delay"), ("b", 19.0, 20.0, "delay")],
                                      [("b", 19.0, 20.0, "delay"), ("a", 21.0, 20.0, "delay")]])
def test_equal_shares_give_the_same_worst_in_both_orders(held_out):
    assert gate(held_out).worst.name == "b"


def test_one_miss_fails_the_gate():
    verdict = gate([LONG, ("hold", 4.5, 2.0, "constraint"), SHORT])
    assert not verdict.passed and verdict.misses == 1 and verdict.worst.name == "hold"


# GARBLED INPUT
@pytest.mark.parametrize("held_out, message", [
    ([], "no point to gate"),
    ([("p", 10.0, 10.0, "power")], "kind 'power'"),
    ([("p", math.nan, 10.0, "delay")], "predicted is nan"),
    ([("p", 10.0, "slow", "delay")], "direct 'slow' is not a number"),
    ([("p", 10.0, 0.0, "delay")], "direct delay 0.0 ps is not positive"),
    ([("p", 10.0, 10.0)], "is not \\(name, predicted, direct, kind\\)"),
    ([("p", 10.0, 10.0, "delay"), ("p", 11.0, 10.0, "delay")], "p: given twice"),
])
def test_garbled_input_fails(held_out, message):
    with pytest.raises(GateError, match=message):
        gate(held_out)
