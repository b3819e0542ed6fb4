# ============================================================================
# sta_corner.tcl     sign-off timing of the routed sequencer, one corner
# ============================================================================
# Reads the final database with one corner's Liberty and writes its worst
# setup and hold slack, with every path group, to STA_REPORT.

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
foreach library $::env(STA_LIBS) {
    read_liberty $library
}
read_db   $::env(STA_ODB)
read_sdc  $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Set again here so that the figure never depends on the SDC's own copy.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "worst slack max [format %.4f [worst_slack -max]]"
puts $report "worst slack min [format %.4f [worst_slack -min]]"
close $report

report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
