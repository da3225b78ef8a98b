# One corner's timing of the routed controller, with that corner's Liberty alone
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
source $::env(MARCH_C_SDC)

report_checks -path_delay max -fields {slew cap fanout} -format full_clock_expanded -digits 3
report_checks -path_delay min -fields {slew cap fanout} -format full_clock_expanded -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "core_area_um2 = [format %.1f $area]"
