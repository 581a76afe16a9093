"""Check plumbing: structured results, one-line errors for missing tools, router reports."""
import pytest

from tigmo import TigmoError
from tigmo.layout.geom import new_block
from tigmo.layout.router import Pin, route
from tigmo.layout.tech import SKY130, nm
from tigmo.pdk import from_env
from tigmo.verify import CheckResult, klayout_drc, magic_drc, netgen_lvs
from tigmo.verify.result import require_tool


def test_missing_tool_is_one_line_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    pdk = from_env()
    for call in (lambda: klayout_drc(tmp_path / "x.gds", "X", tmp_path, pdk),
                 lambda: magic_drc(tmp_path / "x.gds", "X", tmp_path, pdk),
                 lambda: netgen_lvs(tmp_path / "a", tmp_path / "b", "X", tmp_path, pdk)):
        with pytest.raises(TigmoError) as e:
            call()
        assert "not found on PATH" in str(e.value) and "\n" not in str(e.value)
    with pytest.raises(TigmoError, match="'nosuchtool'"):
        require_tool("nosuchtool")


def test_result_is_structured():
    r = CheckResult("lvs", False, 2, ["final result: Netlists do not match."], 1.5, {"x": 1})
    d = r.to_dict()
    assert d["passed"] is False and d["count"] == 2 and d["errors"]
    assert r.summary().startswith("lvs: FAIL (2 errors")


def test_tech_lookup_and_grid():
    assert SKY130.layer("met1") == (68, 20)
    assert SKY130.rule("poly.space") == 210
    with pytest.raises(TigmoError, match="unknown rule"):
        SKY130.rule("poly.nosuch")
    assert nm(0.155) == 155
    with pytest.raises(TigmoError, match="grid"):
        nm(0.1234)


def test_router_reports_full_channel():
    b = new_block("rt")
    pins = [Pin(f"N{i}", 1000 * i, -2000, "met2", 0) for i in range(4)]
    rep = route(b, pins, [(0, 1320)], spine_x=-1000)  # room for two tracks only
    assert not rep.ok
    assert {n for n, _ in rep.failed} == {"N2", "N3"}
    assert all("full" in why for _, why in rep.failed)
    assert set(rep.routed) == {"N0", "N1"}


def test_router_reports_clash_with_existing_shape():
    b = new_block("rt2")
    b.rect("met3", 900, -3000, 1300, 3000)  # a foreign met3 bar over the pin's vertical path
    rep = route(b, [Pin("A", 1000, -2000, "met2", 0), Pin("A", 5000, -2000, "met2", 0)],
                [(0, 1000)], spine_x=-1000)
    assert [n for n, _ in rep.failed] == ["A"]
    assert "existing shape" in rep.failed[0][1]
