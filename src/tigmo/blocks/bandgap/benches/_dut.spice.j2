{#- The device under test with its load: vref into 10 Mohm (the pin's minimum load), iref into
    a 0.9 V source (the top of its output range). Shared by every bench.
    noopiter: solve operating points by gmin stepping from the start. Plain Newton from an
    all-zero guess lands more often on the non-physical solutions that the xhigh_po model's
    voltage coefficient allows (conditions.robust_op checks and retries every point). -#}
.option noopiter
.include {{ netlist }}
X1 vdd 0 vref iref bandgap
Vo iref 0 0.9
Rl vref 0 10meg
