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


def nodeset(inst: str = "x1", vdd: float = 1.8) -> str:
    """A `.nodeset` line with the operating point's rough values. The xhigh_po model's voltage
    coefficient can make Newton's first steps singular from an all-zero guess (seen in Monte
    Carlo); starting near the solution avoids that. Hints only: the solution is not forced."""
    v = {"vref": 1.24, "e1": 0.66, "x": 0.66, "e2": 0.6, "pb": vdd - 0.64, "da1": vdd - 0.62,
         "nb": 0.6, "r": 1.24, "pr": vdd - 0.6, "da2": vdd - 0.62, "s": 0.0}
    return ".nodeset " + " ".join(f"v({k if k == 'vref' else inst + '.' + k})={x:.3f}" for k, x in v.items())
