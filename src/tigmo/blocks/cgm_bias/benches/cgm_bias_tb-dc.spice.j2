* cgm_bias_tb-dc: operating point at each (temp, vdd) of corner {{ corner }}
* gm_rb = gm(Q14) * RB, RB as drawn = V(vdd, s15) / sum |Id(Q15)|; i_bias = vdd current + ibn sink
.lib {{ lib }} {{ corner }}
{{ dut }}
Vdd vdd 0 1.8
.control
{%- for t, v in points %}
option temp={{ t }}
alter vdd dc={{ v }}
op
let i15 = {% for q in q15 %}abs(@m.x1.{{ q }}.m{{ pfet }}[id]){{ " + " if not loop.last }}{% endfor %}
let rb = (v(vdd) - v(x1.s15)) / i15
let gm14 = @m.x1.xq14.m{{ pfet }}[gm]
let gmrb = gm14 * rb
let ibn = -i(vn)
let ibp = i(vp)
let itot = -i(vdd) + ibn
let i14 = abs(@m.x1.xq14.m{{ pfet }}[id])
let veff14 = abs(@m.x1.xq14.m{{ pfet }}[vgs]) - abs(@m.x1.xq14.m{{ pfet }}[vth])
echo "@@ gm_rb {{ t }} {{ v }} $&gmrb"
echo "@@ i_bias {{ t }} {{ v }} $&itot"
echo "@@ rb {{ t }} {{ v }} $&rb"
echo "@@ i14 {{ t }} {{ v }} $&i14"
echo "@@ i15 {{ t }} {{ v }} $&i15"
echo "@@ ibn {{ t }} {{ v }} $&ibn"
echo "@@ ibp {{ t }} {{ v }} $&ibp"
echo "@@ veff14 {{ t }} {{ v }} $&veff14"
{%- for n in nodes %}
echo "@@ v_{{ n }} {{ t }} {{ v }} $&v(x1.{{ n }})"
{%- endfor %}
{%- for name, model in sat %}
let m = abs(@m.x1.{{ name }}.m{{ model }}[vds]) - abs(@m.x1.{{ name }}.m{{ model }}[vdsat])
echo "@@ sat_{{ name }} {{ t }} {{ v }} $&m"
{%- endfor %}
{%- endfor %}
echo "@@ done 1"
.endc
.end
