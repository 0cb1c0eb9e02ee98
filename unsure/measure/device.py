import math
import re

from .. import decks
from ..spice.pool import Job, produces

DRAIN = 0.70                  # V, drain to source magnitude
GATE_STOP = 0.70              # V, last gate to source magnitude of the sweep
GATE_STEP = 0.005             # V
CURRENT_PER_SQUARE = 100e-9   # A, times Weff / L
CARD_KEYS = ("type", "l", "hfin", "tfin")


class CardError(RuntimeError):
    pass


# MODEL CARD
def model_card(text, device):
    """The `type`, `l`, `hfin` and `tfin` values of one `.model` card of a model file's text."""
    lines, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        fields = stripped.split()
        if len(fields) > 1 and fields[0].lower() == ".model":
            if inside:
                break
            if fields[1].lower() == device.lower():
                inside = True
                lines.append(" ".join(fields[3:]))
            continue
        if not inside or not stripped or stripped.startswith("*"):
            continue
        if not stripped.startswith("+"):
            break
        lines.append(stripped[1:])
    if not inside:
        raise CardError(f"no .model {device} card")

    values = {}
    for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", " ".join(lines)):
        name = name.lower()
        if name in CARD_KEYS:
            if name in values:
                raise CardError(f".model {device}: {name} is given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise CardError(f".model {device}: {name} = {value!r} is not a number") from None
    missing = [name for name in CARD_KEYS if name not in values]
    if missing:
        raise CardError(f".model {device}: no {', '.join(missing)}")
    if values["type"] not in (1.0, -1.0):
        raise CardError(f".model {device}: type {values['type']:g} is neither 1 (n) nor -1 (p)")
    if min(values["l"], values["hfin"], values["tfin"]) <= 0:
        raise CardError(f".model {device}: l, hfin and tfin must be positive")
    return values


def criterion(card):
    """Drain current at the threshold of one fin, 100 nA times Weff / L with Weff = 2 hfin + tfin."""
    return CURRENT_PER_SQUARE * (2 * card["hfin"] + card["tfin"]) / card["l"]


# JOBS
def _fields(device, corner, card, temperature):
    # A p device is biased with its drain and gate below the source, so that both decks
    # sweep and read magnitudes in the same way as for an n device.
    polarity = card["type"]
    return {"device": device, "models": corner.models, "temp": f"{temperature:g}", "length": f"{card['l']:.6g}",
            "drain": f"{polarity * DRAIN:g}"}


def sweep_job(device, corner, card, temperature):
    """A DC sweep of the gate of one fin with the drain at 0.70 V, returning magnitudes."""
    polarity = card["type"]
    deck = decks.render("device_sweep.sp", **_fields(device, corner, card, temperature),
                        gate_stop=f"{polarity * GATE_STOP:g}", gate_step=f"{polarity * GATE_STEP:g}")
    return Job(corner=corner.name, deck=deck, params=(), probes=("v(g)", "i(vd)"), tstop=None, tmax=None,
               extract="unsure.measure.device:sweep", arguments={"polarity": polarity},
               inputs=(str(corner.models),), label={"device": device, "temperature": temperature})


def operating_point_job(device, corner, card, temperature, gate):
    """An operating point of one fin with the gate magnitude `gate`, returning the drain current."""
    polarity = card["type"]
    deck = decks.render("device_op.sp", **_fields(device, corner, card, temperature))
    return Job(corner=corner.name, deck=deck, params=(("gate", polarity * gate),), probes=("i(vd)",), tstop=None,
               tmax=None, extract="unsure.measure.device:operating_point", arguments={"polarity": polarity},
               inputs=(str(corner.models),), label={"device": device, "temperature": temperature, "gate": gate})


# EXTRACTION
def _current(vectors, polarity):
    # The drain source carries the drain current into its positive node, so its branch current
    # is negative for an n device.
    return [-polarity * float(value) for value in vectors["i(vd)"]]


@produces("gate", "current")
def sweep(vectors, params, arguments):
    polarity = arguments["polarity"]
    gate = [polarity * float(value) for value in vectors["v(g)"]]
    current = _current(vectors, polarity)
    if len(gate) != len(current):
        raise ValueError(f"sweep holds {len(gate)} gate voltages and {len(current)} currents")
    return {"gate": gate, "current": current}


@produces("current")
def operating_point(vectors, params, arguments):
    current = _current(vectors, arguments["polarity"])
    if len(current) != 1 or not math.isfinite(current[0]):
        raise ValueError(f"operating point gave drain current {current}")
    return {"current": current[0]}
