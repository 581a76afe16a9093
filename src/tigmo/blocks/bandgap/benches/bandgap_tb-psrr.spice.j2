* bandgap_tb-psrr: -20 log10 |dVref/dVdd| from 10 Hz to 10 MHz; corner {{ corner }}
.lib {{ lib }} {{ corner }}
Vdd vdd 0 dc {{ vdds[0] }} ac 1
{{ dut }}
.control
foreach v {{ vdds | join(' ') }}
  foreach t {{ temps | join(' ') }}
{{ op }}
    echo "@@ okv $t $v $okvar"
    ac dec 10 10 10meg
    let psrr = -db(v(vref))
    meas ac p1k find psrr at=1k
    echo "@@ psrr_1k $t $v $&p1k"
    let f = frequency
    echo @@ curve_f_{$t}_{$v} $&f
    echo @@ curve_db_{$t}_{$v} $&psrr
  end
end
echo "@@ done 1"
.endc
.end
