tsp_bias operating point at the design corners
* Other corners: replace tt.inc below with ss.inc or ff.inc.
.include ../../build/corners/tt.inc
.include ../../build/netlist/kit_cells.spice
.include ../../build/netlist/tsp_bias.spice
Vdd vdd 0 {vdd}
.end
