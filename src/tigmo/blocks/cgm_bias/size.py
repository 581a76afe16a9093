"""Size the constant-gm bias cell from its spec and the gm/ID tables: `python -m tigmo size cgm_bias`.

Every W, L, RB and Cc comes from Targets (design decisions, params.py) and table lookups (tt,
27 C, sky130 nfet_01v8 / pfet_01v8); nothing is typed into the template. Steps:
 1. Q14's area from the mismatch the pair may add to gm*RB (kit A_VT), at L = l_core; its finger
    width is the smallest grid width giving that area.
 2. I0 and RB from the constant-gm loop solved on the tables: both pair devices sit at
    |VDS| = |VGS| (Q14 diode-connected; the amplifier holds Q15's drain at Q14's), Q15 is four
    columns with VSB = 0 (own n-well), so I0*RB = VSG14(I0) - VSG15(I0) and
    gm14*RB = gm14(I0) * (VSG14 - VSG15) / I0. I0 is solved for gm*RB = Targets.gm_rb.
 3. Q12/Q13 and the nMOS reference at Veff = veff_n; copies of Q14 for the pMOS outputs.
 4. Cascodes at gm/ID = gm_id_casc; Vcn and Vcp put the bottom devices vds_margin above Vdsat.
    A gate-tied stack of s units carries about 1/s of one unit's current (long channel), so
    the bias stacks' unit counts come from one unit's table current.
 5. Amplifier: tail stack (gate a) for tail_ratio*I0, pMOS pair at gm_id_pair, nMOS mirror;
    Cc = gm_pair / (2 pi fc) (two-stage Miller estimate; the loop bench measures it).
 6. Start-up devices: Q9 one unit; Q8 from the tables' current in the running state; the
    inverter KP/KN and the kick QK (a to vss) at the shortest L, KN one long unit.
Writes build/cgm_bias/sizing.json (Params + report) and build/cgm_bias/cgm_bias.spice.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

from tigmo import TigmoError
from tigmo.blocks.cgm_bias.netlist import netlist
from tigmo.blocks.cgm_bias.params import MODELS, Cap, Mos, Params, Res, Targets
from tigmo.kit import NWELL_CA, avt, mim_farads, mim_square, xhigh_segment_ohms, xhigh_split
from tigmo.pdk import NFET, PFET, Pdk

BUILD = Path(__file__).resolve().parents[4] / "build" / "cgm_bias"
T0 = 27.0
VDD = 1.8


def _lk(tab, outs, **kw):
    from tigmo.gmid.lookup import lookup
    r = lookup(tab, outs, **kw)
    return {k: float(v[0]) for k, v in r.items()}


def _diode(tab, I, wf, L, temp=T0, vsb=0.0):
    """Operating point of a diode-connected device (|VDS| = |VGS|) carrying I: iterate VDS."""
    vds = 0.9
    for _ in range(6):
        r = _lk(tab, ("vgs", "gm_w", "gds_w", "vdsat", "vth", "gm_id", "cgg_w"),
                temp=temp, L=L, wf=wf, vds=min(max(vds, 0.1), 1.8), vsb=vsb, id_w=I / wf)
        if abs(r["vgs"] - vds) < 1e-4:
            break
        vds = r["vgs"]
    return r


def core(tab_p, I, wf, L, temp=T0, ratio=4):
    """The pair at current I: Q14 one finger wf x L, Q15 `ratio` fingers, both diode-biased."""
    q14 = _diode(tab_p, I, wf, L, temp)
    q15 = _diode(tab_p, I / ratio, wf, L, temp)
    dv = q14["vgs"] - q15["vgs"]
    gm14, gm15 = q14["gm_w"] * wf, ratio * q15["gm_w"] * wf
    rb = dv / I
    return dict(i=I, vsg14=q14["vgs"], vsg15=q15["vgs"], dv=dv, rb=rb, gm14=gm14, gm15=gm15,
                gm_rb=gm14 * rb, pf=gm15 / ((1 + gm15 * rb) * gm14), veff14=q14["vgs"] - q14["vth"],
                vdsat14=q14["vdsat"], gm_id14=q14["gm_id"], cgg14=q14["cgg_w"] * wf, gds14=q14["gds_w"] * wf)


def _solve(f, lo, hi, target, n=60, log=True):
    """x in [lo, hi] with f(x) = target, f monotone (bisection, in log x). An upper bound off
    the tables (e.g. VGS > 1.8 V) is pulled in until it is on them."""
    for _ in range(40):
        try:
            fhi = f(hi) - target
            break
        except TigmoError:
            hi = lo + 0.8 * (hi - lo)
    else:
        raise TigmoError(f"size: no point of [{lo:g}, {hi:g}] is on the gm/ID tables")
    flo = f(lo) - target
    if flo * fhi > 0:
        raise TigmoError(f"size: no solution in [{lo:g}, {hi:g}] (f = {flo + target:.4g} .. {fhi + target:.4g}, "
                         f"target {target:g})")
    for _ in range(n):
        mid = math.sqrt(lo * hi) if log else 0.5 * (lo + hi)
        fm = f(mid) - target
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return math.sqrt(lo * hi) if log else 0.5 * (lo + hi)


def rb_at_temp(tab_p, p: Params, temp: float) -> dict:
    """The loop solved at another temperature with RB as drawn (flat in ngspice, see tigmo.kit):
    I such that VSG14(I) - VSG15(I) = I*RB."""
    wf, L = p.q14.w, p.q14.l
    i = _solve(lambda x: core(tab_p, x, wf, L, temp)["rb"], 5e-9, 2e-6, p.rb.ohms)
    return core(tab_p, i, wf, L, temp)


def _unit_current(tab, vgs, wf, L, vds, temp=T0):
    return _lk(tab, ("id_w",), temp=temp, L=L, wf=wf, vds=vds, vsb=0.0, vgs=vgs)["id_w"] * wf


def _stack_for_vgs(tab, I, wf, L, vgs_target, temp=T0, smax=16):
    """Units s of a gate-tied diode stack whose VGS at current I is nearest vgs_target (a stack
    of s units at I behaves like one unit at s*I)."""
    best = None
    for s in range(1, smax + 1):
        try:
            v = _diode(tab, I * s, wf, L, temp)["vgs"]
        except TigmoError:
            break
        if best is None or abs(v - vgs_target) < abs(best[1] - vgs_target):
            best = (s, v)
    if best is None:
        raise TigmoError(f"size: no diode stack reaches VGS {vgs_target:.3f} V")
    return best


def size(pdk: Pdk, tabs, t: Targets = Targets()) -> tuple[Params, dict]:
    from tigmo.gmid.size import size_for
    tp, tn = tabs[("pfet", "tt")], tabs[("nfet", "tt")]
    wfs = tp.grid.wf
    rep: dict = {"targets": asdict(t)}

    # 1. Q14 area from the pair's mismatch share of gm*RB: sigma(gm*RB) = gm/ID * sigma(dVth),
    #    sigma(dVth) = A_VT sqrt(1/A14 + 1/(4 A14)); gm/ID from a first guess of the core.
    a_p, a_n = avt(pdk, PFET), avt(pdk, NFET)
    guess = _solve(lambda x: core(tp, x, 1.0, t.l_core)["gm_rb"], 5e-9, 2e-6, t.gm_rb)
    gm_id = core(tp, guess, 1.0, t.l_core)["gm_id14"]
    area = (gm_id * a_p * math.sqrt(1 + 1 / 4) / t.sigma_gm_rb) ** 2
    wf = next((w for w in wfs if w * t.l_core >= area), wfs[-1])
    # 2. I0 for the gm*RB target
    i0 = _solve(lambda x: core(tp, x, wf, t.l_core)["gm_rb"], 5e-9, 2e-6, t.gm_rb)
    c = core(tp, i0, wf, t.l_core)
    n, seg = xhigh_split(c["rb"], t.rb_w, t.rb_seg_max)
    rb = Res(w=t.rb_w, l=seg, n=n, ohms=n * xhigh_segment_ohms(t.rb_w, seg))
    q14 = Mos(PFET, wf, t.l_core)
    q15 = Mos(PFET, wf, t.l_core, m=4)
    rep["core"] = dict(c, area14=wf * t.l_core, area_needed=area,
                       sigma_pair=c["gm_id14"] * a_p * math.sqrt(1.25 / (wf * t.l_core)))
    vsg14 = c["vsg14"]
    va = VDD - vsg14

    # 3. nMOS mirror Q12/Q13 (and the output reference, a copy): a stack of s units of wf x
    #    l_core (W/L = wf/(s l)) at Veff = veff_n, with the area its mismatch share needs:
    #    sigma(I15/I14) = gm/ID * A_VT * sqrt(2/A), times the loop's sensitivity (below).
    eps = 0.01
    sens = (_gm_rb_skewed(tp, wf, t.l_core, rb.ohms, eps) / _gm_rb_skewed(tp, wf, t.l_core, rb.ohms, 0.0) - 1) / eps
    q12, dn = _nmos_mirror(tn, i0, va, t, a_n, abs(sens))
    sig_i = dn["gm_id"] * a_n * math.sqrt(2 / q12.area)
    rep["nmos"] = dict(vgs=dn["vgs"], veff=dn["veff"], vdsat=dn["vdsat"], gm_id=dn["gm_id"], s=q12.s,
                       sigma_current=sig_i, sens_gm_rb_per_current=sens, sigma_gm_rb=abs(sens) * sig_i)
    rep["sigma_gm_rb_total"] = math.hypot(rep["core"]["sigma_pair"], abs(sens) * sig_i)

    # 4. self-biased cascodes: the pMOS output cascodes take Q14's gate a, the nMOS ones the
    #    reference's gate nref; the bottom device then sits at |VDS| = VGS(bottom) - VGS(cascode).
    #    The cascode (own n-well / VSB from the tables) is picked wide and weak so that this is
    #    at least Vdsat + vds_margin at 27 C and at 125 C (tt tables).
    opc, rp = _cascode(tp, i0, vsg14, c["vdsat14"], t.vds_margin_p, t, p_side=True)
    nr, dr = _nmos_mirror(tn, i0, 0.6, replace(t, veff_n=t.veff_ref), a_n, 0.0)
    nrc, rn = _cascode(tn, i0, dr["vgs"], dr["vdsat"], t.vds_margin_n, t, p_side=False)
    rep["cascode"] = dict(p=rp, n=rn)
    # 5. amplifier
    u = (t.unit_wf, t.unit_l)
    i_unit_p = _unit_current(tp, vsg14, *u, vds=0.9)
    i_tail_want = t.tail_ratio * i0
    s_tail = max(1, round(i_unit_p / i_tail_want))
    i_tail = i_unit_p / s_tail
    dpair = size_for(tabs, "pfet", "tt", T0, t.l_pair, i_tail / 2, gm_id=t.gm_id_pair, vds=0.5)
    dload = size_for(tabs, "nfet", "tt", T0, t.l_load, i_tail / 2, veff=dn["veff"], vds=dn["vgs"])
    cc_f = dpair.gm / (2 * math.pi * t.fc)
    side = mim_square(cc_f)
    cc = Cap(side, side, mim_farads(side, side))
    # PSRR balance (docs/cgm_bias.md): a, b and s15 all follow vdd, so every capacitance from them
    # to a steady node draws a current at 1 kHz. I0 stays put when i_a = i_b + i_s15 gm15 RB / (1 +
    # gm15 RB) (small-signal loop, RB and the pair). Cc draws i_b from b, so Cca draws the same from a
    # plus alpha times Q15's n-well current (well area estimated from the generator's drawing).
    alpha = c["gm15"] * c["rb"] / (1 + c["gm15"] * c["rb"])
    c_s15 = NWELL_CA * t.well_per_gate * q15.area
    side_a = mim_square(cc.farads + alpha * c_s15)
    cca = Cap(side_a, side_a, mim_farads(side_a, side_a))
    rep["psrr_balance"] = dict(alpha=alpha, c_s15=c_s15, cca=cca.farads)
    vdsat_tail = _lk(tp, ("vdsat",), temp=T0, L=t.unit_l, wf=t.unit_wf, vds=0.3, vsb=0.0, vgs=vsg14)["vdsat"]
    rep["hints"] = dict(a=va, b=va, s15=VDD - c["dv"], vn=dn["vgs"], nref=dr["vgs"],
                        tail=va + dpair.vgs, d1=dload.vgs, s=VDD)
    rep["amp"] = dict(i_tail=i_tail, gm_pair=dpair.gm, vsg_pair=dpair.vgs, vsd_tail=vsg14 - dpair.vgs,
                      vdsat_tail=vdsat_tail, cc=cc.farads, fc_est=dpair.gm / (2 * math.pi * cc.farads))

    # 6. start-up: Q9 one unit (pulls s up with ~i_unit_p once running); Q8 at the shortest
    #    grid L of the unit width whose running-state current (VGS = Va - Vn + 0.1 V margin, at
    #    1.98 V, 125 C) stays below 1 % of Q9's.
    q9 = Mos(PFET, *u)
    va_hi = 1.98 - vsg14
    vgs8 = va_hi - dn["vgs"]
    q8l = next((L for L in sorted(tn.grid.l) if L >= 1.0 and
                _unit_current(tn, max(vgs8 + 0.1, 0.0), t.unit_wf, L, vds=1.0, temp=125.0) < 0.01 * i_unit_p),
               tn.grid.l[-1])
    q8 = Mos(NFET, t.unit_wf, q8l)
    # the kick: s only falls to about vn (0.5 V) in a zero state, too little for a pMOS on s to pull
    # Q14's gate down at -40 C, 1.62 V (|Vtp| + Vtn > vdd). An inverter (kp short, kn one long
    # unit) turns s into k = vdd, and QK pulls a down with the full supply on its gate. Running,
    # s = vdd, so kp is off and k = 0 V: QK is off and the inverter draws leakage only.
    kp = Mos(PFET, t.unit_wf, t.l_kick)
    kn = Mos(NFET, *u)
    qk = Mos(NFET, t.unit_wf, t.l_kick)
    i_kick = _unit_current(tn, 1.62, t.unit_wf, t.l_kick, vds=1.0, temp=-40.0)
    rep["startup"] = dict(q9_current=i_unit_p, q8_vgs_running=vgs8, q8_l=q8l,
                          q8_leak_125=_unit_current(tn, max(vgs8, 0.0), t.unit_wf, q8l, vds=1.0, temp=125.0),
                          kick_current=i_kick)

    p = Params(
        i0=i0, q14=q14, q15=q15, rb=rb, q12=q12, q13=q12,
        tail=Mos(PFET, *u, s=s_tail), pair=Mos(PFET, dpair.wf, dpair.l, m=dpair.m),
        load=Mos(NFET, dload.wf, dload.l, m=dload.m), cc=cc, cca=cca, c_s15=c_s15,
        op=q14, opc=opc, nr=nr, nrc=nrc, q8=q8, q9=q9, kp=kp, kn=kn, qk=qk, models=dict(MODELS))
    # predicted figures at tt over temperature (RB as drawn)
    pred = {}
    for temp in (-40.0, 27.0, 125.0):
        r = rb_at_temp(tp, p, temp)
        k = r["i"] / i0
        total = r["i"] * 5 + k * i_tail
        pred[f"{temp:g}"] = dict(i0=r["i"], gm_rb=r["gm_rb"], pf=r["pf"], veff14=r["veff14"], i_total=total)
    rep["predicted_tt"] = pred
    return p, rep


def _cascode(tab, i0, vgs_bottom, vdsat_bottom, margin, t: Targets, p_side: bool):
    """(Mos, report) of a self-biased cascode at I0: the grid geometry (wf, L from l_casc..4 um,
    m fingers) with the largest worst-case margin VGS(bottom) - VGS(cascode) - Vdsat(bottom) over
    27 and 125 C, among those reaching `margin` the smallest gate area. The bottom device is
    taken at its 27 C bias (its VGS drops with temperature about as fast as the cascode's)."""
    best = None
    for wf in tab.grid.wf:
        for L in (t.l_casc, 2.0, 4.0):
            for m in (1, 2, 4, 8, 16):
                worst = None
                try:
                    for temp in (T0, 125.0):
                        vsb = 0.0 if p_side else max(vgs_bottom - 0.25, 0.0)
                        vc = _lk(tab, ("vgs",), temp=temp, L=L, wf=wf, vds=0.45, vsb=vsb,
                                 id_w=i0 / (m * wf))["vgs"]
                        mg = vgs_bottom - vc - vdsat_bottom
                        worst = mg if worst is None else min(worst, mg)
                except TigmoError:
                    continue
                ok = worst >= margin
                area = wf * L * m
                key = (not ok, area if ok else -worst)
                if best is None or key < best[0]:
                    best = (key, Mos(PFET if p_side else NFET, wf, L, m=m), dict(margin=worst, area=area))
    if best is None:
        raise TigmoError("size: no cascode geometry on the tables")
    return best[1], best[2]


def _nmos_mirror(tn, i0, va, t: Targets, a_n, sens):
    """(Mos, op) of Q12: the smallest stack (wf from the grid, s units of l_core) whose Veff is
    within 25 mV of veff_n and whose area keeps its share of sigma(gm*RB) at sigma_gm_rb."""
    best = None
    for wf in tn.grid.wf:
        for m in (1, 2, 3, 4):
            for s in range(1, 5):
                try:
                    r = _lk(tn, ("vgs", "veff", "vdsat", "gm_id"), temp=T0, L=t.l_core, wf=wf,
                            vds=max(va, 0.1), vsb=0.0, id_w=i0 * s / (m * wf))
                except TigmoError:
                    continue
                area = m * wf * t.l_core * s
                sigma = sens * r["gm_id"] * a_n * math.sqrt(2 / area)
                ok = abs(r["veff"] - t.veff_n) <= 0.025 and sigma <= t.sigma_gm_rb
                key = (not ok, area if ok else abs(r["veff"] - t.veff_n))
                if best is None or key < best[0]:
                    best = (key, Mos(NFET, wf, t.l_core, m=m, s=s), r)
    if best is None:
        raise TigmoError("size: no nMOS mirror unit on the tables")
    return best[1], best[2]


def _gm_rb_skewed(tab_p, wf, L, rb, eps, temp=T0):
    """gm14*RB when the mirror gives Q15 (1 + eps) times Q14's current (RB fixed)."""
    def rb_needed(i):
        q14 = _diode(tab_p, i, wf, L, temp)
        q15 = _diode(tab_p, i * (1 + eps) / 4, wf, L, temp)
        return (q14["vgs"] - q15["vgs"]) / (i * (1 + eps))
    i = _solve(rb_needed, 5e-9, 2e-6, rb)
    return _diode(tab_p, i, wf, L, temp)["gm_w"] * wf * rb


def report_text(p: Params, rep: dict) -> str:
    c, nm, cs, a, st = rep["core"], rep["nmos"], rep["cascode"], rep["amp"], rep["startup"]
    L = ["cgm_bias sizing (gm/ID tables: tt, 27 C; reference 000:87-101)",
         f"  I0 = {p.i0 * 1e9:.1f} nA for gm14*RB = {c['gm_rb']:.4f} (target {rep['targets']['gm_rb']})",
         f"  Q14 {p.q14.w}/{p.q14.l} um (area {c['area14']:.1f} um2 >= {c['area_needed']:.1f} for sigma "
         f"{rep['targets']['sigma_gm_rb'] * 100:.1f} %), Q15 = 4 x Q14; VSG14 {c['vsg14']:.3f} V, "
         f"Veff14 {c['veff14']:.3f} V, gm/ID {c['gm_id14']:.2f} /V",
         f"  RB = {p.rb.ohms / 1e6:.4f} Mohm = {p.rb.n} x xhigh_po {p.rb.w}/{p.rb.l} um "
         f"(I0*RB = {c['dv'] * 1e3:.1f} mV); pf gain gm15/((1+gm15 RB) gm14) = {c['pf']:.3f}",
         f"  Q12/Q13 nfet {p.q12.w}/{p.q12.l}, {p.q12.m} column(s) of {p.q12.s} in series: VGS {nm['vgs']:.3f} V, Veff {nm['veff']:.3f} V, "
         f"gm/ID {nm['gm_id']:.1f}",
         f"  mismatch: sigma(gm*RB) pair {c['sigma_pair'] * 100:.2f} %, nMOS {nm['sigma_gm_rb'] * 100:.2f} % "
         f"(d(gmRB)/gmRB per dI/I = {nm['sens_gm_rb_per_current']:.2f}), total {rep['sigma_gm_rb_total'] * 100:.2f} %",
         f"  cascodes (self-biased): pfet {p.opc.w}/{p.opc.l} x{p.opc.m} at a (bottom margin "
         f"{cs['p']['margin']:.3f} V), nfet {p.nrc.w}/{p.nrc.l} x{p.nrc.m} at nref ({cs['n']['margin']:.3f} V)",
         f"  amplifier: tail {a['i_tail'] * 1e9:.1f} nA ({p.tail.s} units), pair {p.pair.w}/{p.pair.l} x{p.pair.m} "
         f"VSG {a['vsg_pair']:.3f} V, tail VSD {a['vsd_tail']:.3f} V (Vdsat {a['vdsat_tail']:.3f}); "
         f"Cc {a['cc'] * 1e15:.0f} fF ({p.cc.w} um square), fc est {a['fc_est'] / 1e3:.0f} kHz",
         f"  PSRR balance: Q15 well {p.c_s15 * 1e15:.1f} fF (estimate), alpha {rep['psrr_balance']['alpha']:.3f}, "
         f"Cca {p.cca.farads * 1e15:.0f} fF ({p.cca.w} um square)",
         f"  start-up: Q9 {p.q9.w}/{p.q9.l} ({st['q9_current'] * 1e9:.0f} nA), Q8 {p.q8.w}/{p.q8.l} "
         f"(running VGS {st['q8_vgs_running']:.3f} V at 1.98 V, leak {st['q8_leak_125'] * 1e9:.3f} nA at 125 C), "
         f"kick QK {p.qk.w}/{p.qk.l} ({st['kick_current'] * 1e6:.1f} uA at VGS 1.62 V, -40 C)",
         "  predicted (tables, tt, RB as drawn):"]
    for temp, r in rep["predicted_tt"].items():
        L.append(f"    {temp:>4s} C: I0 {r['i0'] * 1e9:6.1f} nA, gm*RB {r['gm_rb']:.4f}, pf {r['pf']:.3f}, "
                 f"Veff14 {r['veff14']:.3f} V, total {r['i_total'] * 1e6:.3f} uA")
    return "\n".join(L)


def write(p: Params, rep: dict, outdir: Path = BUILD) -> Path:
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "sizing.json").write_text(json.dumps({"params": json.loads(p.to_json()), "report": rep},
                                                   indent=1, default=float))
    path = outdir / "cgm_bias.spice"
    path.write_text(netlist(p))
    return path


def load_params(outdir: Path = BUILD) -> Params:
    f = outdir / "sizing.json"
    if not f.is_file():
        raise TigmoError(f"cgm_bias: no sizing at {f} (run: python -m tigmo size cgm_bias)")
    return Params.from_json(json.dumps(json.loads(f.read_text())["params"]))


def main(args) -> None:
    from tigmo.gmid.lookup import tables
    from tigmo.pdk import from_env
    from tigmo.spec import load_spec
    load_spec("cgm_bias")  # a malformed spec stops here
    pdk = from_env()
    print("cgm_bias: loading gm/ID tables (nfet, pfet at tt; built if missing)", file=sys.stderr, flush=True)
    tabs = tables([("nfet", "tt"), ("pfet", "tt")], pdk,
                  progress=lambda s: print(s, file=sys.stderr, flush=True))
    p, rep = size(pdk, tabs)
    path = write(p, rep)
    print(report_text(p, rep))
    print(f"cgm_bias: netlist {path}, sizing {path.parent / 'sizing.json'}")
