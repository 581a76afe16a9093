"""Spec check: measured figures against the limits in force, one row per figure and view.

A measurement is a dict: figure (spec row id), value (float; NaN when the simulation failed),
cond (dict: corner, temp, vdd, and 'mc' for Monte Carlo statistics), view ('schematic' or
'layout'), and error (the reason a value is missing). A failed simulation is a failing row with its
reason, never a pass.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from tigmo.spec import Spec, _fmt


@dataclass(frozen=True)
class CheckRow:
    figure: str
    brief: str
    limit: str
    view: str
    n: int  # conditions measured
    typ: float  # at the nominal condition (tt, 27 C, 1.8 V) when measured, else NaN
    worst: float
    worst_cond: str
    margin: float
    passed: bool
    errors: tuple[str, ...]


def cond_text(cond: dict) -> str:
    parts = [str(cond.get("corner", ""))]
    if "temp" in cond:
        parts.append(f"{cond['temp']:g}C")
    if "vdd" in cond:
        parts.append(f"{cond['vdd']:g}V")
    if "mc" in cond:
        parts.append(str(cond["mc"]))
    if cond.get("tag"):  # e.g. which output or which ramp of a bench
        parts.append(str(cond["tag"]))
    return "/".join(p for p in parts if p)


def _is_nominal(cond: dict) -> bool:
    return cond.get("corner") == "tt" and cond.get("temp") == 27.0 and cond.get("vdd") == 1.8 and "mc" not in cond


def check(spec: Spec, measurements: list[dict]) -> list[CheckRow]:
    rows = []
    for r in spec.rows:
        for view in ("schematic", "layout"):
            ms = [m for m in measurements if m["figure"] == r.id and m.get("view", "schematic") == view]
            if not ms:
                continue
            errors = tuple(sorted({m["error"] for m in ms if m.get("error")}))
            vals = [(m["value"], m["cond"]) for m in ms]
            bad = [(v, c) for v, c in vals if v is None or math.isnan(v)]
            if bad:
                worst, wc, margin = float("nan"), bad[0][1], float("nan")
            else:
                worst, wc = min(vals, key=lambda vc: r.margin(vc[0]))
                margin = r.margin(worst)
            typ = next((v for v, c in vals if _is_nominal(c)), float("nan"))
            passed = not bad and not errors and all(r.passes(v) for v, _ in vals)
            rows.append(CheckRow(r.id, r.brief, r.limit_text(), view, len(ms), typ, worst,
                                 cond_text(wc), margin, passed, errors))
    return rows


def format_check(spec: Spec, rows: list[CheckRow]) -> str:
    head = f"  {'figure':10s} {'view':9s} | {'brief':14s} | {'limit':20s} | {'n':>4s} | {'typ':>12s} | {'worst':>12s} @ {'condition':22s} | {'margin':>12s} | pass"
    out = [f"{spec.block}: spec check", head]
    units = {r.id: r.unit for r in spec.rows}
    for c in rows:
        u = units[c.figure]
        typ = "-" if math.isnan(c.typ) else _fmt(c.typ, u)
        worst = "FAILED" if math.isnan(c.worst) else _fmt(c.worst, u)
        margin = "-" if math.isnan(c.margin) else _fmt(c.margin, u)
        out.append(f"  {c.figure:10s} {c.view:9s} | {c.brief:14s} | {c.limit:20s} | {c.n:4d} | {typ:>12s} | "
                   f"{worst:>12s} @ {c.worst_cond:22s} | {margin:>12s} | {'PASS' if c.passed else 'FAIL'}")
        for e in c.errors:
            out.append(f"      reason: {e}")
    missing = [r.id for r in spec.rows if r.id not in {c.figure for c in rows} and r.id != "supply"]
    for rid in missing:
        out.append(f"  {rid:10s} {'-':9s} | not measured: FAIL")
    ok = all(c.passed for c in rows) and not missing
    out.append(f"{spec.block}: {'PASS' if ok else 'FAIL'}")
    return "\n".join(out)


def all_passed(spec: Spec, rows: list[CheckRow]) -> bool:
    measured = {c.figure for c in rows}
    return all(c.passed for c in rows) and all(r.id in measured for r in spec.rows if r.id != "supply")


def write_check(path: Path, rows: list[CheckRow], measurements: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps({"rows": [asdict(c) for c in rows], "measurements": measurements}, indent=1))
    tmp.replace(path)


def block_main(block: str, args, sim, summary, build: Path) -> None:
    """The `check <block>` verb shared by every block: run its benches (or, with --layout, the
    schematic and extracted views side by side), write check.json, print, fail on any miss."""
    from tigmo import TigmoError
    if getattr(args, "layout", False):
        from tigmo.postlayout import main as layout_main
        return layout_main(block, args)
    spec, meas, extra = sim(args, quiet=True)
    rows = check(spec, meas)
    write_check(build / "check.json", rows, meas)
    print(format_check(spec, rows))
    print(summary(extra))
    if not all_passed(spec, rows):
        raise TigmoError(f"{block}: spec check failed (rows marked FAIL above)")
