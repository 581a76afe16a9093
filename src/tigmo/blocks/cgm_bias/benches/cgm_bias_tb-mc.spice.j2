* cgm_bias_tb-mc: {{ n }} Monte Carlo samples (process and mismatch), seed {{ seed }}, {{ temp }} C, {{ vdd }} V;
* every sample is a `reset` (redraws the kit's AGAUSS/GAUSS values) and an op
.lib {{ lib }} mc
.param mc_mm_switch=1
{{ dut }}
Vdd vdd 0 {{ vdd }}
.control
setseed {{ seed }}
let k = 0
while k < {{ n }}
  reset
  option temp={{ temp }}
  op
  let i15 = {% for q in q15 %}abs(@m.x1.{{ q }}.m{{ pfet }}[id]){{ " + " if not loop.last }}{% endfor %}
  let gm15 = {% for q in q15 %}@m.x1.{{ q }}.m{{ pfet }}[gm]{{ " + " if not loop.last }}{% endfor %}
  let rb = (v(vdd) - v(x1.s15)) / i15
  let gm14 = @m.x1.xq14.m{{ pfet }}[gm]
  let gmrb = gm14 * rb
  let pf = gm15 / ((1 + gm15 * rb) * gm14)
  let ibn = -i(vn)
  let itot = -i(vdd) + ibn
  echo "@@ gm_rb $&gmrb"
  echo "@@ i_bias $&itot"
  echo "@@ pf_gain $&pf"
  echo "@@ ibn $&ibn"
  echo "@@ ibp $&i(vp)"
  let k = k + 1
end
echo "@@ done 1"
.endc
.end
