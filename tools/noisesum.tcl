source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: noisesum.tcl ?noise_totals.txt? ?groups?"
    }
    set totals_path [input_path $arguments 0 noise_totals.txt]
    set groups_path bench/noise_groups.txt
    if {[llength $arguments] > 1} {
        set groups_path [lindex $arguments 1]
    }

    set devices [device_totals [read_noise_totals $totals_path]]
    set groups [read_noise_groups $groups_path]
    set sums [noise_sum $devices $groups]

    set lines {}
    set total 0.0
    foreach entry $sums {
        lassign $entry group sum
        lappend lines [figure_line in_${group}_pa [expr {sqrt($sum) * 1e12}]]
        set total [expr {$total + $sum}]
    }
    lappend lines [figure_line in_total_pa [expr {sqrt($total) * 1e12}]]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "noisesum: $message"
    exit 1
}
