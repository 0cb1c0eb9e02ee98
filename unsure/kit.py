"""Kit files, corners and netlist preparation for the ASAP7 sequential cells."""

import functools
import hashlib
import os
import subprocess
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Made absolute once, when the command starts, because the workers change into their run folders.
BUILD = Path(os.environ.get("UNSURE_BUILD", ROOT / "build")).resolve()

KIT = "asap7"
CELL_SUFFIX = "_ASAP7_75t_R"
FIRST_RELEASE = ("DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx2", "DLLx1", "ICGx2")

SHIPPED_LIBERTY = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_{vt}VT_{process}_nldm_220123.lib"
NETLIST = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{flavour}.sp"
MODELS = "$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
LEF = "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"

RESISTOR_FLOOR = 0.05      # ohm, least resistor of a prepared netlist
LIMITS = ROOT / "signoff" / "unsure.limits.toml"
USES = ROOT / "signoff" / "unsure-uses.limits.toml"


class KitError(RuntimeError):
    pass


def kit_path(template, **fields):
    """Expands a kit path and fails, naming the file, when it is missing."""
    for variable in re.findall(r"\$(\w+)", template):
        if not os.environ.get(variable):
            raise KitError(f"${variable} is not set; it must point at the kit to read {template}")
    path = Path(os.path.expandvars(template.format(**fields)))
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def _stamp(path):
    """A file's path with its modification time and size, which key what is read from it once."""
    path = Path(path).resolve()
    status = path.stat()
    return path, status.st_mtime_ns, status.st_size


def file_hash(path):
    return _file_hash(*_stamp(path))


@functools.lru_cache(maxsize=32)
def _file_hash(path, mtime_ns, size):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str          # tt, ff or ss: selects the model file and the shipped tables
    vdd: float
    temp: float
    shipped: bool         # the kit ships tables at exactly this supply and temperature

    @property
    def models(self):
        return kit_path(MODELS, process=self.process.upper())

    @property
    def liberty(self):
        if not self.shipped:
            raise KitError(f"corner {self.name} has no shipped Liberty")
        return kit_path(SHIPPED_LIBERTY, vt="R", process=self.process.upper())


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"limits file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from error
    if data.get("kit") != KIT:
        raise KitError(f"{path}: kit is {data.get('kit')!r}; this project characterises {KIT} only")
    return data


def corners(path=LIMITS, shipped=True):
    """The corners of a locked limits file, in file order."""
    result = []
    for entry in read_limits(path).get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from error
        if process not in ("tt", "ff", "ss"):
            raise KitError(f"{path}: corner {name} has unknown process {process!r}")
        result.append(Corner(name, process, vdd, temp, shipped and "unlike_kit" not in entry))
    if not result:
        raise KitError(f"{path}: no corners")
    return result


def corner(name):
    for candidate in corners(LIMITS) + corners(USES):
        if candidate.name == name:
            return candidate
    raise KitError(f"unknown corner {name!r}; the corners are set in {LIMITS.name} and {USES.name}")


def full_name(cell):
    return cell if cell.endswith(CELL_SUFFIX) else cell + CELL_SUFFIX


# NETLISTS
def _logical_lines(text):
    """Joins SPICE continuation lines, which changes nothing in the circuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    """The names of the subcircuits of a netlist, read once for each version of the file."""
    return set(_subcircuits(*_stamp(path)))


@functools.lru_cache(maxsize=8)
def _subcircuits(path, mtime_ns, size):
    names = set()
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)", line, re.I)
            if match:
                names.add(match.group(1))
    return frozenset(names)


def confirm_cells(cells, flavour="R"):
    netlist = kit_path(NETLIST, flavour=flavour)
    present = subcircuits(netlist)
    missing = [full_name(cell) for cell in cells if full_name(cell) not in present]
    if missing:
        raise KitError(f"no .subckt for {', '.join(missing)} in {netlist}")
    return netlist


def floor_resistor(line, floor):
    """A resistor line with its value raised to `floor` ohm where it is lower."""
    fields = line.split()
    try:
        value = float(fields[3])
    except (IndexError, ValueError):
        raise KitError(f"resistor line without a plain value: {line!r}") from None
    if value >= floor:
        return line
    fields[3] = f"{floor:g}"
    return " ".join(fields)


def prepare_netlist(cell, flavour="R", out=None, floor=RESISTOR_FLOOR):
    """Writes the cell and its PM_ parasitic subcircuits with devices renamed to N... and W= dropped,
    and resistors below `floor` ohm raised to it.

    ngspice binds an OSDI model only to instance names that start with N, and BSIM-CMG
    takes nfin and rejects W. The extraction's 1e-5 ohm straps multiply the Newton steps at slow
    edges (SDFHx1 at 320 ps and 46.08 fF took 60 s of CPU with them and 4.3 s floored, for the same
    figures), and signoff's own decks raise them to the same floor. Nothing else is touched."""
    cell = full_name(cell)
    source = confirm_cells([cell], flavour)
    digest = file_hash(source)
    out = Path(out or BUILD / "netlists" / flavour / f"{cell}.sp")
    first = f"* source sha256 {digest}" + (f" resistor floor {floor:g}" if floor else "")
    if out.is_file() and out.read_text().split("\n", 1)[0] == first:
        return out

    kept, inside, devices = [], False, 0
    for line in _logical_lines(source.read_text()):
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            name = match.group(1)
            inside = name == cell or name.startswith(f"PM_{cell}%")
        if inside:
            if re.match(r"M\S*\s", line):
                line = "N" + re.sub(r"\s+W=\S+", "", line)
                devices += 1
            elif floor and re.match(r"R\S*\s", line, re.I):
                line = floor_resistor(line, floor)
            kept.append(line)
            if re.match(r"\.ends", line, re.I):
                inside = False
    if devices == 0:
        raise KitError(f"{cell} in {source} has no transistors")

    out.parent.mkdir(parents=True, exist_ok=True)
    # Processes that prepare the same cell at once each write a file of their own.
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    temporary.write_text(f"{first}\n* {cell} from {source.name}\n" + "\n".join(kept) + "\n")
    temporary.replace(out)
    return out


def ports(netlist, cell):
    """Port names of a cell's .subckt line, in order and in lower case as the deck's nodes."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [port.lower() for port in fields[2:]]
    raise KitError(f"{netlist}: no .subckt {cell}")


def lef_area(cell, flavour="R"):
    """Cell area in um2 from the LEF SIZE statement."""
    cell = full_name(cell)
    lef = kit_path(LEF, flavour=flavour)
    text = lef.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not match:
        raise KitError(f"no MACRO {cell} in {lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1))
    if not size:
        raise KitError(f"MACRO {cell} in {lef} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def commit():
    """The checkout's short commit, which written libraries name."""
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "uncommitted"
