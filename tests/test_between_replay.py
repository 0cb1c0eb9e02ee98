import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import between_replay  # noqa: E402

from unsure import kit  # noqa: E402
from unsure.liberty.read import read_library  # noqa: E402

DEFAULT = Path(__file__).resolve().parent.parent / "samples" / "unsure_seq_r_tt_default_sample.lib"


def tables():
    cell = read_library(DEFAULT).cell(kit.full_name("DFFHQNx1"))
    return {(timing.timing_type, name): table for timing in cell.timings()
            if timing.timing_type in between_replay.CONSTRAINTS for name, table in timing.tables.items()}


def test_the_default_sample_is_on_the_shipped_grid():
    found = tables()
    assert len(found) == 4
    for table in found.values():
        assert len(table.index_1) == len(table.index_2) == 7


@pytest.mark.parametrize("key", sorted(tables()))
def test_checks_at_centres_and_edges_bring_every_shipped_point_within_its_bound(key):
    written, searched, (share, point) = between_replay.replay(tables()[key])
    assert share <= 1.0, point
    assert searched < 49


def test_checks_at_centres_alone_leave_setup_rise_on_its_outer_square_past_its_bound():
    written, searched, (share, point) = between_replay.replay(tables()[("setup_rising", "rise_constraint")],
                                                              edges=False)
    assert written == [[5.0, 320.0], [5.0, 320.0]] and searched == 5
    assert share > 2.0 and point == (320.0, 80.0)


def test_a_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (")
    with pytest.raises(Exception):
        between_replay.main([str(garbled), "--cell", kit.full_name("DFFHQNx1")])
