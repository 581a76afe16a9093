"""Magic extraction (``ext2spice lvs``) and netgen LVS with the kit's setup."""
from __future__ import annotations

import json
import re
from pathlib import Path

from tigmo import TigmoError
from tigmo.pdk import Pdk
from tigmo.verify.result import FIRST_N, CheckResult, run_tool

_EXTRACT_TCL = """\
gds read {gds}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""


def magic_extract(gds: Path, top: str, workdir: Path, pdk: Pdk) -> CheckResult:
    """Extract ``top`` (give it a flat GDS) to ``<top>.ext.spice``; counts devices by model.

    Runs in its own Magic call with no DRC before it (a DRC style there drops xhigh_po).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{top}.ext.spice"
    out.unlink(missing_ok=True)
    script = workdir / f"{top}.extract.tcl"
    script.write_text(_EXTRACT_TCL.format(gds=Path(gds).resolve(), top=top, out=out.name))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc), script.name]
    rc, text, dt = run_tool(cmd, workdir, workdir / f"{top}.extract.log")
    if not out.is_file():
        raise TigmoError(f"magic extraction wrote no netlist (rc {rc}); see {workdir / (top + '.extract.log')}")
    models: dict[str, int] = {}
    for line in out.read_text().splitlines():
        if line.startswith("X"):
            parts = line.split()
            model = next((p for p in parts[1:] if p.startswith("sky130")), None)
            if model:
                models[model] = models.get(model, 0) + 1
    warn = [l.strip() for l in text.splitlines() if "error" in l.lower()][:FIRST_N]
    return CheckResult("extract", True, 0, warn, dt, {"netlist": str(out), "devices": models})


def netgen_lvs(layout_spice: Path, schematic_spice: Path, top: str, workdir: Path,
               pdk: Pdk) -> CheckResult:
    """Compare the extracted netlist against the claimed one (both with subckt ``top``).

    A pass needs "Circuits match uniquely" as the final result, no property errors and
    matching pins (netgen's exit code is 0 even on a mismatch, so the report is parsed).
    """
    workdir = Path(workdir)
    out = workdir / f"{top}.lvs.out"
    js = workdir / f"{top}.lvs.json"
    for p in (out, js):
        p.unlink(missing_ok=True)
    if not pdk.netgen_setup.is_file():
        raise TigmoError(f"netgen setup not found at {pdk.netgen_setup}")
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
           f"{Path(schematic_spice).resolve()} {top}", str(pdk.netgen_setup), out.name, "-json"]
    rc, text, dt = run_tool(cmd, workdir, workdir / f"{top}.lvs.log")
    if not out.is_file():
        raise TigmoError(f"netgen wrote no report (rc {rc}); see {workdir / (top + '.lvs.log')}")
    report = out.read_text()
    finals = re.findall(r"Final result:\s*(.*)", report)
    final = finals[-1].strip() if finals else "(no final result)"
    unique = final.startswith("Circuits match uniquely")
    prop_err = "Property errors were found" in report or "property errors" in final.lower()
    pin_fail = "failed pin matching" in report or "Cell pin lists are not equivalent" in report
    errors: list[str] = []
    if not unique:
        errors.append(f"final result: {final}")
    if prop_err:
        lines = report.splitlines()
        errors += [f"property error: {a.strip()} {b.strip()}" for a, b in zip(lines, lines[1:])
                   if " vs. " in a and "circuit1:" in b][:FIRST_N]
        if not errors:
            errors.append("property errors were found")
    if pin_fail:
        errors.append("top level cell failed pin matching")
    badnets = badelems = 0
    if js.is_file():
        try:
            data = json.loads(js.read_text())
            for ent in data:
                badnets += len(ent.get("badnets", []))
                badelems += len(ent.get("badelements", []))
        except (json.JSONDecodeError, AttributeError):
            pass
    count = (0 if unique else 1) + int(prop_err) + int(pin_fail) + badnets + badelems
    passed = unique and not prop_err and not pin_fail
    return CheckResult("lvs", passed, 0 if passed else max(count, 1), errors[:FIRST_N], dt,
                       {"final": final, "badnets": badnets, "badelements": badelems,
                        "report": str(out)})
