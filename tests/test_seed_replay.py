import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import seed_replay  # noqa: E402

from unsure.measure.constraint import SEED_PLANE_PS  # noqa: E402


def test_seed_inside_its_bracket_costs_two_ends_and_three_halvings():
    assert seed_replay.bisection_runs(0.3, SEED_PLANE_PS) == 5
    assert seed_replay.bisection_runs(-0.375, SEED_PLANE_PS) == 5


def test_seed_just_past_its_bracket_widens_once():
    # 1.5 ps half width: two more ends and five halvings of 3 ps
    assert seed_replay.bisection_runs(0.376, SEED_PLANE_PS) == 2 + 2 + 5
    assert seed_replay.bisection_runs(-0.376, SEED_PLANE_PS) == 2 + 2 + 5


def test_seed_past_the_widest_bracket_has_no_count():
    assert seed_replay.bisection_runs(100.0, SEED_PLANE_PS) is None


def test_results_without_constraints_fail(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("cell,arc,table,corner,vdd,temp,index_1,index_2,side_state,value,status,deck_hash\n"
                    "DLLx1_ASAP7_75t_R,CLK->Q falling_edge,cell_rise,tt,0.7,25.0,5.0,0.72,,29.9,ok,aa\n")
    assert seed_replay.main([str(path)]) == 1
