# ============================================================================
# synth.tcl   Yosys synthesis of domgain_sequencer to sg13g2_stdcell
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set fixed   {domgain_latch domgain_latch_low domgain_latch_low_dual domgain_clock_gate
             domgain_inv domgain_and2 domgain_nor2b domgain_and_nor}
file mkdir build/logic

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

read_liberty -lib $liberty

# The fixed cells are kept as black boxes and replaced one for one, so the
# latches, clock gates and enable gates reach the netlist as written.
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
