"""SPICE deck templates and their rendering."""

import string
from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def render(name, **fields):
    template = string.Template((FOLDER / name).read_text())
    return template.substitute(**fields)


def pwl(edges, start_level, vdd_name="vdd", time_scale="1e-12"):
    """A PWL source text from edges.

    Each edge is (start parameter, transition parameter, rising, shape), where the shape holds
    (time per unit of transition, share of swing) pairs of the driver waveform."""
    level = 1.0 if start_level else 0.0
    parts = [f"0 {{{level}*{vdd_name}}}"]
    for start, transition, rising, shape in edges:
        for per_transition, share in shape:
            value = share if rising else 1.0 - share
            parts.append(f"{{({start}+{transition}*{per_transition:.9g})*{time_scale}}} {{{value:.9g}*{vdd_name}}}")
    return " ".join(parts)
