"""Layout of the constant-gm bias cell from its sizing: `python -m tigmo layout cgm_bias`.

Reads build/cgm_bias/cgm_bias.spice (written by `size`), draws the block with
tigmo.layout.assemble and signs it off into build/cgm_bias/layout/. What goes where is decided
here; every size comes from the sized netlist (long series stacks are poured into rows of
WIDTH, a stack running on into the next row, so a change of their length only changes the
number of rows).

Floorplan, bottom to top:
  band 0  n-MOS (substrate, vss): Q12 : Q13 and the nMOS output mirror NR : ON in common
          centroid (their two-gate stacks split into single gates), every other n-MOS (cascode-
          bias stacks, the amplifier's load, start-up and cascode switches) poured into rows;
          the RB bank beside it
          (dummies at both ends) with the Miller caps over the resistor bodies
  band 1  p-MOS in n-wells of their own: Q15 (well = its source s15), the amplifier's input
          pair (well = tail, common centroid)
  band 2  p-MOS (n-well on vdd): Q14 with the mirror copies OP / PN, Q9, QS, the tail and
          cascode-bias stacks, all poured into rows; beside them the output cascodes, each in
          an n-well on its own source
"""
from __future__ import annotations

import math
import re

from tigmo import TigmoError
from tigmo.layout.assemble import Band, Floorplan, Group, MosSection, ResBank, ResGroup, stacks_named
from tigmo.layout.patterns import arrange
from tigmo.layout.schematic import Schematic

BLOCK = "cgm_bias"
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"  # group letters ('D' marks dummies)
WIDTH = 105.0  # um of MOS row the long stacks are poured into


def floorplan(sch: Schematic) -> Floorplan:
    """The bias cell's floorplan; RB's pitch spreads its segments under the Miller caps."""
    caps = tuple(sorted(sch.caps))
    rb = sch.chains["rb"]
    span = sum(sch.caps[c].w + 0.4 + 1.6 for c in caps) + 3.0
    # segments under the caps at least 1.6 um apart: the caps' pins rise between their heads
    pitch = max(1.6, math.ceil(span / (rb.n + 2) * 100) / 100)
    # p-MOS whose n-well is not vdd (body on their source) stand in wells of their own; the
    # amplifier's pair (well = tail) is a matched section of its own
    own = []
    for well in sorted({st.body for st in sch.stacks.values() if st.kind == "p"} - {"vdd", "tail"}):
        names = sorted(n for n, st in sch.stacks.items() if st.kind == "p" and st.body == well)
        own.append(MosSection(f"p_{well}", (Group(well, tuple(zip(LETTERS, names)), cols=4, matched=False),)))
    vdd_p = tuple(zip(LETTERS, sorted(n for n, st in sch.stacks.items() if st.kind == "p" and st.body == "vdd")))
    # the two nMOS mirrors in common centroid when their unit counts allow one, else poured
    pairs = [g for g in (_pair(sch, "mirror", "q12", "q13"), _pair(sch, "out_n", "nr", "on")) if g]
    paired = {n for g in pairs for _, n in g.letters}
    others_n = tuple(zip(LETTERS, sorted(n for n, st in sch.stacks.items() if st.kind == "n"
                                         and re.sub(r"_\d+$", "", n) not in paired)))
    return Floorplan(BLOCK, (
        Band((MosSection("n", tuple(pairs) + (
            Group("bias_n", others_n, cols=0, matched=False, flow=True),
        ), width=WIDTH), ResBank("rbank", (ResGroup("rb", (("A", "rb"),), matched=False, pitch=pitch),),
                                 caps=caps))),
        Band(tuple(s for s in own if s.name == "p_s15") + (MosSection("p_pair", (
            _pair(sch, "pair", "a_p1", "a_p2") or Group("pair", (("A", "a_p1"), ("B", "a_p2")), cols=2,
                                                        matched=False),
        )),)),
        Band((MosSection("p", (
            Group("bias_p", vdd_p, cols=0, matched=False, flow=True),
        ), width=WIDTH),) + tuple(s for s in own if s.name != "p_s15")),
    ))


def _pair(sch: Schematic, name: str, a: str, b: str) -> Group | None:
    """A common-centroid group of stacks a and b (split into single gates, four per row), or
    None when their unit counts have no common-centroid arrangement."""
    units = []
    for n in (a, b):
        try:
            sts = stacks_named(sch, n)
        except TigmoError:
            return None
        units.append(sum(st.m * st.s for st in sts))
    try:
        arrange({"A": units[0], "B": units[1]}, 4)
    except TigmoError:
        return None
    return Group(name, (("A", a), ("B", b)), cols=4, split=True)


def main(args) -> None:
    from tigmo.layout_flow import run_layout
    run_layout(BLOCK, floorplan, args)
