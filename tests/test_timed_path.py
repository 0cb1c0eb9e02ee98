import re
from pathlib import Path

import numpy
import pytest

from unsure import kit
from unsure.check import timed_path
from unsure.check.timed_path import PathError, compare, compare_path, confirm_cells, measure, read_report, run_sta
from unsure.measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "path_cells.lib"
POINTS = CASES / "timed_path_points.txt"
VDD = 0.7
SCALE = 1e-12
GATE, FLOP, LATCH = (name for name, *_ in timed_path.STAGES)

# Scalar tables of path_cells.lib: ICG 20 ps (slew 8), flop 40/45 ps (slew 15/16), latch D to Q 25/31 ps.
CELL_STAGES = {
    "rise": {GATE: (20.0, 40.0), FLOP: (40.0, 8.0), LATCH: (25.0, 15.0)},
    "fall": {GATE: (20.0, 40.0), FLOP: (45.0, 8.0), LATCH: (31.0, 16.0)},
}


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
    arrivals, stages, report = run_sta(CELLS)
    assert arrivals["rise"] == pytest.approx(85.0, abs=1e-3)
    assert arrivals["fall"] == pytest.approx(96.0, abs=1e-3)
    assert "latch/Q" in report
    for edge, expected in CELL_STAGES.items():
        for name, (delay, slew) in expected.items():
            assert stages[edge][name]["delay"] == pytest.approx(delay, abs=1e-3)
            assert stages[edge][name]["slew"] == pytest.approx(slew, abs=1e-3)


# STAGE LINES
def report_lines(old=None, new=""):
    text = POINTS.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text.splitlines()


def test_stage_lines_give_each_stage():
    arrivals, stages = read_report(report_lines())
    assert arrivals == {"rise": 85.0, "fall": 96.0}
    for edge, expected in CELL_STAGES.items():
        assert {name: (figures["delay"], figures["slew"]) for name, figures in stages[edge].items()} == expected


@pytest.mark.parametrize("line", [
    "point rise gate/GCLK rise 20.000000 8.000000\n",
    "point fall launch/CLK rise 20.000000 8.000000\n",
    "point rise latch/D rise 60.000000 15.000000\n",
    "point fall latch/Q fall 96.000000 0.000000\n",
])
def test_missing_stage_line_fails(line):
    pin = line.split()[2]
    with pytest.raises(PathError, match=f"no path point {pin}"):
        read_report(report_lines(line, ""))


@pytest.mark.parametrize("old, new, message", [
    ("launch/QN rise 60.000000", "launch/QN rise 6O.000000", "not a number"),
    ("latch/D fall 65.000000 16.000000", "latch/D fall 65.000000 nan", "not a finite number"),
    ("gate/GCLK rise 20.000000 8.000000\npoint rise launch", "gate/GCLK rise 20.000000\npoint rise launch",
     "not understood"),
    ("point fall latch/D fall", "point fall latch/D rise", "not fall"),
    ("point rise launch/QN rise 60.000000 15.000000", "point rise launch/QN rise 60.000000 15.000000\n"
     "point rise launch/QN rise 60.000000 15.000000", "twice"),
    ("point rise gate/CLK", "point rise gate/ENA", "not a pin of the timed path"),
    ("arrival fall 96.000000", "arrival fall 97.000000", "differs from its capture/D point"),
    ("arrival rise 85.000000", "arrival rise 85,0", "not a number"),
    ("arrival rise 85.000000", "arrival rise", "not understood"),
    ("arrival fall 96.000000", "", "not rise and fall"),
])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(PathError, match=message):
        read_report(report_lines(old, new))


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
    assert job.probes == ("v(clk)", "v(gclk)", "v(launch_qn)", "v(latch_q)")
    assert re.search(r"^\.save v\(clk\) v\(gclk\) v\(launch_qn\) v\(latch_q\)$", job.deck, re.M)
    assert job.tmax == pytest.approx(job.label["window"] * SCALE / 200)


def ramp(time, start, duration, rising):
    share = numpy.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


# Made waveforms: every edge is a straight ramp, so each crossing is at start plus its share of
# the ramp. The clock port has 40 ps ramps from 100, 300 and 500 ps with falls between. GCLK is
# a 10 ps ramp 22 ps after the clock port, launch QN a 20 ps ramp and the endpoint a 12 ps ramp.
CLOCK_RAMP, GCLK_RAMP, QN_RAMP, ENDPOINT_RAMP = 40.0, 10.0, 20.0, 12.0
GATE_DELAY = 22.0
FLOP_DELAY = {"rise": 48.0, "fall": 47.0}
LATCH_DELAY = {"rise": 25.0, "fall": 30.0}
LIBRARY_THRESHOLDS = {
    "input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
    "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
    "slew_lower_threshold_pct_rise": 0.1, "slew_lower_threshold_pct_fall": 0.1,
    "slew_upper_threshold_pct_rise": 0.9, "slew_upper_threshold_pct_fall": 0.9,
}


def pulses(time, middles, duration):
    """Rise then fall at each pair of 50% crossings, a ramp of `duration` each."""
    wave = numpy.zeros_like(time)
    for index, middle in enumerate(middles):
        wave += ramp(time, middle - duration / 2, duration, True) * (1 if index % 2 == 0 else -1)
    return wave


def waveforms(thresholds=LIBRARY_THRESHOLDS, derate=1.0):
    time = numpy.arange(0.0, 800.0, 0.05)
    clock_middles = [start + CLOCK_RAMP / 2 for start in (100.0, 200.0, 300.0, 400.0, 500.0)]
    gclk_middles = [middle + GATE_DELAY for middle in clock_middles]
    qn_middles = [gclk_middles[2] + FLOP_DELAY["rise"], gclk_middles[4] + FLOP_DELAY["fall"]]
    endpoint_middles = [qn_middles[0] + LATCH_DELAY["rise"], qn_middles[1] + LATCH_DELAY["fall"]]
    vectors = {
        "time": time * SCALE,
        "v(clk)": pulses(time, clock_middles, CLOCK_RAMP),
        "v(gclk)": pulses(time, gclk_middles, GCLK_RAMP),
        "v(launch_qn)": pulses(time, qn_middles, QN_RAMP),
        "v(latch_q)": pulses(time, endpoint_middles, ENDPOINT_RAMP),
    }
    params = {"ta2": 300.0, "ta3": 500.0}
    arguments = {"vdd": VDD, "time_scale": SCALE, "thresholds": dict(thresholds), "derate": derate}
    return vectors, params, arguments


def test_stage_delays_and_slews_of_made_waveforms():
    figures = measure(*waveforms())
    for edge in ("rise", "fall"):
        stages = figures[edge]["stages"]
        assert stages[GATE]["delay"] == pytest.approx(22.0, abs=0.01)
        assert stages[FLOP]["delay"] == pytest.approx(FLOP_DELAY[edge], abs=0.01)
        assert stages[LATCH]["delay"] == pytest.approx(LATCH_DELAY[edge], abs=0.01)
        # 10 to 90% of a straight ramp is 0.8 of its length
        assert stages[GATE]["slew"] == pytest.approx(32.0, abs=0.01)
        assert stages[FLOP]["slew"] == pytest.approx(8.0, abs=0.01)
        assert stages[LATCH]["slew"] == pytest.approx(16.0, abs=0.01)
    assert figures["rise"]["arrival"] == pytest.approx(22.0 + 48.0 + 25.0, abs=0.01)
    assert figures["fall"]["arrival"] == pytest.approx(22.0 + 47.0 + 30.0, abs=0.01)


def test_slew_thresholds_and_derate_apply_to_the_stage_inputs():
    thresholds = dict(LIBRARY_THRESHOLDS, slew_lower_threshold_pct_rise=0.2, slew_upper_threshold_pct_rise=0.8,
                      slew_lower_threshold_pct_fall=0.3, slew_upper_threshold_pct_fall=0.7)
    figures = measure(*waveforms(thresholds, derate=0.5))
    # rise: 0.6 of the ramp, fall: 0.4 of it, each times the derate
    assert figures["rise"]["stages"][GATE]["slew"] == pytest.approx(0.6 * 40.0 * 0.5, abs=0.01)
    assert figures["rise"]["stages"][LATCH]["slew"] == pytest.approx(0.6 * 20.0 * 0.5, abs=0.01)
    assert figures["fall"]["stages"][LATCH]["slew"] == pytest.approx(0.4 * 20.0 * 0.5, abs=0.01)
    assert figures["fall"]["stages"][FLOP]["delay"] == pytest.approx(47.0, abs=0.01)


def test_endpoint_not_at_its_level_before_the_launch_fails():
    vectors, params, arguments = waveforms()
    vectors["v(latch_q)"] = VDD - vectors["v(latch_q)"]
    with pytest.raises(MeasureError, match="before the clock edge"):
        measure(vectors, params, arguments)


def test_gated_clock_high_before_the_launch_fails():
    vectors, params, arguments = waveforms()
    vectors["v(gclk)"] = numpy.full_like(vectors["v(gclk)"], VDD)
    with pytest.raises(MeasureError, match="gclk"):
        measure(vectors, params, arguments)


def test_inner_node_not_saved_fails():
    vectors, params, arguments = waveforms()
    del vectors["v(launch_qn)"]
    with pytest.raises(MeasureError, match="launch_qn"):
        measure(vectors, params, arguments)


def test_stage_that_never_switches_fails():
    vectors, params, arguments = waveforms()
    vectors["v(launch_qn)"] = numpy.zeros_like(vectors["v(launch_qn)"])
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure(vectors, params, arguments)


# COMMAND
def spice_figures(drop=None):
    figures = {}
    for edge, expected in CELL_STAGES.items():
        stages = {name: {"delay": delay * 1.01, "slew": slew} for name, (delay, slew) in expected.items()
                  if name != drop}
        figures[edge] = {"arrival": sum(delay for delay, _ in expected.values()) * 1.01, "stages": stages}
    return figures


def test_check_prints_every_stage(monkeypatch, capsys):
    monkeypatch.setattr(timed_path, "run_spice", lambda corner, workers=1: (spice_figures(), False))
    assert timed_path.main(["--corner", "tt", "--library", str(CELLS)]) == 0
    output = capsys.readouterr().out
    for edge in ("rise", "fall"):
        for name in CELL_STAGES[edge]:
            assert re.search(rf"^{re.escape(name)}\s+{edge}\s", output, re.M)
    assert re.search(r"^DHLx2 D to Q\s+fall\s+31\.000\s+31\.310\s+-0\.99%\s+16\.000\s+16\.000$", output, re.M)
    assert "timed path PASS" in output


def test_check_missing_a_stage_from_the_run_fails(monkeypatch, capsys):
    monkeypatch.setattr(timed_path, "run_spice", lambda corner, workers=1: (spice_figures(drop=FLOP), False))
    assert timed_path.main(["--corner", "tt", "--library", str(CELLS)]) == 1
    output = capsys.readouterr().out
    assert "timed path FAIL" in output and FLOP in output


def test_stage_delay_that_is_not_a_time_fails():
    arrivals, stages = read_report(report_lines())
    figures = spice_figures()
    figures["rise"]["stages"][LATCH]["delay"] = float("nan")
    with pytest.raises(PathError, match="DHLx2 D to Q rise delay"):
        compare_path(arrivals, stages, figures)
