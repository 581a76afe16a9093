* cgm_bias_tb-startup: vdd ramps from 0 V in tr (uic, every node starts at 0 V); for each output
* the last time its current is 1 % away from its value at the end of the window (tr + {{ window }} s).
* Gear integration: trapezoidal rule rings on the source currents at this step size (seen as
* +-7 % alternation of ibn at 20 ns steps, none at 1 ns or with Gear).
.lib {{ lib }} {{ corner }}
.param tr=1u vfin=1.8
.option reltol=1e-4 abstol=1e-14 method=gear
{{ dut }}
Vdd vdd 0 pwl(0 0 {tr} {vfin})
.control
{%- for pt in points %}
alterparam tr={{ pt.tr }}
alterparam vfin={{ pt.v }}
reset
option temp={{ pt.t }}
tran {{ pt.step }} {{ pt.tstop }} 0 {{ pt.tmax }} uic
let in = -i(vn)
let ip = i(vp)
let nl = length(in) - 1
let inf = in[nl]
let ipf = ip[nl]
let en = abs(in / inf - 1)
let ep = abs(ip / ipf - 1)
let tn = -1
let tp = -1
meas tran tnm when en=0.01 cross=last
meas tran tpm when ep=0.01 cross=last
if length(tnm) > 0
  let tn = tnm
end
if length(tpm) > 0
  let tp = tpm
end
echo "@@ su_tn_{{ pt.k }} {{ pt.t }} {{ pt.v }} $&tn"
echo "@@ su_tp_{{ pt.k }} {{ pt.t }} {{ pt.v }} $&tp"
echo "@@ su_in_{{ pt.k }} {{ pt.t }} {{ pt.v }} $&inf"
echo "@@ su_ip_{{ pt.k }} {{ pt.t }} {{ pt.v }} $&ipf"
destroy all
{%- endfor %}
echo "@@ done 1"
.endc
.end
