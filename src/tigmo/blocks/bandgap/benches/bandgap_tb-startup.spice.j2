* bandgap_tb-startup: vdd ramps from 0 V with uic, ramp {{ ramp }} s; corner {{ corner }}
.lib {{ lib }} {{ corner }}
.param vfin={{ vdds[0] }}
Vdd vdd 0 dc {vfin} pwl(0 0 {{ ramp }} {vfin})
{{ dut }}
.control
foreach v {{ vdds | join(' ') }}
  foreach t {{ temps | join(' ') }}
    alterparam vfin = $v
{{ op }}
    echo "@@ final $t $v $&v(vref)"
    echo "@@ okv $t $v $okvar"
    tran {{ step }} {{ tstop }} uic
    let tt = time
    echo @@ time_{$t}_{$v} $&tt
    echo @@ vref_{$t}_{$v} $&v(vref)
  end
end
echo "@@ done 1"
.endc
.end
