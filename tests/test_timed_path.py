import re
from pathlib import Path

import numpy
import pytest

from unsure import kit
from unsure.check import timed_path
from unsure.check.timed_path import PathError, compare, confirm_cells, measure, run_sta
from unsure.measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "path_cells.lib"
VDD = 0.7
SCALE = 1e-12


def without(cell, path):
    """Writes path_cells.lib with one cell group removed."""
    text = CELLS.read_text()
    start = text.index(f"  cell ({cell}) {{")
    following = text.find("\n  cell (", start + 1)
    end = following + 1 if following >= 0 else text.rindex("\n}")
    path.write_text(text[:start] + text[end:])
    return path


# COMPARISON
@pytest.mark.parametrize("sta, spice, passed", [
    (110.1, 100.0, False),       # STA larger, just past
    (109.9, 100.0, True),        # STA larger, just under
    (89.9, 100.0, False),        # ngspice larger, just past
    (90.1, 100.0, True),         # ngspice larger, just under
])
def test_bound_in_both_orders(sta, spice, passed):
    error, within = compare(sta, spice)
    assert within is passed
    assert error == pytest.approx((sta - spice) / spice)


def test_arrival_that_is_not_a_time_fails():
    for sta, spice in ((float("nan"), 100.0), (100.0, 0.0), (None, 100.0), (100.0, -5.0)):
        with pytest.raises(PathError):
            compare(sta, spice)


# LIBRARY CONTENT
@pytest.mark.parametrize("cell", ["ICGx2_ASAP7_75t_R", "DHLx2_ASAP7_75t_R"])
def test_library_lacking_a_path_cell_fails(cell, tmp_path, capsys):
    library = without(cell, tmp_path / "lacking.lib")
    with pytest.raises(PathError, match=cell):
        confirm_cells(library)

    assert timed_path.main(["--corner", "tt", "--library", str(library)]) == 1
    output = capsys.readouterr().out
    assert "FAIL" in output and cell in output


def test_missing_library_fails(tmp_path, capsys):
    assert timed_path.main(["--library", str(tmp_path / "absent.lib")]) == 1
    assert "FAIL" in capsys.readouterr().out


# OPENSTA
def test_sta_times_the_path_through_the_latch():
    # Scalar tables: ICG 20/23, flop 40/45, latch D to Q 25/31 ps.
    arrivals, report = run_sta(CELLS)
    assert arrivals["rise"] == pytest.approx(85.0, abs=1e-3)
    assert arrivals["fall"] == pytest.approx(96.0, abs=1e-3)
    assert "latch/Q" in report


def test_sta_warning_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CELLS.read_text().replace('values ("25");', 'values ("25", "26");'))
    with pytest.raises(PathError, match="Warning"):
        run_sta(garbled)


def test_sta_error_fails(tmp_path):
    truncated = tmp_path / "truncated.lib"
    text = CELLS.read_text()
    truncated.write_text(text[:text.index('table : "L L L')] + 'table : "L L L')
    with pytest.raises(PathError, match="Error"):
        run_sta(truncated)


# NGSPICE
def test_deck_ties_enable_and_latch_clock_high(build):
    job = timed_path.spice_job(kit.corner("tt"))
    lines = {line.split()[0]: line.split() for line in job.deck.splitlines() if line.startswith("x")}
    assert set(lines) == {"xgate", "xlaunch", "xlatch", "xcapture"}
    assert lines["xgate"][-1] == "ICGx2_ASAP7_75t_R" and lines["xlatch"][-1] == "DHLx2_ASAP7_75t_R"
    netlists = {cell: kit.prepare_netlist(cell) for cell in timed_path.CELLS}
    gate = dict(zip(kit.ports(netlists["ICGx2_ASAP7_75t_R"], "ICGx2_ASAP7_75t_R"), lines["xgate"][1:-1]))
    latch = dict(zip(kit.ports(netlists["DHLx2_ASAP7_75t_R"], "DHLx2_ASAP7_75t_R"), lines["xlatch"][1:-1]))
    assert gate["ena"] == "vdd" and gate["se"] == "vss" and gate["clk"] == "clk"
    assert latch["clk"] == "vdd" and latch["d"] == "launch_qn" and latch["q"] == "latch_q"
    assert re.search(r"^\.options klu method=gear", job.deck, re.M)
    assert job.tmax == pytest.approx(job.label["window"] * SCALE / 200)


def ramp(time, start, duration, rising):
    share = numpy.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def waveforms(rise_arrival, fall_arrival):
    """Clock ramps of 40 ps from 100, 300 and 500 ps, endpoint ramps of 20 ps placed after the 2nd and 3rd."""
    time = numpy.arange(0.0, 800.0, 0.05)
    clock = (ramp(time, 100.0, 40.0, True) - ramp(time, 200.0, 40.0, True) + ramp(time, 300.0, 40.0, True)
             - ramp(time, 400.0, 40.0, True) + ramp(time, 500.0, 40.0, True))
    endpoint = ramp(time, 320.0 + rise_arrival - 10.0, 20.0, True) - ramp(time, 520.0 + fall_arrival - 10.0, 20.0, True)
    vectors = {"time": time * SCALE, "v(clk)": clock, "v(latch_q)": endpoint}
    params = {"ta2": 300.0, "ta3": 500.0}
    arguments = {"vdd": VDD, "time_scale": SCALE, "clock_threshold": 0.5,
                 "endpoint_threshold": {"rise": 0.5, "fall": 0.5}}
    return vectors, params, arguments


def test_arrival_from_the_clock_port_crossing():
    figures = measure(*waveforms(rise_arrival=94.0, fall_arrival=99.5))
    assert figures["rise"] == pytest.approx(94.0, abs=0.01)
    assert figures["fall"] == pytest.approx(99.5, abs=0.01)


def test_endpoint_not_at_its_level_before_the_launch_fails():
    vectors, params, arguments = waveforms(rise_arrival=94.0, fall_arrival=99.5)
    vectors["v(latch_q)"] = VDD - vectors["v(latch_q)"]
    with pytest.raises(MeasureError, match="before the clock edge"):
        measure(vectors, params, arguments)
