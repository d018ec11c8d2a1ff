# Worst slacks of the routed trim_sar at one corner, and the layout checks with it
foreach name {RESULTS_DIR REPORT_LIB REPORT_CORNER SKALDER_SDC} {
  if {![info exists ::env($name)]} { error "report.tcl: $name is not set" }
}

read_liberty $::env(REPORT_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb

# The SPEF is read again after the SDC because a load set after it is timed wrongly until then.
set spef $::env(RESULTS_DIR)/6_final.spef
read_spef $spef
set ::clock_tree_built 1
source $::env(SKALDER_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "report.tcl: no constrained path at $::env(REPORT_CORNER) (worst slack $value)"
  }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner $::env(REPORT_CORNER) setup_slack_ns [format %.4f $setup]"
puts "corner $::env(REPORT_CORNER) hold_slack_ns [format %.4f $hold]"

# layout checks
set antennas [check_antennas -verbose]
puts "corner $::env(REPORT_CORNER) antenna_violations $antennas"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[$net getITermCount] + [$net getBTermCount] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "corner $::env(REPORT_CORNER) unrouted_nets $unrouted"
