"""Operating point of a prepared cell with its inputs held at given levels."""

from .. import decks, kit
from ..spice.pool import Job, produces


def job(cell, corner, netlist, inputs, outputs, vdd=None):
    """A job that solves the operating point and returns the outputs' voltages."""
    vdd = corner.vdd if vdd is None else vdd
    cell = kit.full_name(cell)
    state = " ".join(f"{name}={level}" for name, level in sorted(inputs.items())) or "no inputs"
    sources = [f"v{name.lower()} {name.lower()} 0 {{{level}*vdd}}" for name, level in sorted(inputs.items())]
    deck = decks.render("operating_point.sp", cell=cell, state=state, models=corner.models, netlist=netlist,
                        temp=f"{corner.temp:g}", vdd=f"{vdd:g}", point_params="", sources="\n".join(sources),
                        ports=" ".join(kit.ports(netlist, cell)))
    return Job(corner=corner.name, deck=deck, params=(("vdd", vdd),),
               probes=tuple(f"v({name.lower()})" for name in outputs), tstop=None, tmax=None,
               extract="unsure.measure.operating_point:measure", arguments={"outputs": list(outputs)},
               inputs=(str(netlist), str(corner.models)), label={"cell": cell, "state": state})


@produces(named_by=lambda arguments: arguments["outputs"])
def measure(vectors, params, arguments):
    return {name: float(vectors[f"v({name.lower()})"][-1]) for name in arguments["outputs"]}
