"""Multi-finger nfet/pfet 01v8 with their own contacts.

Cell origin is the lower-left corner of the diffusion. Gates run vertically; sources are the
even S/D columns (0, 2, ...), drains the odd ones. Ports:
  G - met1 bar above the diffusion over the poly gate bar,
  S - met1 bar below the diffusion joining the source strips,
  D - met2 bar across the diffusion joining the drain strips.
The body net ``B`` has no port: a guard ring or tap supplies it.
"""
from __future__ import annotations

from tigmo import TigmoError
from tigmo.layout.geom import Block, Device, centred, fits, new_block, um_params
from tigmo.layout.tech import SKY130, Tech, nm
from tigmo.pdk import NFET, PFET

import klayout.db as db

SD_STRIP_W = 290  # met1 S/D strip: 60 nm round the mcon in x, 70 round a via
VIA_PAD_HALF = 185  # half the met2 pad of a via stack (tigmo.layout.via) landing on a bar


def mos(kind: str, w: float, l: float, nf: int = 1, name: str | None = None,
        layout: db.Layout | None = None, tech: Tech = SKY130) -> Block:
    """Draw an ``nf``-finger 1.8 V MOSFET.

    Args:
        kind: "n" for sky130_fd_pr__nfet_01v8, "p" for sky130_fd_pr__pfet_01v8.
        w: width of one finger in um (>= 0.42, on the 5 nm grid).
        l: gate length in um (>= 0.15, on the 5 nm grid).
        nf: number of gate fingers (>= 1).
        name: cell name (default derived from the sizes).
        layout: layout to create the cell in (a new one if None).
        tech: layer and rule table.

    Returns:
        Block with pins D G S B, claiming ``nf`` devices of W=w, L=l.
    """
    if kind not in ("n", "p"):
        raise TigmoError(f"mos kind must be 'n' or 'p', got {kind!r}")
    r = tech.rule
    W, L = nm(w), nm(l)
    if W < r("nfet.min_w") or L < r("poly.width") or nf < 1:
        raise TigmoError(f"mos needs w >= 0.42, l >= 0.15, nf >= 1 (got {w}, {l}, {nf})")
    name = name or f"{kind}fet_w{W}_l{L}_nf{nf}"
    b = new_block(name, ["D", "G", "S", "B"], layout, tech)
    g = r("grid")

    cs, gs = r("licon.size"), r("licon.gate_space")
    sd = 2 * gs + cs  # S/D region between two gates
    ext = gs + cs + r("licon.diff_enc_dir")  # diff beyond the outer gates
    pitch = L + sd
    xd1 = 2 * ext + nf * L + (nf - 1) * sd
    b.rect("diff", 0, 0, xd1, W)
    imp = r("implant.diff_enc")
    b.rect("nsdm" if kind == "n" else "psdm", -imp, -imp, xd1 + imp, W + imp)
    if kind == "p":
        e = r("nwell.pdiff_enc")
        b.rect("nwell", -e, -e, xd1 + e, W + e)

    # --- S/D columns: licons, li strip, mcons, met1 strip ---------------------------------
    enc = r("licon.diff_enc_dir")
    n_lic = fits(W - 2 * enc, cs, r("licon.space"))
    lic_y = centred(enc, W - enc, n_lic, cs, cs + r("licon.space"), g)
    li_y0 = lic_y[0] - r("li.licon_enc_dir")
    li_y1 = lic_y[-1] + cs + r("li.licon_enc_dir")
    mc, ms = r("mcon.size"), r("mcon.space")
    n_mc = fits(li_y1 - li_y0, mc, ms)
    mc_y = centred(li_y0, li_y1, n_mc, mc, mc + ms, g)
    m1_y0 = mc_y[0] - r("m1.mcon_enc")
    m1_y1 = mc_y[-1] + mc + r("m1.mcon_enc")
    short = 340 - (m1_y1 - m1_y0)  # room for a via (150 + 2 * 85) and the met1 area rule
    if short > 0:
        m1_y0 -= tech.snap_up(short / 2)
        m1_y1 += tech.snap_up(short / 2)
    cols = [ext + j * pitch - gs - cs // 2 for j in range(nf + 1)]  # centres (x)
    src, drn = cols[0::2], cols[1::2]
    hw = SD_STRIP_W // 2
    # Drain bar on met2 across the middle of the strips.
    vs = r("via.size")
    vy = ((m1_y0 + m1_y1) // 2 // g) * g - vs // 2
    vy = max(vy, m1_y0 + r("m1.via_enc_dir"))
    if vy + vs + r("m1.via_enc_dir") > m1_y1:
        raise TigmoError(f"{name}: drain strip too short for a via (w={w})")
    e2, ex = r("m2.via_enc") + 25, r("m2.via_enc_dir")
    d_y0, d_y1 = vy - e2, vy + vs + e2
    # Source bar below: a spacing under the drain strips, and low enough that a via stack's
    # met2 pad (VIA_PAD_HALF) on it clears the drain bar.
    sb_y1 = min(m1_y0 - r("m1.space"), d_y0 - r("m2.space") - VIA_PAD_HALF + SD_STRIP_W // 2)
    sb_y1 = (sb_y1 // g) * g
    sb_y0 = sb_y1 - SD_STRIP_W
    for j, cx in enumerate(cols):
        for y in lic_y:
            b.rect("licon", cx - cs // 2, y, cx + cs // 2, y + cs)
        b.rect("li", cx - cs // 2, li_y0, cx + cs // 2, li_y1)
        for y in mc_y:
            b.rect("mcon", cx - mc // 2, y, cx + mc // 2, y + mc)
        y0 = sb_y0 if j % 2 == 0 else m1_y0
        b.rect("met1", cx - hw, y0, cx + hw, m1_y1)
    sbar = b.rect("met1", src[0] - hw, sb_y0, src[-1] + hw, sb_y1)
    b.port("S", "met1", sbar, label=False)
    for cx in drn:
        b.rect("via", cx - vs // 2, vy, cx + vs // 2, vy + vs)
    dbar = b.rect("met2", drn[0] - vs // 2 - ex, d_y0, drn[-1] + vs // 2 + ex, d_y1)
    b.port("D", "met2", dbar, label=False)

    # --- gates: fingers, poly bar with licons, npc, li bar, mcons, met1 bar ----------------
    pc_space = r("licon.poly_pdiff_space") if kind == "p" else r("licon.poly_diff_space")
    lic_y0 = max(W + pc_space, m1_y1 + r("m1.space") + r("m1.mcon_enc_dir"),
                 d_y1 + r("m2.space") + VIA_PAD_HALF - cs // 2)
    lic_y0 = tech.snap_up(lic_y0)
    gx = [ext + i * pitch for i in range(nf)]  # left edges of the fingers
    centres = gate_bar(b, tech, gx, L, lic_y0, max(L // 2, cs // 2 + r("licon.poly_enc")))
    me = r("m1.mcon_enc_dir")
    gbar = b.rect("met1", centres[0] - mc // 2 - me, lic_y0 - me, centres[-1] + mc // 2 + me,
                  lic_y0 + mc + me)
    b.port("G", "met1", gbar, label=False)

    model = NFET if kind == "n" else PFET
    b.devices = [Device(f"M{i}", model, ("D" if i % 2 == 0 else "S", "G",
                                         "S" if i % 2 == 0 else "D", "B"),
                        um_params(W=W, L=L)) for i in range(nf)]
    return b


def gate_bar(b: Block, tech: Tech, gx: list[int], L: int, lic_y: int, half: int) -> list[int]:
    """The gates' poly fingers (left edges gx, length L) joined above the diffusion by a poly bar
    with one licon per finger at height lic_y, its npc, an li bar and mcons; the met1 bar over
    them is the caller's. half: half-width of the poly bar round the outer licons. Returns the
    fingers' centres (on grid; off centre by 2.5 nm when L/5 is odd)."""
    r = tech.rule
    g, cs, mc = r("grid"), r("licon.size"), r("mcon.size")
    pe = r("licon.poly_enc_dir")
    bar_y0, bar_y1 = lic_y - pe, lic_y + cs + pe
    for x in gx:
        b.rect("poly", x, -r("poly.endcap"), x + L, bar_y0 + 5)
    centres = [x + (L // 2 // g) * g for x in gx]
    b.rect("poly", centres[0] - half, bar_y0, centres[-1] + half, bar_y1)
    for cx in centres:
        b.rect("licon", cx - cs // 2, lic_y, cx + cs // 2, lic_y + cs)
    ne = r("npc.licon_enc")
    b.rect("npc", centres[0] - cs // 2 - ne, lic_y - ne, centres[-1] + cs // 2 + ne, lic_y + cs + ne)
    le = r("li.licon_enc_dir")
    li_x0, li_x1 = centres[0] - cs // 2 - le, centres[-1] + cs // 2 + le
    li_len = max(li_x1 - li_x0, 340)
    li_x0 = ((li_x0 + li_x1 - li_len) // 2 // g) * g
    b.rect("li", li_x0, lic_y, li_x0 + li_len, lic_y + cs)
    for cx in centres:
        b.rect("mcon", cx - mc // 2, lic_y, cx + mc // 2, lic_y + mc)
    return centres

