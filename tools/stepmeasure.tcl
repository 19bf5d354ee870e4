source [file join [file dirname [file normalize [info script]]] dcmeasure.tcl]

proc step_main {arguments} {
    if {[llength $arguments] != 0 && [llength $arguments] != 2} {
        error "usage: stepmeasure.tcl ?step_down.txt step_up.txt?"
    }
    set lines {}
    foreach name {down up} position {0 1} {
        lassign [dc_means [input_path $arguments $position step_$name.txt]] mean expected
        lappend lines [figure_line bs_mean_$name $mean]
        lappend lines [figure_line expected_mean_$name $expected]
        lappend lines [figure_line err_${name}_pct [expr {100.0 * abs($mean - $expected)}]]
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {step_main $argv} message]} {
        puts stderr "stepmeasure: $message"
        exit 1
    }
}
