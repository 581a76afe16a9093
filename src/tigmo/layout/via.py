"""Contacts and vias: li -> met1 -> met2 -> met3 stacks and cut arrays."""
from __future__ import annotations

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.geom import Block, centred, fits

METALS = ("li", "met1", "met2", "met3")
# cut between METALS[i] and METALS[i+1]: (cut layer, size rule, space rule)
_CUTS = {
    "li": ("mcon", "mcon.size", "mcon.space"),
    "met1": ("via", "via.size", "via.space"),
    "met2": ("via2", "via2.size", "via2.space"),
}


def pad_half(b: Block, layer: str) -> tuple[int, int]:
    """Half sizes (x, y) of the square-ish landing pad a single cut needs on ``layer``."""
    r = b.tech.rule
    if layer == "li":  # under one mcon: li area rule sets the length
        return 85, b.tech.snap_up(r("li.area") / 170 / 2) + 5  # 170 x 340
    if layer == "met1":  # mcon below (30/60 -> 75/45) and via above (55/85); area 0.083
        return 160, 130  # 320 x 260: fits inside a 290 nm tall horizontal met1 bar
    if layer == "met2":  # via below (55/85) and via2 above (40/85); area 0.0676
        return 185, 185
    if layer == "met3":  # via2 below (65); area 0.24
        return 245, 245
    raise TigmoError(f"no landing pad defined for layer {layer}")


def via_stack(b: Block, cx: int, cy: int, lo: str, hi: str) -> dict[str, db.Box]:
    """One cut per level from metal ``lo`` up to ``hi`` centred at (cx, cy); returns the pads.

    ``lo``/``hi`` are among li, met1, met2, met3. Each level gets a pad that satisfies
    enclosure and minimum-area rules on its own.
    """
    i0, i1 = METALS.index(lo), METALS.index(hi)
    if i1 <= i0:
        raise TigmoError(f"via_stack needs lo below hi, got {lo}..{hi}")
    pads: dict[str, db.Box] = {}
    for layer in METALS[i0:i1 + 1]:
        hx, hy = pad_half(b, layer)
        pads[layer] = b.rect(layer, cx - hx, cy - hy, cx + hx, cy + hy)
    for layer in METALS[i0:i1]:
        cut, size_rule, _ = _CUTS[layer]
        h = b.tech.rule(size_rule) // 2
        b.rect(cut, cx - h, cy - h, cx + h, cy + h)
    return pads


def cut_row(b: Block, cut: str, box: db.Box, size: int, space: int, enc_x: int = 0,
            enc_y: int = 0) -> tuple[int, db.Box]:
    """Fill ``box`` (shrunk by ``enc_x``/``enc_y``) with a centred grid of square cuts.

    Returns the number of cuts drawn (0 if none fits: callers treat that as an error) and
    their bounding box.
    """
    x0, x1 = box.left + enc_x, box.right - enc_x
    y0, y1 = box.bottom + enc_y, box.top - enc_y
    nx, ny = fits(x1 - x0, size, space), fits(y1 - y0, size, space)
    g = b.tech.rule("grid")
    bb = db.Box()
    for x in centred(x0, x1, nx, size, size + space, g):
        for y in centred(y0, y1, ny, size, size + space, g):
            bb += b.rect(cut, x, y, x + size, y + size)
    return nx * ny, bb


def wire(b: Block, layer: str, x0: int, y0: int, x1: int, y1: int, width: int) -> db.Box:
    """A straight horizontal or vertical wire of ``width`` from (x0, y0) to (x1, y1), with
    square ends extended by half the width (so wires meeting at a corner overlap)."""
    if x0 != x1 and y0 != y1:
        raise TigmoError(f"wire on {layer} must be horizontal or vertical: ({x0},{y0})-({x1},{y1})")
    h = width // 2
    if h * 2 != width or h % b.tech.rule("grid"):
        raise TigmoError(f"wire width {width} nm must be a multiple of 10 nm")
    return b.rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)
