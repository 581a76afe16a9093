"""Render the bandgap subcircuit from Params (jinja2, StrictUndefined)."""
from __future__ import annotations

from pathlib import Path

from tigmo.blocks.bandgap.params import MIM, PNP, RES, Params
from tigmo.spice import render

TEMPLATE = (Path(__file__).parent / "bandgap.spice.j2").read_text()
PROBES = ("", "a1", "a2")


def netlist(p: Params, probe: str = "") -> str:
    """The `.subckt bandgap vdd vss vref iref`; probe 'a1'/'a2' inserts a Tian probe at that op-amp's
    output (parameters tian_v, tian_i must then be defined by the bench)."""
    if probe not in PROBES:
        raise ValueError(f"probe must be one of {PROBES}")
    return render(TEMPLATE, p=p, probe=probe, pnp=PNP, res_model=RES, mim=MIM)

