"""Endpoint arrival of the timed path in OpenSTA with a written library, against ngspice on the kit netlists."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import decks, kit
from ..liberty.read import LibertyError, read_library
from ..measure.flop import STEPS_PER_WINDOW, timeline
from ..measure.stimulus import edge_shape
from ..measure.waveform import MeasureError, crossing, transition
from ..spice.ngspice import NgspiceError
from ..spice.pool import Job, produces, run_jobs, worker_count

BOUND = 0.10                  # relative to the ngspice arrival
CLOCK_TRANSITION = 40.0       # ps at the clock port, in OpenSTA and in ngspice
WORKERS = 2
SCRIPT = kit.ROOT / "sta" / "timed_path.tcl"

GATE = "ICGx2_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx2_ASAP7_75t_R"
CELLS = (GATE, FLOP, LATCH)

# INSTANCES
# Nodes as in sta/timed_path.v. ENA and the latch CLK are tied to the supply.
SUPPLY = {"vdd": "vdd", "vss": "vss"}
INSTANCES = {
    "gate": (GATE, {"clk": "clk", "ena": "vdd", "se": "vss", "gclk": "gclk"}),
    "launch": (FLOP, {"clk": "gclk", "d": "d", "qn": "launch_qn"}),
    "latch": (LATCH, {"clk": "vdd", "d": "launch_qn", "q": "latch_q"}),
    "capture": (FLOP, {"clk": "gclk", "d": "latch_q", "qn": "qn"}),
}
ENDPOINT = "latch_q"
NODES = ("clk", "gclk", "launch_qn", ENDPOINT)

# The launch flop captures D=1, then D=0 at ta2 (QN and the endpoint rise), then D=1 at ta3.
LAUNCHES = (("ta2", "rise"), ("ta3", "fall"))

# STAGES
# An edge named "clock" is the rising clock edge, and "endpoint" is the edge of the endpoint.
STAGES = (
    # name, input pin, output pin, input node, output node, input edge, output edge
    ("ICGx2 CLK to GCLK", "gate/CLK", "gate/GCLK", "clk", "gclk", "clock", "clock"),
    ("DFFHQNx1 CLK to QN", "launch/CLK", "launch/QN", "gclk", "launch_qn", "clock", "endpoint"),
    ("DHLx2 D to Q", "latch/D", "latch/Q", "launch_qn", "latch_q", "endpoint", "endpoint"),
)
CLOCK_PINS = ("gate/CLK", "gate/GCLK", "launch/CLK")
DATA_PINS = ("launch/QN", "latch/D", "latch/Q", "capture/D")


class PathError(RuntimeError):
    pass


# COMPARISON
def compare(sta_ps, spice_ps, what="arrival"):
    """Signed error of the STA time against the ngspice time, and whether it is within the bound."""
    values = []
    for name, value in (("STA", sta_ps), ("ngspice", spice_ps)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise PathError(f"{name} {what} {value!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"{name} {what} {value!r} is not a positive time")
        values.append(value)
    sta_value, spice_value = values
    error = (sta_value - spice_value) / spice_value
    return error, abs(error) <= BOUND


def compare_path(sta_arrivals, sta_stage_figures, spice_figures):
    """Endpoint rows (edge, STA, ngspice, error, within) and stage rows (stage, edge, STA delay,
    ngspice delay, error, STA input slew, ngspice input slew). Only the endpoint is judged."""
    rows, stage_rows = [], []
    for edge in ("rise", "fall"):
        try:
            spice = spice_figures[edge]
            spice_arrival, spice_stages = spice["arrival"], spice["stages"]
            sta_stages = sta_stage_figures[edge]
            figures = [(name, sta_stages[name], spice_stages[name]) for name, *_ in STAGES]
        except (KeyError, TypeError) as error:
            raise PathError(f"no {edge} figure {error} from the runs") from None
        rows.append((edge, sta_arrivals[edge], spice_arrival, *compare(sta_arrivals[edge], spice_arrival)))
        for name, sta, spice in figures:
            error, _ = compare(sta["delay"], spice["delay"], f"{name} {edge} delay")
            stage_rows.append((name, edge, sta["delay"], spice["delay"], error, sta["slew"], spice["slew"]))
    return rows, stage_rows


def confirm_cells(library_path):
    try:
        names = set(read_library(library_path).cell_names())
    except LibertyError as error:
        raise PathError(str(error)) from None
    missing = [cell for cell in CELLS if cell not in names]
    if missing:
        raise PathError(f"{library_path} holds no {', '.join(missing)}, which the timed path needs")


# OPENSTA
def run_sta(library_path, transition=CLOCK_TRANSITION):
    """Endpoint arrivals and stage figures in ps by endpoint edge, and the text that OpenSTA printed."""
    binary = shutil.which("sta")
    if binary is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, UNSURE_LIBERTY=str(Path(library_path).resolve()),
                       UNSURE_CLOCK_TRANSITION=f"{transition:g}")
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            capture_output=True, text=True, env=environment)
    lines = (result.stdout + result.stderr).splitlines()

    complaints = [line.strip() for line in lines if re.match(r"\s*(warning|error)\b", line, re.I)]
    if complaints:
        raise PathError(f"OpenSTA on {library_path}: " + " | ".join(complaints[:5]))
    if result.returncode != 0:
        raise PathError(f"OpenSTA on {library_path} exited with status {result.returncode}")

    return (*read_report(lines), result.stdout)


def read_report(lines):
    """Endpoint arrivals and stage figures from the lines that the script printed."""
    arrivals = {}
    for line in lines:
        text = line.strip()
        if not text.startswith("arrival"):
            continue
        match = re.fullmatch(r"arrival (rise|fall) (\S+)", text)
        if not match:
            raise PathError(f"OpenSTA arrival line {text!r} is not understood")
        if match.group(1) in arrivals:
            raise PathError(f"OpenSTA reported the {match.group(1)} arrival twice")
        arrivals[match.group(1)] = _number(match.group(2), f"OpenSTA arrival {match.group(1)}")
    if set(arrivals) != {"rise", "fall"}:
        raise PathError(f"OpenSTA reported arrivals for {sorted(arrivals) or 'no edge'}, not rise and fall")
    points = parse_points(lines)
    for edge, arrival in arrivals.items():
        if abs(points[edge]["capture/D"][0] - arrival) > 1e-3:
            raise PathError(f"OpenSTA arrival {edge} {arrival} differs from its capture/D point "
                            f"{points[edge]['capture/D'][0]}")
    return arrivals, sta_stages(points)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PathError(f"{what} {text!r} is not a finite number")
    return value


def parse_points(lines):
    """(arrival, slew) of every path pin by endpoint edge, from the `point` lines of the script.

    Every pin must appear exactly once for each endpoint edge, on its expected edge."""
    points = {"rise": {}, "fall": {}}
    for line in lines:
        text = line.strip()
        if not text.startswith("point"):
            continue
        match = re.fullmatch(r"point (rise|fall) (\S+) (rise|fall) (\S+) (\S+)", text)
        if not match:
            raise PathError(f"OpenSTA path point line {text!r} is not understood")
        edge, pin, pin_edge, arrival, slew = match.groups()
        if pin not in CLOCK_PINS + DATA_PINS:
            raise PathError(f"OpenSTA path point {pin} is not a pin of the timed path")
        expected = "rise" if pin in CLOCK_PINS else edge
        if pin_edge != expected:
            raise PathError(f"OpenSTA path point {pin} of the {edge} path is on its {pin_edge} edge, not {expected}")
        if pin in points[edge]:
            raise PathError(f"OpenSTA path point {pin} appears twice in the {edge} path")
        what = f"OpenSTA {edge} path point {pin}"
        points[edge][pin] = (_number(arrival, f"{what} arrival"), _number(slew, f"{what} slew"))
    for edge, found in points.items():
        missing = [pin for pin in CLOCK_PINS + DATA_PINS if pin not in found]
        if missing:
            raise PathError(f"OpenSTA reported no path point {', '.join(missing)} for the {edge} path")
    return points


def sta_stages(points):
    """Delay and input slew of each stage by endpoint edge, from the path points."""
    stages = {}
    for edge, pins in points.items():
        stages[edge] = {name: {"delay": pins[sink][0] - pins[source][0], "slew": pins[source][1]}
                        for name, source, sink, *_ in STAGES}
    return stages


# NGSPICE
def expected_window(library, transition):
    """Clock port to endpoint delay plus endpoint slew from the library's tables, the slower edge at each stage."""
    flop, latch = library.cell(FLOP), library.cell(LATCH)
    stages = (
        (GATE, "CLK", "GCLK", 2 * flop.pins["CLK"].capacitance),
        (FLOP, "CLK", "QN", latch.pins["D"].capacitance),
        (LATCH, "D", "Q", flop.pins["D"].capacitance),
    )
    total = 0.0
    for cell_name, source, sink, load in stages:
        timings = [timing for timing in library.cell(cell_name).pins[sink].timings
                   if timing.related_pin == source and not timing.when
                   and {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= set(timing.tables)]
        if not timings:
            raise PathError(f"{library.path.name}: {cell_name} has no {source} to {sink} arc without a when")
        tables = timings[0].tables
        total += max(tables["cell_rise"].at(transition, load), tables["cell_fall"].at(transition, load))
        slew = max(tables["rise_transition"].at(transition, load), tables["fall_transition"].at(transition, load))
    return total + slew


def _ports(netlist, cell, connections):
    nodes = dict(SUPPLY, **connections)
    ports = kit.ports(netlist, cell)
    loose = [port for port in ports if port not in nodes]
    if loose:
        raise PathError(f"{netlist}: ports {', '.join(loose)} of {cell} are not connected in the timed path")
    return " ".join(nodes[port] for port in ports)


def spice_job(corner, transition=CLOCK_TRANSITION):
    library = read_library(corner.liberty)
    netlists = {cell: kit.prepare_netlist(cell) for cell in CELLS}
    scale = library.time_scale

    clock_pin = library.cell(GATE).pins["CLK"]
    clock_rise, clock_fall = edge_shape(library, clock_pin, True), edge_shape(library, clock_pin, False)
    data_pin = library.cell(FLOP).pins["D"]
    data_rise, data_fall = edge_shape(library, data_pin, True), edge_shape(library, data_pin, False)

    # Every edge, the preparing ones too, uses the clock-port transition.
    window = float(expected_window(library, transition))
    clock_full = max(clock_rise[-1][0], clock_fall[-1][0]) * transition
    data_full = max(data_rise[-1][0], data_fall[-1][0]) * transition
    times = timeline(clock_full, clock_full, data_full, window)
    params = {name: round(float(value), 6) for name, value in times.items() if name != "tstop"}
    params.update(sclk=transition, tmax=float(window / STEPS_PER_WINDOW * scale), tstop=float(times["tstop"] * scale))

    clock_edges = [("ta1", "sclk", True, clock_rise), ("tn1", "sclk", False, clock_fall),
                   ("ta2", "sclk", True, clock_rise), ("tn2", "sclk", False, clock_fall),
                   ("ta3", "sclk", True, clock_rise)]
    data_edges = [("td1", "sclk", False, data_fall), ("td2", "sclk", True, data_rise)]
    ports = {name: _ports(netlists[cell], cell, connections) for name, (cell, connections) in INSTANCES.items()}
    deck = decks.render(
        "timed_path.sp",
        models=corner.models, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        gate_netlist=netlists[GATE], flop_netlist=netlists[FLOP], latch_netlist=netlists[LATCH],
        gate=GATE, flop=FLOP, latch=LATCH,
        gate_ports=ports["gate"], launch_ports=ports["launch"], latch_ports=ports["latch"],
        capture_ports=ports["capture"],
        clock_pwl=decks.pwl(clock_edges, False, time_scale=f"{scale:.6g}"),
        data_pwl=decks.pwl(data_edges, True, time_scale=f"{scale:.6g}"),
        point_params=".param " + " ".join(f"{name}=1" for name in sorted(params)),
    )

    arguments = {"vdd": corner.vdd, "time_scale": scale, "thresholds": library.thresholds,
                 "derate": library.slew_derate}
    inputs = (*(str(path) for path in netlists.values()), str(corner.models))
    return Job(corner=corner.name, deck=deck, params=tuple(sorted(params.items())),
               probes=tuple(f"v({node})" for node in NODES), tstop=params["tstop"], tmax=params["tmax"],
               extract="unsure.check.timed_path:measure", arguments=arguments, inputs=inputs,
               label={"check": "timed path", "transition": transition, "window": window})


def _sense(kind, edge):
    return "rise" if kind == "clock" else edge


@produces(*(edge for _, edge in LAUNCHES))
def measure(vectors, params, arguments):
    """Clock port to endpoint arrival of each launch and the delay and input slew of each stage,
    in the library's time unit, by endpoint edge."""
    missing = [node for node in NODES if f"v({node})" not in vectors]
    if missing or "time" not in vectors:
        raise MeasureError(f"the run saved no {', '.join(missing) or 'time'}")
    time = vectors["time"]
    vdd, scale = arguments["vdd"], arguments["time_scale"]
    thresholds, derate = arguments["thresholds"], arguments["derate"]
    figures = {}
    for start_name, edge in LAUNCHES:
        start = params[start_name] * scale

        # Inner nodes at their levels before the clock edge
        low = 0.0 if edge == "rise" else vdd
        for node, expected in (("gclk", 0.0), ("launch_qn", low), (ENDPOINT, low)):
            level = vectors[f"v({node})"][time <= start][-1]
            if abs(level - expected) > 0.1 * vdd:
                raise MeasureError(f"{node} at {level:.3f} V before the clock edge at {start:.4g} s, "
                                   f"not at {expected:.3f} V")

        stages = {}
        for name, _, _, source, sink, source_kind, sink_kind in STAGES:
            source_sense, sink_sense = _sense(source_kind, edge), _sense(sink_kind, edge)
            source_wave = vectors[f"v({source})"]
            source_time = crossing(time, source_wave, thresholds[f"input_threshold_pct_{source_sense}"] * vdd,
                                   source_sense == "rise", start)
            sink_time = crossing(time, vectors[f"v({sink})"], thresholds[f"output_threshold_pct_{sink_sense}"] * vdd,
                                 sink_sense == "rise", start)
            slew = transition(time, source_wave, thresholds[f"slew_lower_threshold_pct_{source_sense}"] * vdd,
                              thresholds[f"slew_upper_threshold_pct_{source_sense}"] * vdd, source_sense == "rise",
                              after=start, derate=derate)
            stages[name] = {"delay": (sink_time - source_time) / scale, "slew": slew / scale}

        clock_time = crossing(time, vectors["v(clk)"], thresholds["input_threshold_pct_rise"] * vdd, True, start)
        endpoint_time = crossing(time, vectors[f"v({ENDPOINT})"], thresholds[f"output_threshold_pct_{edge}"] * vdd,
                                 edge == "rise", start)
        figures[edge] = {"arrival": (endpoint_time - clock_time) / scale, "stages": stages}
    return figures


def run_spice(corner, transition=CLOCK_TRANSITION, workers=1):
    outcome, = run_jobs([spice_job(corner, transition)], min(workers, WORKERS), "timed path")
    if outcome.failure:
        raise PathError(f"ngspice run of the timed path failed: {outcome.failure}")
    return outcome.figures, outcome.cached


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unsure.check.timed_path",
                                     description="Timed path arrival in OpenSTA against ngspice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--library", help="written Liberty to time (default build/lib/<corner>/unsure_seq_r_<corner>.lib)")
    parser.add_argument("--jobs", type=worker_count, default=1)
    parser.add_argument("--report", action="store_true", help="print the OpenSTA path reports")
    arguments = parser.parse_args(argv)
    library = Path(arguments.library or kit.BUILD / "lib" / arguments.corner / f"unsure_seq_r_{arguments.corner}.lib")
    print(f"timed path at {arguments.corner}, clock transition {CLOCK_TRANSITION:g} ps, library {library}")

    try:
        corner = kit.corner(arguments.corner)
        confirm_cells(library)
        sta_arrivals, sta_stage_figures, report = run_sta(library)
        spice_figures, cached = run_spice(corner, workers=arguments.jobs)
        rows, stage_rows = compare_path(sta_arrivals, sta_stage_figures, spice_figures)
    except (PathError, kit.KitError, LibertyError, MeasureError, NgspiceError, OSError) as error:
        print(f"timed path FAIL: {error}")
        return 1

    if arguments.report:
        print(report)
    print(f"ngspice: 1 run, {'read from cache' if cached else 'simulated'}, 0 failed")
    print(f"{'stage':<19} {'endpoint':<9} {'STA ps':>8} {'ngspice ps':>11} {'error':>8} "
          f"{'STA slew in':>12} {'ngspice slew in':>16}")
    for name, edge, sta_delay, spice_delay, error, sta_slew, spice_slew in stage_rows:
        print(f"{name:<19} {edge:<9} {sta_delay:>8.3f} {spice_delay:>11.3f} {error:>+8.2%} "
              f"{sta_slew:>12.3f} {spice_slew:>16.3f}")
    print(f"{'endpoint':<9} {'STA ps':>9} {'ngspice ps':>11} {'error':>8}")
    for edge, sta_value, spice_value, error, passed in rows:
        print(f"{edge:<9} {sta_value:>9.3f} {spice_value:>11.3f} {error:>+8.2%}  {'pass' if passed else 'FAIL'}")
    if all(row[-1] for row in rows):
        print(f"timed path PASS within {BOUND:.0%}")
        return 0
    print(f"timed path FAIL: arrival differs by more than {BOUND:.0%}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
