# Power of the routed logic at tt from the switching of one burst
#
# The dump comes from the routed netlist itself, so every pin, clock tree and
# gated clock included, carries the activity of the burst rather than a guess.

foreach lib $::env(TC_NLDM_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(NARVO_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope rtl_bench/dut $::env(NARVO_DUMP)

set report $::env(REPORTS_DIR)/narvo_activity.rpt
proc note { report line } {
  set out [open $report a]
  puts $out $line
  close $out
}
close [open $report w]
note $report "corner typical"
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end
note $report "annotation"
sta::redirect_file_append_begin $report
report_activity_annotation
sta::redirect_file_end
note $report "end of annotation"
report_power -digits 6 >> $report

# every cell's share, and each clock's registers, for the breakdown
report_power -instances [get_cells *] -digits 9 > $::env(REPORTS_DIR)/narvo_activity_cells.rpt
set out [open $::env(REPORTS_DIR)/narvo_activity_clocks.rpt w]
foreach clock [all_clocks] {
  foreach cell [all_registers -clock $clock -cells] {
    puts $out "[get_name $clock] [get_full_name $cell]"
  }
}
close $out
puts "narvo: wrote $report"
