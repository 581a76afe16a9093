"""Guard rings and tap rows: p+ rings in the substrate, n+ rings in an n-well.

A ring is a closed tap band with its implant, contacted all round (licon, li, mcon) and
strapped by a closed met1 band that carries the net's label.
"""
from __future__ import annotations

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.geom import Block, RingClaim
from tigmo.layout.via import cut_row

RING_W = 290  # tap/li/met1 band width: a 170 nm cut with 60 nm either side


def ring_outer(inner: db.Box, width: int = RING_W) -> db.Box:
    """The outer edge of a ring of ``width`` drawn round ``inner``."""
    return inner.enlarged(width, width)


def _bands(inner: db.Box, w: int) -> list[db.Box]:
    o = inner.enlarged(w, w)
    return [db.Box(o.left, o.bottom, o.right, inner.bottom),  # bottom
            db.Box(o.left, inner.top, o.right, o.top),  # top
            db.Box(o.left, inner.bottom, inner.left, inner.top),  # left
            db.Box(inner.right, inner.bottom, o.right, inner.top)]  # right


def guard_ring(b: Block, inner: db.Box, kind: str, net: str, width: int = RING_W,
               nwell: bool = True, label: bool = True) -> RingClaim:
    """Draw a closed guard ring of ``kind`` ("p" or "n") around ``inner`` into ``b``.

    Args:
        b: block to draw into.
        inner: region (nm) the ring surrounds; the tap band starts at its edge, so the
            caller keeps the ring's clearance (difftap, implant, well rules) inside it.
        kind: "p" for a p+ substrate ring (psdm), "n" for an n+ well ring (nsdm).
        net: the net the ring ties to (labelled on met1, and the claim's net).
        width: band width in nm (>= 290 so a contact fits with 60 nm either side).
        nwell: for "n" rings, also draw the n-well over the ring and everything inside.
        label: put the net's pin label on the bottom met1 band.

    Returns:
        The RingClaim, also appended to ``b.rings``; all four met1 bands become ports.
    """
    if kind not in ("p", "n"):
        raise TigmoError(f"guard ring kind must be 'p' or 'n', got {kind!r}")
    r = b.tech.rule
    g = r("grid")
    if width < RING_W or width % g or inner.left % g or inner.bottom % g or inner.right % g \
            or inner.top % g:
        raise TigmoError(f"guard ring {net}: width >= {RING_W} nm and inner box on the grid needed")
    bands = _bands(inner, width)
    for bx in bands:
        b.rect_box("tap", bx)
        b.rect_box("li", bx)
        b.rect_box("met1", bx)
    imp = r("implant.diff_enc")
    for bx in _bands(inner.enlarged(-imp, -imp), width + 2 * imp):
        b.rect_box("psdm" if kind == "p" else "nsdm", bx)
    if kind == "n" and nwell:
        b.rect_box("nwell", ring_outer(inner, width).enlarged(r("nwell.ntap_enc"), r("nwell.ntap_enc")))
    # Cuts: along each band, clear of the corner squares by 120 nm (licon.7 in the corners).
    across = (width - 170) // 2
    along = r("licon.tap_enc_dir")
    n = 0
    for i, bx in enumerate(bands):
        inner_span = db.Box(inner.left, bx.bottom, inner.right, bx.top) if i < 2 else \
            db.Box(bx.left, inner.bottom, bx.right, inner.top)
        ex, ey = (along, across) if i < 2 else (across, along)
        n += cut_row(b, "licon", inner_span, 170, r("licon.space"), ex, ey)[0]
        cut_row(b, "mcon", inner_span, 170, r("mcon.space"), ex, ey)
    if n == 0:
        raise TigmoError(f"guard ring {net}: no contact fits (inner box too small)")
    for i, bx in enumerate(bands):
        b.port(net, "met1", bx, label=(label and i == 0))
    claim = RingClaim(net, kind, inner)
    b.rings.append(claim)
    return claim
