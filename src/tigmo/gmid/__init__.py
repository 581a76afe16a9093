"""gm/ID layer: tables built by batch ngspice (build), lookup (lookup), sizer (size).

Entry point for the CLI verb `gmid`: main_gmid(argv) builds the tables that are missing or
stale and prints one line per table.
"""
from __future__ import annotations

import argparse
import time

from tigmo import TigmoError


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TigmoError(f"gmid: {message}")


def main_gmid(argv: list[str] | None = None) -> int:
    """`gmid [--corners tt ss ..] [--devices nfet pfet] [--force] [--jobs N] [--outdir DIR]`.

    Raises TigmoError (one line) on bad input or a failed build; returns 0 on success.
    """
    from pathlib import Path

    from tigmo.gmid.build import DEFAULT_DIR, DEVICES, build
    from tigmo.gmid.lookup import load
    from tigmo.pdk import CORNERS, from_env

    ap = _Parser(prog="tigmo gmid", description="build the gm/ID tables")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), metavar="CORNER")
    ap.add_argument("--devices", nargs="+", default=list(DEVICES), metavar="DEVICE")
    ap.add_argument("--force", action="store_true", help="rebuild even if current")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes")
    ap.add_argument("--outdir", default=str(DEFAULT_DIR))
    args = ap.parse_args(argv)
    pdk = from_env()
    pairs = [(d, c) for d in args.devices for c in args.corners]
    t0 = time.monotonic()
    built = build(pairs, pdk, outdir=Path(args.outdir), force=args.force, workers=args.jobs)
    for d, c in pairs:
        t = load(d, c, pdk, Path(args.outdir))
        state = "built" if (d, c) in built else "current"
        print(f"gmid: {d}-{c} {state} ({t.meta['key']})")
    print(f"gmid: {len(pairs)} tables, {len(built)} built in {time.monotonic() - t0:.1f} s")
    return 0
