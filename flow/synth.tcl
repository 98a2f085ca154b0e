# ============================================================================
# synth.tcl   Yosys synthesis of domgain_sequencer to sg13g2_stdcell
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set fixed   {domgain_flop domgain_latch domgain_latch_dual domgain_clock_gate
             domgain_buffer domgain_inv domgain_nor2 domgain_nor2b domgain_nand2
             domgain_nand3 domgain_and2 domgain_and3 domgain_or2 domgain_or3
             domgain_and_or domgain_and_nor domgain_mux2}
file mkdir build/logic

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

read_liberty -lib $liberty

# The fixed cells are kept as black boxes and replaced one for one, so the
# strobe gates, latches and clock gate reach the netlist as written.
set blackboxes {}
foreach cell $fixed { lappend blackboxes --blackboxed-module $cell }
read_slang rtl/sequencer.sv rtl/sequencer_cells.sv --top domgain_sequencer {*}$blackboxes
hierarchy -top domgain_sequencer
techmap -map flow/sequencer_cells_map.v
hierarchy -top domgain_sequencer

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

synth -top domgain_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

tee -o build/logic/sequencer_cells.txt stat -liberty $liberty
write_json build/logic/sequencer.json
write_verilog -noattr build/logic/sequencer.v
