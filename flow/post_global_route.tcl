# ============================================================================
# post_global_route.tcl     hold repair of the ECLR and CEN inputs
# ============================================================================
# The stock hold repair after global routing declines to buffer the input
# paths into ERR while any setup path sits inside the setup margin, although
# these paths have 0.6 ns of setup slack at the slow corner. Repair them here
# without that guard. Setup is judged again on the final database.

estimate_parasitics -global_routing
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) \
    -allow_setup_violations -verbose

# legalise, reroute the touched nets and renew the guides for the router
global_route -start_incremental
detailed_placement
global_route -end_incremental
estimate_parasitics -global_routing
report_worst_slack -max
report_worst_slack -min
write_guides $::env(RESULTS_DIR)/route.guide
