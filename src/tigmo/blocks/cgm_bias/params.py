"""Generator parameters of the constant-gm bias cell: frozen, typed, one description per field.

`Targets` are the design decisions `size` starts from (inversion levels, current, margins);
`Params` is what `size` derives from them and the gm/ID tables and what the netlist template
consumes. Bench set-up (loads, sweeps, Monte Carlo counts) lives in check.py, never here.
Device names follow docs/cgm_bias.md, which maps them to the reference's Q8-Q15.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tigmo import jsonio
from tigmo.pdk import NFET, PFET, RES_XHIGH

MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Targets:
    """Design decisions, each with its reason in docs/cgm_bias.md."""

    gm_rb: float = 1.025  # gm14*RB aimed at, tt 27 C (limit 0.9-1.1, goal 0.95-1.05; hot and MC move it down/up)
    l_core: float = 20.0  # um, L of Q12-Q15 and of their copies: the longest bin, for matching and rout
    sigma_gm_rb: float = 0.010  # relative 1-sigma of gm*RB each pair (pMOS Q14/Q15, nMOS Q12/Q13) may cause by mismatch
    veff_n: float = 0.12  # V, Q12/Q13 Veff at 27 C: low, for VDS headroom under Q14's drain at 1.62 V (matching by area)
    veff_ref: float = 0.25  # V, nMOS output reference NR/ON at 27 C: strong enough that a weak self-biased cascode leaves it its VDS
    tail_ratio: float = 1 / 8  # amplifier tail current / I0 (slew after the start-up kick vs gate area on a)
    gm_id_pair: float = 14.0  # 1/V, amplifier input pair (moderate: VSG below Q14's; a wide weak pair loads a and b, PM 36-42 deg)
    l_pair: float = 4.0  # um, amplifier input pair: its gds/gm is the amplifier's supply-to-offset gain (PSRR, docs/cgm_bias.md)
    l_casc: float = 1.0  # um, output cascodes
    l_load: float = 10.0  # um, amplifier nMOS mirror load, sized at Q12's Veff so its drain d1 sits near vn (equal pair VSDs)
    vds_margin_n: float = 0.05  # V, VDS of the nMOS output/reference above its Vdsat, 27 and 125 C
    vds_margin_p: float = 0.05  # V, VSD of the pMOS output sources above their Vdsat, 27 and 125 C
    fc: float = 150e3  # Hz, Miller estimate gm_pair/(2 pi Cc); the measured crossover is about 0.6 of it
    rb_w: float = 0.5  # um, RB segment width (0.35 would extract as the fixed-width _0p35 device)
    rb_seg_max: float = 40.0  # um, longest RB segment (layout folds it)
    l_kick: float = 1.0  # um, inverter pMOS and kick nMOS: short, they must win at VSG = vdd - vn and VGS = vdd
    well_per_gate: float = 5.0  # n-well area / gate area of Q15 as the layout generator draws it (280 um2 for 56 um2)
    unit_wf: float = 0.5  # um, finger width of stacked bias devices
    unit_l: float = 20.0  # um, length of one stacked unit


@dataclass(frozen=True)
class Mos:
    """One MOS device: m parallel columns, each a series stack of s units of w x l (um).

    Columns and stack units are separate instances (as the layout draws them), so Monte Carlo
    draws each unit's mismatch on its own. A gate-tied stack of s units acts as one device of
    length s*l: how a length beyond the longest bin (20 um) is made for the bias branches."""

    model: str  # kit subcircuit name
    w: float  # unit (finger) width, um
    l: float  # unit length, um
    m: int = 1  # parallel columns
    s: int = 1  # units in series per column

    @property
    def area(self) -> float:
        """Gate area, um^2."""
        return self.w * self.l * self.m * self.s

    @property
    def ratio(self) -> float:
        """Effective W/L."""
        return self.w * self.m / (self.l * self.s)


@dataclass(frozen=True)
class Res:
    """An xhigh_po resistor of n equal series segments, w x l um each."""

    w: float
    l: float
    n: int
    ohms: float  # at 27 C, tt, from the model card's head + body equations


@dataclass(frozen=True)
class Cap:
    """A MIM capacitor (metal3 - capm), w x l um."""

    w: float
    l: float
    farads: float  # nominal, from the kit's area coefficient


@dataclass(frozen=True)
class Params:
    """Everything the netlist template needs. Nets: a (Q14 gate/drain), b (Q15 drain),
    s15 (Q15 source and n-well), vn (Q12/Q13 gates, amplifier output), nref (nMOS output
    reference), s (start-up node)."""

    i0: float  # A, unit branch current at 27 C, tt
    q14: Mos  # pMOS, narrow device of the 4:1 pair, diode-connected (the figure device, 000:99)
    q15: Mos  # pMOS, 4 columns of Q14's size, own n-well tied to its source (000:87)
    rb: Res  # in Q15's source
    q12: Mos  # nMOS under Q14 (gate vn)
    q13: Mos  # nMOS under Q15 (gate vn), equal to Q12
    tail: Mos  # pMOS stack, gate a: amplifier tail
    pair: Mos  # pMOS input pair unit (xa_p1: + input b; xa_p2: - input a), n-well tied to tail
    load: Mos  # nMOS mirror load unit (xa_n1 diode; xa_n2 output to vn)
    cc: Cap  # Miller capacitor vn-b
    cca: Cap  # its twin vn-a, larger by the share that balances Q15's well capacitance (PSRR)
    c_s15: float  # F, pre-layout estimate of Q15's n-well capacitance to the substrate (a bench element: cpar_s15)
    op: Mos  # pMOS output source (gate a) = Q14's size
    opc: Mos  # pMOS output cascode, gate a (self-biased), n-well on its source
    nr: Mos  # nMOS output reference (gate nref) and output source ON
    nrc: Mos  # nMOS cascode of the reference and the output, gate nref (self-biased)
    q8: Mos  # nMOS start-up senses Q8 (gate b, s to vn), Q8A (gate a, s to b), Q8C (gate a, s to vn): on only in a wrong state
    q9: Mos  # pMOS, gate a: pulls s high once the loop runs
    kp: Mos  # pMOS of the start-up inverter (gate s, k to vdd): raises k while s is low
    kn: Mos  # nMOS of the start-up inverter (gate s, k to vss): long and weak, holds k at 0 V once s = vdd
    qk: Mos  # nMOS kick (gate k, a to vss): pulls Q14's gate down while s is low, with VGS = k = vdd
    models: dict  # role -> kit device name (documentation)

    def to_json(self) -> str:
        return jsonio.dump(self)

    @classmethod
    def from_json(cls, text: str) -> "Params":
        return jsonio.load(cls, text, {"Mos": Mos, "Res": Res, "Cap": Cap})

    @classmethod
    def read(cls, path: Path) -> "Params":
        return cls.from_json(Path(path).read_text())


MODELS = {"nmos": NFET, "pmos": PFET, "rb": RES_XHIGH, "cc": MIM}
