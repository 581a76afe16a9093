"""The improved constant-gm bias cell (000:87-101): sizing (size), netlist (netlist), benches and
spec check (check). See docs/cgm_bias.md."""
