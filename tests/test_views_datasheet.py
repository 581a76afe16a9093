"""The generated datasheet: every number in it is read back and compared with the result files.

`numbers_differ` is written independently of tigmo.views.datasheet: it parses the Markdown and
maps each table cell and each numeric line to its source (spec, check.json, compare.json, LEF).
It runs on a datasheet generated here from the tests/cases circuit, on a deliberately edited copy
(it must object), and on each committed docs/datasheet_<block>.md against the block's results."""
import json
import math
import re
from pathlib import Path

import pytest

from tigmo.check import check, write_check
from tigmo.pdk import NOMINAL, from_env
from tigmo.spec import load_spec
from tigmo.views import datasheet, lef, model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PREFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
REL = 6e-4  # 4 significant digits


def parse_qty(cell: str, unit: str) -> float:
    """'17.38 mV' with unit 'V' -> 0.01738; '-' -> NaN; a bare number for a unitless value."""
    cell = cell.strip()
    if cell == "-":
        return math.nan
    m = re.fullmatch(r"(-?\d+(?:\.\d+)?(?:e[+-]?\d+)?)\s*(\S*)", cell)
    assert m, f"not a quantity: {cell!r}"
    num, u = float(m.group(1)), m.group(2)
    if u == unit:
        return num
    assert unit and u.endswith(unit) and u[:-len(unit)] in PREFIX, f"unit of {cell!r} is not {unit!r}"
    return num * PREFIX[u[:-len(unit)]]


def same(x: float, y: float) -> bool:
    if x is None or y is None or (isinstance(y, float) and math.isnan(y)):
        return math.isnan(x) if isinstance(x, float) else False
    return abs(x - y) <= REL * abs(y) + 1e-300


def _tables(md: str) -> list[list[list[str]]]:
    tables, cur = [], []
    for line in md.splitlines():
        if line.startswith("|"):
            cur.append([c.strip() for c in line.strip().strip("|").split("|")])
        elif cur:
            tables.append(cur)
            cur = []
    if cur:
        tables.append(cur)
    return tables


def numbers_differ(md: str, spec, chk: dict, comp: list | None, lef_ab, views_error: str | None = None) -> list[str]:
    """Every difference between the numbers printed in `md` and the result files."""
    errs = []
    units = {r.id: r.unit for r in spec.rows}
    rows = {(r["figure"], r["view"]): r for r in chk["rows"]}
    seen_rows = 0
    checked_lines = set()
    for t in _tables(md):
        head = t[0]
        if head[:2] == ["figure", "brief"]:
            for cells in t[2:]:
                fig, brief, limit, view, typ, worst, at, mc, margin, ok = cells
                r = rows.get((fig, view))
                if r is None:
                    errs.append(f"table row {fig}/{view} is not in check.json")
                    continue
                seen_rows += 1
                u = units[fig]
                for name, cell, val in (("typ", typ, r["typ"]), ("worst", worst, r["worst"]),
                                        ("margin", margin, r["margin"])):
                    if not same(parse_qty(cell, u), val):
                        errs.append(f"{fig}/{view} {name}: {cell} vs {val}")
                for name, cell, val in (("brief", brief, r["brief"]), ("limit", limit, r["limit"]),
                                        ("worst at", at, r["worst_cond"])):
                    if cell != val:
                        errs.append(f"{fig}/{view} {name}: {cell!r} vs {val!r}")
                if (ok == "PASS") != bool(r["passed"]):
                    errs.append(f"{fig}/{view} pass: {ok} vs {r['passed']}")
                mcs = sorted(m["value"] for m in chk["measurements"] if m["figure"] == fig
                             and m.get("view", "schematic") == view and "mc" in m["cond"])
                got = [] if mc == "-" else [parse_qty(x, u) for x in mc.split(" .. ")]
                if len(got) != len(mcs) or not all(same(a, b) for a, b in zip(got, mcs)):
                    errs.append(f"{fig}/{view} 3 sigma: {mc} vs {mcs}")
        elif head[:2] == ["quantity", "worst error"]:
            if comp is None:
                errs.append("model table without compare.json")
                continue
            if len(t) - 2 != len(comp):
                errs.append(f"model table has {len(t) - 2} rows, compare.json {len(comp)}")
            for cells, c in zip(t[2:], comp):
                q, e, tol, where, ok = cells
                u = "" if c["unit"] == "rel" else c["unit"]
                scale = 100.0 if c["unit"] == "rel" else 1.0
                for cell, val in ((e, c["error"]), (tol, c["tol"])):
                    v = parse_qty(cell.replace(" %", ""), u)
                    if not same(v, val * scale):
                        errs.append(f"model {q}: {cell} vs {val}")
                if q != c["quantity"] or where != c["where"] or (ok == "PASS") != c["passed"]:
                    errs.append(f"model row {q!r} differs from compare.json")
        elif head[:2] == ["source", "sha256 (12)"]:
            pass  # provenance only: a rerun with equal numbers (new elapsed time, say) is no difference
        elif head[:2] == ["pin", "direction"]:
            pins = [(p["name"], p.get("dir", ""), p.get("desc", "")) for p in spec.pins]
            if [tuple(c) for c in t[2:]] != pins:
                errs.append("pin table differs from the spec")
    if seen_rows != len(chk["rows"]):
        errs.append(f"{seen_rows} spec-table rows, check.json has {len(chk['rows'])}")
    # the numeric prose lines
    for line in md.splitlines():
        if line.startswith("- temperatures:"):
            got = [parse_qty(x, "C") for x in line.split(":", 1)[1].split(",")]
            if got != list(spec.temps):
                errs.append(f"temperatures {got} vs {spec.temps}")
            checked_lines.add(line)
        elif line.startswith("- supplies:"):
            got = [parse_qty(x, "V") for x in line.split(":", 1)[1].split(",")]
            if not all(same(a, b) for a, b in zip(got, spec.supplies)) or len(got) != len(spec.supplies):
                errs.append(f"supplies {got} vs {spec.supplies}")
            checked_lines.add(line)
        elif line.startswith("- typ: at "):
            m = re.match(r"- typ: at (\w+), (\S+ C), (\S+ V);", line)
            if not m or (m.group(1), parse_qty(m.group(2), "C"), parse_qty(m.group(3), "V")) != (
                    NOMINAL["corner"], NOMINAL["temp"], NOMINAL["vdd"]):
                errs.append(f"nominal condition line differs from tigmo.pdk.NOMINAL: {line}")
            checked_lines.add(line)
        elif line.startswith("- size "):
            m = re.match(r"- size (\S+) um x (\S+) um, area (\S+) um2", line)
            if lef_ab is None or not m:
                errs.append(f"size line without a LEF: {line}")
            else:
                w, h, a = (float(x) for x in m.groups())
                if not (same(w, lef_ab.width / 1e3) and same(h, lef_ab.height / 1e3)
                        and same(a, lef_ab.width * lef_ab.height / 1e6)):
                    errs.append(f"size line {line} vs LEF {lef_ab.width} x {lef_ab.height} nm")
            checked_lines.add(line)
    # any other line with a digit must only repeat spec text (title, descriptions) or file names
    allowed = [spec.title, spec.block] + [p.get("desc", "") for p in spec.pins] + [r.id for r in spec.rows]
    for line in md.splitlines():
        if line.startswith("|") or line in checked_lines:
            continue
        rest = re.sub(r"`[^`]*`|!\[[^\]]*\]\([^)]*\)", "", line)
        for a in sorted(allowed, key=len, reverse=True):
            if a:
                rest = rest.replace(a, "")
        if line.startswith("- ") and "(" in line and any(line.startswith(f"- {r['figure']} (") for r in chk["rows"]):
            reason = line.split("): ", 1)[-1]
            if any(reason in r.get("errors", []) for r in chk["rows"]):
                continue  # an error reason, copied from check.json
        if line.startswith("- Verilog-A model not made: ") and views_error and line.endswith(views_error):
            continue  # the views stage's own error, copied from views.json
        if re.search(r"\d", rest):
            errs.append(f"unchecked number in: {line}")
    return errs


# ---- generated here from the test-case circuit ----------------------------------------------
@pytest.fixture(scope="module")
def case(tmp_path_factory):
    from tigmo.layout.cells import mos_cell
    d = tmp_path_factory.mktemp("ds")
    spec = load_spec("views_ref", CASES / "specs")
    names = [p["name"] for p in spec.pins]
    outs = (model.Output("vout", "v", "R 10e6"), model.Output("iout", "i", "V 0.9", "vdd"),
            model.Output("isnk", "i", "V 0.9", "vss"))
    views = d / "views"
    r = model.build_model("views_ref", names, CASES / "views_ref.spice", from_env(), views, outs=outs, lib=False)
    tr = r["tr"]
    # measurements of the case circuit from its characterisation (simulated, not typed)
    meas = []
    for i, t in enumerate(tr["temps"]):
        for j, v in enumerate(tr["vdds"]):
            if t in spec.temps and v in spec.supplies:
                meas.append(dict(figure="vout", value=tr["op"]["vout"][i][j], view="schematic", error=None,
                                 cond=dict(corner="tt", temp=t, vdd=v)))
    meas.append(dict(figure="t_startup", value=tr["t_startup"]["vout"], view="schematic", error=None,
                     cond=dict(corner="tt", temp=27.0, vdd=1.8)))
    res = d / "results"
    write_check(res / "check.json", check(spec, meas), meas)
    cell = mos_cell("n", 2.0, 1.0, 2, name="views_ref")
    gds, _ = cell.write(d / "layout")
    lef.write_lef(gds, "views_ref", views)
    src = datasheet.Sources("views_ref", CASES / "specs", res / "check.json", None, views, gds)
    md = datasheet.generate("views_ref", src, d / "docs", key_figure="vout")
    return spec, src, md


def _views_error(src):
    vj = src.views / "views.json" if src.views else None
    return json.loads(vj.read_text()).get("model_error") if vj and vj.is_file() else None


def _inputs(spec, src):
    chk = json.loads(src.check.read_text())
    if src.layout_check is not None:  # the extracted view's rows sit beside the schematic's
        lc = json.loads(src.layout_check.read_text())
        chk["rows"] += [r for r in lc["rows"] if r["view"] == "layout"]
        chk["measurements"] += [m for m in lc["measurements"] if m["view"] == "layout"]
    cp = src.views / "compare.json" if src.views else None
    comp = json.loads(cp.read_text()) if cp and cp.is_file() else None
    lp = src.views / f"{spec.block}.lef" if src.views else None
    return chk, comp, (lef.read_lef(lp) if lp and lp.is_file() else None)


def test_case_datasheet_numbers_match_results(case):
    spec, src, md = case
    text = md.read_text()
    chk, comp, ab = _inputs(spec, src)
    errs = numbers_differ(text, spec, chk, comp, ab)
    assert errs == []
    pngs = sorted(p.name for p in md.parent.glob("datasheet_views_ref_*.png"))
    assert pngs == ["datasheet_views_ref_layout.png", "datasheet_views_ref_psrr.png",
                    "datasheet_views_ref_startup.png", "datasheet_views_ref_vout_vs_temp.png"]
    for p in pngs:
        assert f"]({p})" in text
    assert "Monte Carlo histogram: no samples" in text and "loop gain magnitude/phase" in text


def test_case_datasheet_edit_is_caught(case):
    spec, src, md = case
    chk, comp, ab = _inputs(spec, src)
    text = md.read_text()
    row = next(l for l in text.splitlines() if l.startswith("| vout |") and "schematic" in l)
    cells = row.split("|")
    cells[5] = " 0.6101 V "  # the typ column, edited by hand
    bad = text.replace(row, "|".join(cells))
    assert any("vout/schematic typ" in e for e in numbers_differ(bad, spec, chk, comp, ab))
    bad2 = text.replace("- supplies: 1.62 V", "- supplies: 1.6 V")
    assert any("supplies" in e for e in numbers_differ(bad2, spec, chk, comp, ab))
    bad3 = text + "\nVref is 1.25 V typical.\n"
    assert any("unchecked number" in e for e in numbers_differ(bad3, spec, chk, comp, ab))


def test_fmt_and_missing_inputs(tmp_path):
    assert datasheet.fmt(1.23405, "V") == "1.234 V"
    assert datasheet.fmt(0.01738, "V") == "17.38 mV"
    assert datasheet.fmt(3.1927e-06, "A") == "3.193 uA"
    assert datasheet.fmt(float("nan"), "V") == "-"
    assert datasheet.fmt(70.9932, "dB") == "70.99 dB"
    with pytest.raises(Exception, match="no check.json"):
        datasheet.Sources.find("nosuch", tmp_path)


# ---- the committed datasheets against the blocks' results --------------------------------------
@pytest.mark.parametrize("block", ["cgm_bias", "bandgap"])
def test_committed_datasheet_matches_results(block):
    md = ROOT / "docs" / f"datasheet_{block}.md"
    if not md.is_file():
        pytest.skip(f"docs/datasheet_{block}.md not generated yet")
    try:
        src = datasheet.Sources.find(block, ROOT)
    except Exception as exc:  # noqa: BLE001
        pytest.fail(f"datasheet committed but its results are missing: {exc}")
    spec = load_spec(block)
    chk, comp, ab = _inputs(spec, src)
    assert numbers_differ(md.read_text(), spec, chk, comp, ab, _views_error(src)) == []
