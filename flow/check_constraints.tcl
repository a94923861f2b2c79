# Constraints against the synthesised netlist, before anything is placed
#
# A port or register that the SDC misses is left untimed by the flow and by the
# slack it reports. The bench counts what check_setup lists, and the run goes on.

foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/1_synth.odb
read_sdc $::env(NARVO_SDC)

sta::redirect_string_begin
check_setup -verbose
set found [string trim [sta::redirect_string_end]]

set report [open $::env(REPORTS_DIR)/narvo_constraints.rpt w]
puts $report "constraint check"
if { $found ne "" } {
  puts $report $found
}
puts $report "end of constraint check"
close $report
puts "narvo: constraints checked"
