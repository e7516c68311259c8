# Final timing and DRC of the trim controller
foreach name {FINAL_ODB FLOW_SDC SLOW_LIBS FAST_LIBS SLOW_SPEF FAST_SPEF TIMING_REPORT PATHS_REPORT CHECK_REPORT DRC_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "final_timing: $name is not set"
    exit 1
  }
}

# Read both corners' Liberty and the routed design
define_corners slow fast
foreach lib $::env(SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIBS) { read_liberty -corner fast $lib }
read_db $::env(FINAL_ODB)

# Check the final layout's DRC
# This runs in a session without extraction, because the checker reports false shorts and
# spacing errors on wires once OpenRCX has extracted them in the same session.
drt::check_drc -output_file $::env(DRC_REPORT)

# Read each corner's parasitics
read_spef -corner slow $::env(SLOW_SPEF)
read_spef -corner fast $::env(FAST_SPEF)

# Apply the constraints with the built tree
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report what is left untimed
check_setup -verbose > $::env(CHECK_REPORT)

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -format full_clock -digits 4 > $::env(PATHS_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock -digits 4 >> $::env(PATHS_REPORT)

# Write the worst slack at each corner
set report [open $::env(TIMING_REPORT) w]
foreach corner {slow fast} {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report

exit 0
