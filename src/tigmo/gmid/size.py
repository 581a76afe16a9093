"""Size transistors from the gm/ID tables: plain functions of (tables, targets) -> Device.

A device is m fingers of one width wf from the table grid (W = m * wf): sky130's models are
binned in W, so a width between grid values is not predicted by scaling, while m parallel
fingers scale exactly (ngspice multiplies the subcircuit with m=). Netlist it as
`X.. d g s b <model> w=<wf> l=<L> m=<m>`.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from tigmo import TigmoError
from tigmo.gmid.build import DEVICES
from tigmo.gmid.lookup import Table, lookup

_OUTS = ("vgs", "id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat",
         "veff", "gm_id", "gm_gds", "ft")


VEFF_TOL = 0.005   # V
GM_ID_TOL = 0.03   # relative


@dataclass(frozen=True)
class Device:
    """One sized transistor at one condition; magnitudes (a PMOS's vgs means |VGS|)."""

    device: str   # "nfet" or "pfet"
    corner: str
    temp: float   # C
    wf: float     # finger width, um
    m: int        # number of fingers in parallel
    l: float      # um
    vds: float    # V, |VDS|
    vsb: float    # V, |VSB|
    vgs: float    # V, |VGS|
    id: float     # A
    gm: float     # S
    gds: float    # S
    gmb: float    # S
    vth: float    # V, |Vth| at this VDS, VSB
    veff: float   # V, vgs - vth
    vdsat: float  # V
    cgg: float    # F, intrinsic (BSIM4 op value; overlap not included)
    cgs: float    # F
    cgd: float    # F
    ft: float     # Hz, gm / (2 pi cgg)
    gm_id: float  # 1/V
    gm_gds: float  # intrinsic gain

    @property
    def w(self) -> float:
        return self.wf * self.m

    @property
    def ro(self) -> float:
        return 1.0 / self.gds

    def spice(self, name: str, d: str, g: str, s: str, b: str) -> str:
        return f"X{name} {d} {g} {s} {b} {DEVICES[self.device]} w={self.wf:g} l={self.l:g} m={self.m}"


def _table(tables, device: str, corner: str) -> Table:
    try:
        return tables[(device, corner)]
    except KeyError:
        raise TigmoError(f"no gm/ID table loaded for {device} at corner {corner}") from None


def _device(tab: Table, temp, wf, m, l, vds, vsb, **by) -> Device:
    r = lookup(tab, _OUTS, temp=temp, L=l, wf=wf, vds=vds, vsb=vsb, **by)
    v = {k: float(a[0]) for k, a in r.items()}
    w = wf * m
    return Device(tab.device, tab.corner, float(temp), float(wf), int(m), float(l), float(vds),
                  float(vsb), v["vgs"], v["id_w"] * w, v["gm_w"] * w, v["gds_w"] * w,
                  v["gmb_w"] * w, v["vth"], v["veff"], v["vdsat"], v["cgg_w"] * w,
                  v["cgs_w"] * w, v["cgd_w"] * w, v["ft"], v["gm_id"], v["gm_gds"])


def _inversion(gm_id, veff, gm, ID) -> dict:
    given = {k: v for k, v in (("gm_id", gm_id), ("veff", veff), ("gm", gm)) if v is not None}
    if len(given) != 1:
        raise TigmoError(f"size_for needs exactly one of gm_id, veff, gm; got {', '.join(given) or 'none'}")
    if "gm" in given:
        return {"gm_id": given["gm"] / ID}
    return given


def size_for(tables, device: str, corner: str, temp: float, L: float, ID: float, *,
             gm_id: float | None = None, veff: float | None = None, gm: float | None = None,
             vds: float = 0.9, vsb: float = 0.0, wf: float | None = None) -> Device:
    """Size a device of length L for drain current ID (A) at one inversion level, given by
    exactly one of gm_id (1/V), veff (V, VGS - Vth) or gm (S).

    W is m fingers of one grid width (wf, or each grid width when wf is None). For each width
    the finger counts just below and above the ideal are tried (ID fixed, VGS re-solved); of
    those within tolerance of the target (VEFF_TOL, GM_ID_TOL) the fewest fingers win, else the
    closest. So the returned gm_id or veff can differ from the target when W is a few fingers.
    """
    if not ID > 0:
        raise TigmoError(f"ID must be positive, got {ID}")
    tab = _table(tables, device, corner)
    by = _inversion(gm_id, veff, gm, ID)
    key, target = next(iter(by.items()))
    best = None
    for f in ([wf] if wf is not None else tab.grid.wf):
        need = ID / float(lookup(tab, "id_w", temp=temp, L=L, wf=f, vds=vds, vsb=vsb, **by)["id_w"][0])
        for m in {max(1, int(np.floor(need / f))), max(1, int(np.ceil(need / f)))}:
            try:
                d = _device(tab, temp, f, m, L, vds, vsb, id_w=ID / (f * m))
            except TigmoError:
                continue  # this width puts the device off the table (e.g. VGS > 1.8 V)
            if key == "veff":
                miss = abs(d.veff - target) / VEFF_TOL
            else:
                miss = abs(np.log(d.gm_id / target)) / GM_ID_TOL
            score = (max(miss, 1.0), m)  # within tolerance, fewer fingers win
            if best is None or score < best[0]:
                best = (score, d)
    if best is None:
        raise TigmoError(f"no finger count sizes {device} L={L:g} for ID={ID:g} A at {key}={target:g}")
    return best[1]


def at(tables, dev: Device, corner: str, temp: float, *, bias: str = "id") -> Device:
    """The same device (wf, m, L, VDS, VSB) at another corner and temperature, biased with the
    same drain current (bias="id", the bias cell's case) or the same |VGS| (bias="vgs")."""
    tab = _table(tables, dev.device, corner)
    if bias == "id":
        return _device(tab, temp, dev.wf, dev.m, dev.l, dev.vds, dev.vsb, id_w=dev.id / dev.w)
    if bias == "vgs":
        return _device(tab, temp, dev.wf, dev.m, dev.l, dev.vds, dev.vsb, vgs=dev.vgs)
    raise TigmoError(f"bias must be 'id' or 'vgs', got '{bias}'")


def across(tables, dev: Device, corners, temps, *, bias: str = "id") -> list[Device]:
    """`at` for every (corner, temp) pair: the corner report of one sized device."""
    return [at(tables, dev, c, t, bias=bias) for c in corners for t in temps]


def pick_length(tables, device: str, corner: str, temp: float, ID: float, *,
                gm_id: float | None = None, veff: float | None = None, gm: float | None = None,
                vds: float = 0.9, vsb: float = 0.0, min_gain: float = 0.0,
                min_area: float = 0.0, max_l: float | None = None) -> Device:
    """The shortest grid L whose sized device reaches intrinsic gain gm/gds >= min_gain and
    gate area W*L >= min_area (um^2, for matching); a one-line error when none does."""
    tab = _table(tables, device, corner)
    for L in tab.grid.l:
        if max_l is not None and L > max_l:
            break
        try:
            d = size_for(tables, device, corner, temp, L, ID, gm_id=gm_id, veff=veff, gm=gm,
                         vds=vds, vsb=vsb)
        except TigmoError:
            continue  # target inversion not reachable at this L
        if d.gm_gds >= min_gain and d.w * d.l >= min_area:
            return d
    raise TigmoError(f"no L in the grid gives gm/gds >= {min_gain:g} and area >= {min_area:g} um2 "
                     f"for {device} at {corner}, {temp:g} C")


def spread(devs: list[Device], field: str) -> tuple[float, float]:
    """(min, max) of one field over a corner report."""
    v = np.array([getattr(d, field) for d in devs])
    return float(v.min()), float(v.max())
