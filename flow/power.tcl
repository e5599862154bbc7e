# Murdac routed power, area and antennas at the typical corner

set report $::env(MURDAC_REPORT)
source [file join [file dirname [info script]] routed.tcl]

# Set the input activity in transitions a clock cycle
# A -0.4 dBFS tone from the shaper toggles main_code 0.16 and diff_code 0.49
# times a cycle per bit, so 0.5 bounds both. The reset stays released, and the
# mode is held for as long as the radio stays in one band.
set activity 0.5
set_power_activity -input_ports [get_ports {main_code* diff_code*}] -activity $activity
set_power_activity -input_ports [get_ports {rst_n mode*}] -activity 0.0

# Write the report
set channel [open $report w]
puts $channel "corner $::env(MURDAC_CORNER)"
puts $channel "liberty [file tail $::env(MURDAC_LIB)]"
puts $channel "activity $activity"
close $channel
report_power -digits 6 >> $report

# Count the placed cells apart from taps and fill
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
set counts [dict create logic 0 tap 0 fill 0]
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        dict incr counts fill
    } elseif {[$master getType] eq "CORE_WELLTAP"} {
        dict incr counts tap
    } else {
        dict incr counts logic
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
}
set channel [open $report a]
dict for {kind count} $counts { puts $channel "cells $kind $count" }
puts $channel [format "logic_area_um2 %.2f" $area]
close $channel

# Check the antenna rule on the routed nets
set antenna_nets [check_antennas -report_file $::env(MURDAC_ANTENNAS)]
set channel [open $report a]
puts $channel "antenna_nets $antenna_nets"
close $channel
puts "power: wrote $report"
