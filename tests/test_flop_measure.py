import numpy
import pytest

from unsure import kit
from unsure.liberty.read import read_library
from unsure.measure.flop import DataToOutput, measure, timeline
from unsure.measure.stimulus import Storage
from unsure.measure.waveform import MeasureError

VDD = 0.7
SCALE = 1e-12
THRESHOLDS = {f"{kind}_pct_{sense}": value for sense in ("rise", "fall")
              for kind, value in (("input_threshold", 0.5), ("output_threshold", 0.5),
                                  ("slew_lower_threshold", 0.1), ("slew_upper_threshold", 0.9))}


def ramp(time, start, duration, rising):
    share = numpy.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def waveforms(fall_delay, rise_delay, start_high=True):
    """Clock ramps of 20 ps at 100 and 300 ps, and output ramps of 40 ps placed so the 50% points lag."""
    time = numpy.arange(0.0, 600.0, 0.05)
    clock = ramp(time, 100.0, 20.0, True) - ramp(time, 200.0, 20.0, True) + ramp(time, 300.0, 20.0, True)
    first = 110.0 + fall_delay - 20.0           # clock 50% at 110 ps, output 50% 20 ps after its start
    second = 310.0 + rise_delay - 20.0
    output = ramp(time, first, 40.0, False) + ramp(time, second, 40.0, True)
    if not start_high:
        output = VDD - output
    vectors = {"time": time * SCALE, "v(clk)": clock, "v(qn)": output}
    params = {"ta2": 100.0, "ta3": 300.0}
    edges = [{"start": "ta2", "rising": True, "threshold": 0.5, "before": True, "after": False},
             {"start": "ta3", "rising": True, "threshold": 0.5, "before": False, "after": True}]
    arguments = {"input": "clk", "output": "qn", "vdd": VDD, "edges": edges,
                 "thresholds": THRESHOLDS, "derate": 1.0, "time_scale": SCALE}
    return vectors, params, arguments


def test_delays_and_transitions_of_both_edges():
    figures = measure(*waveforms(fall_delay=30.0, rise_delay=45.0))
    assert figures["cell_fall"] == pytest.approx(30.0, abs=0.01)
    assert figures["cell_rise"] == pytest.approx(45.0, abs=0.01)
    assert figures["fall_transition"] == pytest.approx(32.0, abs=0.01)     # 10 to 90% of a 40 ps ramp
    assert figures["rise_transition"] == pytest.approx(32.0, abs=0.01)
    assert figures["window"] == pytest.approx(77.0, abs=0.02)


def test_output_not_at_its_level_before_the_edge_fails():
    with pytest.raises(MeasureError, match="before the edge"):
        measure(*waveforms(fall_delay=30.0, rise_delay=45.0, start_high=False))


def test_output_that_never_switches_fails():
    vectors, params, arguments = waveforms(fall_delay=30.0, rise_delay=45.0)
    vectors["v(qn)"] = numpy.full_like(vectors["time"], VDD)
    with pytest.raises(MeasureError):
        measure(vectors, params, arguments)


def test_timeline_is_ordered_and_scales_with_the_window():
    short = timeline(6.6, 6.6, 6.6, 50.0)
    long = timeline(6.6, 6.6, 6.6, 500.0)
    order = ["ta1", "tn1", "td1", "ta2", "tn2", "td2", "ta3", "tstop"]
    assert [short[name] for name in order] == sorted(short.values())
    assert long["tstop"] - long["ta3"] > 5 * (short["tstop"] - short["ta3"])


def test_output_level_follows_the_ff_group():
    cell = read_library(kit.corner("tt").liberty).cell("DFFHQNx1_ASAP7_75t_R")
    storage = Storage(cell)
    assert storage.clock == "CLK" and storage.active_rising
    assert storage.output_level("QN", {"D": 1}) is False
    assert storage.output_level("QN", {"D": 0}) is True


# LATCH D TO Q
@pytest.mark.parametrize("rising", [True, False])
def test_latch_data_edge_starts_from_the_operating_point_at_the_opposite_level(build, rising):
    corner = kit.corner("tt")
    library = read_library(corner.liberty)
    cell = library.cell("DHLx2_ASAP7_75t_R")
    timing = next(timing for timing in cell.timings() if timing.timing_type == "combinational")
    plan = DataToOutput(library, cell, timing, corner, kit.prepare_netlist("DHLx2"), rising)
    deck = plan.deck()
    data = next(line for line in deck.splitlines() if line.startswith("vdata"))
    assert data.split("pwl(")[1].startswith("0 {0.0*vdd}" if rising else "0 {1.0*vdd}")
    assert data.count("td1") > 1 and "td2" not in data
    edge, = plan.job(deck, 40.0, 5.76, 60.0).arguments["edges"]
    assert (edge["rising"], edge["before"], edge["after"]) == (rising, not rising, rising)
