"""Tigmo's own layout checks: guard rings (neither DRC deck nor LVS sees a missing tap) and
symmetry of matched arrangements (group centroids coincide, pattern order as claimed)."""
from __future__ import annotations

import json
import math
import time
from pathlib import Path
from typing import Any

import klayout.db as db

from tigmo import TigmoError
from tigmo.layout.geom import PROP_KEY
from tigmo.layout.tech import SKY130, Tech
from tigmo.verify.result import FIRST_N, CheckResult

MAX_CONTACT_GAP_NM = 1000  # largest allowed run of ring without a tap contact


def load_claims(path: Path) -> dict[str, Any]:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise TigmoError(f"cannot read claims {path}: {e}") from None


def _read(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise TigmoError(f"{gds}: no cell named {top}")
    return ly, ly.cell(top)


def _region(ly: db.Layout, cell: db.Cell, tech: Tech, name: str) -> db.Region:
    ld, dt = tech.layer(name)
    idx = ly.find_layer(ld, dt)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


_METAL_STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3")


def _connectivity(ly: db.Layout, cell: db.Cell, tech: Tech) -> tuple[db.LayoutToNetlist, dict]:
    """Net extraction over li..met3 with the pin/label texts naming the nets (flat cell)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    layers = {}
    for name in _METAL_STACK:
        layers[name] = l2n.make_polygon_layer(ly.layer(*tech.layer(name)), name)
        l2n.connect(layers[name])
    for a, b2 in zip(_METAL_STACK, _METAL_STACK[1:]):
        l2n.connect(layers[a], layers[b2])
    for m in ("li", "met1", "met2", "met3"):
        for kind in (".pin", ".label"):
            t = l2n.make_text_layer(ly.layer(*tech.layer(m + kind)), m + kind)
            l2n.connect(layers[m], t)
    l2n.extract_netlist()
    return l2n, layers


def _closed_around(region: db.Region, inner: db.Box) -> db.Polygon | None:
    """The polygon of ``region`` that closes round ``inner``: one of its holes holds the
    centre of ``inner`` and its outer hull covers all of ``inner`` (things attached to the
    ring may reach inside). The one with the smallest such hole is returned, or None."""
    want = db.Region(inner)
    c = inner.center()
    best, best_area = None, None
    for poly in region.each():
        if not (want - db.Region(db.Polygon(list(poly.each_point_hull())))).is_empty():
            continue
        for h in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(h)))
            if hole.inside(c) and (best_area is None or hole.area() < best_area):
                best, best_area = poly, hole.area()
    return best


def guard_ring_check(gds: Path, top: str, claims: dict[str, Any], tech: Tech = SKY130) -> CheckResult:
    """Every claimed ring present, closed, contacted all round and tied to its net.

    Per ring: a closed tap+implant band around the claimed region; licons on each of its
    four sides with no run longer than 1 um without one; li over every licon; met1 over the
    whole band with mcons on it; the strap's net (by connectivity over li..met3 and the
    pin/label texts) named as claimed; for n rings, n-well under the whole band.
    """
    t0 = time.monotonic()
    ly, cell = _read(gds, top)
    cell.flatten(-1, True)
    l2n, conn = _connectivity(ly, cell, tech)
    tap = _region(ly, cell, tech, "tap")
    regs = {n: _region(ly, cell, tech, n) for n in ("psdm", "nsdm", "licon", "li", "mcon", "met1", "nwell")}
    errors: list[str] = []
    seen: list[str] = []
    rings = claims.get("rings", [])
    if not rings:
        errors.append("no guard ring claimed")
    for rc in rings:
        net, kind = rc["net"], rc["kind"]
        inner = db.Box(*rc["inner"])
        tag = f"ring {net} ({kind}+ around {inner})"
        band = _closed_around(tap & regs["psdm" if kind == "p" else "nsdm"], inner)
        if band is None:
            errors.append(f"{tag}: no closed {kind}+ tap band")
            continue
        band_r = db.Region(band)
        lic = regs["licon"] & band_r
        cuts = [p.bbox() for p in lic.each()]
        hull = band.bbox()
        sides = {
            "bottom": [c for c in cuts if c.top <= inner.bottom],
            "top": [c for c in cuts if c.bottom >= inner.top],
            "left": [c for c in cuts if c.right <= inner.left],
            "right": [c for c in cuts if c.left >= inner.right],
        }
        for side, cs in sides.items():
            if not cs:
                errors.append(f"{tag}: no contact on the {side} side")
                continue
            horiz = side in ("bottom", "top")
            lo, hi = (inner.left, inner.right) if horiz else (inner.bottom, inner.top)
            pos = sorted((c.left, c.right) if horiz else (c.bottom, c.top) for c in cs)
            gaps = [pos[0][0] - lo, hi - pos[-1][1]] + [b[0] - a[1] for a, b in zip(pos, pos[1:])]
            if max(gaps) > MAX_CONTACT_GAP_NM:
                errors.append(f"{tag}: {side} side has {max(gaps)} nm without a contact")
        if not (lic - regs["li"]).is_empty():
            errors.append(f"{tag}: licon not covered by li")
        bare = band_r - regs["met1"]
        strap = regs["mcon"] & band_r
        if not bare.is_empty():
            errors.append(f"{tag}: met1 strap does not cover the band (open at {bare.bbox()})")
        elif strap.is_empty():
            errors.append(f"{tag}: met1 strap not connected to the tap (no mcon)")
        else:
            c = next(strap.each()).bbox().center()
            found = l2n.probe_net(conn["met1"], db.DPoint(c.x * ly.dbu, c.y * ly.dbu))
            got = found.expanded_name() if found is not None else "(none)"
            seen.append(f"{net}:{got}")
            if net not in got.split(","):
                errors.append(f"{tag}: strap is on net '{got}', not '{net}'")
        if kind == "n" and not (band_r - regs["nwell"]).is_empty():
            errors.append(f"{tag}: n+ band not inside n-well")
    n = len(errors)
    return CheckResult("rings", n == 0, n, errors[:FIRST_N], time.monotonic() - t0,
                       {"rings": len(rings), "strap_nets": seen})


def _instances(ly: db.Layout, cell: db.Cell, child: str) -> list[tuple[str, str, db.DPoint]]:
    """(name, group, centre in um) of every instance of ``child`` anywhere below ``cell``."""
    out = []
    if not ly.has_cell(child):
        return out
    target = ly.cell(child).cell_index()
    cb = ly.cell(child).bbox()

    def walk(c: db.Cell, t: db.ICplxTrans) -> None:
        for inst in c.each_inst():
            for ti in ([inst.trans] if not inst.is_regular_array() else
                       [inst.cell_inst.complex_trans(a, b) for a in range(inst.na) for b in range(inst.nb)]):
                tt = t * db.ICplxTrans(ti)
                if inst.cell_index == target:
                    name, group = "", ""
                    props = dict(ly.properties(inst.prop_id)) if inst.prop_id else {}
                    for kv in str(props.get(PROP_KEY, "")).split(";"):
                        k, _, v = kv.partition("=")
                        if k == "name":
                            name = v
                        elif k == "group":
                            group = v
                    c_nm = tt * cb.center()
                    out.append((name, group, db.DPoint(c_nm.x * ly.dbu, c_nm.y * ly.dbu)))
                else:
                    walk(ly.cell(inst.cell_index), tt)

    walk(cell, db.ICplxTrans())
    return out


def symmetry_check(gds: Path, top: str, claims: dict[str, Any], tol_um: float = 0.005) -> CheckResult:
    """Each claimed arrangement: every group's centroid within ``tol_um`` (one grid step) of
    the others', and the row-by-row order of group letters equal to the claimed pattern."""
    t0 = time.monotonic()
    ly, cell = _read(gds, top)
    errors: list[str] = []
    details: dict[str, Any] = {}
    groups = claims.get("groups", [])
    if not groups:
        errors.append("no matched group claimed")
    for gc in groups:
        insts = [i for c in [gc["cell"], *gc.get("more_cells", [])] for i in _instances(ly, cell, c)]
        tag = f"{gc['name']}"
        if not insts:
            errors.append(f"{tag}: no instance of {gc['cell']}")
            continue
        # pattern: rows bottom to top, columns left to right
        rows: list[list[tuple[str, str, db.DPoint]]] = []
        for it in sorted(insts, key=lambda i: (i[2].y, i[2].x)):
            if rows and abs(rows[-1][0][2].y - it[2].y) <= tol_um + 1e-9:  # one row within a grid step
                rows[-1].append(it)
            else:
                rows.append([it])
        got = tuple("".join(i[1] or "?" for i in sorted(r, key=lambda i: i[2].x)) for r in rows)
        want = tuple(gc["pattern"])
        if got != want:
            errors.append(f"{tag}: pattern {'/'.join(got)} differs from claimed {'/'.join(want)}")
        cents: dict[str, tuple[float, float]] = {}
        for letter in sorted({i[1] for i in insts} - {"D"}):
            pts = [i[2] for i in insts if i[1] == letter]
            cents[letter] = (sum(p.x for p in pts) / len(pts), sum(p.y for p in pts) / len(pts))
        details[tag] = {k: [round(v[0], 4), round(v[1], 4)] for k, v in cents.items()}
        letters = sorted(cents)
        for i, a in enumerate(letters):
            for b2 in letters[i + 1:]:
                d = math.dist(cents[a], cents[b2])
                if d > tol_um + 1e-9:
                    errors.append(f"{tag}: centroid of {a} {cents[a][0]:.4f},{cents[a][1]:.4f} is "
                                  f"{d * 1000:.1f} nm from {b2} {cents[b2][0]:.4f},{cents[b2][1]:.4f}"
                                  f" (tolerance {tol_um * 1000:.0f} nm)")
    n = len(errors)
    return CheckResult("symmetry", n == 0, n, errors[:FIRST_N], time.monotonic() - t0, details)
