# Timing of the routed logic with one corner loaded, and its power at tt
#
# Several corners in one session mix their clock latencies, so each corner is
# timed in a session of its own on the extracted parasitics.

set corner $::env(NARVO_CORNER)
switch $corner {
  slow    { set libs $::env(SLOW_LIB_FILES) }
  fast    { set libs $::env(FAST_LIB_FILES) }
  typical { set libs $::env(TC_NLDM_LIB_FILES) }
  default { error "unknown corner $corner" }
}
foreach lib $libs {
  read_liberty $lib
}

read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(NARVO_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/narvo_$corner.rpt
set out [open $report w]
puts $out "corner $corner"
close $out
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end

if { $corner eq "typical" } {
  # OpenSTA's vectorless default: every input toggles in a tenth of its clock's cycles
  report_power -digits 6 >> $report

  # the gate-level burst builds its cell models from the same views
  set out [open $::env(REPORTS_DIR)/narvo_typical_libs.txt w]
  puts $out [join $libs "\n"]
  close $out
} else {
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
  report_tns -digits 4 >> $report
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
  report_check_types -max_slew -max_capacitance -violators >> $report
}
puts "narvo: wrote $report"
