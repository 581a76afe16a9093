"""Matched arrays: PNP 1:8, common-centroid MOS mirror/pair, ratioed resistors.

Each is DRC clean on both decks, LVS clean, its rings intact and its groups symmetric.
"""
from pathlib import Path

import pytest

from tigmo import TigmoError
from tigmo.layout.common_centroid import cc_mos, centroid_ok, diff_pair, mirror
from tigmo.layout.pnp_array import pnp_array
from tigmo.layout.resistors import res_array
from tigmo.pdk import from_env
from tigmo.verify import signoff

pytestmark = pytest.mark.layout
BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "layout"


@pytest.fixture(scope="module")
def pdk():
    return from_env()


def assert_clean(s, checks=("klayout_drc", "magic_drc", "lvs", "rings", "symmetry")):
    assert s.passed, s.summary() + "\n" + "\n".join(
        e for r in s.results.values() for e in r.errors)
    for name in checks:
        assert name in s.results, f"{name} did not run"


def test_pnp_1x8_array(pdk):
    b = pnp_array(name="pnp_1x8")
    s = signoff(b, BUILD / b.name, pdk)
    assert_clean(s)
    assert s.results["extract"].details["devices"] == {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 9}
    assert s.results["rings"].details["rings"] == 18
    cents = s.results["symmetry"].details["pnp_1x8"]
    assert cents["A"] == cents["B"]


@pytest.mark.parametrize("maker,args,ndev", [
    (mirror, dict(kind="n", w=1.0, l=1.0, nf=1, pattern=("ABBA",), name="mir_n_abba"), 6),
    (mirror, dict(kind="p", w=0.42, l=0.15, nf=1, pattern=("BBABB", "BBABB"), name="mir_p_1to4"), 14),
    (diff_pair, dict(kind="p", w=2.0, l=0.5, nf=2, pattern=("ABBA", "BAAB"), name="dp_p"), 24),
])
def test_common_centroid_mos(pdk, maker, args, ndev):
    b = maker(**args)
    s = signoff(b, BUILD / b.name, pdk)
    assert_clean(s)
    kind = args["kind"]
    assert s.results["extract"].details["devices"] == {f"sky130_fd_pr__{kind}fet_01v8": ndev}


@pytest.mark.parametrize("args", [
    dict(w=0.5, l=5.0, pattern="BBAABB", name="res_cc_1to2"),
    dict(w=1.0, l=3.0, pattern="ABAB", dummies=False, common_centroid=False, name="res_id"),
])
def test_resistor_arrays(pdk, args):
    b = res_array(nets={"A": ("RA1", "RA2"), "B": ("RB1", "RB2")}, **args)
    s = signoff(b, BUILD / b.name, pdk)
    checks = ("klayout_drc", "magic_drc", "lvs", "rings") + (
        ("symmetry",) if args.get("common_centroid", True) else ())
    assert_clean(s, checks)


def test_patterns_validated():
    assert centroid_ok(["ABBA", "BAAB"]) and centroid_ok(["BBABB"])
    assert not centroid_ok(["AABB"])
    with pytest.raises(TigmoError, match="not common-centroid"):
        cc_mos("n", 1.0, 1.0, 1, ("AABB",), {"A": ("X", "G", "S"), "B": ("Y", "G", "S")})
    with pytest.raises(TigmoError, match="no nets"):
        cc_mos("n", 1.0, 1.0, 1, ("ABBA",), {"A": ("X", "G", "S")})
