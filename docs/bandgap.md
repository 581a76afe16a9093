# Bandgap: n-well CMOS reference with a Vref/R current output (issue 5)

REF = `../shared/references/000_370b8aab0389cf4f.txt`. Spec: `specs/bandgap.toml` (frozen).
Code: `src/tigmo/blocks/bandgap/` — `size.py` (sizing), `bandgap.spice.j2` (netlist),
`benches/bandgap_tb-{dc,loop,psrr,startup,mc}.spice.j2`, `check.py` (benches and spec check),
`conditions.py` (temperature points, checked operating points), `devices.py` (kit-card formulas).
Tests: `tests/test_bandgap.py`.

```
python -m tigmo size bandgap            # hand analysis -> R1/R2/R3, gm/ID -> W/L, K trim, CC1 -> build/bandgap/
python -m tigmo check bandgap --short   # tt/27/1.8 + ss/125/1.62 + ff/-40/1.98 + 30 MC; non-zero exit on a miss
python -m tigmo check bandgap           # 5 corners x 3 temps x 3 supplies + 300 MC (make mc300)
```

Every figure below is a simulation of the schematic netlist (ngspice 45, sky130A continuous
models), with corner / temperature / supply stated. "Full run" = `python -m tigmo check bandgap`
(45 corner points, 300 Monte Carlo samples, seed 20261216) on the sizing of this commit.

## 1. Circuit

The core is the n-well bandgap of REF:221-243: Q1 (one `pnp_05v5_W3p40L3p40`) under R1 and
Q2 (eight units, eight instances: a `mult` on the instance is ignored by the model) under R2 and
R3, both branches fed from `vref`. The op-amp A1 forces its inputs e1 and x equal, so
V(R2) = V_EB1 - V_EB2 = dV_EB (REF:233); R1 = R3 carry the same current, so V(R1) = V(R3) =
(R3/R2) dV_EB and (REF:229, 237-241)

    Vref = V_EB1 + (R3/R2) dV_EB,   K = R3/R2.

The current output follows REF:245-247: A2 forces V(r) = Vref across RR through MR; MO is a
copy of MR (M = 1), so iref = M Vref / RR into the `iref` pin.

```
 vdd ──┬──────────┬────────────┬──────────────┬───────────┬───────────┐
      MP1(pb)    MPB(pb)      MS1(gate vss)  A1 loads    MR(pr)      MO(pr)
       │          │RB          │s──MSD, MS2   (mirror)     │r          └── iref
 vref ─┴──┐       nb──MNB      MS3: s -> pulls pb          RR──vss
      R1  R3       (tails A1, A2 and MS2 mirror MNB)       A2: in+ r, in- vref, out pr
      e1  x──R2──e2                                        CC2 pr-r (Miller)
      Q1  Q2 x8                                            CC1 pb-vdd
      A1: in+ x, in- e1, out pb
```

| instance | role | device, W x L (m columns x s in series) | why |
|---|---|---|---|
| Q1, Q2_0..7 | core junctions, 1:8 | pnp_05v5_W3p40L3p40 | issue 5; eight instances |
| R1_0..8, R3_0..8 | R1 = R3 = 1140.5 kohm | xhigh_po 1.91 x 117.425 um, 9 segments each | K ratio, matching (section 3) |
| R2_0 | R2 = 108.8 kohm | xhigh_po 1.91 x 100.84 um | same width as R1/R3 |
| MP1 | feeds vref (both branches) | pfet_01v8_lvt 4 x 20 um, m = 14 | gm/ID 12: saturated with 0.38 V at 1.62 V; its gate is A1's compensation capacitance |
| MA1P/MA1N | A1 pair (in+ x, in- e1) | nfet_01v8_lvt 4 x 19.475, m = 8 (623 um2) | offset budget; low Vt: the inputs sit at V_EB (0.47 V at 125 C) |
| MA1LD/MA1LO | A1 mirror load | pfet_01v8_lvt 4 x 15.59, m = 3, s = 2 (374 um2) | gm/ID 8 (as strong as the headroom allows), offset budget |
| MA1T | A1 tail, 0.8 uA | nfet_01v8 0.5 x 8, m = 8 | mirror of MNB |
| CC1 | A1 compensation, pb-vdd | MIM 95.3 x 95.3 um, 18.2 pF | crossover 30 kHz at tt (set by simulation, section 4) |
| MPB, RB, MNB | bias diode, 0.1 uA | lvt 4 x 20 (m 1); xhigh_po 2.0 Mohm; nfet 0.5 x 8 | RB caps the tail current if pb is pulled low (else A1 latches with its loads starved) |
| MS1, MSD, MS3, MS2 | start-up | pfet_01v8 0.5 x 20 x 7 in series (about 60 nA); nfet 0.5 x 4 (MSD), m 33 (MS3); 4 x MNB (MS2) | section 5 |
| MA2P/MA2N, MA2LD/LO, MA2T | A2 (in+ r, in- vref) | nfet_01v8 1.5 x 20; lvt 0.5 x 20 (m 2); nfet 0.5 x 8 | 1 mV offset = 0.08 % of iref |
| MR, MO | Vref/RR source and its copy | pfet_01v8_lvt 1.5 x 4, m = 2 | gm/ID 10 |
| RR_0..6 | RR = 2.479 Mohm | xhigh_po 0.69 x 112.275 um, 7 segments | iref = 0.5 uA |
| CC2 | A2 Miller compensation pr-r | MIM 21.7 x 21.7 um, 0.95 pF | crossover 116 kHz at tt |

No ideal element is in the cell (a test checks that every line of the subcircuit is a kit
device instance). The low-Vt PMOS is needed for headroom: at 1.62 V, ss, -40 C a regular
pfet_01v8 needs |VGS| = 1.1 V at 100 nA (measured, W/L = 1/4 to 2), which would put pb at 0.5 V,
below what A1's NMOS pair (and A2's, whose inputs sit at 1.24 V) can drive; pfet_01v8_lvt needs
0.63-0.74 V there.

Two things that looked natural were tried and removed, for reasons measured in simulation:
NMOS cascodes on A1 biased from vref (+18 dB of A1 gain) left a second stable state during a
1 ms supply ramp (vref near 0.6-0.75 V starves the cascodes and A1 stops working), and a nulling
resistor in series with CC2 gave a node with no DC path but one xhigh_po body, which ngspice
drove to a non-physical solution at -40 C.

## 2. Hand analysis first, then simulation

Sizing starts at the branch current I = 0.5 uA (budget: 2 I + tails + bias + output fit under
4 uA at 125 C; hand estimate 3.0 uA at 27 C, 3.65 uA at 125 C). `tigmo.hand.pnp.pnp_veb` at
0.5 uA per unit, tt, 300 K gives V_EB1 = 661.7 mV and dV_EB(1:8) = 54.42 mV (ideal
(kT/q) ln 8 = 53.74 mV, REF:140-141). With REF:185-186, Vref0 = V_G0 + (m-1) kT0/q = 1.2396 V,
and (7.25), REF:195-197, with the simulated dV_EB in place of (kT0/q) ln 8:

    K = (Vref0 - V_EB1) / dV_EB = 10.619      (10.753 with the ideal dV_EB)

R2 = dV_EB / I = 108.8 kohm, R1 = R3 = K R2.

Simulated against hand, tt, 1.8 V (full run, bandgap_tb-dc):

| quantity | hand | simulated in the cell |
|---|---|---|
| V_EB1 at 27 C | 661.7 mV (unit alone, 0.5 uA) | 661.75 mV |
| dV_EB at 27 C | 54.42 mV | 54.47 mV |
| dV_EB at -40 / 125 C | PTAT: 42.3 / 72.2 mV | 42.34 / 72.30 mV |
| V_EB1 slope | about -2 mV/K at constant current (REF:138) | -1.91 mV/K (-40..125 C, PTAT current) |
| box drift with the hand K = 10.620 | 23.1 ppm/C ((7.20), REF:169-171, m = 2.3) | 34.4 ppm/C |
| Vref at 27 C | V_EB1 + K dV_EB | 6 mV above it (below) |

Differences, before any tuning:
* The drift. (7.20) carries the curvature of V_BE as (m - 1)(kT/q) ln(T0/T) with m = 2.3 and
  V_G0 = 1.206 V (REF:129-132). The kit's pnp model has its own saturation-current temperature
  law, and the collector current here is not exactly PTAT (it is dV_EB/R2 with an ideal
  resistor in ngspice, plus the op-amp's drifting offset), so the curvature differs and the
  K that zeroes the slope at 300 K does not centre the box over -40..125 C. `size` therefore
  runs one simulated sweep at tt, 1.8 V and moves K by dK = -(V(125) - V(-40)) / (dVEB(125) -
  dVEB(-40)), since dVref/dK = I R2 (REF:241): K = 10.620 -> 10.480, box drift 34.4 -> 22.5
  ppm/C (tt, 1.8 V). That is the only tuning; the trimmed K is what the netlist carries.
* Vref. With K = 10.480, V_EB1 + K dV_EB = 1.2326 V, the cell gives 1.2388 V (tt, 27 C,
  1.8 V): A1's systematic input offset (x - e1, about 0.5 mV, from its 38 dB of gain and the
  different current densities of MP1 and the loads) is multiplied by about 1 + K.

## 3. Resistor choice

`sky130_fd_pr__res_xhigh_po` for R1, R2, R3 and RR (model card
`libs.tech/combined/continuous/models_resistors.spice`, mismatch in `models_global.spice`):

| | xhigh_po | high_po | generic_po |
|---|---|---|---|
| sheet resistance | 2000 ohm/sq | 325 ohm/sq | about 48 ohm/sq |
| body mismatch, per sqrt(W L) | 4.64 % um | 2.06 % um | 12 % um |
| tc1 on the card | -2.47e-3 /K | +0.51e-3 /K (generic poly body) | |
| tc seen in ngspice 45 | none: 737.38 kohm (w 0.35, l 100) at -40, 27 and 125 C | about +560 ppm/K (same probe) | |

* Sheet resistance decides the area: R1 + R3 + R2 = 2.39 Mohm is 1195 squares of xhigh_po and
  7350 of high_po. At the width chosen here (1.91 um) the three take 4230 um2 in xhigh_po,
  about 6 times that in high_po.
* Matching: for a given resistance and width, sigma(R)/R = A / (W sqrt(R / Rs)), so xhigh_po's
  4.64 % with Rs = 2000 is 0.91 times high_po's 2.06 % with Rs = 325: slightly better per ohm.
  The width comes from the budget of the ratio K: sigma(Vref) from K = K dV_EB sigma(K)/K =
  2 mV asks sigma(K)/K = 0.35 %, which R2 (54 squares) sets: W = 4.64 % sqrt(1/sq2 + 1/sq3) /
  0.35 % = 1.91 um. All three share that width, so a width error (poly CD) cancels in K.
* Temperature coefficient: Vref depends on the ratio R3/R2 only, so the common tempco cancels
  (to second order it bends the PTAT current and with it the curvature that the K trim absorbs).
  iref = Vref/RR does carry RR's tempco. In ngspice the xhigh_po card's tc is not applied
  (the probe above), so the simulated iref is flat (0.503-0.511 uA, full run); on silicon
  xhigh_po's -2470 ppm/K would make iref rise by about 40 % from -40 to 125 C. REF:249: an
  absolute current needs a trimmed and temperature-compensated (or off-chip) R. The spec has
  no row for iref.
* A simulator hazard found on the way: the xhigh_po body's voltage coefficient
  (bp2 < 0) turns the body resistance negative above roughly 700 V per segment, so the circuit
  has non-physical solutions (internal nodes at 1e9 V, mA flowing) and Newton lands on one now
  and then (0-4 of 51 operating points per corner deck, depending on solver options). Every bench checks each operating point
  (vref in 0.5 V..vdd, supply current 0-100 uA, iref 10 nA-10 uA) and re-solves a bad one at
  a temperature 0.05 C away (`conditions.robust_op`); a point that stays bad is a failed row.
  In the full run two of 255 DC points were re-solved (tt 1.62 V at -31.575 instead of
  -31.625 C, fs 1.98 V at 27.05 C); the benches use `.option noopiter` (gmin stepping first),
  which made such points rarest of the options tried.

## 4. Op-amps and compensation

A1 offset budget. The goal Vref +/-1.5 % at 3 sigma gives sigma(Vref) <= 6.2 mV. Taking
2.6 mV for process variation (Monte Carlo with mismatch off), 2.0 mV for K and 1.2 mV for the
pnp mismatch leaves 5.1 mV for the op-amp; an offset at A1's inputs reaches Vref multiplied by
1 + K = 11.6 (REF:241: it adds to dV_EB across R2 and is amplified by R3/R2, and appears once
across R1), so sigma(Vos) <= 0.44 mV (the frozen +/-3 % limit alone would allow 1.02 mV).
Half the variance to the pair, half to the load: with the kit's A_VT (sw_mm_vth0: nfet_01v8_lvt
5.456 mV um, pfet_01v8_lvt 10.89 mV um per device) the pair needs 613 um2 per device, and the
load, whose dVth enters as (gm/ID_load / gm/ID_in) = 8/22 of itself, 323 um2. The gm/ID
points (22 for the pair, 8 for the load, 12 for MP1) give W/L; length is then sqrt(area / (W/L)).

W/L source. The NMOS mirrors (tails, MNB, MS2, MSD/MS3, A2's pair) come from the gm/ID tables
(`tigmo.gmid.size.size_for` / `pick_length`, nfet tt 27 C). The low-Vt devices (A1's pair and
load, MP1, MPB, MR/MO, A2's load) are not in those tables (they hold nfet_01v8 and pfet_01v8):
`size.iv_curve` sweeps the unit device once and reads gm/ID from it the same way. Adding the
low-Vt flavours to `tigmo.gmid` would remove that second path.

Compensation. A1's loop runs pb -> MP1 -> vref -> (x - e1) -> A1. The feedback is the
difference of two dividers, dbeta = (R2 + r_e)/(R3 + R2 + r_e) - r_e/(R1 + r_e) = 0.079, and
the gain pb -> vref is gm(MP1) R_vref = 7.1. The dominant pole is pb; its capacitance is MP1's
gate (Cgs to vdd) plus CC1 to vdd, so pb follows vdd above the pole (PSRR). The parasitic poles
(A1's mirror, e1/x under the pair's gate capacitance) sit near 100 kHz, so the crossover goal is
30 kHz. The hand value of CC1 is refined by two Tian runs at tt (fc = G / (C0 + CC1), solve G
and C0, a third run confirms): 19.5 pF -> 18.2 pF, fc 30.1 kHz, PM 66.5 deg (tt, 27 C, 1.8 V).
A2 uses a Miller capacitor across MR (pr to r), 0.95 pF for a 150 kHz goal; its right-half-plane
zero gm(MR)/CC2 is at 0.83 MHz.

Tian probe. The loop is broken at the op-amp output (A1: pb, A2: pr), between the driving side
(the output devices, the compensation and the start-up pull) and the gates, with `Vtian` in
series and `Itian` into the gate side; `tigmo.bench.tian_control` holds the formula (two AC
runs, T = (Tv Ti - 1)/(Tv + Ti + 2)). The break sees every loop through that node (A1's bias
path through MPB is one). Putting CC2 on the driver side had made a local positive loop outside
the break (phase going positive) — it sits on the gate side.

## 5. Start-up

The zero state (pb at vdd, no current anywhere) is stable, and so is a second balanced state at
a few nA: there the pnp's dV_EB collapses (the diodes leave the exponential law), e1 = x, and A1
holds it. A start-up sensing vref against vdd did not see that state at ff, -40 C during a 1 ms
ramp. The start-up therefore senses current: MS1 (regular PMOS, gate at vss, seven 0.5 x 20 um
in series, about 60 nA at tt 1.8 V) feeds MSD; MS3 = 33 x MSD pulls pb down by about 2 uA while
the bias current in MNB is below I(MS1)/4. Once it is above, MS2 (4 x MNB) takes all of MS1's
current and MS3 is off. After start-up only MS1's current remains (it is in the supply row).

Measured t_startup (vdd from 0 V, uic, time from vdd = 1.62 V until vref stays within 1 % of
its final value): worst 30.2 us (ss, 125 C, 1.62 V, 1 us ramp), typical 22.3 us (tt, 27 C,
1.8 V, 1 us); with the 1 ms ramp the cell is within 1 % before vdd reaches 1.62 V at all 45
points (t_startup = 0, full run).

## 6. Measured results (schematic)

Full run (45 corner points: tt ss ff sf fs x -40/27/125 C x 1.62/1.8/1.98 V; Monte Carlo 300
samples at tt, 27 C, 1.8 V, process and mismatch, seed 20261216): all rows pass.

| row | limit (goal) | typical (tt 27 C 1.8 V) | worst | at | margin |
|---|---|---|---|---|---|
| vref (MC mean -/+ 3 sigma) | 1.2028-1.2772 V (1.2214-1.2586) | 1.23878 V | 1.21755 V (mean - 3 sigma) | tt/27/1.8, n = 300 | 14.8 mV |
| vref at corners | same | 1.23878 V | 1.23131 V / 1.24049 V | sf/-40/1.98 / fs/27/1.62 | 28.5 mV |
| drift (box, -40..125 C) | <= 60 ppm/C (25) | 22.5 ppm/C | 30.5 ppm/C | ss/1.62 V | 29.5 ppm/C |
| i_bandgap (iref into 0.9 V included) | <= 8 uA (4) | 3.04 uA | 3.54 uA | ff/125/1.98 | 4.46 uA |
| t_startup | <= 50 us | 22.3 us | 30.2 us | ss/125/1.62, 1 us ramp | 19.8 us |
| psrr_1k | >= 40 dB (60) | 63.2 dB | 49.7 dB | fs/125/1.62 | 9.7 dB |
| pm (A1 and A2, Tian) | >= 45 deg | 66.5 deg (A1), 66.2 deg (A2) | 63.7 deg | A2, ff/125/1.8 | 18.7 deg |

Monte Carlo, tt 27 C 1.8 V, n = 300: mean 1.23877 V, sigma 7.07 mV, 3 sigma = 1.71 % of the
mean; A1's input offset (x - e1) sigma 0.534 mV (budget 0.441 mV). Histogram:
`build/bandgap/mc_vref.png`; PSRR 10 Hz-10 MHz: `build/bandgap/psrr.png` (both written by `check`).
Line regulation (dVref/dVdd, 1.62-1.98 V): worst 1.14 mV/V at fs, 125 C. iref into 0.9 V:
0.503-0.511 uA over the full run. A1 crossover 19.8 kHz (fs/125/1.62) to 32.4 kHz
(sf/27/1.98); A1 loop gain at DC 38 dB (tt).

Goals beyond the limits, honestly: the supply current (<= 4 uA) and the phase margin are met;
three are not.
* Vref 3 sigma 1.71 % against the 1.5 % goal (the limit is 3 %). The op-amp offset is 21 % over
  its share: the budget counts threshold mismatch only, at the target gm/ID; enlarging A1's pair
  and load by about 1.5 x would close it (area and a lower mirror pole).
* Drift 30.5 ppm/C at ss (1.62-1.98 V) against 25 (22.5-24.6 at the other corners). K is
  trimmed at tt; at ss the op-amp's systematic offset moves with temperature (38 dB of gain, MP1
  and the loads at different current densities).
* PSRR at 1 kHz against 60 dB: 49.7 (fs) to 55.9 dB (sf) at 125 C, 1.62 V; at tt 53.7 dB
  (125 C, 1.62 V), 59.3 dB (27 C, 1.62 V), 60.0-64.2 dB at the other seven points. At 1 kHz
  the rejection is (1 + T(1 kHz)) / (gds(MP1) R_vref): the loop gain at 1 kHz is set by the
  crossover that the phase margin allows, and MP1's gds rises at 125 C and small |VDS|
  (0.38 V). A cascode under MP1 does not fit in vdd - vref = 0.38 V.

## 7. Planted faults (tests/test_bandgap.py)

Both run on a copy of the rendered netlist (the cell's text edited, nothing else).
* R3 (hence K = R3/R2) 20 % high: the box drift row fails at every short corner (the test
  requires > 100 ppm/C; the PTAT term outgrows V_EB's slope); the unaltered netlist passes with
  the same bench.
* A1's PMOS mirror load at 1/25 of its area (W and L / 5, same W/L): drift, supply current,
  start-up, PSRR and phase margin still pass at the short corners, Vref at those corners too
  (no mismatch there); the Monte Carlo 3 sigma of Vref leaves +/-3 % and the vref row fails.
  Only Monte Carlo catches it. (A shrunken input pair was tried first; at 1/25 and 1/400 of
  its area it also changed the start-up or the drift, so it was not a Monte-Carlo-only fault.)

Test time: the whole `tests/test_bandgap.py` (8 unit tests, `check --short`, both faults; the
sizing is reused from build/bandgap when present) took 5 min 40 s on two cores
(`taskset -c 0,1`) while other sessions kept the machine at a load of about 9.6 (5 min 17 s of
CPU, so about 2 min 40 s on two free cores); an earlier version took 2 min 32 s on a quieter
machine. A clean checkout also runs `size` first (about 1.5 min).

## 8. Not done / open

* Layout view of the check (`--layout`) is another block of work (`postlayout.py`).
* The three goals above. The low-Vt gm/ID tables.

## Layout (section written by the layout session; the rest of this file is the block's)

`python -m tigmo layout bandgap` draws the block from build/bandgap/bandgap.spice with the
floorplan in `src/tigmo/blocks/bandgap/layout.py` (how it is built: docs/layout.md, "Whole
blocks"); `python -m tigmo check bandgap --layout` extracts it and runs this block's benches on
the schematic and on the extracted netlist side by side. Figures below: sizing of 16 Dec 03:06.

Floorplan, bottom to top: n-MOS section (A1's low-Vt pair MA1P/MA1N 8+8 in a 4 x 4 common
centroid, A2's pair, the start-up mirror MSD/MS3 poured into rows); the tail mirror MA1T : MNB :
MS2 (8 : 1 : 4, common centroid, MNB in the centre; MA2T beside it) and the 1:8 PNP array with
its 16 dummies; the resistor bank (R1 / R3 / R2 in one common-centroid row of 19 + 2 dummy
segments, RR and RB with dummies; CC1 over the core row's bodies, CC2 over RR's and RB's, a met1
substrate shield between the bodies and the caps); the p-MOS n-well (MP1 : MPB 14 : 1 in a
3 x 5 common centroid with MPB in the centre, A1's load split into single gates 6 + 6 in common
centroid, MA2LD/MA2LO and MR/MO each ABBA, the seven-gate MS1 stack). Edge dummies on every row,
a guard ring round every section.

Sign-off: KLayout sky130A_mr.drc 0 items, Magic drc(full) 0 errors, LVS "Circuits match
uniquely" (38 devices after netgen's parallel/series merging, 19 nets, pins vdd vss vref iref
matched, no property errors), rings and symmetry pass. Bounding box (-11.85, -0.50) -
(127.06, 290.75) um, 138.9 x 291.3 um = 40 460 um2 against the 20 000 um2 goal: CC1 alone is
95 x 95 um (9 090 um2; it sits over the resistor bank, which its 117 um segments make 125 um
tall), and the 20 um gates of MP1, A1's pair and loads and MS1 fill five rows of about 115 um;
docs/layout.md lists the flow's own overheads.

Extraction: 654 capacitors (3.80 pF in all: 1.16 pF between vdd and vss, the n-wells and CC1's
bottom plate over the shield; 0.87 pF between pb and vdd, beside CC1's 18 pF), 402 wiring
resistors on the 31 resistor/emitter nets (one negative capacitor of Magic's dropped), 66
dummies. Plan: tt 27 C 1.8 V, ss 125 C 1.62 V, ff -40 C 1.98 V, 30-run Monte Carlo (seed
20261216); 3 min 7 s on two cores for both views.

| figure | schematic typ | schematic worst | layout typ | layout worst | pass (layout) |
|---|---|---|---|---|---|
| vref | 1.23878 V | 1.21988 V (MC mean-3s) | 1.23847 V | 1.26013 V (MC mean+3s) | PASS |
| drift | - | 30.47 ppm/C (ss, 1.62 V) | - | 27.93 ppm/C (ss, 1.62 V) | PASS |
| i_bandgap | - | 3.542 uA (ff 125 C 1.98 V) | - | 3.543 uA | PASS |
| t_startup | 22.3 us | 30.2 us (ss 125 C 1.62 V) | 27.3 us | 36.4 us | PASS |
| psrr_1k | 63.2 dB | 53.3 dB (ss 125 C 1.62 V) | 58.0 dB | 50.1 dB | PASS |
| pm | 66.5 deg | 65.1 deg (ss 125 C 1.62 V, A2) | 64.8 deg | 59.9 deg (A2) | PASS |

Figures that moved by more than 2 % (2 dB, 5 deg), each traced by removing one kind of
parasitic from the extracted netlist and re-running that bench (tt 27 C 1.8 V unless noted):
* t_startup +22 % (22.3 -> 27.3 us; worst 30.2 -> 36.4 us): wiring capacitance. Without any
  extracted capacitor the layout starts in 22.5 us; without the 136 fF on the start-up node s
  alone (the gates of the 33 MS3 units and the MS1 stack's drain, spread over two rows) in
  26.2 us; the rest is spread over the core's nodes. Still 13.6 us inside the 50 us limit.
* psrr_1k -5.1 dB typ (63.2 -> 58.0 dB), -3.2 dB worst (53.3 -> 50.1 dB): capacitance at A1's
  inputs. Without extracted capacitors 62.6 dB; the rejection at 1 kHz hangs on how equal the
  paths from the vdd-following nodes (pb, da1) into e1 and x are: e1 sees 34.9 fF from pb and
  9.1 fF from da1, x 33.7 fF from da1 and 8.4 fF from pb (each input's own drain strips and gate
  routing beside them). Removing e1's extracted capacitors gives 61.3 dB, vref's 61.4 dB, pb's
  62.3 dB (removing x's or da1's alone makes it worse, 54.2 and 52.7 dB: the terms partly
  cancel). The shield under the caps was checked and is not the path (60.8 dB with it, 60.7
  without, on an earlier floorplan). 10 dB of margin remain at the worst point.
* pm worst -5.2 deg (A2's loop, 65.1 -> 59.9 deg at ss 125 C 1.62 V; at tt 66.2 -> 61.0 deg):
  A2's mirror node da2 (76 fF of wiring on a sub-uA diode MA2LD) lowers its non-dominant pole;
  without da2's extracted capacitors the tt margin is 65.3 deg, without r's (282 fF, CC2's bottom
  plate included) 63.3 deg. A1's loop moves 1.7 deg at most.
* drift worst -8 % (30.47 -> 27.93 ppm/C at ss, 1.62 V): junction leakage at 125 C. The
  extracted transistors carry their drain/source areas and perimeters (ad, as, pd, ps), the
  schematic none; with those four parameters stripped from the extracted netlist the drift is
  30.82 ppm/C. Vref at 125 C moves by +0.6 mV.
* vref worst 1.21988 -> 1.26013 V (3.3 %): the 30-run Monte Carlo, not the layout. The worst
  bound changes side (schematic mean - 3 sigma, layout mean + 3 sigma) because the layout's
  units are separate devices, each with its own mismatch draw, where the schematic has one line
  with m = 14: the same statistics, another random sequence, and the sequence follows the
  netlist's order (two floorplans of the same devices gave sigma 4.78 and 6.51 mV). With 200
  samples (tt, `--corners tt --mc 200`, the floorplan before CC2 moved): schematic mean
  1.23883 V, sigma 7.14 mV, worst 1.21740 V; layout 1.23989 V, 5.96 mV, worst 1.22201 V: 0.4 %
  apart, both inside +/- 3 %. The typical Vref moves by -0.31 mV (0.03 %), which bounds the DC
  effect of the wiring resistance and the leakage at 27 C.
