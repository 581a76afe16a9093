"""Views of the real blocks, against the blocks' own files (skipped until a block's stage has run):
- the xschem-netlisted symbol bench simulates as the block's netlist (ngspice, tt);
- the Verilog-A model, fitted from the block's characterisation, matches it over temperature and
  supply within model.TOL (its supply coupling one pole where that meets TOL, else a biquad), and
  that characterisation agrees with the block's check.json;
- the LEF abstract reads back equal to the block's GDS."""
import json
from pathlib import Path

import pytest

from tigmo.pdk import from_env
from tigmo.spec import load_spec
from tigmo.views import lef, model
from tigmo.views.stage import BUILD, find_gds, run_views, symbol_agrees

BLOCKS = ["cgm_bias", "bandgap"]
MODEL_BLOCKS = ["cgm_bias", "bandgap"]


def _netlist(block: str) -> Path:
    p = BUILD / block / f"{block}.spice"
    if not p.is_file():
        pytest.skip(f"{block}: no netlist at build/{block}/{block}.spice yet")
    if block not in model.BLOCKS:
        pytest.skip(f"{block}: no behavioural-model description in tigmo.views.model.BLOCKS yet")
    return p


@pytest.fixture(scope="module")
def reports():
    return {}


def _views(block, reports):
    """run_views once per block per session; a failure is kept and raised again for each test."""
    if block not in reports:
        try:
            reports[block] = run_views(block, from_env())
        except Exception as exc:  # noqa: BLE001 - re-raised below, unchanged
            reports[block] = exc
    if isinstance(reports[block], Exception):
        raise reports[block]
    return reports[block]


@pytest.mark.parametrize("block", BLOCKS)
def test_symbol_bench_matches_block_netlist(block, reports):
    _netlist(block)
    rep = _views(block, reports)
    spec = load_spec(block)
    inst = rep["symbol_check"]["instance"]
    assert inst == ["x1", *[f"a_{p['name']}" for p in spec.pins], block]
    assert symbol_agrees({k: tuple(v) for k, v in rep["symbol_check"]["values"].items()}) == []


@pytest.mark.parametrize("block", MODEL_BLOCKS)
def test_veriloga_matches_transistor_level(block, reports):
    _netlist(block)
    rep = _views(block, reports)
    assert "model_error" not in rep, rep.get("model_error")
    bad = [r for r in rep["model_compare"] if not r["passed"]]
    assert bad == [], model.format_compare(block, rep["model_compare"])
    # the supply coupling: one pole where that meets the tolerances, else the biquad; the record
    # keeps both forms' errors and the chosen one's
    fit = json.loads((BUILD / "views" / block / "fit.json").read_text())
    for o in fit["outputs"]:
        one = o["fits"]["one_pole"]
        one_ok = one["err_band_db"] <= model.TOL["psrr_db_band"] and one["err_1k_db"] <= model.TOL["psrr_db_1k"]
        assert o["coupling"] == ("one-pole" if one_ok else "biquad"), (o["pin"], o["fits"])
        assert o["transfer_fit_db"] <= model.TOL["psrr_db_band"] and o["transfer_fit_db_1k"] <= model.TOL["psrr_db_1k"]
        assert (o["q"] is None and o["c2"] == 0) if o["coupling"] == "one-pole" else o["q"] > 0


@pytest.mark.parametrize("block", MODEL_BLOCKS)
def test_characterisation_agrees_with_block_results(block, reports):
    """The views' own tt characterisation reproduces the block's check.json at tt (same netlist)."""
    _netlist(block)
    chk = BUILD / block / "check.json"
    if not chk.is_file():
        pytest.skip(f"{block}: no check.json yet")
    if chk.stat().st_mtime < _netlist(block).stat().st_mtime:
        pytest.skip(f"{block}: check.json is older than the netlist (rerun `python -m tigmo check {block}`)")
    rep = _views(block, reports)
    assert "model_error" not in rep, rep.get("model_error")
    tr = json.loads((BUILD / "views" / block / "char_tr.json").read_text())
    pins = {o["pin"] for o in tr["outputs"]}
    n = 0
    for m in json.loads(chk.read_text())["measurements"]:
        c = m["cond"]
        if (m["figure"] in pins and m.get("view", "schematic") == "schematic" and c.get("corner") == "tt"
                and "mc" not in c and set(c) == {"corner", "temp", "vdd"} and c["temp"] in tr["temps"]
                and c["vdd"] in tr["vdds"]):
            got = tr["op"][m["figure"]][tr["temps"].index(c["temp"])][tr["vdds"].index(c["vdd"])]
            # the block's benches run at ngspice's default RELTOL (1e-3), the characterisation at 1e-5
            assert got == pytest.approx(m["value"], rel=1e-3), (m["figure"], c)
            n += 1
    # a block whose check reports its outputs only as extras (cgm_bias: sim.json points
    # "corner/temp/vdd" -> {pin: |current|}); its bench loads differ from the characterisation's
    # (1.0 / 0.6 V against 0.9 V on cascoded outputs: 0.02 % measured)
    sim = BUILD / block / "sim.json"
    pts = json.loads(sim.read_text()).get("extra", {}).get("points", {}) if sim.is_file() else {}
    for key, vals in pts.items():
        corner, temp, vdd = key.split("/")
        temp, vdd = float(temp), float(vdd)
        if corner != "tt" or temp not in tr["temps"] or vdd not in tr["vdds"]:
            continue
        for pin in pins & set(vals):
            got = tr["op"][pin][tr["temps"].index(temp)][tr["vdds"].index(vdd)]
            assert abs(got) == pytest.approx(abs(vals[pin]), rel=1e-3), (pin, key)
            n += 1
    if n == 0:
        pytest.skip(f"{block}: check.json has no tt output values to compare")
    assert rep


@pytest.mark.parametrize("block", BLOCKS)
def test_block_lef_reads_back(block, tmp_path):
    """The block's LEF against its GDS: the signed-off layout in build/ when there is one, else
    the layout generated here from the sized case netlist (tests/cases), as CI has no sign-off run."""
    gds = find_gds(block)
    if gds is None:
        import importlib
        from tigmo.layout_flow import generate
        fp = importlib.import_module(f"tigmo.blocks.{block}.layout").floorplan
        cases = Path(__file__).parent / "cases"
        _, paths = generate(block, fp, outdir=tmp_path / block, schematic=cases / f"{block}.sized.spice")
        gds = paths["gds"]
    spec = load_spec(block)
    out = BUILD / "views" / block
    path = lef.write_lef(gds, block, out, spec.pins)
    ab = lef.read_lef(path)
    assert lef.compare(lef.abstract_from_gds(gds, block, [p["name"] for p in spec.pins]), ab) == []
    assert list(ab.pins) and set(ab.pins) == {p["name"] for p in spec.pins}
