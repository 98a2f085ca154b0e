* ============================================================================
* sequencer_netlist_cells.spice   pin orders of three kit cells, for tests
* ============================================================================

* Pin orders as in the sg13g2_stdcell SPICE library; the devices are left out.

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends sg13g2_nand2_1

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_1

* the kit's Verilog model orders these pins GCLK GATE CLK SCE
.subckt sg13g2_slgcp_1 GCLK CLK GATE
+ SCE VDD VSS
.ends sg13g2_slgcp_1
