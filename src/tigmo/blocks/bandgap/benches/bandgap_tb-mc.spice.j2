* bandgap_tb-mc: {{ n }} Monte Carlo samples (process and mismatch), seed {{ seed }}, {{ temp }} C, {{ vdd }} V
.lib {{ lib }} mc
.param MC_MM_SWITCH=1
Vdd vdd 0 {{ vdd }}
{{ dut }}
.control
setseed {{ seed }}
set temp = {{ temp }}
let i = 0
let redraw = 0
while i < {{ n }}
  reset
{{ op }}
  if okv eq 0
    let redraw = redraw + 1
    if redraw gt {{ n }}
      break
    end
    echo "@@ invalid $&redraw"
    continue
  end
  let os = v(x1.x) - v(x1.e1)
  echo "@@ vref $&v(vref)"
  echo "@@ os $&os"
  echo "@@ iref $&i(vo)"
  let i = i + 1
end
echo "@@ redraws $&redraw"
echo "@@ done 1"
.endc
.end
