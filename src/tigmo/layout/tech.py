"""SKY130 layers and layout rules: the ONE place that holds their numbers.

Values were read from the kit's Magic tech file (``sky130A.tech``: cifinput, drc and extract
sections), the KLayout deck ``sky130A_mr.drc`` and the layer properties ``sky130A.lyp``.
Generators look everything up by name (``TECH.layer("met1")``, ``TECH.rule("m1.space")``);
all lengths are integer nanometres, so geometry stays exact on the 5 nm manufacturing grid.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from types import MappingProxyType
from typing import Mapping

from tigmo import TigmoError

# GDS (layer, datatype) by name. "<metal>.pin"/"<metal>.label" carry port and text labels.
_LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "sub.label": (64, 59),  # pwell label (Magic: SUBTXT)
    "sub.pin": (122, 16),  # pwell pin (Magic: SUBPIN)
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),  # poly resistor marker (Magic: POLYRES)
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),  # MIM capacitor top plate marker (Magic: mimcap over metal3)
    "lvtn": (125, 44),  # low-Vt implant (nfet/pfet_01v8_lvt)
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "urpm": (79, 20),  # 2 kohm/sq poly implant (res_xhigh_po)
    "rpm": (86, 20),  # never drawn by Tigmo: it would turn xhigh into high_po
    "pnp": (82, 44),  # vertical PNP marker (Magic: PNPID)
    "boundary": (235, 4),
}

# Rules in nanometres (areas in nm^2). Names follow the kit's rule names where one exists.
_RULES: dict[str, int] = {
    "grid": 5,
    # poly
    "poly.width": 150,
    "poly.space": 210,
    "poly.endcap": 130,  # poly.8: poly past diff at the gate end
    "poly.diff_space": 75,  # poly.4
    "diff.gate_ext": 250,  # poly.7: diff past gate
    # diff / tap
    "diff.width": 150,
    "difftap.space": 270,  # difftap.3
    "nfet.min_w": 420,  # below this Magic names it special_nfet
    # licon
    "licon.size": 170,
    "licon.space": 170,
    "licon.diff_enc": 40,  # licon.5a
    "licon.diff_enc_dir": 60,  # licon.5c (two opposite sides)
    "licon.tap_enc_dir": 120,  # licon.7 (two opposite sides)
    "licon.poly_enc": 50,  # licon.8
    "licon.poly_enc_dir": 80,  # licon.8a
    "licon.gate_space": 55,  # licon.11
    "licon.poly_diff_space": 190,  # licon.14
    "licon.poly_pdiff_space": 235,  # licon.9 + psdm.5a
    "npc.licon_enc": 100,
    "npc.width": 270,
    "npc.space": 270,
    "npc.diff_licon_space": 90,  # licon.4
    # li
    "li.width": 170,
    "li.space": 170,
    "li.licon_enc_dir": 80,  # li.5
    "li.area": 56100,
    # mcon / met1
    "mcon.size": 170,
    "mcon.space": 190,
    "m1.mcon_enc": 30,
    "m1.mcon_enc_dir": 60,
    "m1.width": 140,
    "m1.space": 140,
    "m1.area": 83000,
    # via / met2
    "via.size": 150,
    "via.space": 170,
    "m1.via_enc": 55,
    "m1.via_enc_dir": 85,
    "m2.via_enc": 55,
    "m2.via_enc_dir": 85,
    "m2.width": 140,
    "m2.space": 140,
    "m2.area": 67600,
    # via2 / met3
    "via2.size": 200,
    "via2.space": 200,
    "m2.via2_enc": 40,
    "m2.via2_enc_dir": 85,
    "m3.via2_enc": 65,
    "m3.width": 300,
    "m3.space": 300,
    "m3.area": 240000,
    # via3 / met4
    "via3.size": 200,
    "via3.space": 200,
    "m3.via3_enc": 90,  # via3.4 (0.06) and via3.5 (0.09 on two adjacent sides): 0.09 all round
    "m4.via3_enc": 65,
    "m4.width": 300,
    "m4.space": 300,
    "m4.area": 240000,
    # MIM capacitor (cap_mim_m3_1): capm over a met3 bottom plate, via3 to a met4 top plate
    "capm.width": 1000,
    "capm.m3_enc": 140,  # capm.3
    "capm.via3_enc": 140,  # capm.4
    "capm.via3_space": 140,  # capm.5 (via3 outside the cap)
    "capm.m3_space": 1340,  # Magic capm.11: capm to unrelated met3 (KLayout capm.2b_a: plate + 1.2)
    "capm.via2_space": 100,  # capm.8
    # low-Vt implant
    "lvtn.width": 380,
    "lvtn.space": 380,
    "lvtn.gate_enc": 180,  # as Magic writes it (grow 180 round the lvt fet)
    "lvtn.fet_space": 360,  # lvtn.3a: to a standard-Vt gate
    # wells and implants
    "nwell.width": 840,
    "nwell.space": 1270,
    "nwell.pdiff_enc": 180,  # difftap.8
    "nwell.ntap_enc": 180,  # difftap.10
    "nwell.ndiff_space": 340,  # difftap.9
    "nwell.ptap_space": 130,  # difftap.11
    "implant.diff_enc": 125,  # nsd/psd.5
    "implant.width": 380,
    "implant.space": 380,
    # precision poly resistor (res_xhigh_po)
    "res.min_w": 350,
    "res.licon_w": 190,  # licon.1b
    "res.licon_l": 2000,  # licon.1c
    "res.licon_space": 520,  # across the width (Magic's slot spacing)
    "res.head_enc": 80,  # poly and li around the resistor licon
    "res.space": 210,  # between precision resistors (poly.2)
    "res.urpm_enc": 200,
    "urpm.width": 1270,
    "urpm.space": 840,
    "res.npc_enc": 95,
    "res.psdm_enc": 110,
    "res.diff_space": 480,  # poly.9
    "res.nsd_space": 525,  # rpm.3 + rpm.6 + nsd.5a (from the resistor poly)
    "res.poly_space": 480,  # poly.9 unrelated poly
    # vertical PNP (pnp_05v5)
    "pnp.emitter_w3p40": 3400,
    "pnp.emitter_base_space": 400,
    "pnp.ring_w": 290,
    "pnp.collector_nwell_space": 490,  # nwells of abutting units 1.27 apart
}


@dataclass(frozen=True)
class Tech:
    """Layer map and rule table, looked up by name (a one-line error for an unknown name)."""

    name: str
    layers: Mapping[str, tuple[int, int]] = field(default_factory=dict)
    rules: Mapping[str, int] = field(default_factory=dict)
    dbu_um: float = 0.001  # GDS database unit: 1 nm

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise TigmoError(f"unknown layer '{name}' in tech {self.name}") from None

    def rule(self, name: str) -> int:
        try:
            return self.rules[name]
        except KeyError:
            raise TigmoError(f"unknown rule '{name}' in tech {self.name}") from None

    def on_grid(self, v_nm: int) -> bool:
        return v_nm % self.rules["grid"] == 0

    def snap_up(self, v_nm: float) -> int:
        """Round up to the manufacturing grid."""
        g = self.rules["grid"]
        return int(-(-round(v_nm) // g) * g)


SKY130 = Tech(name="sky130A", layers=MappingProxyType(dict(_LAYERS)), rules=MappingProxyType(dict(_RULES)))


def um(v_nm: int) -> float:
    """Nanometres to micrometres (for SPICE parameters and reports)."""
    return v_nm / 1000.0


def nm(v_um: float) -> int:
    """Micrometres to integer nanometres; a one-line error if off the 5 nm grid."""
    v = round(v_um * 1000.0)
    if abs(v - v_um * 1000.0) > 1e-6 or v % 5:
        raise TigmoError(f"{v_um} um is not on the 5 nm grid")
    return v
