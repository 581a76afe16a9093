"""Closed-form device values from the kit's model cards (no simulation), for sizing.

xhigh_po (continuous/models_resistors.spice, sky130_fd_pr__res_xhigh_po): R = 2 rhead + rbody,
rbody = Rs * leff / weff' with Rs = 2000 ohm/sq, leff = l - 0.0592, weff = w - 0.056,
weff' = weff - 0.0672 max(0.69 - w, 0) (current crowding below 0.69 um), rhead = 188.2 / (weff' + 1.41).
The card declares tc1 = -1.47e-3 - 5e-7 Rs = -2.47e-3 /K, but ngspice 45 does not apply it to
this instance form: a probe gave 737.4 kohm for w=0.35 l=100 at -40, 27 and 125 C alike (see
docs/bandgap.md). The values here are the simulator's; silicon would carry the tempco.
Body mismatch: 4.64 % / sqrt(w l mult) (models_global.spice, sw_mm_sky130_fd_pr__res_xhigh_po).
MIM (cap_mim_m3_1): C = 2 fF/um^2 (w + 0.15)(l + 0.15) (parameters_cap_nom.spice).
MOS threshold mismatch: sigma(Vth) = sw_mm_vth0_<model> / sqrt(w l mult), read from the kit.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

from tigmo import TigmoError

RS_XHIGH = 2000.0
MM_XHIGH = 0.0464  # relative sigma of one body at w*l = 1 um^2
MIM_CA = 2e-15  # F/um^2
MIM_DW = 0.15  # um
COX_LV = 3.9 * 8.854e-12 / 4.1e-9 * 1e-12  # F/um^2, 4.1 nm gate oxide of the 1.8 V devices
GRID = 0.005  # um, manufacturing grid


def snap(x: float, grid: float = GRID) -> float:
    return round(round(x / grid) * grid, 3)


def _weff(w: float) -> float:
    return w - 0.056 - 0.0672 * max(0.69 - w, 0.0)


def xhigh_ohms(w: float, l: float) -> float:
    """Resistance of one xhigh_po segment (w, l in um), as ngspice computes it (any temperature)."""
    return 2 * 188.2 / (_weff(w) + 1.41) + RS_XHIGH * (l - 0.0592) / _weff(w)


def xhigh_length(ohms: float, w: float) -> float:
    """Segment length (um, on grid) that gives `ohms`; the inverse of xhigh_ohms."""
    body = ohms - 2 * 188.2 / (_weff(w) + 1.41)
    if body <= 0:
        raise TigmoError(f"xhigh_po: {ohms:.0f} ohm is below the two heads of a w={w} um segment")
    return snap(body * _weff(w) / RS_XHIGH + 0.0592)


def xhigh_sigma(w: float, l: float, n: int = 1) -> float:
    """Relative 1-sigma mismatch of n series segments (body only)."""
    return MM_XHIGH / math.sqrt(w * l * n)


def mim_farads(w: float, l: float) -> float:
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def mim_side(farads: float) -> float:
    """Side (um, on grid) of a square MIM capacitor of `farads`."""
    return snap(math.sqrt(farads / MIM_CA) - MIM_DW)


@lru_cache(maxsize=None)
def _global_params(path: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", Path(path).read_text()):
        out[m.group(1)] = float(m.group(2))
    return out


def vth_mismatch(pdk, model: str) -> float:
    """A_VT of one device in V*um: sigma(Vth) = A_VT / sqrt(W L) (the kit's sw_mm_vth0_<model>).
    A pair's difference has sqrt(2) times this sigma."""
    path = pdk.root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    key = f"sw_mm_vth0_{model}"
    try:
        return _global_params(str(path))[key]
    except KeyError:
        raise TigmoError(f"{key} not found in {path}") from None
