{#- Improved constant-gm bias cell (../shared/references/000_370b8aab0389cf4f.txt:87-101), rendered
    from Params by tigmo.blocks.cgm_bias.netlist. Every size comes from `size`; nothing is typed here.
    Device names and the reference's numbering: docs/cgm_bias.md. -#}
{%- macro mos(name, dev, d, g, s, b) -%}
{%- for c in range(dev.m) -%}
{%- set col = name ~ ("_" ~ (c + 1) if dev.m > 1 else "") -%}
{%- for k in range(dev.s) -%}
{%- set top = d if k == 0 else col ~ "_n" ~ k -%}
{%- set bot = s if k == dev.s - 1 else col ~ "_n" ~ (k + 1) %}
x{{ col }}{{ "_s" ~ (k + 1) if dev.s > 1 else "" }} {{ top }} {{ g }} {{ bot }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- endfor -%}
{%- endfor -%}
{%- endmacro -%}
* cgm_bias: I0 = {{ "%.4g" % p.i0 }} A at 27 C; RB = {{ "%.6g" % p.rb.ohms }} ohm; Cc = {{ "%.4g" % p.cc.farads }} F
.subckt cgm_bias vdd vss ibn ibp
* constant-gm core: Q14 (diode) and Q15 (4 columns, own n-well = s15), RB in Q15's source
{{- mos("q14", p.q14, "a", "a", "vdd", "vdd") }}
{{- mos("q15", p.q15, "b", "a", "s15", "s15") }}
{%- for k in range(p.rb.n) %}
xrb_{{ k + 1 }} {{ "vdd" if k == 0 else "rb_" ~ k }} {{ "s15" if k == p.rb.n - 1 else "rb_" ~ (k + 1) }} vss {{ models.rb }} w={{ p.rb.w }} l={{ p.rb.l }}
{%- endfor %}
* Q12/Q13: nMOS mirror under the pair, gates driven by the amplifier
{{- mos("q12", p.q12, "a", "vn", "vss", "vss") }}
{{- mos("q13", p.q13, "b", "vn", "vss", "vss") }}
* auxiliary amplifier: pMOS pair (+ b, - a), nMOS mirror load, output vn; Miller Cc vn-b and its
* twin vn-a: both drains follow vdd, so vdd ripple pushes equal currents into Q14 and Q15 (the
* loop keeps their ratio) instead of unbalancing the pair through one Cc
{{- mos("a_t", p.tail, "tail", "a", "vdd", "vdd") }}
{{- mos("a_p1", p.pair, "d1", "b", "tail", "tail") }}
{{- mos("a_p2", p.pair, "vn", "a", "tail", "tail") }}
{{- mos("a_n1", p.load, "d1", "d1", "vss", "vss") }}
{{- mos("a_n2", p.load, "vn", "d1", "vss", "vss") }}
xcc vn b {{ models.cc }} w={{ p.cc.w }} l={{ p.cc.l }}
xcca vn a {{ models.cc }} w={{ p.cca.w }} l={{ p.cca.l }}
* start-up (000:101): Q8, Q8A and Q8C pull s low in any wrong state: Q8 (gate b, s to vn) while
* b - vn > Vt, i.e. Q15's drain has risen towards vdd because the loop current is too small for the
* amplifier (zero state, starved few-nA state); Q8A (gate a, s to b) while a - b > Vt, i.e. Q14's
* gate is high and Q15's drain low (the state a slow ramp leaves); Q8C (gate a, s to vn) while
* a - vn > Vt (Q14 off with Q15's drain held up). s only falls to about vn that way, and at 1.62 V,
* -40 C a pMOS on s could neither lift vn past the nMOS threshold nor pull a down (|Vtp| + Vtn >
* vdd). So the inverter KP/KN turns s into k (vdd while s is low) and QK (gate k) pulls Q14's gate a
* to vss with the whole supply on its gate; the amplifier then lifts vn itself (a < b). Running, a =
* b to millivolts and a - vn, b - vn < Vt, so the senses are off, Q9 (gate a) holds s at vdd, k = 0 V
* and QK is off: no static start-up current beyond leakage.
{{- mos("q8", p.q8, "s", "b", "vn", "vss") }}
{{- mos("q8a", p.q8, "s", "a", "b", "vss") }}
{{- mos("q8c", p.q8, "s", "a", "vn", "vss") }}
{{- mos("q9", p.q9, "s", "a", "vdd", "vdd") }}
{{- mos("kp", p.kp, "k", "s", "vdd", "vdd") }}
{{- mos("kn", p.kn, "k", "s", "vss", "vss") }}
{{- mos("qk", p.qk, "a", "k", "vss", "vss") }}
* pMOS cascoded output (ibp) and the nMOS cascoded output (ibn) fed from a copy of Q14. Both are
* self-biased wide-swing cascodes: the pMOS cascodes' gates on a (their VSG is below Q14's, which
* leaves the copies their VSD), the nMOS cascodes' gates on nref; the pMOS cascodes sit in n-wells
* of their own on their sources
{{- mos("op", p.op, "po", "a", "vdd", "vdd") }}
{{- mos("opc", p.opc, "ibp", "a", "po", "po") }}
{{- mos("pn", p.op, "pn", "a", "vdd", "vdd") }}
{{- mos("pnc", p.opc, "nref", "a", "pn", "pn") }}
{{- mos("nrc", p.nrc, "nref", "nref", "nr", "vss") }}
{{- mos("nr", p.nr, "nr", "nref", "vss", "vss") }}
{{- mos("onc", p.nrc, "ibn", "nref", "no", "vss") }}
{{- mos("on", p.nr, "no", "nref", "vss", "vss") }}
.ends cgm_bias
