set flow_dir [file dirname [file normalize [info script]]]
set project_root [file dirname $flow_dir]
source [file join $project_root tools measure.tcl]

set corners {slow ss_100C_1v60 fast ff_n40C_1v95}
set stage_path sky130hd/sinc3/base

# REPORT READING

proc parse_count {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what: '$text' is not a count"
    }
    return [scan $text %d]
}

# The value of the last line that matches, for logs that repeat a line at every iteration.
proc last_value {path pattern what} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp $pattern $line -> value]} {
            set found [list $value]
        }
    }
    if {![llength $found]} {
        error "$path: no line for $what"
    }
    return [lindex $found 0]
}

proc only_value {path pattern what} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp $pattern $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] lines for $what, expected one"
    }
    return [lindex $found 0]
}

# The DRC report lists each marker left by the last routing pass, so its count
# must agree with the router's own last tally.
proc drc_count {report log} {
    set listed [llength [lsearch -all -regexp [read_lines $report] {^\s*violation type:}]]
    set counted [parse_count [last_value $log {DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} "routing violations"] \
        "routing violations"]
    if {$listed != $counted} {
        error "$report lists $listed violations, the router counted $counted"
    }
    return $counted
}

proc antenna_count {log} {
    return [parse_count [last_value $log {ANT-0002\] Found (\S+) net violations} "antenna violations"] \
        "antenna violations"]
}

# check_setup -verbose prints nothing when every port has its delay, every
# endpoint is timed and every register is clocked, so any line between its
# markers is a hole in the constraints and voids the slacks.
proc setup_clean {report} {
    set lines [read_lines $report]
    set begin [lsearch -all -exact $lines "check_setup begin"]
    set end [lsearch -all -exact $lines "check_setup end"]
    if {[llength $begin] != 1 || [llength $end] != 1 || [lindex $end 0] < [lindex $begin 0]} {
        error "$report: check_setup did not run once"
    }
    set found [lrange $lines [expr {[lindex $begin 0] + 1}] [expr {[lindex $end 0] - 1}]]
    if {[llength $found]} {
        error "$report: check_setup found holes in the constraints:\n[join [lrange $found 0 9] \n]"
    }
}

proc corner_slacks {report} {
    setup_clean $report
    set setup [parse_number [only_value $report {^worst slack max (\S+)$} "setup slack"] "$report setup slack"]
    set hold [parse_number [only_value $report {^worst slack min (\S+)$} "hold slack"] "$report hold slack"]
    return [list $setup $hold]
}

proc figures {work} {
    global corners stage_path
    set reports [file join $work reports $stage_path]
    set logs [file join $work logs $stage_path]
    set route_log [file join $logs 5_2_route.log]
    set violations [expr {[drc_count [file join $reports 5_route_drc.rpt] $route_log] + [antenna_count $route_log]}]

    set setups {}
    set holds {}
    foreach {corner library} $corners {
        lassign [corner_slacks [file join $work timing $corner.rpt]] setup hold
        lappend setups $setup
        lappend holds $hold
    }
    return [list violations $violations setup_slack_ns [lowest $setups] hold_slack_ns [lowest $holds]]
}

# FLOW

proc tool_env {name} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        error "$name does not name a folder"
    }
    return $::env($name)
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        error "[lindex $args 0] failed, see $log:\n[join [lrange $lines end-20 end] \n]"
    }
}

proc run_flow {work} {
    global flow_dir
    set flow_home [tool_env FLOW_HOME]
    tool_env PDK_ROOT
    foreach folder {logs objects reports results timing} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    run_logged [file join $work flow.log] make -C $work -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=1 finish
}

# Each corner is timed in its own session with one Liberty, as signoff does,
# on the routed database and the flow's extracted parasitics. The SDC needs the
# parasitics to find the mean clock arrival, and its loads are timed wrongly
# until the parasitics are read once more, so the SPEF is read on both sides.
proc time_corners {work} {
    global corners flow_dir stage_path
    set results [file join $work results $stage_path]
    set library_dir [file join [tool_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir [file join $work timing]
    foreach {corner library} $corners {
        set report [file join $work timing $corner.rpt]
        set script [file join $work timing $corner.tcl]
        set channel [open $script w]
        puts $channel [join [list \
            [list read_liberty [file join $library_dir sky130_fd_sc_hd__$library.lib]] \
            [list read_db [file join $results 6_final.odb]] \
            [list read_spef [file join $results 6_final.spef]] \
            {set ::clock_tree_built 1} \
            [list read_sdc [file join $flow_dir constraint.sdc]] \
            [list read_spef [file join $results 6_final.spef]] \
            {set_cmd_units -time ns} \
            {puts "check_setup begin"} \
            {check_setup -verbose} \
            {puts "check_setup end"} \
            {report_worst_slack -max -digits 4} \
            {report_worst_slack -min -digits 4} \
            {report_checks -path_delay min_max -format full_clock_expanded -digits 4}] \n]
        close $channel
        run_logged $report openroad -no_init -no_splash -threads 1 -exit $script
    }
}

proc work_folder {} {
    global project_root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file normalize $::env(SIGNOFF_DIR)]
    }
    return [file join $project_root build flow]
}

proc main {arguments} {
    set work [work_folder]
    if {$arguments eq ""} {
        set start [clock milliseconds]
        run_flow $work
        time_corners $work
        puts stderr [format "flow: %.0f s in %s" [expr {([clock milliseconds] - $start) / 1000.0}] $work]
    } elseif {$arguments ne "report"} {
        error "usage: run.tcl ?report?"
    }
    foreach {name value} [figures $work] {
        puts [figure_line $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
