source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Records of loops.txt: LOOP LEVEL SOURCE_CAPACITANCE PHASE_MARGIN_DEG CROSSOVER_HZ
proc read_loops {path} {
    set margins [dict create]
    foreach record [read_key_values $path] {
        lassign $record line loop values
        set where "$path:$line"
        if {$loop ni {mirror0 mirror1 input0 input1 dac}} {
            error "$where: unknown loop '$loop'"
        }
        if {[llength $values] != 4} {
            error "$where: a loop line takes level, source capacitance, phase margin and crossover"
        }
        lassign $values level capacitance margin crossover
        set point [list [parse_number $level "$where: level"] [parse_capacitance $capacitance "$where: source capacitance"]]
        if {[dict exists $margins $loop $point]} {
            error "$where: $loop at level and source capacitance $point given twice"
        }
        if {[parse_number $crossover "$where: crossover"] <= 0} {
            error "$where: no unity-gain crossover"
        }
        dict set margins $loop $point [parse_number $margin "$where: phase margin"]
    }
    return $margins
}

# Capacitances come as ngspice writes them, with an optional p or f suffix.
proc parse_capacitance {text what} {
    set scale 1.0
    if {[regexp -nocase {^(.*[0-9.])([pf])$} $text -> text suffix]} {
        set scale [expr {[string tolower $suffix] eq "p" ? 1e-12 : 1e-15}]
    }
    set value [expr {$scale * [parse_number $text $what]}]
    if {$value <= 0} {
        error "$what: $value F is not positive"
    }
    return $value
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

    # The input stage is one figure over both ranges.
    set input_margins {}
    foreach loop {input0 input1} {
        if {![dict exists $margins $loop]} {
            error "$path: no $loop loop"
        }
        lappend input_margins {*}[dict values [dict get $margins $loop]]
    }
    lappend figures pm_input_deg [lowest $input_margins]
    foreach {name value} $figures {
        puts [figure_line $name $value]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loopsmeasure: $message"
    exit 1
}
