set test_names {}
set test_failures [dict create]

# CASES

# A result and an expected value that are both numbers are compared within a
# relative 1e-8, which is the precision of the printed figures.
proc same {result expected} {
    set number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    if {[regexp $number $result] && [regexp $number $expected]} {
        set difference [expr {abs(double($result) - double($expected))}]
        set scale [expr {max(abs(double($result)), abs(double($expected)))}]
        return [expr {$difference <= 1e-8 * $scale + 1e-12}]
    }
    return [string equal $result $expected]
}

proc test {name body expected} {
    global test_names test_failures
    if {$name in $test_names} {
        dict set test_failures $name "test name used twice"
        return
    }
    lappend test_names $name
    if {[catch {uplevel #0 $body} result]} {
        dict set test_failures $name "error: $result"
    } elseif {![same $result $expected]} {
        dict set test_failures $name "got {$result}, expected {$expected}"
    }
}

# SCRIPT RUNS

# Settings are an optional dict with keys signoff_dir and directory. SIGNOFF_DIR
# is cleared for every run that does not set it, so that the caller's own
# environment cannot leak into a case. A script named with its folder
# (flow/run) is found from the project root, any other in tools/.
proc run_with {settings script args} {
    global env project_root
    set saved_directory [pwd]
    set had_signoff [info exists env(SIGNOFF_DIR)]
    if {$had_signoff} {
        set saved_signoff $env(SIGNOFF_DIR)
        unset env(SIGNOFF_DIR)
    }
    if {[dict exists $settings signoff_dir]} {
        set env(SIGNOFF_DIR) [file join $project_root [dict get $settings signoff_dir]]
    }
    set directory $project_root
    if {[dict exists $settings directory]} {
        set directory [file join $project_root [dict get $settings directory]]
    }

    set error_channel [file tempfile error_path]
    close $error_channel
    set path [file join $project_root tools $script.tcl]
    if {[string match */* $script]} {
        set path [file join $project_root $script.tcl]
    }
    set command [list [info nameofexecutable] $path {*}$args]
    cd $directory
    set code [catch {exec {*}$command 2> $error_path} output options]
    cd $saved_directory

    if {[info exists env(SIGNOFF_DIR)]} {
        unset env(SIGNOFF_DIR)
    }
    if {$had_signoff} {
        set env(SIGNOFF_DIR) $saved_signoff
    }
    set channel [open $error_path r]
    set message [read $channel]
    close $channel
    file delete $error_path

    set status 0
    if {$code != 0} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $output"
        }
        set status [lindex $error_code 2]
        regsub {\nchild process exited abnormally$} $output {} output
        if {$output eq "child process exited abnormally"} {
            set output {}
        }
    }
    return [dict create status $status stdout $output stderr [string trim $message]]
}

proc run {script args} {
    return [run_with {} $script {*}$args]
}

# CHECKS ON A RUN

proc figure {run name} {
    if {[dict get $run status] != 0} {
        error "exit [dict get $run status]: [dict get $run stderr]"
    }
    foreach line [split [dict get $run stdout] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value] && $key eq $name} {
            return $value
        }
    }
    error "no figure $name in {[dict get $run stdout]}"
}

proc figure_names {run} {
    set names {}
    foreach line [split [dict get $run stdout] \n] {
        if {[regexp {^(\S+) = } $line -> key]} {
            lappend names $key
        }
    }
    return $names
}

# Returns "refused" for a clean failure, otherwise what was wrong.
proc refusal {run} {
    set problems {}
    if {[dict get $run status] == 0} {
        lappend problems "exit status 0"
    }
    if {[dict get $run stdout] ne ""} {
        lappend problems "printed {[dict get $run stdout]}"
    }
    if {[dict get $run stderr] eq ""} {
        lappend problems "no message"
    }
    if {[llength $problems] == 0} {
        return refused
    }
    return [join $problems ", "]
}
