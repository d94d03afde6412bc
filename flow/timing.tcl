# one corner alone, on the routed design and its extracted parasitics
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

set report $::env(FLOW_REPORT)
set file [open $report w]
puts $file "corner $::env(FLOW_CORNER) [lmap liberty $::env(FLOW_LIBERTY) {file tail $liberty}]"
close $file

report_parasitic_annotation >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $report
