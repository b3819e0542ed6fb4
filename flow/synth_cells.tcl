# ============================================================================
# synth_cells.tcl     sequencer to kit cells, typical Liberty
# ============================================================================
yosys -import

set build   $::env(LOGIC_BUILD)
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
read_liberty -lib $library
read_slang -D SYNTHESIS --top sequencer rtl/clock_gate.sv rtl/sequencer.sv
hierarchy -check -top sequencer

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
synth -top sequencer -flatten
dfflibmap -liberty $library -dont_use sg13g2_dfrbp_2
abc -liberty $library -D 10000 -dont_use sg13g2_dfrbp_2
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
tee -o $build/sequencer_cells_stat.txt stat -liberty $library
write_verilog -noattr $build/sequencer_cells.v
write_json $build/sequencer_cells.json
