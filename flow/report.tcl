# ------------------------------------------------------------------------------
#  report.tcl   slack and violations of the routed block, one corner
# ------------------------------------------------------------------------------

set corner  $::env(REPORT_CORNER)
set results $::env(RESULTS_DIR)

# Final layout at one corner
# Each corner gets a session of its own, so that no latency of one corner
# leaks into the other, as it does with both loaded.
read_db $results/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
set ::clock_tree_built 1
read_sdc $::env(BURST_CTRL_SDC)
read_spef $results/6_final.spef

# Constraint checks
# The forwarded pump clock is an unconstrained endpoint by design, so that
# check is left out.
sta::redirect_string_begin
check_setup -verbose -no_clock -no_input_delay -multiple_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts $problems
}

# Paths
report_checks -path_delay max -format full_clock_expanded -digits 4 -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -digits 4 -group_path_count 3

# Routed violations
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "6_final.odb holds no DRC markers of the detailed router"
}
set antenna [check_antennas]

# Figures
puts "flow_report corner $corner"
puts "flow_report constrained [expr {$problems eq "" ? "yes" : "no"}]"
puts "flow_report setup_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "flow_report hold_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "flow_report route_drc [$category getMarkerCount]"
puts "flow_report antenna $antenna"
