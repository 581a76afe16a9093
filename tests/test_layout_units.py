"""Whole-block building blocks: MOS stack cells (standard and low-Vt), the MIM cap, the
common-centroid pattern search and the reader of sized netlists."""
from pathlib import Path

import pytest

from tigmo import TigmoError
from tigmo.layout.cells import RING_GAP, content_box
from tigmo.layout.geom import new_block
from tigmo.layout.guard_ring import guard_ring
from tigmo.layout.mim import mim_cap
from tigmo.layout.patterns import arrange
from tigmo.layout.schematic import read_schematic
from tigmo.layout.stack import mos_stack
from tigmo.pdk import from_env
from tigmo.verify import signoff

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "layout_units"


def _centroids(rows):
    pts = {}
    for y, row in enumerate(rows):
        for x, c in enumerate(row):
            pts.setdefault(c, []).append((x, y))
    return {c: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for c, v in pts.items()}


@pytest.mark.parametrize("counts,cols", [({"A": 14, "B": 1}, 5), ({"A": 8, "B": 8}, 4),
                                         ({"A": 9, "B": 9, "C": 1}, 19), ({"A": 8, "B": 1, "C": 4}, 5),
                                         ({"A": 3, "B": 3}, 3)])
def test_arrange_common_centroid(counts, cols):
    rows = arrange(counts, cols)
    got = {c: sum(r.count(c) for r in rows) for c in counts}
    assert got == counts
    cents = _centroids(rows)
    ref = ((cols - 1) / 2, (len(rows) - 1) / 2)
    for c in counts:
        assert cents[c] == pytest.approx(ref), (rows, c)
    assert arrange(counts, cols) == rows  # deterministic


def test_arrange_rejects_impossible():
    with pytest.raises(TigmoError):
        arrange({"A": 1, "B": 1}, 2, rows=1)  # two odd letters, no common centre


SPICE = """* test
.subckt blk vdd vss out
XM1_0 out g M1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=3 mult=3
XM1_1 M1_s1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=3 mult=3
xq_1 g g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xq_2 g g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XR_0 out R_n1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=10
XR_1 R_n1 vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=10
XQ1 vss vss out sky130_fd_pr__pnp_05v5_W3p40L3p40
XC1 out vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends blk
"""


def test_read_schematic_groups_stacks_and_chains():
    s = read_schematic(SPICE)
    assert s.name == "blk" and s.pins == ["vdd", "vss", "out"]
    m1 = s.stacks["M1"]
    assert (m1.m, m1.s, m1.gate, m1.body, m1.vt) == (3, 2, "g", "vdd", "lvt")
    assert set(m1.nets) == {"out", "M1_s1", "vdd"}
    q = s.stacks["q"]  # two identical parallel lines merge into m=2
    assert (q.m, q.s, q.nets) == (2, 1, ("g", "vss"))
    r = s.chains["R"]
    assert (r.n, r.w, r.l) == (2, 0.5, 10.0) and {r.nets[0], r.nets[-1]} == {"out", "vss"}
    assert [p.e for p in s.pnps] == ["out"] and s.caps["C1"].top == "out"


@pytest.fixture(scope="module")
def pdk():
    return from_env()


def _ringed(name, cell_fn, kind):
    top = new_block(name, [])
    u = cell_fn(top.layout)
    top.place(u, 0, 0, "U", {p: p for p in u.pins})
    guard_ring(top, content_box(top).enlarged(RING_GAP, RING_GAP), "p" if kind == "n" else "n", "B")
    top.pins = list(u.pins)
    for n, ps in top.ports.items():
        if n != "B":
            top.label(n, ps[0].layer, ps[0].box)
    return top


@pytest.mark.layout
@pytest.mark.parametrize("kind,w,l,k,vt", [("n", 0.5, 8.0, 1, ""), ("p", 4.0, 3.0, 2, "lvt"),
                                           ("n", 4.0, 1.475, 1, "lvt"), ("p", 0.5, 1.0, 3, "")])
def test_mos_stack_clean(pdk, kind, w, l, k, vt):
    name = f"stack_{kind}{vt}_{k}_{round(l * 1000)}"
    top = _ringed(name, lambda ly: mos_stack(kind, w, l, k, vt, name=f"{name}_u", layout=ly), kind)
    s = signoff(top, BUILD / name, pdk, checks=("klayout_drc", "magic_drc", "extract", "lvs", "rings"))
    assert s.passed, s.summary()
    model = f"sky130_fd_pr__{kind}fet_01v8" + (f"_{vt}" if vt else "")
    assert s.results["extract"].details["devices"] == {model: k}


@pytest.mark.layout
def test_mim_cap_clean(pdk):
    top = new_block("mim_t", ["C0", "C1"])
    c = mim_cap(8.0, 6.0, name="mim_t_c", layout=top.layout)
    top.place(c, 0, 0, "C", {"C0": "C0", "C1": "C1"})
    for n in ("C0", "C1"):
        top.label(n, "met3", top.ports[n][0].box)
    s = signoff(top, BUILD / "mim_t", pdk, checks=("klayout_drc", "magic_drc", "extract", "lvs"))
    assert s.passed, s.summary()
    text = Path(s.results["extract"].details["netlist"]).read_text()
    assert "sky130_fd_pr__cap_mim_m3_1" in text and "w=8" in text and "l=6" in text


def test_mos_stack_rejects_bad_input():
    with pytest.raises(TigmoError):
        mos_stack("n", 0.3, 1.0)
    with pytest.raises(TigmoError):
        mos_stack("n", 1.0, 1.0, vt="hvt")
