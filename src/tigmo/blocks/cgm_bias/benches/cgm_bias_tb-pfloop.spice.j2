* cgm_bias_tb-pfloop: cross-check of pf_gain, Tian probe at Q15's gates (corner {{ corner }}):
* the return ratio there is -G at low frequency for a positive-feedback path of gain G
.lib {{ lib }} {{ corner }}
.param tian_v=0 tian_i=0
{{ dut }}
Vdd vdd 0 1.8
.control
{%- for pt in points %}
{{ pt.tian }}
let g = -real(pf_t[0])
echo "@@ pf_tian {{ pt.t }} {{ pt.v }} $&g"
destroy all
{%- endfor %}
echo "@@ done 1"
.endc
.end
