"""Primitive generators at a few sizes: DRC clean on both decks, LVS clean, rings intact."""
from pathlib import Path

import pytest

from tigmo import TigmoError
from tigmo.layout import cells
from tigmo.layout.mos import mos
from tigmo.pdk import from_env
from tigmo.verify import signoff

pytestmark = pytest.mark.layout
BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "layout"


@pytest.fixture(scope="module")
def pdk():
    return from_env()


def assert_clean(s):
    assert s.passed, s.summary() + "\n" + "\n".join(
        e for r in s.results.values() for e in r.errors)
    for name in ("klayout_drc", "magic_drc", "lvs", "rings"):
        assert name in s.results, f"{name} did not run"


MOS_CASES = [  # (kind, w, l, nf): minimum, odd-grid length, wide/long, many fingers
    ("n", 0.42, 0.15, 2),
    ("p", 0.42, 0.155, 4),
    ("n", 5.0, 2.0, 1),
    ("p", 2.0, 0.5, 6),
]


@pytest.mark.parametrize("kind,w,l,nf", MOS_CASES)
def test_mos_clean(pdk, kind, w, l, nf):
    b = cells.mos_cell(kind, w, l, nf)
    s = signoff(b, BUILD / b.name, pdk)
    assert_clean(s)
    assert s.results["extract"].details["devices"] == {
        f"sky130_fd_pr__{kind}fet_01v8": nf}


def test_mos_rejects_bad_sizes():
    with pytest.raises(TigmoError):
        mos("n", 0.30, 0.15)
    with pytest.raises(TigmoError, match="grid"):
        mos("n", 0.421, 0.15)


RES_CASES = [(0.5, 2.0), (1.0, 10.0)]  # generic res_xhigh_po widths (not the kit's fixed ones)


@pytest.mark.parametrize("w,l", RES_CASES)
def test_res_xhigh_clean(pdk, w, l):
    b = cells.res_cell(w, l)
    s = signoff(b, BUILD / b.name, pdk)
    assert_clean(s)
    text = Path(s.results["extract"].details["netlist"]).read_text()
    assert f"sky130_fd_pr__res_xhigh_po w={w:g} l={l:g}" in text


def test_res_fixed_width_claims_kit_variant(pdk):
    b = cells.res_cell(0.35, 1.0)
    assert "sky130_fd_pr__res_xhigh_po_0p35 L=1" in b.netlist()
    s = signoff(b, BUILD / b.name, pdk)
    assert_clean(s)


def test_pnp_unit_recognised(pdk):
    b = cells.pnp_cell()
    s = signoff(b, BUILD / b.name, pdk)
    assert_clean(s)
    assert s.results["extract"].details["devices"] == {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 1}
    assert s.results["rings"].details["rings"] == 2
