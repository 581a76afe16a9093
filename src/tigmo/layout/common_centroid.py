"""Common-centroid MOS arrays: differential pairs and 1:N mirrors with dummies.

Every unit is the same ``mos`` cell (``nf`` fingers of ``w`` x ``l``), placed in rows that
follow a pattern of group letters such as ``("ABBA", "BAAB")``. Each letter maps to its
(drain, gate, source) nets; a dummy column ("D") at each row end has all terminals on the
bulk. Units stand on a fixed pitch with three routing slots each (source, gate, drain): every
unit gets the same via stacks and met3 verticals, so matched nets see the same routing, and
the channel router joins them on met2 tracks between the rows. A guard ring (p+ for nfets,
n+ in an n-well for pfets) surrounds the array and is the bulk.
"""
from __future__ import annotations

from typing import Mapping, Sequence

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.cells import RING_GAP, content_box
from tigmo.layout.geom import Block, GroupClaim, new_block
from tigmo.layout.guard_ring import RING_W, guard_ring
from tigmo.layout.mos import mos
from tigmo.layout.router import SPINE_PITCH, Pin, channel_height, route
from tigmo.layout.tech import SKY130, Tech

SLOT = 800  # routing slot pitch inside a unit (met3 vertical + pads + spacing)
ROW_CLEAR = 400  # row outline (bars, pads) to channel


def centroid_ok(pattern: Sequence[str]) -> bool:
    """True if every letter's centroid (dummies 'D' excluded) is the same point."""
    cents = {}
    for letter in {c for row in pattern for c in row} - {"D"}:
        pts = [(x, y) for y, row in enumerate(pattern) for x, c in enumerate(row) if c == letter]
        cents[letter] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    vals = list(cents.values())
    return all(abs(v[0] - vals[0][0]) < 1e-9 and abs(v[1] - vals[0][1]) < 1e-9 for v in vals)


def cc_mos(kind: str, w: float, l: float, nf: int, pattern: Sequence[str],
           nets: Mapping[str, tuple[str, str, str]], bulk: str = "B", dummies: bool = True,
           name: str = "cc", tech: Tech = SKY130) -> Block:
    """Draw a common-centroid array of identical MOS units.

    Args:
        kind: "n" or "p".
        w, l, nf: size of one unit (finger width and length in um, fingers per unit).
        pattern: rows bottom to top, one letter per unit, e.g. ("ABBA", "BAAB").
        nets: letter -> (drain, gate, source) net names; equal names are joined.
        bulk: net of the guard ring and of every body and dummy terminal.
        dummies: add one dummy unit at both ends of every row.
        name: top cell name.
        tech: layer and rule table.

    Returns:
        Block with one pin per distinct net (in order of first use, bulk last), the claimed
        devices, the ring and the group pattern (with the dummies as "D").
    """
    rows = [str(r) for r in pattern]
    if not rows or len({len(r) for r in rows}) != 1:
        raise TigmoError(f"cc pattern rows must be non-empty and equal in length: {pattern}")
    letters = {c for r in rows for c in r}
    if "D" in letters:
        raise TigmoError("pattern letter 'D' is reserved for dummies")
    missing = letters - set(nets)
    if missing:
        raise TigmoError(f"no nets given for pattern letters {sorted(missing)}")
    if not centroid_ok(rows):
        raise TigmoError(f"pattern {'/'.join(rows)} is not common-centroid")
    if dummies:
        rows = ["D" + r + "D" for r in rows]
    pins: list[str] = []
    for letter in sorted(letters):
        for n in nets[letter]:
            if n not in pins and n != bulk:
                pins.append(n)
    pins.append(bulk)
    top = new_block(name, pins, tech=tech)
    unit = mos(kind, w, l, nf, name=f"{name}_unit", layout=top.layout, tech=tech)
    ub = unit.cell.bbox()
    gbar, sbar, dbar = unit.ports["G"][0].box, unit.ports["S"][0].box, unit.ports["D"][0].box
    g = tech.rule("grid")
    pitch_x = max(3 * SLOT, ((ub.width() + 400 + 9) // 10) * 10)
    x_off = -ub.left + (pitch_x - ub.width()) // 2 // g * g  # device centred in its pitch
    slots = [SLOT // 2 + k * SLOT + (pitch_x - 3 * SLOT) // 2 // g * g for k in range(3)]  # S, G, D
    row_lo = min(ub.bottom, sbar.center().y - 245) - ROW_CLEAR
    row_hi = max(ub.top, gbar.center().y + 245) + ROW_CLEAR
    ncols, nrows = len(rows[0]), len(rows)

    def nets_of(c: str) -> tuple[str, str, str]:
        return (bulk, bulk, bulk) if c == "D" else nets[c]

    # channels: 0 below row 0, i between row i-1 and i, nrows above the last row
    ch_nets: list[set[str]] = [set() for _ in range(nrows + 1)]
    for ri, row in enumerate(rows):
        for c in row:
            d, gn, s = nets_of(c)
            ch_nets[ri].add(s)
            ch_nets[ri + 1].update((gn, d))
    heights = [channel_height(len(s)) for s in ch_nets]
    channels: list[tuple[int, int]] = []
    row_y: list[int] = []
    y = 0
    for ri in range(nrows):
        channels.append((y, y + heights[ri]))
        y += heights[ri]
        row_y.append(y - row_lo)
        y += row_hi - row_lo
    channels.append((y, y + heights[nrows]))

    # place units, extend their bars to the slots, collect pins
    router_pins: list[Pin] = []
    for ri, row in enumerate(rows):
        for ci, c in enumerate(row):
            x0 = ci * pitch_x
            ox, oy = x0 + x_off, row_y[ri]
            d, gn, s = nets_of(c)
            top.place(unit, ox, oy, f"{c}{ri}{ci}", {"D": d, "G": gn, "S": s, "B": bulk}, group=c)
            for (bar, layer, net, k, ch) in ((sbar, "met1", s, 0, ri), (gbar, "met1", gn, 1, ri + 1),
                                             (dbar, "met2", d, 2, ri + 1)):
                bx = bar.moved(db.Vector(ox, oy))
                sx = x0 + slots[k]
                ext = db.Box(min(bx.left, sx - 160), bx.bottom, max(bx.right, sx + 160), bx.top)
                top.rect_box(layer, ext)
                router_pins.append(Pin(net, sx, bx.center().y, layer, ch))
    # implant / well over the whole array
    for layer in ("nsdm" if kind == "n" else "psdm",) + (("nwell",) if kind == "p" else ()):
        top.rect_box(layer, top.bbox(layer))
    # guard ring: left side far enough for the spines; bulk pins land on its left band
    multi = [n for n in pins if n != bulk and sum(n in s for s in ch_nets) > 1]
    spine_x = -SPINE_PITCH
    left = spine_x - (len(multi) - 1) * SPINE_PITCH - 400 - RING_GAP if multi else -RING_GAP - 400
    left = (left // g) * g
    ring_cx = left - RING_W // 2
    for ch in range(nrows + 1):
        if bulk in ch_nets[ch]:
            router_pins.append(Pin(bulk, ring_cx, None, "met1", ch))
    rep = route(top, router_pins, channels, spine_x)
    if not rep.ok:
        raise TigmoError(f"{name}: router could not route " +
                         "; ".join(f"{n}: {why}" for n, why in rep.failed))
    inner = content_box(top).enlarged(RING_GAP, RING_GAP)
    inner = db.Box(left, inner.bottom, inner.right, inner.top)
    guard_ring(top, inner, "p" if kind == "n" else "n", bulk)
    # labels: each signal net on its first track
    for net in pins[:-1]:
        ch, ty = min((c, t) for (c, n), t in rep.tracks.items() if n == net)
        xs = [p.x for p in router_pins if p.net == net and p.channel == ch]
        top.label(net, "met2", db.Box(min(xs) - 150, ty - 150, min(xs) + 150, ty + 150))
    top.groups.append(GroupClaim(name, unit.name, tuple(rows)))
    return top


def diff_pair(kind: str, w: float, l: float, nf: int = 1, pattern: Sequence[str] = ("ABBA", "BAAB"),
              name: str = "dpair", tech: Tech = SKY130) -> Block:
    """A common-centroid differential pair: A = (DA, INP, TAIL), B = (DB, INN, TAIL)."""
    return cc_mos(kind, w, l, nf, pattern, {"A": ("DA", "INP", "TAIL"), "B": ("DB", "INN", "TAIL")},
                  bulk="VSUB" if kind == "n" else "VNW", name=name, tech=tech)


def mirror(kind: str, w: float, l: float, nf: int = 1, pattern: Sequence[str] = ("ABBA",),
           name: str = "mirror", tech: Tech = SKY130) -> Block:
    """A common-centroid current mirror: A is the diode (drain on the gate net G), B the output
    (drain OUT); the ratio is the letters' count ratio (``("BBABB",)`` gives 1:4)."""
    rail = "VSS" if kind == "n" else "VDD"
    return cc_mos(kind, w, l, nf, pattern, {"A": ("G", "G", rail), "B": ("OUT", "G", rail)},
                  bulk=rail, name=name, tech=tech)
