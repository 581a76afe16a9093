"""Planted faults: each must fail the check meant to catch it (and the good layout passes)."""
from pathlib import Path

import klayout.db as db
import pytest

from tigmo.layout import cells
from tigmo.layout.common_centroid import mirror
from tigmo.layout.pnp_array import pnp_array
from tigmo.pdk import from_env
from tigmo.verify import guard_ring_check, klayout_drc, signoff_files, symmetry_check
from tigmo.verify.checks import load_claims
from tigmo.verify.faults import delete_ring, label_point, move_instance, poly_too_close, short_nets

pytestmark = pytest.mark.layout
BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "faults"


@pytest.fixture(scope="module")
def pdk():
    return from_env()


def test_pnp_unit_off_centroid_fails_symmetry():
    b = pnp_array(name="f_pnp")
    gds, _ = b.write(BUILD / b.name)
    claims = load_claims(BUILD / b.name / "f_pnp.claims.json")
    assert symmetry_check(gds, b.name, claims).passed
    bad = move_instance(gds, b.name, "Q01", 100, 0, BUILD / b.name / "moved.gds")
    r = symmetry_check(bad, b.name, claims)
    assert not r.passed and r.count >= 1
    assert "centroid" in r.errors[0]


def test_metal_short_in_mirror_fails_lvs(pdk):
    b = mirror("n", 1.0, 1.0, 1, ("ABBA",), name="f_mir")
    d = BUILD / b.name
    gds, spice = b.write(d)
    claims = d / "f_mir.claims.json"
    good = signoff_files(gds, spice, claims, b.name, d / "good", pdk, checks=("extract", "lvs"))
    assert good.results["lvs"].passed
    a, c = label_point(gds, b.name, "G", "met2"), label_point(gds, b.name, "OUT", "met2")
    bad = short_nets(gds, b.name, "met2", a, c, d / "short.gds")
    s = signoff_files(bad, spice, claims, b.name, d / "bad", pdk, checks=("extract", "lvs"))
    assert s.results["extract"].passed
    assert not s.results["lvs"].passed
    assert s.results["lvs"].errors


def test_poly_spacing_fails_klayout_drc(pdk):
    b = cells.mos_cell("n", 0.42, 0.15, 1, name="f_poly")
    d = BUILD / b.name
    gds, _ = b.write(d)
    bad = poly_too_close(gds, b.name, d / "poly.gds", gap_nm=150)
    r = klayout_drc(bad, b.name, d, pdk)
    assert not r.passed
    assert r.details["per_rule"].get("poly.2", 0) >= 1, r.details["per_rule"]


def test_deleted_guard_ring_fails_ring_check():
    b = cells.mos_cell("n", 1.0, 0.5, 2, name="f_ring")
    d = BUILD / b.name
    gds, _ = b.write(d)
    claims = load_claims(d / "f_ring.claims.json")
    assert guard_ring_check(gds, b.name, claims).passed
    inner = db.Box(*claims["rings"][0]["inner"])
    bad = delete_ring(gds, b.name, inner, d / "noring.gds")
    r = guard_ring_check(bad, b.name, claims)
    assert not r.passed
    assert "no closed p+ tap band" in r.errors[0]
