"""Kit-card values the bandgap's sizing uses: the shared closed forms of tigmo.kit (xhigh_po,
MIM, A_VT read from the kit) under the names this block uses, and two additions.

Measured with ngspice 45 (docs/bandgap.md): xhigh_po w=0.35 l=100 is 737.38 kohm at -40, 27
and 125 C alike; the card's tc1 = -2.47e-3/K is not applied to that instance form.
"""
from __future__ import annotations

import math

from tigmo.kit import avt as vth_mismatch  # noqa: F401  (V um per device, from the kit)
from tigmo.kit import mim_farads  # noqa: F401
from tigmo.kit import mim_square as mim_side  # noqa: F401
from tigmo.kit import on_grid as snap  # noqa: F401
from tigmo.kit import xhigh_segment_length as xhigh_length  # noqa: F401
from tigmo.kit import xhigh_segment_ohms as xhigh_ohms  # noqa: F401

MM_XHIGH = 0.0464  # relative sigma of one xhigh_po body at w*l = 1 um^2 (sw_mm_..._res_xhigh_po)
COX_LV = 3.9 * 8.854e-12 / 4.1e-9 * 1e-12  # F/um^2, 4.1 nm gate oxide of the 1.8 V devices


def xhigh_sigma(w: float, l: float, n: int = 1) -> float:
    """Relative 1-sigma mismatch of n series xhigh_po segments (body only)."""
    return MM_XHIGH / math.sqrt(w * l * n)
