from pathlib import Path

from unsure import kit
from unsure.characterize import Characterization, _point_search
from unsure.liberty.read import read_library
from unsure.measure import delay_tables
from unsure.measure.between import bound
from unsure.profile import Profile
from unsure.spice.pool import drive

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "samples" / "unsure_seq_r_tt_default_sample.lib"
CASES = Path(__file__).parent / "cases"

# D / CLK transitions, ps: inside the one cell of the outer 2 by 2 subgrid, where tables on that
# subgrid missed direct runs by up to 7.2 ps
POINTS = [(160.0, 160.0), (20.0, 160.0)]


def test_default_library_holds_setup_and_hold_at_direct_points(build, workers):
    written = read_library(DEFAULT).cell(kit.full_name("DFFHQNx1"))

    # the point searches of the default profile's tables, sized by CLK to QN at 160 and 320 ps
    job = Characterization(Profile.load(str(CASES / "default_direct.toml")), workers)
    job.plan()
    drive(delay_tables.searches(job.arcs), workers, "CLK to QN")
    job.plan_constraints()
    asked = [(table, point) for table in job.constraint_plans for point in POINTS]
    assert sorted({(table.timing.timing_type, table.name) for table, _ in asked}) == [
        ("hold_rising", "fall_constraint"), ("hold_rising", "rise_constraint"),
        ("setup_rising", "fall_constraint"), ("setup_rising", "rise_constraint")]
    runs = [_point_search(table, None, point) for table, point in asked]
    drive([search for _, search in runs], workers, "direct points")

    lines, misses = [], []
    for (table, point), (shadow, _) in zip(asked, runs):
        assert point in shadow.values, shadow.failures
        direct = shadow.values[point]
        timing, = written.timings(table.timing.timing_type)
        lookup = float(timing.tables[table.name].at(*point))
        line = (f"{table.timing.timing_type} {table.name} at {point[0]:g}/{point[1]:g} ps: library {lookup:.2f} ps, "
                f"direct {direct:.2f} ps, bound {bound(direct):.2f} ps")
        lines.append(line)
        if abs(lookup - direct) > bound(direct):
            misses.append(line)
    print("\n".join(lines))
    assert misses == []
