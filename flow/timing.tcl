# Murdac routed timing at one corner

set report $::env(MURDAC_REPORT)
source [file join [file dirname [info script]] routed.tcl]

# Write the report
set channel [open $report w]
puts $channel "corner $::env(MURDAC_CORNER)"
puts $channel "liberty [file tail $::env(MURDAC_LIB)]"
close $channel
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
puts "timing: wrote $report"
