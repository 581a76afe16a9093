"""Vertical PNP unit ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` drawn by Tigmo.

A 3.40 x 3.40 um p+ emitter sits in an n-well base (the well carries the PNP marker, so Magic
reads it as the kit device), ringed by an n+ base contact ring; the p-substrate collector is
contacted by a p+ ring outside the well. The cell's outline is the collector ring's outer
edge, so units abut by overlapping their collector rings (pitch = size - ring width).

Ports: E (met1 pad over the emitter), B (met1 base ring), C (met1 collector ring).
No labels are drawn in the unit: the cell that places it labels the nets it exposes.
"""
from __future__ import annotations

import klayout.db as db

from tigmo.layout.geom import Block, Device, new_block
from tigmo.layout.guard_ring import RING_W, guard_ring
from tigmo.layout.tech import SKY130, Tech
from tigmo.layout.via import cut_row
from tigmo.pdk import PNP_UNIT


def pnp_geometry(tech: Tech = SKY130) -> dict[str, db.Box]:
    """Key boxes of the unit (nm, cell coordinates): emitter, base_inner, nwell,
    collector_inner, outline."""
    r = tech.rule
    E = r("pnp.emitter_w3p40")
    rw = r("pnp.ring_w")
    off = rw + r("pnp.collector_nwell_space") + r("nwell.ntap_enc") + rw + r("pnp.emitter_base_space")
    em = db.Box(off, off, off + E, off + E)
    base_inner = em.enlarged(r("pnp.emitter_base_space"), r("pnp.emitter_base_space"))
    nwell = base_inner.enlarged(rw + r("nwell.ntap_enc"), rw + r("nwell.ntap_enc"))
    coll_inner = nwell.enlarged(r("pnp.collector_nwell_space"), r("pnp.collector_nwell_space"))
    outline = coll_inner.enlarged(rw, rw)
    return {"emitter": em, "base_inner": base_inner, "nwell": nwell,
            "collector_inner": coll_inner, "outline": outline}


def pnp_unit(name: str = "pnp_w3p40", layout: db.Layout | None = None,
             tech: Tech = SKY130) -> Block:
    """Draw one W3p40L3p40 vertical PNP with its base and collector rings.

    Args:
        name: cell name.
        layout: layout to create the cell in (a new one if None).
        tech: layer and rule table.

    Returns:
        Block with pins C B E claiming one ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` and two
        rings (p+ collector ring on C, n+ base ring on B).
    """
    r = tech.rule
    geo = pnp_geometry(tech)
    b = new_block(name, ["C", "B", "E"], layout, tech)
    assert RING_W == r("pnp.ring_w")
    em = geo["emitter"]
    b.rect_box("diff", em)
    imp = r("implant.diff_enc")
    b.rect_box("psdm", em.enlarged(imp, imp))
    # emitter contacts: licon grid, li, mcon grid, met1
    enc = r("licon.diff_enc_dir")
    _, lic = cut_row(b, "licon", em, r("licon.size"), r("licon.space"), enc, enc)
    le = r("li.licon_enc_dir")
    li = b.rect_box("li", lic.enlarged(le, le))
    me = r("m1.mcon_enc_dir")
    _, mc = cut_row(b, "mcon", li, r("mcon.size"), r("mcon.space"), me, me)
    m1 = b.rect_box("met1", mc.enlarged(me, me))
    b.port("E", "met1", m1, label=False)
    b.rect_box("nwell", geo["nwell"])
    b.rect_box("pnp", geo["nwell"])
    guard_ring(b, geo["base_inner"], "n", "B", nwell=False, label=False)
    guard_ring(b, geo["collector_inner"], "p", "C", label=False)
    b.devices = [Device("Q", PNP_UNIT, ("C", "B", "E"), ())]
    return b
