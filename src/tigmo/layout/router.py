"""Tigmo's channel router: horizontal met2 tracks in channels, met3 verticals.

The caller places instances in rows and leaves horizontal channels between them. Each pin
says which channel it reaches. The router

1. gives every net present in a channel its own met2 track (in order of first pin x),
2. drops a via stack on each pin up to met3 and runs a met3 vertical from the pin to its
   net's track, landing with a via2,
3. joins a net's tracks in different channels with a met3 spine left of the rows (unless
   the net has a "band" pin, e.g. a guard-ring side, that every channel can reach),
4. checks each net's new shapes against the other nets' and the existing met2/met3 shapes
   (spacing rules) before drawing it; a net that does not fit is left out and reported.

Pins with ``y=None`` are bands: a vertical met1/met2 strap at ``x`` crossing every channel
(the via stack lands where the track meets it).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.geom import Block
from tigmo.layout.via import METALS, pad_half

TRACK_W = 300  # met2 track width
TRACK_PITCH = 520  # met2 track pitch: a 370 nm via2 pad and a 140 nm space
TRACK_MARGIN = 400  # channel edge to the first track centre
VERT_W = 300  # met3 vertical width
SPINE_PITCH = 800  # met3 spine pitch (a 490 nm pad and 300 nm space)
SHORT_VERT = 1000  # verticals shorter than this are drawn as wide as the via pads


@dataclass(frozen=True)
class Pin:
    """A point a net must reach: on ``layer`` at (x, y), reaching channel ``channel``.

    ``y=None`` marks a band (a vertical strap on ``layer`` through all channels at ``x``).
    """

    net: str
    x: int
    y: int | None
    layer: str
    channel: int


@dataclass
class RouteReport:
    """What the router did: track y per (channel, net), nets routed and nets it could not route."""

    tracks: dict[tuple[int, str], int] = field(default_factory=dict)
    routed: list[str] = field(default_factory=list)
    failed: list[tuple[str, str]] = field(default_factory=list)  # (net, reason)
    spines: dict[str, int] = field(default_factory=dict)  # net -> spine x

    @property
    def ok(self) -> bool:
        return not self.failed


CLASH_X = 790  # two met3 verticals (pads 490, space 300) closer than this in x must not overlap in y


def plan_levels(entries: list[tuple[str, int, str]]) -> dict[str, int]:
    """Track levels of one channel, bottom up, so that verticals entering from both sides never meet.

    ``entries`` are (net, x, side) of the channel's pins, side "below" or "above" (the row the
    pin's vertical comes from). A pin from below near (closer than CLASH_X in x) a pin of another
    net from above needs its track two levels lower than the other's, so the two verticals and
    their pads stay clear. Levels are distinct per net; unused levels are left empty.

    Raises TigmoError on a cycle of such constraints (two nets each above the other).
    """
    first: dict[str, int] = {}
    for n, x, _ in entries:
        first[n] = min(first.get(n, x), x)
    below = [(n, x) for n, x, s in entries if s == "below"]
    above = [(n, x) for n, x, s in entries if s == "above"]
    preds: dict[str, set[str]] = {n: set() for n in first}
    for nb, xb in below:
        for na, xa in above:
            if nb != na and abs(xb - xa) < CLASH_X:
                preds[na].add(nb)
    levels: dict[str, int] = {}
    used: set[int] = set()
    todo = set(first)
    while todo:
        ready = sorted((n for n in todo if preds[n] <= set(levels)), key=lambda n: (first[n], n))
        if not ready:
            raise TigmoError("channel needs a net both above and below another: " + ", ".join(sorted(todo)))
        n = ready[0]
        lvl = max([levels[p] + 2 for p in preds[n]] + [0])
        while lvl in used:
            lvl += 1
        levels[n] = lvl
        used.add(lvl)
        todo.discard(n)
    return levels


def channel_height(n_tracks: int) -> int:
    """Channel height (nm) that holds ``n_tracks`` tracks with their margins."""
    return 2 * TRACK_MARGIN + max(0, n_tracks - 1) * TRACK_PITCH


def _shapes_stack(b: Block, x: int, y: int, lo: str, hi: str) -> list[tuple[str, db.Box]]:
    """The shapes via_stack would draw (pads and cuts), without drawing them."""
    out = []
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for layer in METALS[i0:i1 + 1]:
        hx, hy = pad_half(b, layer)
        out.append((layer, db.Box(x - hx, y - hy, x + hx, y + hy)))
    cuts = {"li": ("mcon", 85), "met1": ("via", 75), "met2": ("via2", 100)}
    for layer in METALS[i0:i1]:
        cut, h = cuts[layer]
        out.append((cut, db.Box(x - h, y - h, x + h, y + h)))
    return out


def _wire_box(x0: int, y0: int, x1: int, y1: int, w: int) -> db.Box:
    h = w // 2
    return db.Box(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def route(b: Block, pins: list[Pin], channels: list[tuple[int, int]], spine_x: int,
          pack: bool = False, extend: dict[str, tuple[int, ...]] | None = None,
          levels: dict[int, dict[str, int]] | None = None) -> RouteReport:
    """Route ``pins`` into ``b`` through ``channels`` ((y0, y1) each, nm).

    Args:
        b: block to draw into (its existing met2/met3 shapes are obstacles).
        pins: pins of all nets (see :class:`Pin`).
        channels: free horizontal strips, indexed by ``Pin.channel``.
        spine_x: x (nm) of the first spine; further spines go left by SPINE_PITCH.
        pack: share a spine column between nets whose vertical spans do not meet (a whole
            block's many short spines), instead of one column per net.
        extend: net -> y values (nm) its spine must also reach (e.g. the block's top edge for
            a pin); such a net gets a spine even if it uses one channel only.
        levels: channel -> net -> track level (from :func:`plan_levels`) instead of one track
            per net in order of first pin x.

    Returns:
        RouteReport; nets in ``failed`` were not drawn at all.
    """
    rep = RouteReport()
    r = b.tech.rule
    space = {"met2": r("m2.space"), "met3": r("m3.space"), "met1": r("m1.space")}
    # 1. tracks per channel
    by_ch: dict[int, dict[str, list[Pin]]] = {}
    for p in pins:
        if not 0 <= p.channel < len(channels):
            rep.failed.append((p.net, f"pin at x={p.x} names channel {p.channel}, which does not exist"))
            continue
        by_ch.setdefault(p.channel, {}).setdefault(p.net, []).append(p)
    bad = {n for n, _ in rep.failed}
    for ch, nets in sorted(by_ch.items()):
        y0, y1 = channels[ch]
        order = sorted((n for n in nets if n not in bad), key=lambda n: min(p.x for p in nets[n]))
        cap = (y1 - y0 - 2 * TRACK_MARGIN) // TRACK_PITCH + 1 if y1 - y0 >= 2 * TRACK_MARGIN else 0
        lv = (levels or {}).get(ch)
        for i, net in enumerate(order):
            if lv is not None:
                if net not in lv:
                    rep.failed.append((net, f"channel {ch} has no track level for it"))
                    bad.add(net)
                    continue
                i = lv[net]
            if i >= cap:
                rep.failed.append((net, f"channel {ch} full ({cap} tracks)"))
                bad.add(net)
                continue
            rep.tracks[(ch, net)] = y0 + TRACK_MARGIN + i * TRACK_PITCH
    # 2. spines for nets in several channels without a band (and for nets in ``extend``)
    all_nets = sorted({p.net for p in pins} - bad, key=lambda n: min(p.x for p in pins if p.net == n))
    extend = dict(extend or {})
    need = []
    for net in all_nets:
        chans = {c for (c, n) in rep.tracks if n == net}
        has_band = any(p.y is None for p in pins if p.net == net)
        if (len(chans) > 1 and not has_band) or net in extend:
            need.append(net)
    if not pack:
        for k, net in enumerate(need):
            rep.spines[net] = spine_x - k * SPINE_PITCH
    else:  # left-edge interval packing: nets whose spans do not meet share a column
        span = {}
        for net in need:
            ys = [ty for (c, n), ty in rep.tracks.items() if n == net] + list(extend.get(net, ()))
            span[net] = (min(ys), max(ys))
        ends: list[int] = []  # per column, the top of its last spine
        for net in sorted(need, key=lambda n: span[n]):
            lo, hi = span[net]
            col = next((i for i, e in enumerate(ends) if e + SPINE_PITCH <= lo), None)
            if col is None:
                ends.append(hi)
                col = len(ends) - 1
            ends[col] = hi
            rep.spines[net] = spine_x - col * SPINE_PITCH
    # 3. build each net's shapes, check them, draw them
    obstacles = {L: db.Region(b.cell.begin_shapes_rec(b.li(L))).merged() for L in ("met2", "met3")}
    drawn: dict[str, dict[str, db.Region]] = {}
    for net in all_nets:
        shapes: list[tuple[str, db.Box]] = []
        own_pts = []
        for (ch, n), ty in rep.tracks.items():
            if n != net:
                continue
            cps = by_ch[ch][net]
            xs = [p.x for p in cps] + ([rep.spines[net]] if net in rep.spines else [])
            shapes.append(("met2", _wire_box(min(xs), ty, max(xs), ty, TRACK_W)))
            for p in cps:
                if p.y is None:
                    if p.layer not in ("met1", "met2"):
                        raise TigmoError(f"band pin of {net} must be on met1 or met2")
                    if p.layer == "met1":
                        shapes += _shapes_stack(b, p.x, ty, "met1", "met2")
                    own_pts.append((p.layer, db.Point(p.x, ty)))
                    continue
                own_pts.append((p.layer, db.Point(p.x, p.y)))
                shapes += _shapes_stack(b, p.x, p.y, p.layer, "met3")
                # a short vertical is as wide as its pads: no notch between two close pads
                vw = VERT_W if abs(p.y - ty) >= SHORT_VERT else 2 * pad_half(b, "met3")[0]
                shapes.append(("met3", _wire_box(p.x, p.y, p.x, ty, vw)))
                shapes += _shapes_stack(b, p.x, ty, "met2", "met3")
            if net in rep.spines:
                shapes += _shapes_stack(b, rep.spines[net], ty, "met2", "met3")
        if net in rep.spines:
            tys = [ty for (c, n), ty in rep.tracks.items() if n == net] + list(extend.get(net, ()))
            shapes.append(("met3", _wire_box(rep.spines[net], min(tys), rep.spines[net], max(tys), VERT_W)))
        mine = {L: db.Region([bx for l2, bx in shapes if l2 == L]).merged() for L in ("met2", "met3")}
        clash = _clash(net, mine, drawn, obstacles, own_pts, space)
        if clash:
            rep.failed.append((net, clash))
            continue
        for L, bx in shapes:
            b.rect_box(L, bx)
        drawn[net] = mine
        rep.routed.append(net)
    return rep


def _clash(net: str, mine: dict[str, db.Region], drawn: dict[str, dict[str, db.Region]],
           obstacles: dict[str, db.Region], own_pts: list[tuple[str, db.Point]],
           space: dict[str, int]) -> str:
    """Why ``mine`` cannot be drawn (spacing to other nets or foreign shapes), or ''."""
    for L, reg in mine.items():
        if reg.is_empty():
            continue
        grown = reg.sized(space[L] - 1)
        for other, regs in drawn.items():
            hit = grown & regs[L]
            if not hit.is_empty():
                return f"{L} too close to net {other} at {hit.bbox()}"
        hit_obs = db.Region()
        for poly in (obstacles[L] & grown).each():
            hit_obs.insert(poly)
        if hit_obs.is_empty():
            continue
        # foreign shapes are fine only if they are this net's own pin shapes
        own = db.Region([db.Box(p, p).enlarged(1, 1) for lay, p in own_pts if lay == L])
        foreign = obstacles[L].interacting(hit_obs) - obstacles[L].interacting(own)
        foreign_hit = foreign & grown
        if not foreign_hit.is_empty():
            return f"{L} too close to an existing shape at {foreign_hit.bbox()}"
    return ""
