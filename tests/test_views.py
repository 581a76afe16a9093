"""Views machinery on small cases of our own (tests/cases/): xschem symbol and its batch
netlisting, LEF writer and read-back, Verilog-A fit + OpenVAF + ngspice pre_osdi."""
import json
import shutil
from pathlib import Path

import pytest

from tigmo import TigmoError
from tigmo.pdk import from_env
from tigmo.views import lef, model, symbol
from tigmo.views.stage import symbol_agrees, symbol_check, xschemrc

CASES = Path(__file__).parent / "cases"
REF = CASES / "views_ref.spice"
PINS = [dict(name="vdd", dir="inout", desc="supply"), dict(name="vss", dir="inout", desc="ground"),
        dict(name="vout", dir="output", desc="voltage"), dict(name="iout", dir="output", desc="sourced current"),
        dict(name="isnk", dir="output", desc="sunk current")]
NAMES = [p["name"] for p in PINS]
OUTS = (model.Output("vout", "v", "R 10e6"), model.Output("iout", "i", "V 0.9", "vdd"),
        model.Output("isnk", "i", "V 0.9", "vss"))

needs_xschem = pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem not on PATH")
needs_openvaf = pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf not on PATH")


# ---- symbol ---------------------------------------------------------------------------------
def test_symbol_pins_in_order_and_on_grid(tmp_path):
    sym = symbol.write_symbol("views_ref", PINS, tmp_path, "test case")
    got = symbol.read_symbol_pins(sym)
    assert [p[0] for p in got] == NAMES
    assert [p[1] for p in got] == ["inout", "inout", "out", "out", "out"]
    for _n, _d, x, y in got:
        assert x % 10 == 0 and y % 10 == 0
    text = sym.read_text()
    assert "type=primitive" in text and '"@name @pinlist @symname"' in text
    assert "/" not in text.split("K {")[1].split("}")[0].replace("@name @pinlist @symname", "")  # no paths
    # vdd on top, vss at the bottom, outputs on the right
    pos = {n: (x, y) for n, _d, x, y in got}
    assert pos["vdd"][1] < 0 < pos["vss"][1] and pos["vout"][0] > 0


def test_symbol_rejects_bad_pins(tmp_path):
    with pytest.raises(TigmoError, match="duplicate"):
        symbol.write_symbol("x", [dict(name="a"), dict(name="a")], tmp_path)
    with pytest.raises(TigmoError, match="direction"):
        symbol.write_symbol("x", [dict(name="a", dir="sideways")], tmp_path)
    with pytest.raises(TigmoError, match="no net"):
        symbol.bench_schematic(symbol.write_symbol("x", PINS, tmp_path), {"vdd": "n1"})


@needs_xschem
def test_xschem_netlists_the_symbol_in_pin_order(tmp_path):
    pdk = from_env()
    sym = symbol.write_symbol("views_ref", PINS, tmp_path)
    sch = tmp_path / "tb.sch"
    sch.write_text(symbol.bench_schematic(sym, {n: f"n_{n}" for n in NAMES}, inst="x5"))
    net = symbol.xschem_netlist(sch, tmp_path / "out", xschemrc(pdk))
    assert symbol.instance_line(net, "x5") == ["x5", *[f"n_{n}" for n in NAMES], "views_ref"]


@needs_xschem
def test_symbol_bench_simulates_as_the_subckt(tmp_path):
    pdk = from_env()
    assert symbol.subckt_pins(REF.read_text(), "views_ref") == NAMES
    sym = symbol.write_symbol("views_ref", PINS, tmp_path)
    r = symbol_check("views_ref", NAMES, sym, REF, OUTS, pdk, tmp_path / "ok", lib=False)
    assert symbol_agrees(r["values"]) == []
    assert 0.5 < r["values"]["vout"][0] < 0.8


@needs_xschem
def test_symbol_with_swapped_pins_is_caught(tmp_path):
    pdk = from_env()
    swapped = [PINS[0], PINS[1], PINS[2], PINS[4], PINS[3]]  # isnk before iout: wrong for the subckt
    sym = symbol.write_symbol("views_ref", swapped, tmp_path)
    r = symbol_check("views_ref", NAMES, sym, REF, OUTS, pdk, tmp_path / "bad", lib=False)
    assert symbol_agrees(r["values"])


def test_xschem_failure_is_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TigmoError, match="'xschem' not found") as e:
        symbol.xschem_netlist(tmp_path / "x.sch", tmp_path, tmp_path / "rc")
    assert "\n" not in str(e.value)


# ---- LEF ------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    from tigmo.layout.cells import mos_cell
    from tigmo.layout.pnp_array import pnp_array
    d = tmp_path_factory.mktemp("lef")
    out = []
    for b in (mos_cell("n", 2.0, 1.0, 2), pnp_array()):
        gds, _ = b.write(d)
        out.append((b, gds))
    return out


def test_lef_reads_back_equal_to_gds(layouts, tmp_path):
    import klayout.db as db
    for b, gds in layouts:
        path = lef.write_lef(gds, b.name, tmp_path)
        ga, la = lef.abstract_from_gds(gds, b.name), lef.read_lef(path)
        assert lef.compare(ga, la) == []
        assert set(la.pins) == set(b.pins)
        # independent of the writer: size is the cell's bbox, pin shapes are the GDS pin shapes
        ly = db.Layout()
        ly.read(str(gds))
        bb = ly.cell(b.name).bbox()
        assert (la.width, la.height) == (bb.width(), bb.height())
        for net, layers in la.pins.items():
            for lname, r in layers.items():
                ld = b.tech.layer(("li" if lname == "li1" else lname) + ".pin")
                gds_pins = db.Region(ly.cell(b.name).begin_shapes_rec(ly.find_layer(*ld)))
                shifted = r.moved(bb.left, bb.bottom)
                assert not shifted.is_empty() and (shifted - gds_pins).is_empty(), (b.name, net, lname)
        assert la.obs and all(not r.is_empty() for r in la.obs.values())


def test_lef_pins_follow_spec_directions(layouts, tmp_path):
    b, gds = layouts[0]
    pins = [dict(name="D", dir="output"), dict(name="G", dir="input"), dict(name="S", dir="inout"),
            dict(name="B", dir="inout")]
    text = lef.write_lef(gds, b.name, tmp_path, pins).read_text()
    assert "PIN D\n    DIRECTION OUTPUT ;" in text and "PIN G\n    DIRECTION INPUT ;" in text
    assert "CLASS BLOCK" in text and "SIZE" in text and "OBS" in text
    with pytest.raises(TigmoError, match="no label"):
        lef.write_lef(gds, b.name, tmp_path, [dict(name="NOPE")])


def test_lef_compare_catches_a_moved_pin(layouts, tmp_path):
    b, gds = layouts[0]
    path = lef.write_lef(gds, b.name, tmp_path)
    text = path.read_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.strip().startswith("RECT") and i > lines.index("  PIN D"))
    w = lines[k].split()
    w[1] = f"{float(w[1]) + 0.1:.3f}"
    lines[k] = "        " + " ".join(w)
    bad = tmp_path / "bad.lef"
    bad.write_text("\n".join(lines))
    diffs = lef.compare(lef.abstract_from_gds(gds, b.name), lef.read_lef(bad))
    assert any("pin D" in d for d in diffs)


# ---- Verilog-A ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("va")
    return model.build_model("views_ref", NAMES, REF, from_env(), d, outs=OUTS, lib=False), d


@needs_openvaf
def test_model_fits_compiles_and_matches(built):
    r, d = built
    assert r["osdi"].is_file() and r["va"].is_file()
    text = r["va"].read_text()
    assert "module views_ref_va(vdd, vss, vout, iout, isnk);" in text
    bad = [x for x in r["compare"] if not x["passed"]]
    assert bad == [], model.format_compare("views_ref", r["compare"])
    # the fit is from the record: von below the supply range, a start-up of a few us (R1 C1 = 10 us)
    f = r["fit"]
    assert f["von"] + 3 * f["vw"] < 1.62 and 1e-6 < f["t_startup"] < 20e-6
    assert json.loads((d / "fit.json").read_text())["tau"] == pytest.approx(f["tau"])


@needs_openvaf
def test_model_check_fails_on_a_wrong_model(built, tmp_path):
    r, d = built
    p = json.loads((d / "fit.json").read_text())
    p["outputs"][0]["coef"]["c10"] *= 1.5  # a wrong temperature coefficient
    va = tmp_path / "views_ref_va.va"
    va.write_text(model.render_va(p, NAMES))
    osdi = model.compile_va(va)
    vm = model.characterise("views_ref", NAMES, OUTS, model.model_dut("views_ref", NAMES), from_env(),
                            tmp_path / "run", lib=False, osdi=osdi.resolve())
    rows = model.compare(r["tr"], vm)
    assert not next(x for x in rows if x["quantity"] == "vout (T, VDD)")["passed"]


@needs_openvaf
def test_openvaf_error_is_one_line(tmp_path):
    bad = tmp_path / "bad.va"
    bad.write_text("module broken(a); electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(TigmoError, match="openvaf bad.va") as e:
        model.compile_va(bad)
    assert "\n" not in str(e.value)


def test_settle_time():
    t = [0, 1, 2, 3, 4, 5]
    assert model.settle_time(t, [0, 0.5, 0.9, 0.995, 1.0, 1.0], 1.0, 1) == 2
    assert model.settle_time(t, [1.0] * 6, 1.0, 0) == 0
    assert model.settle_time(t, [0, 0, 0, 0, 0, 0.5], 1.0, 0) != model.settle_time(t, [0] * 5 + [1], 1.0, 0)
