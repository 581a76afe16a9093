"""Stand-alone primitive cells ready for sign-off: a device plus the ring that ties its body."""
from __future__ import annotations

import klayout.db as db

from tigmo.layout.geom import Block, new_block
from tigmo.layout.guard_ring import guard_ring
from tigmo.layout.mos import mos
from tigmo.layout.tech import SKY130, Tech

RING_GAP = 200  # nm between a content's outline (implants, well included) and its ring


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
