"""Layout of the constant-gm bias cell from its sizing: `python -m tigmo layout cgm_bias`.

Reads build/cgm_bias/cgm_bias.spice (written by `size`), draws the block with
tigmo.layout.assemble and signs it off into build/cgm_bias/layout/. What goes where is decided
here; every size comes from the sized netlist (long series stacks are poured into rows of
WIDTH, a stack running on into the next row, so a change of their length only changes the
number of rows).

Floorplan, bottom to top:
  band 0  n-MOS (substrate, vss): Q12 : Q13 and the nMOS output mirror NR : ON in common
          centroid (their two-gate stacks split into single gates), the cascode-bias stacks,
          the amplifier's load, the start-up and cascode switches; the RB bank beside it
          (dummies at both ends) with Cc over the resistor bodies
  band 1  p-MOS in their own n-wells: Q15 (well = its source s15) and the amplifier's input
          pair (well = tail, common centroid)
  band 2  p-MOS (n-well on vdd): Q14 with the mirror copies OP / PN and Q9, the tail and
          cascode-bias stacks, the output cascodes and QS
"""
from __future__ import annotations

import math

from tigmo.layout.assemble import Band, Floorplan, Group, MosSection, ResBank, ResGroup
from tigmo.layout.schematic import Schematic

BLOCK = "cgm_bias"
WIDTH = 105.0  # um of MOS row the long stacks are poured into


def floorplan(sch: Schematic) -> Floorplan:
    """The bias cell's floorplan; RB's pitch spreads its segments under Cc."""
    cc = sch.caps["cc"]
    rb = sch.chains["rb"]
    # segments under the cap at least 1.6 um apart: the cap's pins rise between their heads
    pitch = max(1.6, math.ceil((cc.w + 0.4 + 3.0) / (rb.n + 2) * 100) / 100)
    width = WIDTH
    return Floorplan(BLOCK, (
        Band((MosSection("n", (
            Group("mirror", (("A", "q12"), ("B", "q13")), cols=4, split=True),
            Group("out_n", (("A", "nr"), ("B", "on")), cols=4, split=True),
            Group("bias_n", (("A", "bnd"), ("B", "bns"), ("C", "a_n1"), ("E", "a_n2")), cols=0,
                  matched=False, flow=True),
            Group("switch_n", (("A", "q8"), ("B", "nrc"), ("C", "onc")), cols=3, matched=False),
        ), width=width), ResBank("rbank", (ResGroup("rb", (("A", "rb"),), matched=False, pitch=pitch),),
                                 caps=("cc",)))),
        Band((MosSection("p_q15", (
            Group("q15", (("A", "q15"),), cols=4, matched=False),
        )), MosSection("p_pair", (
            Group("pair", (("A", "a_p1"), ("B", "a_p2")), cols=4),
        )))),
        Band((MosSection("p", (
            Group("bias_p", (("A", "q14"), ("B", "op"), ("C", "pn"), ("E", "q9"), ("F", "a_t"),
                             ("G", "bps"), ("H", "bpd")), cols=0, matched=False, flow=True),
            Group("casc_p", (("A", "opc"), ("B", "pnc")), cols=2, matched=False),
            Group("qs", (("A", "qs"),), cols=1, matched=False, beside=True),
        ), width=width),)),
    ))


def main(args) -> None:
    from tigmo.layout_flow import run_layout
    run_layout(BLOCK, floorplan, args)
