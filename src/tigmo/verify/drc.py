"""DRC on two decks: the kit's KLayout deck (feol, beol, offgrid) and Magic's drc(full).

Each runs in its own process (Magic's DRC in its own call, never before extraction).
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from tigmo import TigmoError
from tigmo.pdk import Pdk
from tigmo.verify.result import FIRST_N, CheckResult, run_tool


def flat_copy(gds: Path, top: str, workdir: Path) -> Path:
    """Write ``<top>_flat.gds`` in ``workdir``: the same top cell with its hierarchy flattened."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise TigmoError(f"{gds}: no cell named {top}")
    cell = ly.cell(top)
    cell.flatten(-1, True)
    out = Path(workdir) / f"{top}_flat.gds"
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(str(out), opt)
    return out


def klayout_drc(gds: Path, top: str, workdir: Path, pdk: Pdk, threads: int = 1) -> CheckResult:
    """Run ``sky130A_mr.drc`` with feol, beol and offgrid on; count the report's items."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not pdk.klayout_drc.is_file():
        raise TigmoError(f"KLayout DRC deck not found at {pdk.klayout_drc}")
    report = workdir / f"{top}.klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(pdk.klayout_drc), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}", "-rd", "feol=true",
           "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={threads}"]
    rc, text, dt = run_tool(cmd, workdir, workdir / f"{top}.klayout_drc.log")
    if rc != 0 or not report.is_file():
        raise TigmoError(f"klayout DRC failed (rc {rc}); see {workdir / (top + '.klayout_drc.log')}")
    per_rule, errors = _parse_lyrdb(report)
    n = sum(per_rule.values())
    return CheckResult("klayout_drc", n == 0, n, errors, dt,
                       {"per_rule": per_rule, "report": str(report)})


def _parse_lyrdb(report: Path) -> tuple[dict[str, int], list[str]]:
    root = ET.parse(report).getroot()
    desc = {}
    for cat in root.iter("category"):
        name = cat.findtext("name")
        if name:
            desc[name] = (cat.findtext("description") or "").strip()
    per_rule: dict[str, int] = {}
    errors: list[str] = []
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip("'")
        per_rule[cat] = per_rule.get(cat, 0) + 1
        if len(errors) < FIRST_N:
            vals = item.find("values")
            geo = ""
            if vals is not None and len(vals):
                geo = (vals[0].text or "")[:80]
            errors.append(f"{desc.get(cat, cat)} @ {geo}")
    return per_rule, errors


_MAGIC_DRC_TCL = """\
gds read {gds}
load {top}
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
puts "TIGMO_DRC_COUNT $n"
set sc [cif scale out]
foreach {{msg boxes}} [drc listall why] {{
  set b [lindex $boxes 0]
  set bu {{}}
  foreach v $b {{ lappend bu [format %.3f [expr {{$v * $sc}}]] }}
  puts "TIGMO_DRC_ERR [llength $boxes]\\t$msg\\t$bu"
}}
quit -noprompt
"""


def magic_drc(gds: Path, top: str, workdir: Path, pdk: Pdk) -> CheckResult:
    """Run Magic's ``drc(full)`` style on ``top`` (give it a flat GDS) in its own Magic call."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{top}.magic_drc.tcl"
    script.write_text(_MAGIC_DRC_TCL.format(gds=Path(gds).resolve(), top=top))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc), str(script.name)]
    rc, text, dt = run_tool(cmd, workdir, workdir / f"{top}.magic_drc.log")
    m = re.search(r"TIGMO_DRC_COUNT (\d+)", text)
    if m is None:
        raise TigmoError(f"magic DRC printed no count (rc {rc}); see {workdir / (top + '.magic_drc.log')}")
    per_rule: dict[str, int] = {}
    errors = []
    for line in text.splitlines():
        if line.startswith("TIGMO_DRC_ERR "):
            cnt, msg, box = line[len("TIGMO_DRC_ERR "):].split("\t")
            per_rule[msg] = int(cnt)
            if len(errors) < FIRST_N:
                errors.append(f"{msg} @ ({box}) um")
    n = int(m.group(1))
    return CheckResult("magic_drc", n == 0, n, errors, dt, {"per_rule": per_rule})
