"""Parasitic extraction of a signed-off block and the netlist its benches run on.

Magic extracts the flat layout with every coupling and ground capacitance (``ext2spice
cthresh 0``) and, on the nets named in ``rc_nets`` (those of the resistors and the PNP
emitters, where series resistance matters), the wiring resistance too (``extresist``). The
result is turned into a drop-in replacement of the schematic subcircuit: the same name and the
same pin order, so a block's benches include it unchanged. ``break_node`` opens a loop at a
node of such a netlist for a Tian probe (the drivers' terminals move to ``<node>o``).

The rest of the flow (which benches, which conditions) belongs to each block's
``postlayout`` module; :func:`side_by_side` prints schematic and layout figures together.
"""
from __future__ import annotations

import json
import math
import re
import time
from pathlib import Path

from tigmo import TigmoError
from tigmo.pdk import Pdk
from tigmo.verify.result import run_tool

_PEX_TCL = """\
gds read {gds}
load {top}
select top cell
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist include {nets}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""

_PEX_C_TCL = """\
gds read {gds}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def extract_parasitics(flat_gds: Path, top: str, workdir: Path, pdk: Pdk,
                       rc_nets: list[str] | None = None) -> tuple[Path, dict]:
    """Extract ``top`` from a flat GDS with C (and R on ``rc_nets``); returns (netlist, stats).

    Runs in its own Magic call (no DRC before it). ``rc_nets`` None or empty: C only.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    mode = "rc" if rc_nets else "c"
    out = workdir / f"{top}.pex_{mode}.spice"
    out.unlink(missing_ok=True)
    script = workdir / f"{top}.pex_{mode}.tcl"
    tcl = _PEX_TCL if rc_nets else _PEX_C_TCL
    script.write_text(tcl.format(gds=Path(flat_gds).resolve(), top=top, out=out.name,
                                 nets=" ".join(rc_nets or [])))
    t0 = time.monotonic()
    rc, text, _ = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc), script.name],
                           workdir, workdir / f"{top}.pex_{mode}.log")
    if not out.is_file():
        raise TigmoError(f"parasitic extraction wrote no netlist (rc {rc}); see {workdir / (top + '.pex_' + mode + '.log')}")
    body = out.read_text()
    caps = [_value(l.split()[3]) for l in body.splitlines() if l[:1] in "Cc" and len(l.split()) >= 4]
    res = [float(l.split()[3]) for l in body.splitlines() if l[:1] in "Rr" and len(l.split()) >= 4]
    stats = {"mode": mode, "netlist": str(out), "capacitors": len(caps), "total_c_fF": sum(caps) * 1e15,
             "resistors": len(res), "total_r_ohm": sum(res), "rc_nets": list(rc_nets or []),
             "runtime_s": round(time.monotonic() - t0, 2)}
    return out, stats


def _value(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise TigmoError(f"cannot read the value {v!r} in the extracted netlist")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    unit = m.group(2).lower()
    unit = "meg" if unit.startswith("meg") else unit[:1]
    return float(m.group(1)) * scale.get(unit, 1.0)


def sim_netlist(text: str, top: str, pins: list[str]) -> str:
    """The extracted subcircuit with the schematic's pin order (benches instance it by position)."""
    out, found = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top]:
            got = words[2:]
            if sorted(got) != sorted(pins):
                raise TigmoError(f"extracted {top} has pins {got}, the schematic {pins}")
            line = " ".join([".subckt", top] + list(pins))
            found = True
        out.append(line)
    if not found:
        raise TigmoError(f"no .subckt {top} in the extracted netlist")
    return "\n".join(out) + "\n"


_MOS = re.compile(r"sky130_fd_pr__[np]fet")
_MIM = re.compile(r"sky130_fd_pr__cap_mim")


def break_node(text: str, node: str, move_caps: bool) -> str:
    """Open the loop at ``node`` for a Tian probe: the MOS drain/source terminals on it (the
    drivers) and, with ``move_caps``, the MIM terminals on it, move to ``<node>o``; gates and
    parasitic capacitors stay; the probe sources join the two as in the schematic's probe."""
    out, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in "xX" and len(words) > 5:
            mi = next((i for i, w in enumerate(words) if w.startswith("sky130_")), None)
            if mi is not None and _MOS.match(words[mi]) and mi == 5:
                for i in (1, 3):
                    if words[i] == node:
                        words[i] = node + "o"
                        moved += 1
                line = " ".join(words)
            elif mi is not None and _MIM.match(words[mi]) and move_caps:
                for i in range(1, mi):
                    if words[i] == node:
                        words[i] = node + "o"
                        moved += 1
                line = " ".join(words)
        if line.startswith(".ends"):
            out.append(f"Vtian {node}o {node} dc 0 ac {{tian_v}}")
            out.append(f"Itian 0 {node} dc 0 ac {{tian_i}}")
        out.append(line)
    if not moved:
        raise TigmoError(f"no driver on node {node} in the extracted netlist (is the net named?)")
    return "\n".join(out) + "\n"


def rc_nets_of(sch, rails: tuple[str, ...]) -> list[str]:
    """Nets where wiring resistance matters: every resistor and PNP emitter terminal, not the rails."""
    nets = set()
    for ch in sch.chains.values():
        nets.update(ch.nets)
    for q in sch.pnps:
        nets.add(q.e)
    return sorted(n for n in nets if n not in rails)


def moves(spec, rows_s, rows_l) -> list[dict]:
    """Figures whose typical or worst value moved by more than 2 % (2 dB for dB figures,
    5 degrees for phase) from schematic to layout."""
    units = {r.id: r.unit for r in spec.rows}
    by = {(c.figure, c.view): c for c in rows_s + rows_l}
    out = []
    for (fig, view), cs in by.items():
        if view != "schematic" or (fig, "layout") not in by:
            continue
        cl = by[(fig, "layout")]
        for what in ("typ", "worst"):
            a, b = getattr(cs, what), getattr(cl, what)
            if a is None or b is None or math.isnan(a) or math.isnan(b):
                continue
            u = units.get(fig, "")
            if u == "dB":
                moved, lim = abs(b - a), 2.0
            elif u in ("deg", "degree", "degrees"):
                moved, lim = abs(b - a), 5.0
            else:
                moved, lim = (abs(b - a) / abs(a) * 100 if a else math.inf), 2.0
            if moved > lim:
                out.append({"figure": fig, "what": what, "schematic": a, "layout": b,
                            "moved": moved, "unit": "%" if u not in ("dB", "deg", "degree", "degrees") else u})
    return out


def write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=float))
