"""Hand analysis: pure functions of the reference's equations, no I/O.

REF = ../shared/references/000_370b8aab0389cf4f.txt; each function cites REF:LINE.
"""
from __future__ import annotations

import math
from functools import lru_cache

import sympy as sp

# Constants as the reference uses them (REF:151).
K_BOLTZMANN = 1.38e-23
Q_ELECTRON = 1.602e-19
VG0 = 1.206  # REF:132
M_TEMP = 2.3  # REF:132
T0 = 300.0  # REF:188


def thermal_voltage(t_kelvin: float) -> float:
    return K_BOLTZMANN * t_kelvin / Q_ELECTRON


# --- Example 7.1: how Vb must move (REF:21-31) -------------------------------------------
def vb_shift(vtn: float, veff: float, k_mucox: float, k_r: float, k_vt: float, goal: str) -> float:
    """Gate bias Vb after mu_n*Cox scales by k_mucox, R by k_r and Vtn by k_vt.

    goal 'current' : I_D = 1/2 mu Cox W/L Veff^2 held (REF:24-25)  -> Veff / sqrt(k_mucox)
    goal 'swing'   : the reference's expression (REF:26)           -> Veff / (k_r * sqrt(k_mucox))
    goal 'gain'    : g_m R held with g_m ~ mu Cox Veff (REF:28-31)   -> Veff / (k_mucox * k_r)
    Note: holding I_D*R under the square law alone gives Veff/sqrt(k_mucox*k_r) (see
    `vb_swing_square_law`); the reference's (b) carries one more 1/sqrt(0.9). We reproduce the
    reference as written and report the square-law figure beside it (docs/milestone1.md).
    """
    scale = {
        "current": 1 / math.sqrt(k_mucox),
        "swing": 1 / (k_r * math.sqrt(k_mucox)),
        "gain": 1 / (k_mucox * k_r),
    }[goal]
    return k_vt * vtn + veff * scale


def vb_swing_square_law(vtn: float, veff: float, k_mucox: float, k_r: float, k_vt: float) -> float:
    """Constant I_D*R from the square law alone: I_D must scale by 1/k_r."""
    return k_vt * vtn + veff / math.sqrt(k_mucox * k_r)


# --- Constant-gm identity (REF:41-65) ----------------------------------------------------
@lru_cache(maxsize=1)
def constant_gm_symbolic() -> sp.Expr:
    """Derive g_m13 * R_B from the square law around the Q13/Q15/R_B loop (REF:43-59).

    Loop: sqrt(2I/(k a13)) = sqrt(2I/(k a15)) + I R_B with I_D13 = I_D15 = I (REF:41, 51);
    g_m13 = sqrt(2 k a13 I) (REF:55). Returns g_m13*R_B as a function of the ratio a15/a13 = n.
    """
    i, k, a13, rb, n = sp.symbols("I k a13 R_B n", positive=True)
    a15 = n * a13
    loop = sp.Eq(sp.sqrt(2 * i / (k * a13)), sp.sqrt(2 * i / (k * a15)) + i * rb)
    (i_sol,) = sp.solve(loop, i)
    gm13 = sp.sqrt(2 * k * a13 * i_sol)
    # The wider device is Q15 (n > 1): write n = (1+u)^2, u > 0, so sympy can take the roots.
    u = sp.Symbol("u", positive=True)
    expr = sp.simplify((gm13 * rb).subs(n, (1 + u) ** 2))
    return sp.simplify(expr.subs(u, sp.sqrt(n) - 1))


def gm_rb(ratio: float) -> float:
    """g_m R_B for a (W/L)15/(W/L)13 ratio, from the symbolic derivation."""
    n = sp.Symbol("n", positive=True)
    return float(constant_gm_symbolic().subs(n, ratio))


def gm_rb_ekv(ratio: float, ic: float) -> float:
    """g_m R_B when the square law is replaced by the EKV interpolation (all inversion levels).

    ic is the inversion coefficient of the smaller device (Q13; Q14 in our pMOS version); the
    ratio-wider device runs at ic/ratio. I = Is*ln^2(1+exp(x/2)), x = (Vp-Vs)/UT, and
    g_m = (I/(n UT)) * 2/(1+sqrt(1+4 ic)). Slope factor n and UT cancel in g_m*R_B.
    Limits: strong inversion -> 2(1-1/sqrt(ratio)); weak inversion -> ln(ratio).
    """
    def x_of(icx: float) -> float:
        return 2 * math.log(math.expm1(math.sqrt(icx)))

    d_x = x_of(ic) - x_of(ic / ratio)  # = I R_B / (n UT)
    return d_x * 2 / (1 + math.sqrt(1 + 4 * ic))


def ekv_veff(ic: float, n_slope: float, t_kelvin: float = T0) -> float:
    """V_GS - V_th of an EKV device at inversion coefficient ic (n*x*UT)."""
    return n_slope * thermal_voltage(t_kelvin) * 2 * math.log(math.expm1(math.sqrt(ic)))


# --- Bandgap (REF:125-197, 227-247) ------------------------------------------------------
def delta_vbe(density_ratio: float, t_kelvin: float = T0) -> float:
    """dV_BE = (kT/q) ln(J2/J1) (REF:140, 151)."""
    return thermal_voltage(t_kelvin) * math.log(density_ratio)


def delta_vbe_tc(density_ratio: float, t_kelvin: float = T0) -> float:
    """d(dV_BE)/dT = dV_BE/T, V/K (REF:159)."""
    return delta_vbe(density_ratio, t_kelvin) / t_kelvin


def vref0(vg0: float = VG0, m: float = M_TEMP, t0: float = T0) -> float:
    """V_ref-0 = V_G0 + (m-1) kT0/q for zero drift at T0 (REF:185)."""
    return vg0 + (m - 1) * thermal_voltage(t0)


def k_bandgap(vbe0: float, density_ratio: float = 8.0, t0: float = T0) -> float:
    """K = (V_ref0 - V_BE0) / ((kT0/q) ln(J2/J1)) (REF:196)."""
    return (vref0(t0=t0) - vbe0) / delta_vbe(density_ratio, t0)


def vref_of_t(t_kelvin: float, vbe0: float, k: float, density_ratio: float = 8.0,
              t0: float = T0) -> float:
    """V_ref(T) from (7.20) with PTAT junction currents (REF:165, 171)."""
    vt = thermal_voltage(t_kelvin)
    return (VG0 + t_kelvin / t0 * (vbe0 - VG0) + (M_TEMP - 1) * vt * math.log(t0 / t_kelvin)
            + k * vt * math.log(density_ratio))


def box_drift_ppm(values: list[float], temps_c: list[float]) -> float:
    """Box-method drift: (max-min) / (mean * (Tmax-Tmin)) in ppm/C."""
    span = max(temps_c) - min(temps_c)
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6
