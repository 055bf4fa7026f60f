# Times the routed controller at one Liberty corner, with only that corner loaded

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
set macro_corner $::env(MACRO_CORNER)
source $::env(CONTROLLER_FLOW_DIR)/replay_ctrl.sdc
set_propagated_clock [all_clocks]

set report [open $::env(REPORT) w]
foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    # an unconstrained design reports an infinite slack
    if {abs($slack) > 1000.0} { error "no constrained $name path" }
    puts $report "${name}_slack_ns [format %.4f $slack]"
}
close $report

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
