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
| XA_P1/P2, XA_N1/N2, XA_T | "OpAmp" (REF:87-89) | pMOS pair (+ b, - a, n-well on tail), nMOS mirror load, tail stack on a | pair pfet 0.5/4, load nfet 0.5/10, tail 7 x pfet 0.5/20 |
| XCC, XCCA | Cc (REF:89) | MIM vn-b (Miller) and its twin vn-a, larger by the well balance | 8.625 um square, 154 fF; 9.23 um square, 176 fF |
| CPAR_S15 | - | bench element only: pre-layout estimate of Q15's n-well capacitance (LVS leaves it out) | 33.6 fF |
| XOP/XOPC, XPN/XPNC | wide-swing mirrors (REF:97) | pMOS copies of Q14, cascodes on gate a (own n-wells) | pfet 0.7/20; cascode 2 x pfet 0.5/1 |
| XNR/XNRC, XON/XONC | wide-swing mirrors (REF:97) | nMOS reference and output, cascodes on nref | nfet 0.5/20; cascode 16 x nfet 4/1 |
| XQ8, XQ8A, XQ8C | Q8 (REF:101) | start-up senses (s to vn / b / vn, gates b / a / a) | nfet 0.5/1 |
| XQ9 | Q9 (REF:101) | pulls s to vdd once Q14 conducts | pfet 0.5/20 |
| XKP, XKN | - | inverter s -> k (k = vdd while s is low) | pfet 0.5/1, nfet 0.5/20 |
| XQK | "Q10/11" injector (REF:101) | kick: gate k, pulls a to vss | nfet 0.5/1 |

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
- **Start-up without an always-on device, kicked through an inverter.** The reference's Q8 is
  "always on" (REF:101); here every sense device is off in the running state (a = b to
  millivolts, a - vn and b - vn below Vth), so the start-up draws nothing after start (Q8 leak
  0.01 nA at 125 C, sizing tables). Three senses pull s low in the wrong states we met: b high
  (zero and starved few-nA state), a above b (what a 1 ms ramp leaves at sf, -40 C), a above vn
  (zero state held at full supply). They can only pull s to about vn (0.5 V), and at 1.62 V,
  -40 C |Vtp| + Vtn > vdd: the earlier pMOS injectors on s (QS into vn, QSA pulling a) then saw
  VSG near |Vtp|. Measured, sf/-40 C/1.62 V, zero state held: a fell 10 mV/us (15 nA), s sat at
  vn = 0.51 V, 93 us to start. Now the inverter KP/KN turns s into k = vdd and QK (nMOS, gate k)
  pulls a to vss with the whole supply on its gate; with a below b the amplifier lifts vn itself.
  Same point: 24.6 us (measured with QS still in place); QS was then removed (the worst start-up
  over the 45 points fell from 35.9 to 29.3 us without it).

## Supply rejection (PSRR at 1 kHz): what moved I0, and the balance

The first sizing failed psrr_1k at ss/sf, 1.62 V (32.4 dB at ss/125 C). Traced, ss/125 C/1.62 V:
- The psrr is flat from 1 Hz to 3 kHz: a DC effect. I0 itself moved 1.4 %/V (Q14's drain current
  in a vdd sweep), the output mirrors only copy it.
- Splitting vdd into one source per device group: only the core's supply (Q14, Q15, RB) moves
  I0; Q14's source and RB's top each move it 1.42 uA/V in opposite signs and the 0.2 %
  difference is the whole effect, i.e. the error is a ratio error in the loop, not a device's
  rout (Q14 and Q15 gds/ID 0.003-0.005 /V).
- b - a moved 4 mV/V: the amplifier's input offset. Its pair's drains sit at d1 (the load
  diode, 0.41 V) and vn (0.71 V); the tail follows vdd, so both pair devices' VSD follow vdd, and
  the one at 0.22 V VSD (gds 1.28 nS, against 0.49 nS for the other) turns the supply into an
  offset of (gds2 - gds1)/gm = 4 mV/V; the nMOS mirror (0.11 V from saturation at 125 C, gds/ID
  about 1/V) and the positive-feedback gain (x 2.8) make that 1.4 %/V of I0.
- Fix, by sizing rules: the pair at L = 4 um (gds/gm down) and gm/ID 14 (a wide weak pair at
  gm/ID 20 loaded a and b: PM 36-42 deg), and the load sized at Q12's Veff so that d1 sits near vn
  (L = 10 um; at L = 4 the worst PSRR was 36.9 dB, at 6 um 40.0 dB). Worst 42.5 dB.

At 1 kHz the capacitances decide: a, b and s15 follow vdd (a = vdd - VSG14), so every capacitance
from them to a steady node (vss, vn, k, nref) draws jwC of supply current, while capacitance to
vdd draws nothing. Small-signal, with i_a, i_b, i_s15 drawn from the three nodes and the output
current = gm14 VSG14: the output stays put when

    i_a = i_b + i_s15 * gm15 RB / (1 + gm15 RB)      (alpha = 0.653 from the tables)

Cc (vn-b) draws i_b, so its twin Cca (vn-a) draws i_a; the layout adds Q15's n-well (net s15) to
the substrate, 34 fF of well plus its wiring. The sizing therefore makes Cca = Cc + alpha x the
well's estimated capacitance (Magic's 120 aF/um2 x 5 x Q15's gate area, the ratio the generator
draws), and the schematic benches carry the estimate as a capacitor cpar_s15 (LVS leaves it out;
the extracted netlist has the real one). Checked in simulation, tt 27 C 1.8 V, schematic: Cca
scaled x 0.85 / 1.0 / 1.15 gives 47.4 / 56.8 / 44.5 dB without a well cap; with 50 fF on s15
the optimum moves to x 1.15 (56.1 dB), as the equation says. Post-layout psrr went 39.9 -> 45.9
dB typ with the balance.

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
5. Amplifier: tail I0/8 (7 stacked units on a, 17.3 nA); pair pfet 0.5/4 at gm/ID 14 (L for a
   low supply-to-offset gain, above); load nfet 0.5/10 at Q12's Veff (d1 near vn);
   Cc = gm_pair/(2 pi 150 kHz) = 154 fF; Cca = Cc + alpha x 33.6 fF = 176 fF (PSRR balance).
   Measured crossover about 75 kHz (tt, -40 C, 1.8 V); the phase margin is set by the pole of
   node a (gm14 over about 1.5 pF of gates: Q14, Q15, the copies, the 7-unit tail, Cca), near 55
   kHz at -40 C, and the load mirror's (about 120 kHz), not by Cc: fc 100 kHz gave only +1 deg.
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

`python -m tigmo check cgm_bias` (sizing of commit 0935296; Monte Carlo 300, seed 20261216):

| row | limit | typ (tt, 27 C, 1.8 V) | worst (condition) | margin | pass |
|---|---|---|---|---|---|
| i_bias | <= 2 uA | 736.8 nA | 1.058 uA (ss, 125 C, 1.98 V) | 942 nA | PASS (goal 1.5 uA met) |
| gm_rb | 0.9-1.1 | 1.0248 | corners 1.0171 (ss, 125 C, 1.62 V) .. 1.0332 (ff, -40 C, 1.62 V); MC +3 sigma 1.0742 | 0.026 | PASS (goal +-5 % met at every corner, not at MC +3 sigma) |
| t_startup | <= 50 us | 15.1 us | 28.9 us (ff, -40 C, 1.98 V, zero state held); ramps: 28.8 us (sf, -40 C, 1.62 V, 1 us) | 21.1 us | PASS, 135 of 135 |
| psrr_1k | >= 40 dB | 56.6 dB | 42.5 dB (ss, 125 C, 1.62 V, ibn) | 2.5 dB | PASS, 90 of 90 |
| pm | >= 45 deg | 53.5 deg | 51.3 deg (ss, -40 C, 1.98 V) | 6.3 deg | PASS |
| pf_gain | < 0.75 | 0.6374 | MC +3 sigma 0.6597 | 0.090 | PASS |

Monte Carlo (tt, process + mismatch, 27 C, 1.8 V, n = 300, seed 20261216); histograms
`build/cgm_bias/mc_gm_rb.png`, `mc_i_bias.png`, `mc_pf_gain.png`:

| figure (n = 300) | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| gm14*RB | 1.0239 | 0.0168 (1.6 %) | 0.9736 | 1.0742 | 0.9-1.1: PASS |
| total current | 736.8 nA | 29.4 nA | 648.6 nA | 824.9 nA | <= 2 uA: PASS |
| pf_gain | 0.6379 | 0.0073 | 0.6160 | 0.6597 | < 0.75: PASS |

The measured sigma of gm*RB (1.6 %) is above the sizing's mismatch-only prediction (1.26 %)
because the kit's process Monte Carlo also draws per device in ngspice (above).

Planted faults (tests, on copies of the rendered netlist): Q15 cut to two columns drops gm*RB by
about the hand analysis's 41.4 % (`hand.gm_rb(2)`), and the gm_rb row fails; the kick QK opened
leaves the held zero state stuck (no current), the t_startup row fails "stuck"; a netlist ngspice
cannot run fails every row with the deck's one-line reason.

## Open items

- Margins are thin where the 1.62 V headroom bites: psrr_1k 2.5 dB (ss, 125 C, 1.62 V), and the
  amplifier's two slow poles (node a, the load mirror) hold PM near 51-54 deg whatever Cc is.
  pfet_01v8's 1.0-1.1 V threshold plus Veff14 = 0.47 V at 125 C leaves about 0.3 V under the pair;
  a low-Vt core (pfet_01v8_lvt, not in the gm/ID tables yet, A_VT twice pfet_01v8's) is the
  lever left.
- gm*RB's Monte Carlo +3 sigma (1.074) misses the +-5 % design goal (limit met).
- The well-capacitance estimate (5 x Q15's gate area) is the generator's drawing today; a
  floorplan change that moves it changes the balance (post-layout check shows it).
- Sizing uses only the tt tables; corner headroom is checked by simulation, not by the sizer.

## Layout

`python -m tigmo layout cgm_bias` draws the cell from build/cgm_bias/cgm_bias.spice with the
floorplan in `src/tigmo/blocks/cgm_bias/layout.py` (how it is built: docs/layout.md, "Whole
blocks"); `python -m tigmo check cgm_bias --layout` extracts it and runs this block's benches on
the schematic and on the extracted netlist side by side. Figures below: sizing and floorplan of
commit 81cd9c3.

Floorplan (the router starts every track at the spine columns on the left, so the loop nets
are kept there): bottom, the n-MOS section: Q12 : Q13 as whole two-gate units, two per row, in
common centroid (no routed inner nodes beside vn, a and b); the amplifier's load and the
start-up senses on vn first in the flow of every other n-MOS (cascode-bias stacks, the output
mirror NR / ON, the 16-finger cascodes NRC / ONC, the inverter and the kick), with the RB bank
(7 segments and 2 dummies, tightest pitch) beside it. Middle, left to right: Q15 in an n-well on
its source s15 (one 20 um gate per row), the amplifier's input pair in an n-well on tail, then
Cc and Cca as caps of their own. Top: the vdd n-well (Q14, OP, PN, Q9, KP, the 7-gate tail and
the bias stacks, poured into rows) with the two output cascodes beside it, each in an n-well on
its own source (po, pn).

Sign-off: KLayout sky130A_mr.drc 0 items, Magic drc(full) 0 errors, LVS "Circuits match
uniquely" (pins vdd vss ibn ibp, no property errors), rings and symmetry pass. Bounding box
(-9.45, -0.50) - (125.85, 94.92) um, 135.3 x 95.4 um = 12 910 um2 against the 5 000 um2 goal
(missed): 33 gates of L = 20 um (about 660 um of gate length) and 32 cascode fingers of 4 x 1
um, plus a channel per row, tap stripes, spines and rails (docs/layout.md). Moving the pair to
the far left gave pm 48.3 deg worst but 14 400 um2; narrower rows (80, 90 um) made the cell larger.

Post-layout (extracted C, R on the RB chain; tt 27 C 1.8 V, ss 125 C 1.62 V, ff -40 C 1.98 V,
Monte Carlo 30, seed 20261216; the schematic view carries the n-well estimate, the layout view
the extracted capacitances):

| figure | schematic typ | schematic worst | layout typ | layout worst | limit | pass s/l |
|---|---|---|---|---|---|---|
| i_bias | 736.8 nA | 1.057 uA (ss 125 C 1.62 V) | 735.3 nA | 1.056 uA (same) | <= 2 uA | PASS/PASS |
| gm_rb | 1.0248 | 1.0944 (MC30 +3 sigma) | 1.0249 | 1.0827 (MC30 +3 sigma) | 0.9-1.1 | PASS/PASS |
| t_startup | 15.1 us | 28.9 us (ff -40 C 1.98 V, zero state held) | 17.4 us | 41.6 us (same) | <= 50 us | PASS/PASS |
| psrr_1k | 56.6 dB | 42.5 dB (ss 125 C 1.62 V, ibn) | 48.7 dB | 42.2 dB (same) | >= 40 dB | PASS/PASS |
| pm | 53.5 deg | 52.3 deg (ff -40 C 1.98 V) | 48.9 deg | 47.6 deg (same) | >= 45 deg | PASS/PASS |
| pf_gain | 0.6374 | 0.6678 (MC30 +3 sigma) | 0.6373 | 0.6592 (MC30 +3 sigma) | < 0.75 | PASS/PASS |

The 30-sample Monte Carlo of the short plan puts gm*RB's +3 sigma at 1.094 (schematic), where
300 samples put it at 1.074: a small-sample estimate, kept because the short plan is what CI runs.

Moves above 2 % / 2 dB / 5 deg, each traced by removing the extracted capacitors of one net and
re-running that bench:
* psrr_1k typ -7.9 dB (56.6 -> 48.7 dB, tt): the balance of a, b and s15 (section "Supply
  rejection") is near but not exact in the layout: removing a's capacitors gives 35.4 dB, b's
  37.6 dB, s15's 36.5 dB, vn's 48.2 dB (no effect), all of them 44.6 dB (then Cca's well share
  is unbalanced). The worst corner moves only 0.25 dB (42.5 -> 42.2 dB). Before the balance (Cca
  = Cc, earlier floorplan) the layout gave 39.9 dB typ; s15's n-well and wiring (51 fF to vss)
  was the imbalance.
* t_startup +15 % typ and +44 % worst (28.9 -> 41.6 us, ff -40 C 1.98 V, zero state held): the
  capacitance of vn and b slows the amplifier's recovery after the kick. At that point, without
  vn's capacitors 34.5 us, without b's 31.4 us, without a's 40.96 us, without any 29.0 us.
* pm (-4.7 deg typ, -4.7 deg worst) stays below the 5 deg mark; it was -9 deg with the first
  floorplan (vn 191 fF, b 106 fF; now 170 and 71 fF).
