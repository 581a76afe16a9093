"""The hand-analysis report printed by `python -m tigmo hand` (and by `make`)."""
from __future__ import annotations

import math
from pathlib import Path

from tigmo import hand
from tigmo.hand.pnp import pnp_veb
from tigmo.pdk import Pdk

REF = "000_370b8aab0389cf4f.txt"
VBE0_TEXTBOOK = 0.65  # a textbook V_BE at T0 for a few-uA junction, as 7.25 (REF:196) is often evaluated
PNP_BIAS = 1e-6  # A per junction, the bandgap's planned branch current at T0 (docs/milestone1.md)


def report(pdk: Pdk, workdir: Path) -> str:
    L = []
    add = L.append
    add(f"Hand analysis (reference ../shared/references/{REF})")
    add("Example 7.1, bias shift for 10 % down in mu_n*Cox and R, 10 % up in Vtn (Vtn 450 mV, Veff 200 mV) [REF:21-31]")
    for goal in ("current", "swing", "gain"):
        add(f"  constant {goal:8s}: Vb = {hand.vb_shift(0.45, 0.2, 0.9, 0.9, 1.1, goal) * 1e3:6.1f} mV")
    add(f"  (square law alone for constant I*R gives {hand.vb_swing_square_law(0.45, 0.2, 0.9, 0.9, 1.1) * 1e3:.1f} mV; see milestone1.md)")
    add(f"Constant-gm loop Q13/Q15/RB, square law [REF:43-59]: gm13*RB = {hand.constant_gm_symbolic()}, n = (W/L)15/(W/L)13")
    add(f"  n = 4: gm*RB = {hand.gm_rb(4):.4f} [REF:65]   n = 2 (planted fault): {hand.gm_rb(2):.4f} "
        f"({(hand.gm_rb(2) - 1) * 100:+.1f} %)")
    add("  EKV (all inversion levels), n = 4: " + ", ".join(
        f"IC {ic:g}: {hand.gm_rb_ekv(4, ic):.3f}" for ic in (0.3, 1, 3, 10, 30)))
    add(f"  positive-feedback loop gain gm15/((1+gm15 RB) gm14) [REF:81]: square law {hand.pf_loop_gain(4):.3f}; EKV "
        + ", ".join(f"IC {ic:g}: {hand.pf_loop_gain(4, ic):.3f}" for ic in (0.3, 1, 3, 10, 30)))
    add(f"dVBE at 10:1, 300 K [REF:151]: {hand.delta_vbe(10) * 1e3:.2f} mV, drift {hand.delta_vbe_tc(10) * 1e3:.3f} mV/K [REF:159]")
    add(f"Vref0 = VG0 + (m-1)kT0/q [REF:185] = {hand.vref0():.4f} V (VG0 {hand.VG0} V, m {hand.M_TEMP}, T0 {hand.T0:g} K)")
    sim = pnp_veb(pdk, workdir, ie=PNP_BIAS)
    i0 = [round(t, 2) for t in sim["temp"]].index(26.85)
    veb1, veb2 = sim["veb1"][i0], sim["veb2"][i0]
    k_sim = hand.k_bandgap(veb1, 8.0)
    add(f"K for 8:1 [REF:196]: simulated pnp_05v5 W3p40L3p40 tt at {PNP_BIAS * 1e6:g} uA, 300 K: VEB1 = {veb1 * 1e3:.1f} mV, "
        f"dVEB(1:8) = {(veb1 - veb2) * 1e3:.2f} mV (ideal {hand.delta_vbe(8) * 1e3:.2f} mV)")
    add(f"  K = {k_sim:.3f} with the simulated VEB0; K = {hand.k_bandgap(VBE0_TEXTBOOK, 8.0):.3f} with a textbook {VBE0_TEXTBOOK} V")
    k_eff = (hand.vref0() - veb1) / (veb1 - veb2)
    add(f"  K from the simulated dVEB instead of (kT0/q) ln 8: {k_eff:.3f}")
    temps = sim["temp"]
    tc = (sim["veb1"][-1] - sim["veb1"][0]) / (temps[-1] - temps[0])
    add(f"  VEB1 slope -40..125 C: {tc * 1e3:.3f} mV/K at constant current (reference: about -2 mV/K, REF:138)")
    add(f"  ideal (7.20) drift with PTAT bias and that K: {hand.box_drift_ppm([hand.vref_of_t(t + 273.15, veb1, k_sim) for t in range(-40, 126, 5)], list(range(-40, 126, 5))):.1f} ppm/C (box, -40..125 C)")
    return "\n".join(L)
