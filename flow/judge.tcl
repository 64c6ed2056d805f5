# Timing of the routed logic at one corner, with that corner's Liberty loaded alone and a 5% derate

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBS FLOW_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "judge: $name is not set" }
}

read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_spef $::env(FLOW_SPEF)

# Port budgets count from the built tree, as in the flow's own post-CTS pass
set ::clock_tree_built 1
source $::env(FLOW_SDC)

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Unconstrained endpoints, unclocked registers and loops
with_output_to_variable setup_report {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
puts "== check_setup"
puts $setup_report
set constraint_warnings [llength [lsearch -all -regexp [split $setup_report "\n"] {\S}]]
puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== figures $::env(FLOW_CORNER)"
# Slacks in seconds, whatever the Liberty's time unit
puts "constraint_warnings = $constraint_warnings"
puts "setup_slack_s = [format %.6e [sta::worst_slack_cmd max]]"
puts "hold_slack_s = [format %.6e [sta::worst_slack_cmd min]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

# Cells, less fill, decaps and well taps
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller] && [$master getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
puts "cells = $cells"
