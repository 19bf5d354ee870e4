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

# WAKE-UP
# The wakeup bench's wrdata file, one time column and named vectors, thinned to every STEP-th
# row up to LIMIT_US and put in microseconds under short names.
proc wakeup_table {path step limit_us} {
    set rows [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    set names {time v(iref) v(xdut.ib) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) dac1_ua}
    if {$header ne $names} {
        error "$path: columns '$header', expected '$names'"
    }
    set lines [list "time_us iref_v ib_v vbp_v vbpc_v vbnc_v vbn_v dac1_ua"]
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
        if {$time_us > $limit_us} {
            break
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

proc datasheet_main {arguments} {
    lassign $arguments kind input output expected
    if {[llength $arguments] ni {3 4} || $kind ni {transfer wakeup}} {
        error "usage: datasheet.tcl transfer|wakeup INPUT OUTPUT ?CASES?"
    }
    if {$kind eq "transfer"} {
        set text [transfer_table $input [expr {$expected eq "" ? 0 : [parse_number $expected cases]}]]
    } else {
        set text [wakeup_table $input 5 16]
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
