"""Hand-analysis cases reproduced from the reference's equations (REF = 000_370b8aab0389cf4f.txt).

Each case also shows that a changed input moves the result outside the tolerance, so the
check can fail."""
import math

import pytest
import sympy as sp

from tigmo import hand

pytestmark = pytest.mark.hand

EX71 = dict(vtn=0.45, veff=0.2, k_mucox=0.9, k_r=0.9, k_vt=1.1)


@pytest.mark.parametrize("goal,expected_mv", [("current", 706), ("swing", 729), ("gain", 742)])
def test_example_7_1_bias_shift(goal, expected_mv):  # REF:25, 26, 31
    assert abs(hand.vb_shift(goal=goal, **EX71) * 1e3 - expected_mv) <= 1.0


@pytest.mark.parametrize("goal", ["current", "swing", "gain"])
def test_example_7_1_fails_on_changed_input(goal):
    good = hand.vb_shift(goal=goal, **EX71)
    bad = hand.vb_shift(goal=goal, **{**EX71, "k_vt": 1.0})  # Vtn not raised
    assert abs(bad - good) * 1e3 > 1.0


def test_constant_gm_identity_symbolic():  # REF:59
    n = sp.Symbol("n", positive=True)
    expr = hand.constant_gm_symbolic()
    assert sp.simplify(expr - 2 * (1 - 1 / sp.sqrt(n))) == 0
    assert hand.gm_rb(4) == pytest.approx(1.0, abs=1e-12)  # REF:65
    assert hand.gm_rb(2) == pytest.approx(2 - math.sqrt(2), abs=1e-12)
    assert (1 - hand.gm_rb(2)) == pytest.approx(0.414, abs=0.001)  # the planted 4:2 fault: -41 %


def test_constant_gm_fails_on_changed_ratio():
    assert abs(hand.gm_rb(3) - 1.0) > 0.1


def test_ekv_limits():
    assert hand.gm_rb_ekv(4, 1e5) == pytest.approx(hand.gm_rb(4), abs=0.01)  # strong inversion
    assert hand.gm_rb_ekv(4, 1e-5) == pytest.approx(math.log(4), abs=0.01)  # weak inversion


def test_delta_vbe_example_7_3():  # REF:151, 159
    assert abs(hand.delta_vbe(10, 300) * 1e3 - 59.5) < 0.05
    assert abs(hand.delta_vbe_tc(10, 300) * 1e3 - 0.198) < 0.0005
    assert abs(hand.delta_vbe(10, 310) * 1e3 - 59.5) > 0.05  # a changed temperature fails


def test_vref0():  # REF:185-190
    assert hand.vref0() == pytest.approx(1.24, abs=0.001)
    assert abs(hand.vref0(m=2.0) - 1.24) > 0.001


def test_k_formula():  # REF:196: (1.24 - VBE0)/(0.0258 ln(J2/J1))
    vbe0 = 0.65
    assert hand.k_bandgap(vbe0, 8) == pytest.approx((1.24 - vbe0) / (0.0258 * math.log(8)), rel=5e-3)
    assert hand.k_bandgap(0.70, 8) < hand.k_bandgap(vbe0, 8) - 0.5


def test_vref_of_t_zero_slope_at_t0():  # (7.21)-(7.22): dVref/dT = 0 at T0 with K from (7.25)
    vbe0 = 0.68
    k = hand.k_bandgap(vbe0, 8)
    h = 0.01
    slope = (hand.vref_of_t(300 + h, vbe0, k) - hand.vref_of_t(300 - h, vbe0, k)) / (2 * h)
    assert abs(slope) < 1e-7
    slope_bad = (hand.vref_of_t(300 + h, vbe0, k * 1.1) - hand.vref_of_t(300 - h, vbe0, k * 1.1)) / (2 * h)
    assert abs(slope_bad) > 1e-5


def test_pf_loop_gain():  # REF:81; the milestone-1 reason for the pf_gain limit
    assert hand.pf_loop_gain(4) == pytest.approx(2 / 3)
    assert hand.pf_loop_gain(1e6) > 0.5  # no ratio brings it under 1/2 in strong inversion
    assert hand.pf_loop_gain(4, 1e4) == pytest.approx(2 / 3, abs=0.02)  # EKV agrees at strong inversion
    assert hand.pf_loop_gain(4, 10) == pytest.approx(0.650, abs=0.002)
    assert hand.pf_loop_gain(2) != pytest.approx(2 / 3, abs=0.01)  # a changed ratio changes it
