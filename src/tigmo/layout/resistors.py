"""Interdigitated / common-centroid res_xhigh_po arrays for ratioed resistors (e.g. R3/R2).

Identical segments stand side by side in one row in the order a pattern gives (one letter per
segment, e.g. "ABBA" or "BBAABB"). The segments of each letter are chained in series from
left to right, the links alternating between the top and bottom heads; each letter's chain
ends on its two terminal nets. Optional dummy segments at both ends have both heads on the
substrate net. The channel router draws the links; a p+ guard ring surrounds the row.
"""
from __future__ import annotations

from typing import Mapping

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.cells import RES_RING_GAP, content_box
from tigmo.layout.common_centroid import centroid_ok
from tigmo.layout.geom import Block, GroupClaim, new_block
from tigmo.layout.guard_ring import RING_W, guard_ring
from tigmo.layout.res import res_xhigh
from tigmo.layout.router import Pin, channel_height, route
from tigmo.layout.tech import SKY130, Tech

SLOT = 800  # minimum segment pitch: one met3 vertical per head


def res_array(w: float, l: float, pattern: str, nets: Mapping[str, tuple[str, str]],
              bulk: str = "VSUB", dummies: bool = True, common_centroid: bool = True,
              name: str = "rarray", tech: Tech = SKY130) -> Block:
    """Draw a row of identical res_xhigh_po segments chained per letter.

    Args:
        w, l: one segment's width and length in um (see :func:`tigmo.layout.res.res_xhigh`).
        pattern: one letter per segment, left to right, e.g. "BBAABB" (A: 2 segments in
            series, B: 4). Letter 'D' is reserved for dummies.
        nets: letter -> (first terminal, last terminal) of that letter's series chain.
        bulk: substrate net (guard ring, resistor body pin, dummy heads).
        dummies: add a dummy segment at both ends.
        common_centroid: require the letters' centroids to coincide (claimed for the
            symmetry check); False allows plain interdigitation such as "ABAB".
        name: top cell name.
        tech: layer and rule table.

    Returns:
        Block with pins = the terminal nets (letters in order) then ``bulk``.
    """
    letters = sorted(set(pattern))
    if not pattern or "D" in letters:
        raise TigmoError("res_array pattern must be non-empty and not use the dummy letter 'D'")
    if set(letters) - set(nets):
        raise TigmoError(f"no terminal nets given for {sorted(set(letters) - set(nets))}")
    if common_centroid and not centroid_ok([pattern]):
        raise TigmoError(f"pattern {pattern} is not common-centroid")
    row = ("D" if dummies else "") + pattern + ("D" if dummies else "")
    pins = [n for c in letters for n in nets[c]] + [bulk]
    top = new_block(name, pins, tech=tech)
    seg = res_xhigh(w, l, name=f"{name}_seg", layout=top.layout, tech=tech)
    sb = seg.cell.bbox()
    r0, r1 = seg.ports["R0"][0].box, seg.ports["R1"][0].box
    g = tech.rule("grid")
    poly_w = seg.cell.bbox(top.li("poly")).width()
    pitch = max(SLOT, ((poly_w + tech.rule("res.space") + 9) // 10) * 10)
    # per letter, chain the segments left to right
    nets_at: list[tuple[str, str]] = []  # (R0 net, R1 net) per position
    count = {c: pattern.count(c) for c in letters}
    seen = {c: 0 for c in letters}
    for c in row:
        if c == "D":
            nets_at.append((bulk, bulk))
            continue
        k, n = seen[c], count[c]
        seen[c] += 1
        # link j joins segment j and j+1: on top (R1) for even j, bottom (R0) for odd j
        below = nets[c][0] if k == 0 else (f"{c}_{k - 1}" if (k - 1) % 2 == 1 else None)
        above = f"{c}_{k}" if k < n - 1 and k % 2 == 0 else None
        if k == n - 1:
            end = nets[c][1]
            if (n - 1) % 2 == 0:  # chain arrives from below (or a single segment): exits on top
                above = end
            else:  # arrives on top: exits at the bottom
                below = end
        if above is None:
            above = f"{c}_{k - 1}"
        if below is None:
            below = f"{c}_{k}"
        nets_at.append((below, above))
    # channels below and above the row
    ch_nets = [{b for b, _ in nets_at}, {a for _, a in nets_at}]
    h0, h1 = channel_height(len(ch_nets[0])), channel_height(len(ch_nets[1]))
    clear = 400
    y_seg = h0 + clear - sb.bottom
    channels = [(0, h0), (y_seg + sb.top + clear, y_seg + sb.top + clear + h1)]
    router_pins = []
    for i, (c, (nb, na)) in enumerate(zip(row, nets_at)):
        x = i * pitch
        top.place(seg, x, y_seg, f"{c}{i}", {"R0": nb, "R1": na, "B": bulk}, group=c)
        cx = x + poly_w // 2 // g * g
        router_pins.append(Pin(nb, cx, y_seg + r0.center().y, "met1", 0))
        router_pins.append(Pin(na, cx, y_seg + r1.center().y, "met1", 1))
    # one implant / npc / urpm box over the row (no slivers between segments)
    for layer in ("psdm", "npc", "urpm"):
        top.rect_box(layer, top.bbox(layer))
    g_left = content_box(top).left
    left = ((g_left - RES_RING_GAP) // g) * g  # ring's inner edge
    ring_cx = left - RING_W // 2
    if dummies:
        for ch in (0, 1):
            router_pins.append(Pin(bulk, ring_cx, None, "met1", ch))
    rep = route(top, router_pins, channels, spine_x=left + RES_RING_GAP // 2)
    if not rep.ok:
        raise TigmoError(f"{name}: router could not route " +
                         "; ".join(f"{n}: {why}" for n, why in rep.failed))
    inner = content_box(top).enlarged(RES_RING_GAP, RES_RING_GAP)
    inner = db.Box(left, inner.bottom, inner.right, inner.top)
    guard_ring(top, inner, "p", bulk)
    for net in pins[:-1]:
        (ch, ty), = [(c, t) for (c, n), t in rep.tracks.items() if n == net]
        xs = [p.x for p in router_pins if p.net == net]
        top.label(net, "met2", db.Box(min(xs) - 150, ty - 150, min(xs) + 150, ty + 150))
    if common_centroid:
        top.groups.append(GroupClaim(name, seg.name, (row,)))
    return top
