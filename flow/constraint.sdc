# ============================================================================
# constraint.sdc     sequencer clock, port budgets and derates
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.10 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# BYP and ARM reach every column
set_load 0.060 [get_ports {byp arm}]

# ----------------------------------------------------------------------------
# Sampled inputs
# ----------------------------------------------------------------------------
# CEN and ECLR meet the macro's setup of 1.0 ns and may change right after
# the edge.
set_input_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports {cen eclr[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {cen eclr[*]}]

# PD moves only while CLK is high, in the first half period.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports pd]
set_input_delay -clock clk -min 0.0 [get_ports pd]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# FLAG enters through synchronisers and RSTN through the reset synchroniser,
# so neither has a hold check. Their max delay keeps the wires short.
set_max_delay 3.0 -ignore_clock_latency -from [get_ports {flag[*] rstn}]
set_false_path -hold -from [get_ports {flag[*] rstn}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# BYP must settle 1.0 ns after the edge, ahead of the wordline.
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports byp]
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] \
    [get_ports {arm pdref ready clr[*] err[*]}]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
