# Milestone 1: the specification, from hand analysis (2026-12-16)

REF = `../shared/references/000_370b8aab0389cf4f.txt`. Every equation below is implemented in
`src/tigmo/hand/` and printed by `python -m tigmo hand`; every simulated figure here was
measured with ngspice 45 and the sky130A `combined` models on this machine, at the corner,
temperature and supply stated. Outcome: **nine rows of the brief are confirmed unchanged and one
(positive-feedback loop gain) is revised with its reason**; the limits in `specs/*.toml` are now frozen. Design goals beyond the brief
are kept apart as `goal_*` keys and are never pass marks.

## Reproducing the reference (pytest cases marked `hand`, `tests/test_hand.py`)
| case | reference | Tigmo | note |
|---|---|---|---|
| Example 7.1 (a) constant current | 706 mV (REF:25) | 705.8 mV | Veff/sqrt(0.9) |
| Example 7.1 (b) constant swing | 729 mV (REF:26) | 729.2 mV | the reference's expression Veff/(0.9 sqrt 0.9) |
| Example 7.1 (c) constant gain | 742 mV (REF:31) | 741.9 mV | gm ~ mu Cox Veff held against R |
| constant-gm identity | 2(1-sqrt((W/L)13/(W/L)15))/RB (REF:59) | sympy: `2 - 2/sqrt(n)` | n = (W/L)15/(W/L)13; solved from the loop (REF:43-51) |
| n = 4 | gm13 = 1/RB (REF:65) | gm*RB = 1.0000 | |
| n = 2 (the planted fault) | - | gm*RB = 0.586 (-41.4 %) | the 4:2 fault must show this drop |
| dVBE at 10:1, 300 K | 59.5 mV, 0.198 mV/K (REF:151,159) | 59.51 mV, 0.198 mV/K | k = 1.38e-23, q = 1.602e-19 as the text |
| Vref0 = VG0 + (m-1)kT0/q | 1.24 V (REF:185-190) | 1.2396 V | VG0 1.206 V, m 2.3, T0 300 K |
| K for 8:1 (7.25) | (1.24 - VBE0)/(0.0258 ln 8) (REF:196) | 10.42 (simulated VEB0), 10.97 (textbook 0.65 V) | |

A note on Example 7.1 (b): holding I_D*R under the square law alone needs I_D to rise by 1/0.9,
so Veff = 200 mV/sqrt(0.9*0.9) and Vb = 717.2 mV. The reference writes 200 mV/(0.9 sqrt 0.9)
(REF:26), 729 mV. Tigmo reproduces the reference's expression and prints the square-law figure
beside it; we did not find which extra 1/sqrt(0.9) the text intends, and nothing below depends on it.

## Constant-gm bias cell (`specs/cgm_bias.toml`)

**What "gm13" means in our circuit.** In the improved circuit the pMOS pair Q14/Q15 sets the
transconductance: "a constant-transconductance bias is provided by transistors Q12-15, so that
gm14 = 1/RB" (REF:99), with Q15 in its own n-well, body tied to source (REF:87). The nMOS pair
Q12/Q13 only mirrors the current, and the amplifier holds the two drains equal (REF:87-89). The
figure is therefore **gm of Q14 (the narrow device of the 4:1 pair) times RB as drawn**, read
from the device's operating point (`@m...[gm]`) in `cgm_bias_tb-dc`. The brief's row keeps its
name "gm13*RB"; docs/cgm_bias.md maps the numbering.

**Square law vs the device.** The identity holds only in strong inversion. With the EKV
interpolation (`tigmo.hand.gm_rb_ekv`), for n = 4 and the inversion coefficient IC of Q14:

| IC | 0.3 | 1 | 3 | 10 | 30 |
|---|---|---|---|---|---|
| gm*RB | 1.352 | 1.204 | 1.057 | 0.955 | 0.934 |

(weak-inversion limit ln 4 = 1.386, strong-inversion limit 1.000). So gm*RB is within 1 +/- 10 %
for IC between about 2.5 and beyond 100, and within +/- 5 % for IC about 3.5 to 100: the cell must
keep Q14 in moderate-to-strong inversion, which is what Veff = 0.2-0.25 V at 27 C (REF:91) gives.
At high temperature Veff rises (REF:91), IC rises, and gm*RB moves towards 0.93-0.95; at -40 C it
moves the other way. **Limit 1 +/- 10 % confirmed**; goal +/- 5 %.

**Planned operating point.** Unit branch current Ib = 0.2 uA at 27 C; branches: Q14 and Q15
(the core, 2 Ib), amplifier tail (Ib), cascode bias (Ib), nMOS and pMOS output branches (Ib each),
start-up off: about 6 Ib = 1.2 uA total, under the 1.5 uA goal and the 2 uA limit with 25 % left for
the rise of the current with temperature (constant gm with falling mobility needs more current at
125 C). **Limit <= 2 uA confirmed.**

Measured (ngspice op, tt, 1.8 V, diode-connected devices at 0.2 uA, W/L = 1/5):

| T | pfet VSG | pfet Vth | pfet gm | nfet VGS | nfet Vth | nfet gm |
|---|---|---|---|---|---|---|
| -40 C | 1.216 V | 1.080 V | 2.38 uS | 0.671 V | 0.609 V | 3.80 uS |
| 27 C | 1.122 V | 0.971 V | 2.02 uS | 0.632 V | 0.545 V | 3.31 uS |
| 125 C | 0.980 V | 0.811 V | 1.69 uS | 0.582 V | 0.450 V | 2.75 uS |

**RB.** gm14 = 1/RB. At Ib = 0.2 uA and gm/ID about 8-10 /V (moderate inversion at Veff
0.15-0.2 V), gm14 is about 1.6-2.0 uS, so RB is 500-625 kohm. In `res_xhigh_po` (about
2 kohm/sq, width 0.35 um) that is 250-310 squares, 90-110 um of 0.35 um line, folded into
4-6 segments: about 150 um2 of resistor with spacing. The sizer derives RB from the tables.

**Headroom at 1.62 V.** The pfet threshold is the constraint: VSG of a pMOS at 0.2 uA is 1.22 V at
-40 C (tt, measured above), leaving 0.40 V at 1.62 V for the nMOS side of a diode-connected pMOS
branch. The Q15 branch stacks RB drop (I*RB, about 0.1-0.2 V), Q15's VSD and the nMOS Q13: VDD >=
I*RB + VSD,sat15 + VGS13 = 0.2 + 0.1 + 0.67 = 0.97 V, fine. A wide-swing pMOS cascode needs
VSG + Veff at its bias node: 1.22 + 0.15 = 1.37 V < 1.62 V, with 0.25 V left. The amplifier must
take an input common mode near the Q14/Q15 drains (an nMOS gate voltage, 0.58-0.67 V). **Supply
1.62-1.98 V confirmed.**

**Positive-feedback loop gain: the one revised limit.** A current step in Q15 comes back to
Q15's gate through the loop: Q15 is a common-source stage degenerated by RB (REF:81), its
current returns through the mirror (whose own gm cancels) into the diode of the narrow device,
and drives Q15 again. The gain is gm15/((1 + gm15 RB) gm14) (`tigmo.hand.pf_loop_gain`). With
the constant-gm identity, gm15 RB = sqrt(n) gm14 RB, so in strong inversion the gain is
sqrt(n)/(2 sqrt(n) - 1): **2/3 at n = 4, and above 1/2 for every ratio**. With EKV, n = 4:

| IC of Q14 | 0.3 | 1 | 3 | 10 | 30 |
|---|---|---|---|---|---|
| loop gain | 0.452 | 0.513 | 0.585 | 0.650 | 0.675 |

The gain falls under 1/2 only below IC of about 0.8, where gm*RB is above 1.2 and fails its own
row (1 +/- 10 % needs IC >= 2.5). The brief's two rows cannot both be met by this circuit; the
gm row is the purpose of the cell, so it stays, and the positive-feedback limit is **revised from
< 0.5 to < 0.75**: stability needs the gain below 1 (REF:81, "much less than 1.0"); the design
sits at 0.59-0.68 for IC 3-100, and 0.75 still fails a loop whose degeneration has been lost
(e.g. RB shorted gives gm15/gm14 = 2 in strong inversion). The spec row carries this reason.

**Amplifier loop.** Two-stage or single-stage amplifier at Ib tail drives the Q12/Q13 gates
(REF:89); the dominant pole is at the high-impedance amplifier output with Cc. **PM >= 45 deg
confirmed**, measured by a Tian probe (both tests in one deck) in series with the amplifier output.

**Start-up.** The Q8/Q9 start-up (REF:101) injects current from the zero state; the loop's
slowest node charges its gate capacitance (tens of fF to 1 pF with Cc) with about 0.2 uA:
1 pF * 1 V / 0.2 uA = 5 us, a tenth of the 50 us limit. **Limit <= 50 us confirmed.**

**PSRR** of an output current is defined as the normalised sensitivity
-20 log10 |(dI/I)/(dVdd/Vdd)| at 1 kHz. In an ideal constant-gm loop the current does not depend
on the supply at all; what is left is channel-length modulation of the core (which the amplifier
removes by holding the drains equal, REF:87) and the output branch's own conductance. A
cascoded output at 0.2 uA has an output resistance of order 1 Gohm, so 1.8 V of supply moves its
current by about 2 nA, 1 %: 40 dB. The cascodes are what make the row; a plain mirror (10-50
Mohm) would give 20-35 dB. **Limit >= 40 dB confirmed.**

## Bandgap (`specs/bandgap.toml`)

**Planned operating point.** PTAT branch current 1 uA at 27 C per branch into Q1 (one unit) and
Q2 (eight units), measured: VEB1 = 679.9 mV and dVEB(1:8) = 54.39 mV at 300 K, tt (the ideal
(kT/q) ln 8 = 53.74 mV; the difference is the model's emission coefficient and series
resistance). R2 = dVEB/I = 54.4 kohm. K from (7.25) with the simulated VEB0 is 10.42; from the
simulated dVEB instead of (kT0/q) ln 8, 10.29, so R3 = K R2 = 560-567 kohm. Three branches of
1 uA, the op-amp (0.3-0.5 uA) and the Vref/R output (about 0.5 uA into R = 2.5 Mohm and its copy)
sum to about 4.5 uA at 27 C, inside the 8 uA limit; the 4 uA goal asks for 0.7-0.8 uA per branch.
**Limit <= 8 uA confirmed.**

**Vref and drift.** Vref0 = 1.2396 V by (7.23); the ideal (7.20) with PTAT bias and K = 10.42
has a box drift of 8.0 ppm/C over -40..125 C (pure curvature). The simulated VEB slope is
-1.94 mV/K at constant current (REF:138 says about -2 mV/K). Resistor tempco cancels in R3/R2
to first order, but it changes the PTAT current and thus VEB1 by (kT/q) ln of the current
change. **Drift <= 60 ppm/C confirmed** (goal 25 ppm/C at the worst corner).

**Offset budget.** Vref = 1.24 V +/- 3 % at 3 sigma is +/- 37.2 mV, sigma_total <= 12.4 mV. The
op-amp offset appears at Vref multiplied by about 1 + K = 11.4 (it adds to dVEB across R2 and
is amplified by R3/R2). Giving half the variance to the op-amp leaves sigma_os <= 12.4 mV *
sqrt(0.5) / 11.4 = 0.77 mV; the other half covers VEB process spread and R3/R2 mismatch. For the
1.5 % goal, sigma_os <= 0.38 mV. With a Pelgrom A_VT of about 5 mV um for the 1.8 V devices, a
pair sigma of 0.77 mV needs W*L >= (5/0.77)^2 = 42 um2 per input device (170 um2 for the goal),
plus the load mirror's share: the sizer computes it from the kit's mismatch parameters and the
Monte Carlo bench proves it. **Limit 1.24 V +/- 3 % (3 sigma) confirmed.**

**Headroom at 1.62 V.** The op-amp inputs sit at VEB-level nodes: 0.80 V at -40 C, 0.48 V at
125 C (tt, 1 uA, measured by `tigmo hand`'s pnp deck). An nMOS pair needs VGS + VDS,tail, about
0.45 + 0.1 V at 125 C (nfet Vth 0.450 V, tt, measured above), more than the 0.48 V it would get.
A pMOS pair takes inputs up to VDD - VSG - VSD,tail; with a wide pair in weak inversion VSG is a
little under |Vtp| (1.08 V at -40 C, tt), so 1.62 - 1.05 - 0.1 = 0.47 V, less than the 0.80 V
at -40 C. Neither plain pair fits over the whole range at 1.62 V: the op-amp takes its inputs from
taps above the emitters (the R1/R3 tops or a resistive split), or level-shifts them; the block
design records the choice and the DC bench proves the common-mode range at the corners. Vref
itself needs VDD >= Vref + VSD,sat of its pMOS source = 1.24 + 0.15 = 1.39 V. **Supply
1.62-1.98 V confirmed.**

**PSRR >= 40 dB at 1 kHz** (goal 60 dB) needs the op-amp's loop gain at 1 kHz well above 100:
with a crossover of 100 kHz or more and a single dominant pole, the gain at 1 kHz is about 100
(40 dB) plus the cascoded current sources' own rejection. **Confirmed.**

**PM >= 45 deg** and **start-up <= 50 us**: as for the bias cell; the bandgap's zero-current state
is a real equilibrium, so a start-up that injects current until the PTAT branch conducts is
required (REF:101 shows the principle).

## How each figure is measured
The `measure` key of each row in `specs/*.toml` names the bench and the node; the benches are
`<block>_tb-dc` (temperature sweep), `-loop` (Tian probe), `-psrr` (AC), `-startup` (transient with
`uic`), `-mc` (Monte Carlo). Every row holds over corners tt, ss, ff, sf, fs, -40/27/125 C and
1.62/1.8/1.98 V; Vref's limit is the Monte Carlo mean +/- 3 sigma at 27 C, 1.8 V, and the value at
each corner.
