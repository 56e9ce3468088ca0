# errand-bridge: OpenSTA on the routed trim_sar (6_final.odb with OpenRCX's
# 6_final.spef), at the slow and the fast corner, under flow/trim_sar.sdc
# (5 % derate, propagated clock). Run by flow/run.sh; environment: ODB, SPEF,
# SDC, SLOW_LIB, FAST_LIB, REPORT. The figure lines of REPORT are read by
# scripts/flow_figures.py; the paths behind them follow in the log.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(SDC)

# check_setup is 1 when every endpoint is constrained and clocked, with no
# loop and no clock missing; its warnings follow in the log.
set clean [check_setup -verbose]

# A slack in ns with four decimals; INF where nothing is timed (OpenSTA's 1e30).
proc slack_ns {value} {
  if {abs($value) > 1e20} { return [expr {$value > 0 ? "INF" : "-INF"}] }
  return [format %.4f $value]
}
set report [open $::env(REPORT) w]
puts $report "# trim_sar, routed, extracted parasitics, 5 % derate: worst slack in ns"
foreach corner {slow fast} {
  set setup [slack_ns [worst_slack -corner $corner -max]]
  set hold  [slack_ns [worst_slack -corner $corner -min]]
  puts $report "corner $corner setup_ns $setup hold_ns $hold"
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
puts $report "check_setup $clean"
close $report
report_check_types -max_slew -max_capacitance -max_fanout -violators
