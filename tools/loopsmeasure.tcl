source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Records of loops.txt: LOOP LEVEL PHASE_MARGIN_DEG CROSSOVER_HZ
proc read_loops {path} {
    set margins [dict create]
    foreach record [read_key_values $path] {
        lassign $record line loop values
        set where "$path:$line"
        if {$loop ni {mirror0 mirror1 dac}} {
            error "$where: unknown loop '$loop'"
        }
        if {[llength $values] != 3} {
            error "$where: a loop line takes level, phase margin and crossover"
        }
        lassign $values level margin crossover
        set level [parse_number $level "$where: level"]
        if {[dict exists $margins $loop $level]} {
            error "$where: $loop at level $level given twice"
        }
        if {[parse_number $crossover "$where: crossover"] <= 0} {
            error "$where: no unity-gain crossover"
        }
        dict set margins $loop $level [parse_number $margin "$where: phase margin"]
    }
    return $margins
}

proc main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: loopsmeasure.tcl ?loops.txt?"
    }
    set path [input_path $arguments 0 loops.txt]
    set margins [read_loops $path]
    foreach {loop name} {mirror0 pm_low_deg mirror1 pm_high_deg dac pm_dac_deg} {
        if {![dict exists $margins $loop]} {
            error "$path: no $loop loop"
        }
        lappend figures $name [lowest [dict values [dict get $margins $loop]]]
    }
    foreach {name value} $figures {
        puts [figure_line $name $value]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loopsmeasure: $message"
    exit 1
}
