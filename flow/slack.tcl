read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_RESULTS)/6_final.odb
read_spef $::env(SLACK_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(LOGIC_SDC)

set prefix $::env(SLACK_DIR)/$::env(SLACK_CORNER)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4 > ${prefix}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > ${prefix}_hold.rpt

# the fanout count crashes openroad unless a fanout check has run first in the session
sta::max_fanout_check_limit
set report [open ${prefix}_electrical.rpt w]
puts $report "max slew violations [sta::max_slew_violation_count]"
puts $report "max capacitance violations [sta::max_capacitance_violation_count]"
puts $report "max fanout violations [sta::max_fanout_violation_count]"
close $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> ${prefix}_electrical.rpt
