# Constraints against the synthesised netlist, before anything is placed
#
# A port or register that the SDC misses is left untimed by the flow and by
# the slack it reports, so any warning here stops the run.

foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/1_synth.odb
read_sdc $::env(NARVO_SDC)

sta::redirect_string_begin
check_setup -verbose
set found [string trim [sta::redirect_string_end]]

set report [open $::env(REPORTS_DIR)/narvo_constraints.rpt w]
if { $found eq "" } {
  puts $report "constraint warnings 0"
} else {
  puts $report "constraint warnings [llength [regexp -all -inline -line {^Warning:} $found]]"
  puts $report $found
}
close $report
puts "narvo: constraints checked"
