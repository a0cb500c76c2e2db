# one corner per session, so no corner's latency leaks into another
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIBERTY)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics, scaled to the corner
set rc $::env(SEQ_RC_FACTOR)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
extract_parasitics -ext_model_file $::env(SEQ_RC_RULES)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

set report $::env(SEQ_REPORT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_parasitic_annotation >> $report

# nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match sg13g2_fill_* [[$inst getMaster] getName]] } {
    incr cells
  }
}
set die [[ord::get_db_block] getDieArea]
set um [[ord::get_db_tech] getDbUnitsPerMicron]

set report [open $report a]
puts $report [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $report [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts $report "unrouted_nets = $unrouted"
puts $report "cells = $cells"
puts $report [format "die_um = %.2f x %.2f" [expr {[$die dx] / double($um)}] [expr {[$die dy] / double($um)}]]
close $report
