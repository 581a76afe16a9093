"""Stand-alone primitive cells ready for sign-off: a device plus the ring that ties its body."""
from __future__ import annotations

import klayout.db as db

from tigmo.layout.geom import Block, new_block
from tigmo.layout.guard_ring import guard_ring
from tigmo.layout.mos import mos
from tigmo.layout.tech import SKY130, Tech

RING_GAP = 200  # nm between a content's outline (implants, well included) and its ring
RES_RING_GAP = 450  # resistor implants to ring: poly stays >= 0.525 um from any tap


def content_box(b: Block) -> db.Box:
    """Bounding box of everything drawn so far, snapped outward to the grid."""
    bb = b.cell.bbox()
    g = b.tech.rule("grid")
    return db.Box((bb.left // g) * g, (bb.bottom // g) * g, -((-bb.right) // g) * g,
                  -((-bb.top) // g) * g)


def mos_cell(kind: str, w: float, l: float, nf: int = 1, name: str | None = None,
             tech: Tech = SKY130) -> Block:
    """A MOSFET inside the guard ring that is its body contact (p+ ring for n, n+ for p).

    Args as :func:`tigmo.layout.mos.mos`. Pins D G S B; B is the ring's net.
    """
    name = name or f"{kind}mos_w{round(w*1000)}_l{round(l*1000)}_nf{nf}"
    top = new_block(name, ["D", "G", "S", "B"], tech=tech)
    dev = mos(kind, w, l, nf, name=f"{name}_dev", layout=top.layout, tech=tech)
    top.place(dev, 0, 0, "M", {"D": "D", "G": "G", "S": "S", "B": "B"})
    inner = content_box(top).enlarged(RING_GAP, RING_GAP)
    guard_ring(top, inner, "p" if kind == "n" else "n", "B")
    for net in ("D", "G", "S"):
        p = top.ports[net][0]
        top.label(net, p.layer, p.box)
    return top


def res_cell(w: float, l: float, name: str | None = None, tech: Tech = SKY130) -> Block:
    """One res_xhigh_po segment inside a p+ guard ring that ties its substrate pin.

    Args as :func:`tigmo.layout.res.res_xhigh`. Pins R0 R1 B.
    """
    from tigmo.layout.res import res_xhigh

    name = name or f"rxh_w{round(w*1000)}_l{round(l*1000)}"
    top = new_block(name, ["R0", "R1", "B"], tech=tech)
    seg = res_xhigh(w, l, name=f"{name}_seg", layout=top.layout, tech=tech)
    top.place(seg, 0, 0, "R", {"R0": "R0", "R1": "R1", "B": "B"})
    inner = content_box(top).enlarged(RES_RING_GAP, RES_RING_GAP)
    guard_ring(top, inner, "p", "B")
    for net in ("R0", "R1"):
        p = top.ports[net][0]
        top.label(net, p.layer, p.box)
    return top


def pnp_cell(name: str = "pnp1", tech: Tech = SKY130) -> Block:
    """One W3p40L3p40 PNP unit with its rings, nets labelled. Pins C B E."""
    from tigmo.layout.pnp import pnp_unit

    top = new_block(name, ["C", "B", "E"], tech=tech)
    unit = pnp_unit(name=f"{name}_unit", layout=top.layout, tech=tech)
    top.place(unit, 0, 0, "Q", {"C": "C", "B": "B", "E": "E"})
    for net in ("C", "B", "E"):
        p = top.ports[net][0]
        top.label(net, p.layer, p.box)
    return top
