source [file join [file dirname [file normalize [info script]]] dcmeasure.tcl]

# TRANSFER
# Signed error of every dc run under FOLDER (folders CORNER_level_L_range_R, as signoff names the
# cases of --at), in percent of full scale, sorted by range and level.
proc transfer_table {folder {count 0}} {
    set rows {}
    foreach case [glob -nocomplain -directory $folder -type d *_level_*_range_*] {
        if {![regexp {_level_([0-9.]+)_range_([01])$} [file tail $case] -> level range]} {
            error "$case: not a level and range case"
        }
        lassign [dc_means [file join $case dc.txt]] mean expected
        lappend rows [list $range [parse_number $level $case] [expr {100.0 * ($mean - $expected)}]]
    }
    if {$count > 0 && [llength $rows] != $count} {
        error "$folder: [llength $rows] dc cases, $count expected"
    }
    foreach range {0 1} {
        if {[lsearch -index 0 $rows $range] < 0} {
            error "$folder: no dc case in range $range"
        }
    }
    set lines [list "# written by tools/datasheet.tcl from the dc runs in $folder" \
        "# level_fs error_pct_fs range"]
    foreach row [lsort -index 1 -real [lsort -index 0 $rows]] {
        lassign $row range level error
        lappend lines [format "%g %.5f %d" $level $error $range]
    }
    return [join $lines \n]\n
}

# WAVEFORMS
# A bench's wrdata file, one time column and the named vectors, thinned to every STEP-th row from
# FROM_US to TO_US and put in microseconds under the short names of COLUMNS.
proc wave_table {path names columns step from_us to_us} {
    set rows [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    if {$header ne $names} {
        error "$path: columns '$header', expected '$names'"
    }
    set lines [list [join $columns " "]]
    set index 0
    foreach text [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: row [expr {$index + 2}] has [llength $fields] values"
        }
        set time_us [expr {1e6 * [parse_number [lindex $fields 0] $path]}]
        if {$time_us > $to_us} {
            break
        }
        if {$time_us < $from_us} {
            continue
        }
        if {$index % $step == 0} {
            set values [list [format %.4f $time_us]]
            foreach field [lrange $fields 1 end] {
                lappend values [format %.5g [parse_number $field $path]]
            }
            lappend lines [join $values " "]
        }
        incr index
    }
    if {[llength $lines] < 3} {
        error "$path: fewer than two rows"
    }
    return [join $lines \n]\n
}

# The wakeup bench's bias lines and DAC1 current from the start of the supply ramp.
proc wakeup_table {path step limit_us} {
    return [wave_table $path \
        {time v(iref) v(xdut.ib) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) dac1_ua} \
        {time_us iref_v ib_v vbp_v vbpc_v vbnc_v vbn_v dac1_ua} $step 0 $limit_us]
}

# The loop nodes of a dc run written with wave=1.
proc loop_table {path step from_us to_us} {
    return [wave_table $path \
        {time v(xdut.v1) v(xdut.v2) v(xdut.s1) v(xdut.s2) v(xdut.b) v(rstn)} \
        {time_us v1_v v2_v s1_v s2_v b_v rstn_v} $step $from_us $to_us]
}

proc datasheet_main {arguments} {
    lassign $arguments kind input output expected to_us
    set counts [dict create transfer {3 4} wakeup 3 loop 5]
    if {![dict exists $counts $kind] || [llength $arguments] ni [dict get $counts $kind]} {
        error "usage: datasheet.tcl transfer INPUT OUTPUT ?CASES?, wakeup INPUT OUTPUT or loop INPUT OUTPUT FROM_US TO_US"
    }
    switch -- $kind {
        transfer {
            set text [transfer_table $input [expr {$expected eq "" ? 0 : [parse_number $expected cases]}]]
        }
        wakeup {
            set text [wakeup_table $input 5 16]
        }
        loop {
            set text [loop_table $input 5 [parse_number $expected from_us] [parse_number $to_us to_us]]
        }
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet_main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
