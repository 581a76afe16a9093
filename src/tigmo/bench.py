"""Shared bench machinery: which conditions to run, one ngspice process per corner, parse figures.

A bench deck loops over its (temp, vdd) points inside `.control` and reports each figure as
`echo "@@ <figure> <temp> <vdd> <value>"`, and ends with `echo "@@ done 1"`. Blocks supply the
rendered deck for a corner; this module runs the corners in parallel and turns the lines into
measurements for tigmo.check.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Callable

from tigmo.pdk import Pdk
from tigmo.spec import Spec
from tigmo.spice import SimError, run_many

SHORT = (("tt", 27.0, 1.8), ("ss", 125.0, 1.62), ("ff", -40.0, 1.98))


def conditions(spec: Spec, short: bool) -> dict[str, list[tuple[float, float]]]:
    """corner -> [(temp, vdd)], the full grid of the spec or the short set."""
    pts = SHORT if short else [(c, t, v) for c in spec.corners for t in spec.temps for v in spec.supplies]
    out: dict[str, list[tuple[float, float]]] = {}
    for c, t, v in pts:
        out.setdefault(c, []).append((t, v))
    return out


def progress(name: str, result) -> None:
    status = "FAILED: " + str(result) if isinstance(result, SimError) else "ok"
    print(f"  [{name}] {status}", file=sys.stderr, flush=True)


def run_corners(bench: str, deck_for: Callable[[str, list[tuple[float, float]]], str],
                groups: dict[str, list[tuple[float, float]]], figures: tuple[str, ...],
                workdir: Path, pdk: Pdk, view: str = "schematic") -> list[dict]:
    """Run one deck per corner in parallel and return measurements for `figures`.

    A failed corner yields NaN for each expected figure and point with the one-line reason."""
    jobs = [(deck_for(c, pts), workdir / bench / c, f"{bench}_{c}") for c, pts in groups.items()]
    results = run_many(jobs, pdk, progress=progress)
    meas = []
    for (corner, pts), res in zip(groups.items(), results):
        if isinstance(res, SimError):
            for f in figures:
                for t, v in pts:
                    meas.append(dict(figure=f, value=math.nan, view=view, error=str(res),
                                     cond=dict(corner=corner, temp=t, vdd=v)))
            continue
        for f in figures:
            flat = res.get(f, [])
            got = {(flat[i], flat[i + 1]): flat[i + 2] for i in range(0, len(flat) - 2, 3)}
            for t, v in pts:
                val = got.get((t, v))
                err = None if val is not None and not math.isnan(val) else f"{bench}_{corner}: no value for {f}"
                meas.append(dict(figure=f, value=math.nan if val is None else val, view=view, error=err,
                                 cond=dict(corner=corner, temp=t, vdd=v)))
    return meas
