import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import sizing_replay  # noqa: E402

from unsure import kit  # noqa: E402
from unsure.liberty.read import read_library  # noqa: E402
from unsure.measure import sizing  # noqa: E402
from unsure.profile import Profile  # noqa: E402


@pytest.mark.parametrize("name", ["ci", "full"])
def test_every_shipped_guess_stands_against_the_shipped_values(name):
    # With the shipped values standing in for the measured ones, no run of the profile changes size.
    worst, first = sizing_replay.replay(Profile.load(name))
    for quantity, (ratio, place) in worst.items():
        assert ratio < sizing.BOUND, (quantity, place)
    floor = sizing.STEP_FLOOR * sizing.STEPS_PER_TRANSITION / read_library(kit.corner("tt").liberty).time_scale
    assert first[0] >= floor, first


def test_every_shipped_window_finishes_inside_a_probe():
    share, place = sizing_replay.probe_share()
    assert share < 0.5, place
