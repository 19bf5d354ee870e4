source [file join [file dirname [file normalize [info script]]] sndr.tcl]

# WHOLE-LOOP TONE RECORD
# Reads what bench/looptone.spice leaves in its run folder: looptone.txt (first clock, period,
# settling clocks, recorded clocks, tone bin, VDDD) and looptone_bs.txt (time and BS, as ngspice's
# wrdata writes them). The tone is worked out from its bin, since ngspice prints six digits and a
# tone must sit on its bin to 1e-6. BS is read 1 ns after each falling CLK edge of the record, as the dc
# bench reads it, and the bits go through sndr.tcl with the Hann window.

set looptone_band 7812.5

proc read_record {path} {
    set keys [dict create]
    foreach record [read_key_values $path] {
        lassign $record line key values
        if {$key ni {first period settle count bin vddd}} {
            error "$path:$line: unknown key '$key'"
        }
        take_scalar keys $key $values "$path:$line"
    }
    set result [dict create]
    foreach key {first period settle count bin vddd} {
        if {![dict exists $keys $key]} {
            error "$path: key $key is missing"
        }
        dict set result $key [parse_number [dict get $keys $key] "$path: $key"]
    }
    dict set result tone [expr {[dict get $result bin] / ([dict get $result count] * [dict get $result period])}]
    return $result
}

# Time and value pairs, rising in time.
proc read_trace {path} {
    set times {}
    set values {}
    set line 0
    set last -1.0
    foreach text [read_lines $path] {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path:$line: expected time and value"
        }
        set time [parse_number [lindex $fields 0] "$path:$line: time"]
        if {$time < $last} {
            error "$path:$line: time runs backwards"
        }
        set last $time
        lappend times $time
        lappend values [parse_number [lindex $fields 1] "$path:$line: value"]
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two points"
    }
    return [list $times $values]
}

# Bits of the record, each read by linear interpolation between the trace's points.
proc record_bits {record times values} {
    dict with record {}
    set bits {}
    set index 0
    set points [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set at [expr {$first + ($settle + $k + 0.5) * $period + 1e-9}]
        while {$index < $points - 2 && [lindex $times [expr {$index + 1}]] < $at} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        if {$at < $t0 || $at > $t1} {
            error "bit $k at [format %.9g $at] s lies outside the trace"
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set volts [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0) : $v1}]
        if {[catch {logic_level $volts $vddd} level]} {
            error "bit $k: $level"
        }
        lappend bits $level
    }
    return $bits
}

proc main {arguments} {
    global looptone_band
    if {[llength $arguments] > 1} {
        error "usage: looptone.tcl ?RUN_FOLDER?"
    }
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : [file dirname [input_path {} 0 looptone.txt]]}]
    set record [read_record [file join $folder looptone.txt]]
    lassign [read_trace [file join $folder looptone_bs.txt]] times values
    set bits [record_bits $record $times $values]
    set stream [file join $folder looptone.stream]
    write_stream $stream "tools/looptone.tcl from the BS trace of bench/looptone.spice" \
        [expr {1.0 / [dict get $record period]}] [dict get $record tone] $looptone_band $bits
    set analysis [stream_sndr $stream [file join $folder looptone_spectrum.txt] hann]
    foreach key {hd2_dbc hd3_dbc} {
        if {![dict exists $analysis $key]} {
            error "$stream: no figure for $key"
        }
    }
    puts [figure_line sndr_db [dict get $analysis sndr_db]]
    puts [figure_line hd2_dbc [dict get $analysis hd2_dbc]]
    puts [figure_line hd3_dbc [dict get $analysis hd3_dbc]]
    puts [figure_line signal_dbfs [dict get $analysis signal_dbfs]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts stderr "looptone: $message"
        exit 1
    }
}
