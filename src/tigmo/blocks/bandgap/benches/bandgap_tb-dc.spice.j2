* bandgap_tb-dc: Vref, supply current, iref and the core's V_EB over temperature and supply; corner {{ corner }}
* Temperature is swept (dc temp) from 27 C up to 125 C and down to -40 C in steps that hit both
* ends exactly, each point starting from the last: a cold start at every temperature can land
* ngspice on a non-physical solution of this high-impedance circuit.
.lib {{ lib }} {{ corner }}
Vdd vdd 0 {{ vdds[0] }}
{{ dut }}
.control
foreach v {{ vdds | join(' ') }}
  alter vdd dc = $v
{%- for tag, stop, step in sweeps %}
  dc temp 27 {{ stop }} {{ step }}
  let idd = -i(vdd)
  let io = i(vo)
  let dveb = v(x1.e1) - v(x1.e2)
  echo @@ vref_{{ tag }}_{$v} $&v(vref)
  echo @@ idd_{{ tag }}_{$v} $&idd
  echo @@ iref_{{ tag }}_{$v} $&io
  echo @@ veb1_{{ tag }}_{$v} $&v(x1.e1)
  echo @@ dveb_{{ tag }}_{$v} $&dveb
{%- endfor %}
end
echo "@@ done 1"
.endc
.end
