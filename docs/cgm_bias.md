# Improved constant-gm bias cell (`cgm_bias`)

REF = `../shared/references/000_370b8aab0389cf4f.txt`. Spec: `specs/cgm_bias.toml` (frozen).
Code: `src/tigmo/blocks/cgm_bias/` (`size.py` sizes from the gm/ID tables, `cgm_bias.spice.j2`
is the netlist, `benches/` the ngspice decks, `check.py` runs them and the spec check).
Every figure below was measured with ngspice 45 and the sky130A `combined` models on this machine
(`python -m tigmo check cgm_bias --mc 30` for the corners, `--short --mc 300` for the Monte Carlo),
at the corner, temperature and supply stated.

## The circuit (REF:87-101)

The reference's improved circuit makes the constant-gm pair pMOS, puts Q15 in its own n-well
with body tied to source against the body effect (REF:87), holds the two drains equal with an
amplifier (REF:87), which with Q12/Q13 forms a negative-feedback loop that may need Cc (REF:89),
adds wide-swing cascode mirrors (REF:97) and a Q8/Q9 start-up (REF:101); "gm14 = 1/RB" (REF:99).

```
 vdd ──┬──────────────┬─────RB─────┐            (pMOS copies of Q14 on gate a:
       │              │            s15 (n-well of Q15)      OP -> OPC -> ibp,
      Q14 (diode)    Q15 = 4 x Q14 │                        PN -> PNC -> nref: NR/NRC diode,
       a ─────────────┴─gate       │                        ON/ONC -> ibn)
       │                  b ───────┘
      Q12 ── vn ──────── Q13            amplifier: + b, - a, output vn; Cc vn-b and vn-a
       │                  │
 vss ──┴──────────────────┘
```

| device | reference | what it is | size (tt sizing below) |
|---|---|---|---|
| XQ14 | Q14 (REF:99) | pMOS, diode-connected, the **figure device**: gm14*RB | pfet 0.7/20 |
| XQ15_1..4 | Q15 (REF:87) | 4 columns of Q14, n-well = source s15 | 4 x pfet 0.7/20 |
| XRB_1..7 | RB (REF:41-65, 99) | res_xhigh_po in Q15's source | 7 x 0.5/39.575 um, 1.2843 Mohm |
| XQ12, XQ13 | Q12/Q13 (REF:89) | nMOS mirror under the pair, gates = amplifier output vn | 4 columns x 2 in series of nfet 0.7/20 |
| XA_P1/P2, XA_N1/N2, XA_T | "OpAmp" (REF:87-89) | pMOS pair (+ b, - a, n-well on tail), nMOS mirror load, tail stack on a | pair pfet 4/1, load nfet 0.5/2, tail 7 x pfet 0.5/20 |
| XCC, XCCA | Cc (REF:89) | MIM vn-b (Miller) and its twin vn-a | 2 x 9.42 x 9.42 um, 183 fF |
| XOP/XOPC, XPN/XPNC | wide-swing mirrors (REF:97) | pMOS copies of Q14, cascodes on gate a (own n-wells) | pfet 0.7/20; cascode 2 x pfet 0.5/1 |
| XNR/XNRC, XON/XONC | wide-swing mirrors (REF:97) | nMOS reference and output, cascodes on nref | nfet 0.5/20; cascode 16 x nfet 4/1 |
| XQ8, XQ8A, XQ8C | Q8 (REF:101) | start-up senses (s to vn / b / vn, gates b / a / a) | nfet 0.5/1 |
| XQ9 | Q9 (REF:101) | pulls s to vdd once Q14 conducts | pfet 0.5/20 |
| XQS, XQSA | "Q10/11" injectors (REF:101) | gate s: push current into vn / pull a down | pfet 0.5/8 |

Deviations from the reference, each for a measured reason:
- **Q14 diode-connected, amplifier driving the nMOS gates.** With the kit's pfet_01v8, VSG of
  Q14 is 1.27-1.37 V (|Vth| about 1.0-1.1 V at L = 20 um); the drains sit at vdd - VSG14 = 0.25-0.33
  V at 1.62 V (sf/-40 C, ss/125 C, measured). Only a pMOS-input amplifier takes that common mode,
  and its output (an nMOS mirror) can only drive the nMOS gates.
- **Twin Cc.** One Cc from vn to b injects C dv/dt of the supply into Q15's drain only: PSRR 30 dB
  (tt, 27 C, 1.8 V), 40.5 dB with no Cc at all. A second, equal cap from vn to a pushes the same
  current into Q14; the loop then moves the nMOS currents and keeps the pMOS pair's ratio (47.6
  dB in the same design). Phase margin did not change (64.9 vs 64.7 deg).
- **Self-biased wide-swing cascodes.** A separate Vcp generator could not stay saturated at 1.62
  V (vdd - Vcp = 1.47 V needed); the pMOS cascodes take Q14's gate a (their VSG is below Q14's,
  which leaves the copies their VSD), the nMOS cascodes nref. No bias branch, no bias start-up.
- **Start-up without an always-on device.** The reference's Q8 is "always on" (REF:101); here
  every sense device is off in the running state (a = b to millivolts, a - vn and b - vn below
  Vth), so the start-up draws nothing after start (Q8 leak 0.01 nA at 125 C, sizing tables). Three
  senses cover the wrong states we met: b high (zero and starved few-nA state), a above b (what a
  1 ms ramp leaves at sf, -40 C), a above vn (zero state held at full supply). QSA pulls a down
  directly because at 1.62 V, -40 C, |Vtp| + Vtn > vdd: QS alone could not lift vn past the nMOS
  threshold (the held zero state stayed stuck at ss/sf, -40 C, 1.62 V without it).

## Hand analysis first, then the tables

Square law (REF:43-65, `tigmo.hand.gm_rb`): gm*RB = 2(1 - 1/sqrt(n)) = 1 at n = 4; 0.586 at n = 2
(-41.4 %). EKV (`gm_rb_ekv`): 1.057 at IC = 3, 0.955 at IC = 10, falling to 0.93 at high IC.
Positive-feedback gain gm15/((1 + gm15 RB) gm14) = 2/3 in strong inversion (milestone 1).

What the kit's devices do instead (`size.core`, tt tables, L = 20 um, pfet):

| Veff14 (27 C) | 0.25 | 0.30 | 0.34 | 0.43 | 0.55 |
|---|---|---|---|---|---|
| gm14*RB | 1.05 | 1.03 (wf 4) | 1.025 (wf 0.7) | 1.01 | 1.00 |

gm*RB approaches 1 from above and never dips below it, where EKV predicts 0.95 at IC 10: in the
BSIM4 card the transition from weak to strong inversion is slower than EKV's interpolation (gm/ID
at Veff 0.34 V is 5.5 /V, where 2/Veff = 5.9 /V) and mobility degradation lowers gm at high Veff
without the undershoot. The simulated operating point agrees with the tables to 0.03 % (gm*RB
1.0250 predicted, 1.0248 measured, tt, 27 C, 1.8 V), and the Q15 fault agrees with the hand value
(below). The reference's Veff = 0.2-0.25 V (REF:91) would give gm*RB = 1.05-1.08 here; with the
Monte Carlo spread (sigma 1.5-2 %) that would push the +3 sigma edge past 1.1. So the sizing aims
at gm*RB = 1.025, Veff14 = 0.34 V at 27 C (0.47 V at 125 C), and pays for it in headroom at 1.62 V.

## Sizing (`python -m tigmo size cgm_bias`, tables tt, 27 C)

1. Q14's area from the mismatch share the pair may add to gm*RB (sigma 1 %, kit A_VT 5.856 mV um):
   sigma = gm/ID * A_VT * sqrt(1/A + 1/4A) -> A >= 13.1 um^2: wf 0.7 x L 20.
2. I0 solved on the tables for gm14*RB = 1.025 with both devices at |VDS| = |VGS| and VSB = 0:
   I0 = 145.0 nA, VSG14 1.296 V, I0*RB = 186.2 mV, RB = 1.2843 Mohm (7 segments).
3. Q12/Q13 at Veff 0.12-0.14 V (headroom under a at 1.62 V) with the area that keeps their share
   of sigma(gm*RB) at 1 % (loop sensitivity d(gmRB)/gmRB per dI/I = -1.43, from the tables):
   4 columns of 2 x nfet 0.7/20. Predicted total sigma(gm*RB) from mismatch 1.26 %.
4. Cascodes picked wide and weak for >= 50 mV of VDS margin at 27 and 125 C.
5. Amplifier: tail I0/8 (7 stacked units on a, 17.3 nA), Cc = gm_pair/(2 pi 150 kHz) = 183 fF;
   the measured crossover is 77 kHz (tt, 27 C, 1.8 V).
6. Predicted (tables, tt): I0 108 / 145 / 198 nA and total 0.55 / 0.74 / 1.02 uA at -40 / 27 /
   125 C; gm*RB 1.028 / 1.025 / 1.022.

**RB is flat over temperature in these simulations.** The xhigh_po card declares tc1 = -2.47e-3/K,
but ngspice does not apply tc1/tc2 to a resistor whose value is an expression (google/skywater-pdk
issue 169); measured: the same RB at -40, 27 and 125 C. On silicon RB would fall 24 % at 125 C and
the current would rise by roughly 1/0.76^2 more than simulated (estimate, not measured).

## Benches (one ngspice process per bench and corner, supply; `check.py`)

- `cgm_bias_tb-dc`: op at each point. gm_rb = gm(Q14) * RB with RB = V(vdd, s15)/sum |Id(Q15)|;
  i_bias = vdd current + the ibn sink current (as if its load were fed from vdd). Loads: ibn sinks
  from an ideal 1.0 V source, ibp sources into 0.6 V (a sink's load returns high, a source's low).
- `cgm_bias_tb-loop`: Tian probe (the shared `tigmo.bench.tian_control`) at the amplifier's
  output: the drains of XA_P2/XA_N2 move to vna, everything else (gates, both Cc) stays on vn.
  pf_gain from the op as the spec row says; `cgm_bias_tb-pfloop` breaks Q15's gates instead and
  reads -T at 1 Hz: 0.6373 vs 0.6375 from the op (tt, 27 C, 1.8 V).
- `cgm_bias_tb-psrr`: 1 V ac on vdd, psrr = -20 log10 |(dI/I)/(dVdd/Vdd)| at 1 kHz, ibn and ibp.
- `cgm_bias_tb-startup`: vdd ramps 0 -> V in 1 us and 1 ms (uic); time from vdd = 1.62 V until
  both outputs stay within 1 % of their value at the end of a 100 us window; an end value off the
  dc bench's by > 1 % is a failure ("stuck or not settled"). Gear integration: the trapezoidal rule
  rang on the source currents (+-7 % at 20 ns steps, none at 1 ns or with Gear).
- `cgm_bias_tb-hold` ("no stuck zero state"): the zero-current state set up at full supply with
  `.ic` (pMOS gates at vdd, nMOS gates at 0) must be left; reported like a start-up time.
- `cgm_bias_tb-mc`: `.lib mc` with MC_MM_SWITCH = 1 (process and mismatch), `setseed 20261216`,
  `reset` before each op. The kit's process MC draws per instance in ngspice: process alone gave
  sigma(gm*RB) = 1.14 %, mismatch alone (tt_mm) 1.42 %, both 2.1 % (n = 30, an earlier sizing).
- Simulator aids, each for a failure seen: `.nodeset` from the sizing's predicted op, shifted with
  vdd, one op deck per supply (from a zero or a 1.8 V guess Newton found a non-physical solution
  with Q15's source at -1.5 V: the xhigh_po body equation has no junction to clamp it); nfet
  0.42/20 is avoided (its ss model returns NaN at VDS near 0).

## Measured (schematic, 45 corner points: tt ss ff sf fs x -40/27/125 C x 1.62/1.8/1.98 V)

| row | limit | typ (tt, 27 C, 1.8 V) | worst (condition) | margin | pass |
|---|---|---|---|---|---|
| i_bias | <= 2 uA | 736.7 nA | 1.058 uA (ss, 125 C, 1.98 V) | 942 nA | PASS (goal 1.5 uA met) |
| gm_rb | 0.9-1.1 | 1.0248 | corners 1.0167 (ss, 125 C, 1.62 V) .. 1.0331 (ff, -40 C, 1.98 V); MC +3 sigma 1.081 | 0.019 | PASS (goal +-5 % met at every corner) |
| t_startup (ramps) | <= 50 us | 29.8 us (1 us ramp) | 54.2 us (sf, -40 C, 1.62 V, 1 us) | -4.2 us | FAIL at 1 of 90 |
| t_startup (held zero state) | <= 50 us | 34.7 us | not settled in 100 us (sf, -40 C, 1.62 V); 52-94 us at 6 more 1.62 V points | - | FAIL at 7 of 45 |
| psrr_1k | >= 40 dB | 55.6 dB | 32.4 dB (ss, 125 C, 1.62 V, ibn) | -7.6 dB | FAIL at 7 of 90 (ss/sf at 1.62 V) |
| pm | >= 45 deg | 55.8 deg (fc 77 kHz) | 54.7 deg (fs, 125 C, 1.98 V) | 9.7 deg | PASS |
| pf_gain | < 0.75 | 0.6375 | 0.6454 (ss, 125 C, 1.62 V); MC +3 sigma 0.659 | 0.091 | PASS |

Monte Carlo (tt, process + mismatch, 27 C, 1.8 V, seed 20261216): see the 300-sample figures
below; histograms `build/cgm_bias/mc_gm_rb.png`, `mc_i_bias.png`, `mc_pf_gain.png`.

| figure (n = 300) | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| gm14*RB | 1.0259 | 0.0195 (1.9 %) | 0.9675 | 1.0844 | 0.9-1.1: PASS |
| total current | 738.5 nA | 33.5 nA | 637.9 nA | 839.0 nA | <= 2 uA: PASS |
| pf_gain | 0.6370 | 0.0083 | 0.6122 | 0.6618 | < 0.75: PASS |

The measured sigma of gm*RB (1.9 %) is above the sizing's mismatch-only prediction (1.26 %)
because the kit's process Monte Carlo also draws per device in ngspice (above).

Planted faults (tests, on copies of the rendered netlist): Q15 cut to two columns drops gm*RB by
about the hand analysis's 41.4 % (`hand.gm_rb(2)`), and the gm_rb row fails; the injector opened
leaves the held zero state stuck (no current), the t_startup row fails "stuck"; a netlist ngspice
cannot run fails every row with the deck's one-line reason.

## Open items

- **PSRR at 1.62 V with slow nMOS** (ss/sf, 27 and 125 C: 32-40 dB). At ss, 125 C, 1.62 V the core
  current itself moves: a follows vdd to 0.9955 (4.5 mV/V of VSG14 change, 1.8 %/V of current) and
  b lags a by 24 mV/V at 1 kHz, with Q12/Q13 0.11 V and the amplifier's output device 0.09 V from
  saturation. Root: pfet_01v8's 1.0-1.1 V threshold plus Veff14 = 0.47 V at 125 C leaves 0.3 V
  under the pair at 1.62 V. A low-Vt pMOS pair (pfet_01v8_lvt, not in the gm/ID tables, A_VT
  10.9 mV um, twice pfet_01v8's) is the likely fix; a quick swap of the core only did not fix it
  because the self-biased cascodes then lost their margins.
- **Start-up at 1.62 V, -40 C**: 54 us after a 1 us ramp (sf), and 52-94 us (one not settled in
  the 100 us window) from a held zero state. The kick overshoots and the amplifier (17 nA tail)
  slews vn back through Q12/Q13's gate capacitance.
- Sizing uses only the tt tables; corner headroom is checked by simulation, not by the sizer.

## Layout (section written by the layout session; the rest of this file is the block's)

`python -m tigmo layout cgm_bias` draws the cell from build/cgm_bias/cgm_bias.spice with the
floorplan in `src/tigmo/blocks/cgm_bias/layout.py` (how it is built: docs/layout.md, "Whole
blocks"); `python -m tigmo check cgm_bias --layout` extracts it and runs this block's benches on
the schematic and on the extracted netlist side by side. Figures below: sizing of 16 Dec 03:27
(commit a92ee3a); the sizing was still moving, the floorplan follows it without edits.

Floorplan, bottom to top: the n-MOS section (Q12 : Q13, four two-gate columns each, split into
single gates 8 + 8 in a 4 x 4 common centroid; every other n-MOS, the cascode-bias stacks of
nine 20 um gates, the output mirror NR / ON, the 16-finger cascodes NRC / ONC, the amplifier's
load and the start-up switches, poured into rows of up to 105 um), with the RB bank beside it
(7 segments and 2 dummies, Cc and Cca over the bodies on a met1 substrate shield); Q15 in an
n-well on its source s15 and the amplifier's input pair in an n-well on tail; the vdd n-well
(Q14, OP, PN, Q9, QS, the 7-gate tail and the bias stacks poured into rows) with the two
output cascodes beside it, each in an n-well on its own source (po, pn).

Sign-off: KLayout sky130A_mr.drc 0 items, Magic drc(full) 0 errors, LVS "Circuits match
uniquely" (pins vdd vss ibn ibp matched, no property errors), rings and symmetry pass.
Bounding box (-8.65, -0.50) - (136.58, 84.93) um, 145.2 x 85.4 um = 12 405 um2 against the
5 000 um2 goal: the sizing has 33 gates of L = 20 um (660 um of gate length at W = 0.5-0.7
um, a row pitch of about 5 um per 100 um of them) and 32 cascode fingers of 4 x 1 um, and the
flow adds a channel per row, a tap stripe every other row, spines and rails (docs/layout.md).

Extraction: 343 capacitors (1.08 pF), 156 wiring resistors on the RB chain's six inner nets
(s15 is a MOS body, so its n-well is not meshed), 28 dummies. Plan: tt 27 C 1.8 V, ss 125 C
1.62 V, ff -40 C 1.98 V, 30-run Monte Carlo, the block's Newton hints on both views; 3.5 min.

| figure | schematic typ | schematic worst | layout typ | layout worst |
|---|---|---|---|---|
| i_bias | 736.6 nA | 1.0565 uA (ss 125 C 1.62 V) | 735.6 nA | 1.0555 uA |
| gm_rb | 1.0247 | 1.0680 (MC +3 sigma) | 1.0248 | 1.0765 (MC +3 sigma) |
| t_startup | 30.7 us | 83.8 us, FAIL (ff -40 C, zero state held) | 43.8 us | stuck, FAIL (same point) |
| psrr_1k | 57.1 dB | 32.4 dB, FAIL (ss 125 C, ibn) | 38.9 dB | 32.9 dB, FAIL (same point) |
| pm | 55.2 deg | 55.2 deg | 47.3 deg | 47.3 deg |
| pf_gain | 0.6375 | 0.6573 (MC +3 sigma) | 0.6374 | 0.6621 (MC +3 sigma) |

The schematic itself fails t_startup and psrr_1k at one short corner each with this sizing;
the layout keeps those failures and adds the moves below, each traced by removing one kind of
parasitic from the extracted netlist and re-running that bench at tt 27 C 1.8 V:
* psrr_1k -18 dB typ (57.1 -> 38.9 dB): the cell's rejection rests on vdd entering a and b
  alike (the twin Miller caps); the layout adds far more capacitance from vdd into a than into
  b. a carries the gates of thirteen 20 um PMOS in the vdd well (Q14, OP, PN, Q9, the tail and
  bias stacks: gate bars and poly over the well) and long wiring: 66 fF to vdd, against 10 fF
  from b. Without any extracted capacitor the layout gives 63.7 dB; without b's 57 fF alone
  51.6 / 54.9 dB (ibn / ibp), without s15's 56.2 / 54.1 dB; without a's it drops to 32 dB (a's
  capacitance to vss partly balances). This is for the sizing to absorb: Cc / Cca (or a small
  vdd-to-b cap) set with the extracted a and b capacitances, which
  build/cgm_bias/layout/pex/cgm_bias.pex.sim.spice lists.
* t_startup +43 % typ (30.7 -> 43.8 us at the 1 us ramp): the amplifier output vn (217 fF,
  100 fF of it to vss: the drains of the pair and its load, both Miller caps' top-plate straps
  and a spine through three bands) and b. Without vn's capacitors 32.9 us, without b's 34.1 us,
  without any 30.8 us.
* pm -7.9 deg (55.2 -> 47.3 deg): the same two nodes. Without b's capacitors 52.6 deg, without
  vn's 49.3 deg, without any 55.0 deg. 2.3 deg of margin remain at tt.
* i_bias, gm_rb and pf_gain stay within 0.2 % at the nominal point; the Monte Carlo sigma of
  gm_rb is 0.0178 (layout) against 0.0151 (schematic) over 30 samples, the +3 sigma bound
  1.0765 against 1.0680 (0.8 %).
