import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from unsure import kit
from unsure.liberty.read import LibertyError, read_library

SCRIPT = kit.ROOT / "synth" / "mapping.tcl"
PROFILES = kit.ROOT / "profiles"
TIME_LIMIT = 300          # seconds for one Yosys run, which takes about one

GENERIC_FLOP = re.compile(r"\$_?(s|a|al)?dff|\$_?ff(_|$)", re.I)
GENERIC_LATCH = re.compile(r"\$_?(ad)?dlatch|\$_?sr(_|$)", re.I)
SECTION = re.compile(r"^\d+(\.\d+)*\. Executing ", re.M)
CONVERTED = re.compile(r"Converted (\d+) FFs\.")
ERROR = re.compile(r"^ERROR: (.*)$", re.M)
MALFORMED = re.compile(r"Warning: (Malformed liberty file[^\n]*?)(?=Warning:|Converted|$)", re.M)


@dataclass
class Result:
    library: Path
    failures: list = field(default_factory=list)
    parts: tuple = ()
    flops: int = 0                  # generic flops after synthesis
    latches: int = 0
    mapped_flops: int = 0           # instances of the library's flop cells after mapping
    mapped_latches: int = 0
    gates: int = 0                  # instances of the library's ICG cells
    converted: int | None = None    # flops that clockgate moved behind an ICG
    cells: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures

    def fail(self, reason):
        self.failures.append(reason)
        return self

    def summary(self):
        verdict = "PASS" if self.passed else "FAIL"
        counts = f"flops {self.mapped_flops}/{self.flops}, latches {self.mapped_latches}/{self.latches}"
        if "clock_gate" in self.parts:
            counts += f", clock gates {self.gates} ({self.converted} flops gated)"
        used = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
        text = f"{verdict} {_shown(self.library)}: {counts}"
        if used:
            text += f" [{used}]"
        for reason in self.failures:
            text += f"\n    {reason}"
        return text


def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(kit.ROOT))
    except ValueError:
        return str(path)


def _cell_counts(path):
    data = json.loads(path.read_text())
    if "design" in data:
        return dict(data["design"]["num_cells_by_type"])
    counts = {}
    for module in data["modules"].values():
        for name, count in module["num_cells_by_type"].items():
            counts[name] = counts.get(name, 0) + count
    return counts


def _clock_gate_section(log):
    start = log.find("Executing CLOCK_GATE pass")
    if start < 0:
        return None
    following = SECTION.search(log, start)
    return log[start:following.start() if following else len(log)]


def _run(command, env, cwd, time_limit):
    """Runs Yosys in a session of its own, so that a time-out also ends its ABC children."""
    process = subprocess.Popen(command, env=env, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=time_limit)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        return None, output
    return process.returncode, output


def check(library_path, time_limit=TIME_LIMIT):
    library_path = Path(library_path)
    result = Result(library_path)

    # CELLS HELD
    flop_cells, latch_cells, gate_cells = [], [], []
    try:
        library = read_library(library_path)
        for name in library.cell_names():
            cell = library.cell(name)
            groups = {group.group_name for group in cell.storage}
            if cell.group.get_attribute("clock_gating_integrated_cell") is not None:
                gate_cells.append(name)
            elif "statetable" in groups:
                result.fail(f"{name} holds a statetable but no clock_gating_integrated_cell, "
                            "so clockgate cannot use it")
            if "ff" in groups:
                flop_cells.append(name)
            if "latch" in groups:
                latch_cells.append(name)
    except LibertyError as error:
        return result.fail(str(error))
    if not flop_cells and not latch_cells:
        return result.fail(f"{library_path.name} holds no flop or latch cell, so nothing can be mapped")
    result.parts = ("flop",) + ("latch",) * bool(latch_cells) + ("clock_gate",) * bool(gate_cells)

    # YOSYS RUN
    yosys = shutil.which("yosys")
    if yosys is None:
        return result.fail("yosys is not on PATH")
    work = kit.BUILD / "mapping" / library_path.stem
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("generic.json", "mapped.json", "yosys.log"):
        (work / stale).unlink(missing_ok=True)

    # ABC hangs when TMPDIR is long, so Yosys gets the short system one.
    env = dict(os.environ, TMPDIR="/tmp", MAPPING_LIBERTY=str(library_path.resolve()),
               MAPPING_WORK=str(work.resolve()), MAPPING_PARTS=" ".join(result.parts))
    returncode, log = _run([yosys, "-c", str(SCRIPT)], env, work, time_limit)
    (work / "yosys.log").write_text(log)
    try:
        generic = _cell_counts(work / "generic.json")
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        generic = None
    if generic is not None:
        result.flops = sum(count for name, count in generic.items() if GENERIC_FLOP.match(name))
        result.latches = sum(count for name, count in generic.items() if GENERIC_LATCH.match(name))
    if returncode is None:
        return result.fail(f"Yosys did not finish within {time_limit} s (log in {_shown(work / 'yosys.log')})")
    if returncode != 0:
        errors = ERROR.findall(log)
        lines = [line for line in log.splitlines() if line.strip()]
        reason = errors[0] if errors else (lines[-1] if lines else "no output")
        return result.fail(f"Yosys stopped with status {returncode}: {reason}")
    for warning in MALFORMED.findall(log):
        result.fail(f"Yosys reads the library as malformed: {warning.strip()}")

    # STATISTICS
    if generic is None:
        return result.fail(f"Yosys wrote no readable statistics before mapping in {_shown(work)}")
    try:
        mapped = _cell_counts(work / "mapped.json")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        return result.fail(f"Yosys statistics after mapping in {_shown(work)} do not parse: {error}")
    result.mapped_flops = sum(mapped.get(name, 0) for name in flop_cells)
    result.mapped_latches = sum(mapped.get(name, 0) for name in latch_cells)
    result.gates = sum(mapped.get(name, 0) for name in gate_cells)
    result.cells = {name: count for name, count in mapped.items() if name in library.cell_names()}

    # STORAGE
    if result.flops == 0:
        result.fail("the design holds no flops after synthesis")
    if "latch" in result.parts and result.latches == 0:
        result.fail("the design holds no latch after synthesis")
    if result.mapped_flops != result.flops:
        result.fail(f"{result.mapped_flops} of {result.flops} flops map to cells of the library")
    if result.mapped_latches != result.latches:
        result.fail(f"{result.mapped_latches} of {result.latches} latches map to cells of the library")
    left = {name: count for name, count in mapped.items() if name.startswith("$")}
    if left:
        result.fail("generic cells left after mapping: " + ", ".join(f"{name} {count}" for name, count in sorted(left.items())))

    # CLOCK GATE
    if "clock_gate" in result.parts:
        section = _clock_gate_section(log)
        found = CONVERTED.search(section) if section else None
        if found is None:
            result.fail("the clockgate log holds no count of converted flops")
        else:
            result.converted = int(found.group(1))
            if result.converted == 0:
                result.fail(f"clockgate converted no flops, so {', '.join(gate_cells)} gates no clock")
        if result.gates == 0:
            result.fail(f"no instance of {', '.join(gate_cells)} after mapping")
    return result


def profile_corners(name):
    path = Path(name) if str(name).endswith(".toml") else PROFILES / f"{name}.toml"
    if not path.is_file():
        raise ValueError(f"profile missing: {path}")
    data = tomllib.loads(path.read_text())
    corners = data.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise ValueError(f"{path}: corners must be a list of corner names")
    # A profile that scales writes the named uses' libraries too (unsure scale).
    if "scaling" in data:
        corners = corners + [corner.name for corner in kit.corners(kit.USES) if corner.name not in corners]
    return corners


def library_path(corner):
    return kit.BUILD / "lib" / corner / f"unsure_seq_r_{corner}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unsure.check.mapping",
                                     description="Maps a small design in Yosys with each written library of a profile.")
    parser.add_argument("--profile", default="ci", help="profile name in profiles/, or a .toml path")
    args = parser.parse_args(argv)
    try:
        corners = profile_corners(args.profile)
    except ValueError as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1

    failed = 0
    for corner in corners:
        result = check(library_path(corner))
        print(f"{corner}: {result.summary()}")
        failed += not result.passed
    print(f"mapping: {len(corners) - failed} of {len(corners)} libraries map")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
