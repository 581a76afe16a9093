"""``python -m tigmo.verify [names...]``: generate the standard layout set and sign it off.

Writes GDS, netlists and reports under build/layout/<name>/ and prints one line per check
(with run times). Exit code 1 if any check fails, with a one-line error for bad input.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path
from typing import Callable

from tigmo import TigmoError
from tigmo.layout.geom import Block


def _catalogue() -> dict[str, Callable[[], Block]]:
    from tigmo.layout import cells
    from tigmo.layout.common_centroid import diff_pair, mirror
    from tigmo.layout.pnp_array import pnp_array
    from tigmo.layout.resistors import res_array

    rn = {"A": ("RA1", "RA2"), "B": ("RB1", "RB2")}
    return {
        "nmos": lambda: cells.mos_cell("n", 1.0, 0.5, 2, name="nmos"),
        "pmos": lambda: cells.mos_cell("p", 2.0, 0.5, 4, name="pmos"),
        "res": lambda: cells.res_cell(1.0, 10.0, name="res"),
        "pnp": lambda: cells.pnp_cell(name="pnp"),
        "pnp_1x8": lambda: pnp_array(name="pnp_1x8"),
        "pnp_1x8_dummies": lambda: pnp_array(name="pnp_1x8_dummies", dummies=True),
        "mirror_n": lambda: mirror("n", 1.0, 1.0, 1, ("BBABB", "BBABB"), name="mirror_n"),
        "dpair_p": lambda: diff_pair("p", 2.0, 0.5, 2, ("ABBA", "BAAB"), name="dpair_p"),
        "res_ratio": lambda: res_array(0.5, 5.0, "BBAABB", rn, name="res_ratio"),
    }


def main(argv: list[str] | None = None) -> int:
    cat = _catalogue()
    ap = argparse.ArgumentParser(prog="python -m tigmo.verify", description=__doc__)
    ap.add_argument("names", nargs="*", help=f"generators to run (default all): {', '.join(cat)}")
    ap.add_argument("--out", default="build/layout", help="output folder (default build/layout)")
    ap.add_argument("--jobs", type=int, default=3, help="tool processes per block (default 3)")
    args = ap.parse_args(argv)
    try:
        from tigmo.pdk import from_env
        from tigmo.verify.signoff import signoff

        unknown = [n for n in args.names if n not in cat]
        if unknown:
            raise TigmoError(f"unknown generator {unknown[0]!r}; choose from {', '.join(cat)}")
        pdk = from_env()
        ok = True
        table = {}
        for name in args.names or list(cat):
            t0 = time.monotonic()
            print(f"[{name}] generating and signing off ...", flush=True)
            s = signoff(cat[name](), Path(args.out) / name, pdk, jobs=args.jobs)
            print(s.summary(), flush=True)
            print(f"[{name}] {'PASS' if s.passed else 'FAIL'} in {time.monotonic() - t0:.1f} s", flush=True)
            ok &= s.passed
            table[name] = {k: {"passed": v.passed, "count": v.count, "runtime_s": round(v.runtime_s, 2)}
                           for k, v in s.results.items()}
        Path(args.out).mkdir(parents=True, exist_ok=True)
        (Path(args.out) / "summary.json").write_text(json.dumps(table, indent=1))
        return 0 if ok else 1
    except TigmoError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
