"""res_xhigh_po segment (p+ poly, 2 kohm/sq implant) drawn vertically.

Cell origin is the lower-left corner of the poly. Each head is a 2.0 um long licon slot row
(0.19 um wide, 0.08 um poly/li surround) under a met1 pad; the poly resistor marker runs
between the inner edges of the two slots, so the SPICE ``L`` Magic extracts (its body plus
0.08 um per head) equals the marker length. Ports: ``R0`` (bottom head), ``R1`` (top head).
The substrate pin ``B`` has no port: a p+ guard ring supplies it.
"""
from __future__ import annotations

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.geom import Block, Device, centred, fits, new_block, um_params
from tigmo.layout.tech import SKY130, Tech, nm
from tigmo.pdk import RES_XHIGH

# Widths for which Magic extracts the kit's fixed-width variant (no W parameter).
FIXED_WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}


def res_model(w_nm: int) -> str:
    """The device name Magic extracts for a segment of width ``w_nm``."""
    return f"{RES_XHIGH}_{FIXED_WIDTHS[w_nm]}" if w_nm in FIXED_WIDTHS else RES_XHIGH


def head_length(tech: Tech = SKY130) -> int:
    """Poly length (nm) of one head beyond the resistor marker."""
    return tech.rule("res.head_enc") + tech.rule("res.licon_l")


def res_xhigh(w: float, l: float, name: str | None = None, layout: db.Layout | None = None,
              tech: Tech = SKY130) -> Block:
    """Draw one ``sky130_fd_pr__res_xhigh_po`` segment.

    Args:
        w: poly width in um (>= 0.35). At the kit's fixed widths 0.35/0.69/1.41/2.85/5.73
            Magic extracts ``res_xhigh_po_0p35`` etc. (L only), which the ngspice models do
            not define; choose another width (e.g. 0.5, 1.0) to LVS against the generic
            ``sky130_fd_pr__res_xhigh_po`` W, L that simulations use.
        l: resistor length in um as SPICE and Magic count it (the marker length), >= 0.5.
        name: cell name (default derived from the sizes).
        layout: layout to create the cell in (a new one if None).
        tech: layer and rule table.

    Returns:
        Block with pins R0 R1 B claiming one device (W=w, L=l).
    """
    r = tech.rule
    W, L = nm(w), nm(l)
    if W < r("res.min_w") or L < 500:
        raise TigmoError(f"res_xhigh needs w >= 0.35 um and l >= 0.5 um (got {w}, {l})")
    name = name or f"rxh_w{W}_l{L}"
    b = new_block(name, ["R0", "R1", "B"], layout, tech)
    g = r("grid")
    he, cl, cw = r("res.head_enc"), r("res.licon_l"), r("res.licon_w")
    H = he + cl
    top = 2 * H + L
    b.rect("poly", 0, 0, W, top)
    b.rect("poly.res", 0, H, W, H + L)
    n = fits(W - 2 * he, cw, r("res.licon_space"))
    xs = centred(he, W - he, n, cw, cw + r("res.licon_space"), g)
    mc, ms = r("mcon.size"), r("mcon.space")
    for pname, y0 in (("R0", he), ("R1", H + L)):
        for x in xs:
            b.rect("licon", x, y0, x + cw, y0 + cl)
        lb = b.rect("li", xs[0] - he, y0 - he, xs[-1] + cw + he, y0 + cl + he)
        # mcons in a column (or grid) over the slot, met1 pad around them
        nx = fits(lb.width(), mc, ms)
        ny = fits(cl, mc, ms)
        mx = centred(lb.left, lb.right, nx, mc, mc + ms, g)
        my = centred(y0, y0 + cl, ny, mc, mc + ms, g)
        for x in mx:
            for y in my:
                b.rect("mcon", x, y, x + mc, y + mc)
        e, ed = r("m1.mcon_enc"), r("m1.mcon_enc_dir")
        pad = b.rect("met1", min(mx[0] - e, lb.left), my[0] - ed, max(mx[-1] + mc + e, lb.right),
                     my[-1] + mc + ed)
        b.port(pname, "met1", pad, label=False)
    ue = r("res.urpm_enc")
    ux0, ux1 = -ue, W + ue
    if ux1 - ux0 < r("urpm.width"):
        extra = tech.snap_up((r("urpm.width") - (ux1 - ux0)) / 2)
        ux0, ux1 = ux0 - extra, ux1 + extra
    b.rect("urpm", ux0, -ue, ux1, top + ue)
    b.rect("npc", -r("res.npc_enc"), -r("res.npc_enc"), W + r("res.npc_enc"), top + r("res.npc_enc"))
    b.rect("psdm", -r("res.psdm_enc"), -r("res.psdm_enc"), W + r("res.psdm_enc"), top + r("res.psdm_enc"))
    model = res_model(W)
    params = um_params(L=L) if model != RES_XHIGH else um_params(W=W, L=L)
    b.devices = [Device("R", model, ("R0", "R1", "B"), params)]
    return b
