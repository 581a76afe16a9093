* bandgap_tb-loop: loop gain of op-amp {{ probe }} by the Tian probe at its output; corner {{ corner }}
.lib {{ lib }} {{ corner }}
.param tian_v=0 tian_i=0
Vdd vdd 0 {{ vdds[0] }}
{{ dut }}
.control
foreach v {{ vdds | join(' ') }}
  foreach t {{ temps | join(' ') }}
{{ tian }}
    echo "@@ okv $t $v $okvar"
    echo "@@ pm $t $v $&{{ probe }}_pm"
    echo "@@ fc $t $v $&{{ probe }}_fc"
    echo "@@ gain $t $v $&{{ probe }}_gain"
  end
end
{%- if curve %}
* the loop-gain curve at this corner's short-plan condition (the datasheet's plot)
set v = {{ curve.v }}
set t = {{ curve.t }}
{{ tian }}
let lpc_f = real(frequency)
echo @@ lpcf {{ curve.t }} {{ curve.v }} $&lpc_f
echo @@ lpcd {{ curve.t }} {{ curve.v }} $&{{ probe }}_db
echo @@ lpcp {{ curve.t }} {{ curve.v }} $&{{ probe }}_ph
{%- endif %}
echo "@@ done 1"
.endc
.end
