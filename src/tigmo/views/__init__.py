"""Hand-over views of a block: xschem symbol, LEF abstract, Verilog-A model, datasheet."""
