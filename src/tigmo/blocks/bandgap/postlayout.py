"""Post-layout check of the bandgap: `python -m tigmo check bandgap --layout`.

1. Lays the block out from its sizing and signs it off (tigmo.layout_flow).
2. Extracts it with Magic: every capacitance, and the wiring resistance of the resistor and
   PNP-emitter nets (tigmo.postlayout).
3. Runs the bandgap's own benches (tigmo.blocks.bandgap.check.Runner) on the schematic and on
   the extracted netlist under the same plan: tt 27 C 1.8 V, ss 125 C 1.62 V, ff -40 C 1.98 V
   and a 30-sample fixed-seed Monte Carlo (``--corners``/``--mc`` change it).
4. Prints the spec check with both views and the figures that moved by more than 2 % (2 dB,
   5 degrees); writes build/bandgap/layout/check_layout.json.
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

from tigmo import TigmoError

BLOCK = "bandgap"
PROBES = {"a1": ("pb", True), "a2": ("pr", False)}  # Tian probe node, MIM moves with the drivers


def _plan(spec, args):
    from tigmo.blocks.bandgap.check import Plan
    return Plan.from_args(spec, short=True, corners=getattr(args, "corners", None),
                          mc=getattr(args, "mc", None))


def _as_layout(meas: list[dict]) -> list[dict]:
    return [dict(m, view="layout") for m in meas]


def extracted_netlist(paths: dict, pdk) -> tuple[str, dict]:
    """The extracted subcircuit (R+C on the resistor/emitter nets), ready for the benches."""
    from tigmo.layout.schematic import read_schematic
    from tigmo.postlayout import extract_parasitics, rc_nets_of, sim_netlist

    sch = read_schematic(paths["schematic"])
    flat = paths["dir"] / f"{BLOCK}_flat.gds"
    net, stats = extract_parasitics(flat, BLOCK, paths["dir"] / "pex", pdk, rc_nets_of(sch, ("vdd", "vss")))
    return sim_netlist(net.read_text(), BLOCK, sch.pins), stats


def run(args, sign_off: bool = True) -> dict:
    """Lay out, extract, simulate both views; returns the record written to check_layout.json."""
    from tigmo.blocks.bandgap.check import Runner, _progress
    from tigmo.blocks.bandgap.netlist import netlist as render_netlist
    from tigmo.blocks.bandgap.size import load_params
    from tigmo.check import check, format_check
    from tigmo.layout_flow import generate, schematic_path, signoff_block
    from tigmo.pdk import from_env
    from tigmo.postlayout import break_node, moves, write_json
    from tigmo.spec import load_spec
    from tigmo.blocks.bandgap.layout import floorplan

    pdk = from_env()
    spec = load_spec(BLOCK)
    plan = _plan(spec, args)
    t0 = time.monotonic()
    built, paths = generate(BLOCK, floorplan)
    paths["schematic"] = schematic_path(BLOCK)
    if sign_off:
        s = signoff_block(BLOCK, paths)
        print(s.summary(), file=sys.stderr, flush=True)
        if not s.passed:
            raise TigmoError(f"{BLOCK}: the layout does not sign off; no post-layout simulation")
    else:  # the flat copy extraction reads
        from tigmo.verify.drc import flat_copy
        flat_copy(paths["gds"], BLOCK, paths["dir"])
    text, stats = extracted_netlist(paths, pdk)
    print(f"{BLOCK}: extracted {stats['capacitors']} capacitors ({stats['total_c_fF']:.0f} fF), "
          f"{stats['resistors']} wiring resistors on {len(stats['rc_nets'])} nets in {stats['runtime_s']} s",
          file=sys.stderr, flush=True)
    probes = {name: break_node(text, node, move) for name, (node, move) in PROBES.items()}
    wd = paths["dir"] / "sim"
    print(f"{BLOCK}: benches on the extracted netlist ...", file=sys.stderr, flush=True)
    meas_l, extra_l = Runner(text, probes, pdk, wd / "layout", plan).run(_progress)
    p = load_params()
    print(f"{BLOCK}: the same benches on the schematic ...", file=sys.stderr, flush=True)
    sch_text = render_netlist(p)
    sch_probes = {pr: render_netlist(p, probe=pr) for pr in PROBES}
    meas_s, extra_s = Runner(sch_text, sch_probes, pdk, wd / "schematic", plan).run(_progress)
    meas = meas_s + _as_layout(meas_l)
    rows = check(spec, meas)
    print(format_check(spec, rows))
    mv = moves(spec, [r for r in rows if r.view == "schematic"], [r for r in rows if r.view == "layout"])
    print(side_by_side(spec, rows))
    if mv:
        print(f"{BLOCK}: figures that moved by more than 2 % / 2 dB / 5 deg (see docs/{BLOCK}.md, Layout):")
        for m in mv:
            print(f"  {m['figure']} {m['what']}: {m['schematic']:.6g} -> {m['layout']:.6g} ({m['moved']:.2f} {m['unit']})")
    rec = {"block": BLOCK, "plan": {"groups": {c: v for c, v in plan.groups.items()}, "mc": plan.mc, "seed": plan.seed},
           "layout": {"bbox_um": built.bbox_um, "area_um2": built.area_um2}, "pex": stats,
           "rows": [r.__dict__ for r in rows], "moves": mv, "measurements": meas,
           "mc": {"schematic": _mc(extra_s), "layout": _mc(extra_l)},
           "elapsed_s": round(time.monotonic() - t0, 1)}
    write_json(paths["dir"] / "check_layout.json", rec)
    return rec


def _mc(extra: dict) -> dict:
    mc = dict(extra.get("mc") or {})
    mc.pop("samples", None)
    return mc


def side_by_side(spec, rows) -> str:
    """figure | schematic typ, worst | layout typ, worst | move of typ."""
    from tigmo.spec import _fmt

    units = {r.id: r.unit for r in spec.rows}
    by = {(r.figure, r.view): r for r in rows}
    out = [f"{BLOCK}: schematic vs extracted (same conditions)",
           f"  {'figure':10s} | {'schematic typ':>14s} {'worst':>14s} | {'layout typ':>14s} {'worst':>14s} | pass s/l"]
    for r in spec.rows:
        s, l = by.get((r.id, "schematic")), by.get((r.id, "layout"))
        if s is None or l is None:
            continue
        f = lambda v: "-" if v != v else _fmt(v, units[r.id])  # noqa: E731 (NaN check)
        out.append(f"  {r.id:10s} | {f(s.typ):>14s} {f(s.worst):>14s} | {f(l.typ):>14s} {f(l.worst):>14s} | "
                   f"{'PASS' if s.passed else 'FAIL'}/{'PASS' if l.passed else 'FAIL'}")
    return "\n".join(out)


def main(args) -> None:
    from tigmo.check import all_passed
    from tigmo.spec import load_spec
    from tigmo.check import CheckRow

    rec = run(args)
    spec = load_spec(BLOCK)
    rows = [CheckRow(**{**r, "errors": tuple(r["errors"])}) for r in rec["rows"]]
    if not all_passed(spec, [r for r in rows if r.view == "layout"]):
        raise TigmoError(f"{BLOCK}: post-layout spec check failed (rows marked FAIL above)")


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(prog="python -m tigmo.blocks.bandgap.postlayout")
    ap.add_argument("--corners")
    ap.add_argument("--mc", type=int)
    try:
        main(ap.parse_args())
    except TigmoError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
