{#- The device under test with its load: vref into 10 Mohm (the pin's minimum load), iref into
    a 0.9 V source (the top of its output range). Shared by every bench.
    rshunt: 1 Tohm from every node to ground, a simulator aid against the singular matrices
    the xhigh_po model's voltage coefficient can cause in Newton's first steps; it loads the
    highest-impedance node (A1's output, about 1 Gohm) by 0.1 %. -#}
.option rshunt=1e12
.include {{ netlist }}
X1 vdd 0 vref iref bandgap
Vo iref 0 0.9
Rl vref 0 10meg
{{ nodeset }}
