interp create flow
flow eval [list source [file join $project_root flow run.tcl]]
set cases [file join $project_root tests cases]

proc corner_order {corners body} {
    set saved [flow eval {set corners}]
    flow eval [list set corners $corners]
    set code [catch {uplevel 1 $body} result]
    flow eval [list set corners $saved]
    return -code $code $result
}

# ROUTING VIOLATIONS
test flow_drc_clean {
    flow eval [list drc_count $cases/flow_drc_empty.rpt $cases/flow_route_clean.log]
} 0
test flow_drc_listed {
    flow eval [list drc_count $cases/flow_drc_two.rpt $cases/flow_route_dirty.log]
} 2
test flow_drc_report_disagrees {
    catch {flow eval [list drc_count $cases/flow_drc_empty.rpt $cases/flow_route_dirty.log]}
} 1
test flow_drc_missing_report {
    catch {flow eval [list drc_count $cases/flow_no_such.rpt $cases/flow_route_clean.log]}
} 1
test flow_drc_missing_log {
    catch {flow eval [list drc_count $cases/flow_drc_empty.rpt $cases/flow_no_such.log]}
} 1
test flow_drc_garbled {
    catch {flow eval [list drc_count $cases/flow_drc_empty.rpt $cases/flow_route_garbled.log]}
} 1

# ANTENNAS
# The last check counts, after the repair that the earlier one started.
test flow_antenna_last_check {flow eval [list antenna_count $cases/flow_route_clean.log]} 0
test flow_antenna_nets {flow eval [list antenna_count $cases/flow_route_dirty.log]} 1
test flow_antenna_absent {catch {flow eval [list antenna_count $cases/flow_route_no_antenna.log]}} 1
test flow_antenna_garbled {catch {flow eval [list antenna_count $cases/flow_route_garbled_antenna.log]}} 1

# CORNER SLACKS
test flow_slacks_slow {flow eval [list corner_slacks $cases/flow_timing_slow.rpt]} {189.9474 0.7349}
test flow_slacks_negative {flow eval [list corner_slacks $cases/flow_timing_negative.rpt]} {-0.125 -0.0312}
test flow_slacks_garbled {catch {flow eval [list corner_slacks $cases/flow_timing_garbled.rpt]}} 1
test flow_slacks_no_hold {catch {flow eval [list corner_slacks $cases/flow_timing_no_hold.rpt]}} 1
test flow_slacks_twice {catch {flow eval [list corner_slacks $cases/flow_timing_twice.rpt]}} 1
test flow_slacks_missing {catch {flow eval [list corner_slacks $cases/flow_no_such.rpt]}} 1
# A port without its delay or an unconstrained endpoint voids the slacks, and
# so does a report in which check_setup did not run.
test flow_slacks_loose_constraints {catch {flow eval [list corner_slacks $cases/flow_timing_loose.rpt]}} 1
test flow_slacks_no_setup_check {catch {flow eval [list corner_slacks $cases/flow_timing_no_check.rpt]}} 1

# WORST CORNER
# Setup is worst at the slow corner and hold at the fast one, so each order
# puts one worst value first and the other last.
test flow_worst_slow_first {
    corner_order {slow ss fast ff} {flow eval [list figures $cases/flow_work]}
} {violations 0 setup_slack_ns 189.9474 hold_slack_ns 0.2598}
test flow_worst_fast_first {
    corner_order {fast ff slow ss} {flow eval [list figures $cases/flow_work]}
} {violations 0 setup_slack_ns 189.9474 hold_slack_ns 0.2598}
test flow_worst_missing_corner {
    corner_order {slow ss typical tt} {catch {flow eval [list figures $cases/flow_work]}}
} 1

# WHOLE SCRIPT
test flow_report_figures {
    set run [run_with {signoff_dir tests/cases/flow_work} flow/run report]
    list [figure_names $run] [figure $run violations] [figure $run setup_slack_ns] [figure $run hold_slack_ns]
} {{violations setup_slack_ns hold_slack_ns} 0 189.9474 0.2598}
test flow_report_missing {refusal [run_with {signoff_dir tests/cases/signoff_run} flow/run report]} refused
test flow_bad_argument {refusal [run_with {signoff_dir tests/cases/flow_work} flow/run reports]} refused

interp delete flow
